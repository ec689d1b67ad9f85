// ----------------------------------------------------------------------------
// width_top.sv : the width step alone on lanes of measured tables
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module width_top #(
    parameter int LANES = 1
);
    integer seed, cycle_limit, runs, result_file, cycles = 0, run_index = 0;
    string  result_path;

    initial begin
        if (!$value$plusargs("seed=%d", seed))          seed = 1;
        if (!$value$plusargs("cycles=%d", cycle_limit)) cycle_limit = 2000000;
        if (!$value$plusargs("runs=%d", runs))          runs = 1;
        if (!$value$plusargs("result=%s", result_path)) result_path = "result.txt";
    end

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    logic                config_clock = 0;
    logic [LANES-1:0]    tx_clock = '0, rx_clock = '0;

    always #5000 config_clock = !config_clock;

    generate
        for (genvar l = 0; l < LANES; l++) begin : clocks
            initial begin
                #(29 * l + 130);
                forever #250 begin
                    tx_clock[l] = !tx_clock[l];
                    rx_clock[l] = !tx_clock[l];
                end
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Logic and the far end's acknowledge
    // ------------------------------------------------------------------------
    logic                reset_n = 1, write = 0;
    logic [7:0]          address = 0;
    logic [31:0]         write_data = 0, read_data;
    logic                far_request, far_acknowledge = 0;
    logic [2:0]          far_command;
    logic [LANES-1:0]    wdet = '0, txwen;
    logic [LANES*20-1:0] txphase;
    logic [LANES*5-1:0]  txdist;
    logic [8:0]          txref;

    gemtwin_logic #(.LANES(LANES)) near (
        .config_clock, .reset_n, .address, .write, .write_data, .read_data,
        .far_request, .far_command, .far_acknowledge,
        .near_request(1'b0), .near_command(3'b0), .near_acknowledge(),
        .tx_clock, .rx_clock, .rxd('0), .d(), .duty('0), .wdet, .txphase, .txdist, .txwen,
        .txref, .tx_data('0), .tx_word_clock(), .rx_data(), .rx_word_clock(),
        .mid(), .cal(), .sela(), .selb(), .therm(), .load(), .launch(), .dcc(), .peak(),
        .step(), .fastgain(), .fasttime(), .slowgain(), .slowtime(), .tap(), .skewrise(),
        .skewfall(), .trim(), .dacsign(), .dacfull(), .dacpart(), .daclsb(), .trace());

    // the far end idles at mid on request and answers a few cycles later
    logic [3:0] answer_delay = '0;

    always @(posedge config_clock) begin
        answer_delay    <= {answer_delay[2:0], far_request};
        far_acknowledge <= answer_delay[3];
    end

    // ------------------------------------------------------------------------
    // Detectors
    // ------------------------------------------------------------------------
    // The model writes each lane's chance of a one (2^31 scale) whenever a pin
    // that it reads moves. The word is the lane's fixed word, zero otherwise.
    logic [LANES*32-1:0] threshold = '0;
    logic [LANES*32-1:0] fixed_word;
    integer              strobe = 0;

    generate
        for (genvar l = 0; l < LANES; l++) begin : detectors
            integer draw_seed;

            initial draw_seed = 7907 * (l + 1) + seed;

            assign fixed_word[32*l +: 32] = near.lanes[l].slice.mode == 2'd2
                                          ? near.lanes[l].slice.transmit.word : 32'b0;

            always @(posedge config_clock) begin : draw
                integer value;
                value = $random(draw_seed) & 32'h7FFF_FFFF;
                wdet[l] <= value < threshold[32*l +: 32];
            end
        end
    endgenerate

    always @(txphase, txdist, txwen, txref, fixed_word, run_index) strobe = strobe + 1;

    // ------------------------------------------------------------------------
    // Register bus
    // ------------------------------------------------------------------------
    task automatic put(input logic [7:0] where, input logic [31:0] value);
        @(negedge config_clock);
        address = where; write_data = value; write = 1;
        @(negedge config_clock);
        write = 0;
    endtask

    task automatic get(input logic [7:0] where, output logic [31:0] value);
        @(negedge config_clock);
        address = where;
        @(negedge config_clock);
        @(negedge config_clock);
        value = read_data;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Each run starts every lane from its reset codes, and the model gives
    // each run its own tables.
    logic        finished = 0;
    logic [31:0] value;

    always @(posedge config_clock) cycles <= cycles + 1;

    initial begin
        #1 reset_n = 0;
        repeat (8) @(posedge config_clock);
        reset_n = 1;
        repeat (4) @(posedge config_clock);
        result_file = $fopen(result_path, "w");

        for (int run = 0; run < runs && cycles < cycle_limit; run++) begin
            run_index = run;
            for (int l = 0; l < LANES; l++) put(8'h87 + 8 * l, 32'h0108_4210);
            put(8'h09, 32'h0100_0010);
            put(8'h00, 32'h0000_0013);              // width step alone, leader, start
            @(posedge config_clock);
            while (!near.control.finished && cycles < cycle_limit) @(posedge config_clock);
            get(8'h09, value);
            $fwrite(result_file, "run %0d global 9 %0d\n", run, value);
            for (int l = 0; l < LANES; l++) begin
                get(8'h83 + 8 * l, value);
                $fwrite(result_file, "run %0d lane %0d 131 %0d\n", run, l, value);
                get(8'h87 + 8 * l, value);
                $fwrite(result_file, "run %0d lane %0d 135 %0d\n", run, l, value);
            end
        end
        $fwrite(result_file, "overrun %0d\ncycles %0d\n", cycles >= cycle_limit, cycles);
        $fclose(result_file);
        finished = 1;
    end
endmodule
