// ----------------------------------------------------------------------------
// reset_top.sv : unknown outputs of the 16-lane logic after reset
// ----------------------------------------------------------------------------
// Outputs are checked with reset asserted and no forwarded clock, after
// release with the forwarded clocks still absent, and once every forwarded
// clock runs. Each line printed is a checkpoint, its count of output bits
// that are x or z and the number of output bits, and the last line gives the
// lanes whose forwarded clocks were seen. Each "first" line holds the first
// 64 bits that a lane sends once its transmit domain leaves reset, bit 0
// first on the line.

`timescale 1ps/1ps

module reset_top;
    localparam int LANES = 16;

    logic                config_clock = 0, reset_n = 1, clocks_on = 0;
    logic [LANES-1:0]    tx_clock = '0, rx_clock = '0;
    logic [31:0]         read_data;
    logic                far_request, near_acknowledge, load_any, trace;
    logic [2:0]          far_command;
    logic [LANES*8-1:0]  d;
    logic [LANES*32-1:0] rx_data;
    logic [LANES-1:0]    tx_word_clock, rx_word_clock, mid, cal, sela, selb, load, dacsign;
    logic [LANES*16-1:0] therm, dacfull, dacpart;
    logic [LANES*3-1:0]  launch;
    logic [LANES*4-1:0]  dcc;
    logic [LANES*2-1:0]  peak;
    logic [LANES*5-1:0]  step;
    logic [LANES*4-1:0]  fastgain, slowgain;
    logic [LANES*3-1:0]  fasttime, slowtime, tap, skewrise, skewfall;
    logic [LANES*24-1:0] trim;
    logic [LANES*7-1:0]  daclsb;
    logic [LANES*20-1:0] txphase;
    logic [LANES*5-1:0]  txdist;
    logic [LANES-1:0]    txwen;
    logic [8:0]          txref;

    always #5000 config_clock = !config_clock;

    // forwarded clocks at 2 GHz, each lane at its own phase
    generate
        for (genvar l = 0; l < LANES; l++) begin : clocks
            initial begin
                #(37 * l + 11);
                forever #250 if (clocks_on) begin
                    tx_clock[l] = !tx_clock[l];
                    rx_clock[l] = !tx_clock[l];
                end
            end
        end
    endgenerate

    gemtwin_logic #(.LANES(LANES)) dut (
        .config_clock, .reset_n,
        .address(8'h00), .write(1'b0), .write_data(32'b0), .read_data,
        .far_request, .far_command, .far_acknowledge(1'b0),
        .near_request(1'b0), .near_command(3'b0), .near_acknowledge,
        .tx_clock, .rx_clock, .rxd('0), .d, .duty('0), .wdet('0), .txphase, .txdist, .txwen,
        .txref,
        .tx_data('0), .tx_word_clock, .rx_data, .rx_word_clock,
        .mid, .cal, .sela, .selb, .therm, .load, .launch, .dcc, .peak, .step, .fastgain,
        .fasttime, .slowgain, .slowtime, .tap, .skewrise, .skewfall, .trim, .dacsign, .dacfull,
        .dacpart, .daclsb, .trace);

    // every output, in one vector
    localparam int WIDTH = 32 + 1 + 3 + 1 + LANES * (8 + 32 + 1 + 1 + 1 + 1 + 1 + 1 + 16 + 1
                           + 3 + 4 + 2 + 5 + 4 + 3 + 4 + 3 + 3 + 3 + 3 + 24 + 1 + 16 + 16 + 7
                           + 20 + 5 + 1) + 9 + 1;
    logic [WIDTH-1:0] outputs;
    assign outputs = {read_data, far_request, far_command, near_acknowledge, d, rx_data,
                      tx_word_clock, rx_word_clock, mid, cal, sela, selb, therm, load, launch,
                      dcc, peak, step, fastgain, fasttime, slowgain, slowtime, tap, skewrise,
                      skewfall, trim, dacsign, dacfull, dacpart, daclsb, txphase, txdist, txwen,
                      txref, trace};

    // first bits sent by each lane
    logic [63:0] first_bits [LANES];
    integer      first_count [LANES];

    generate
        for (genvar l = 0; l < LANES; l++) begin : sent
            logic sending = 1'b0;

            initial first_count[l] = 0;

            // d loads its first byte at the first edge after the domain's reset
            always @(posedge tx_clock[l])
                if (dut.lanes[l].slice.tx_reset_n) sending <= 1'b1;

            always @(negedge tx_clock[l])
                if (sending && first_count[l] < 8) begin
                    first_bits[l][8 * first_count[l] +: 8] = d[8*l +: 8];
                    first_count[l] = first_count[l] + 1;
                end
        end
    endgenerate

    task automatic report(input string checkpoint);
        integer unknown;
        unknown = 0;
        for (int index = 0; index < WIDTH; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
        $display("%s %0d %0d", checkpoint, unknown, WIDTH);
    endtask

    // reset falls after time zero, so every process sees the edge
    initial begin
        #1 reset_n = 0;
        repeat (4) @(posedge config_clock);
        report("reset");
        reset_n = 1;
        repeat (20) @(posedge config_clock);
        report("released");
        clocks_on = 1;
        repeat (600) @(posedge config_clock);
        report("clocked");
        $display("present %0d %0d", $countones(dut.present), LANES);
        for (int l = 0; l < LANES; l++)
            if (first_count[l] == 8) $display("first %0d %h", l, first_bits[l]);
        $finish;
    end
endmodule
