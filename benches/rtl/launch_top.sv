// ----------------------------------------------------------------------------
// launch_top.sv : launch pins while the code jumps
// ----------------------------------------------------------------------------
// Prints "goal" for every launch code written over the bus, "pins" at every
// move of the launch pins, and "read" with the goal and the register field
// once the walk has had time to end.

`timescale 1ps/1ps

module launch_top;
    localparam int GOALS = 7;
    localparam logic [3*GOALS-1:0] GOAL = {3'd0, 3'd5, 3'd6, 3'd0, 3'd3, 3'd2, 3'd7};

    logic        config_clock = 0, reset_n = 1;
    logic        tx_clock = 0, rx_clock = 0;
    logic [7:0]  address = 0;
    logic        write = 0;
    logic [31:0] write_data = 0, read_data;
    logic [2:0]  launch;

    always #5000 config_clock = !config_clock;
    initial begin
        #130; forever #250 tx_clock = !tx_clock;
    end
    initial begin
        #190; forever #250 rx_clock = !rx_clock;
    end

    gemtwin_logic #(.LANES(1)) dut (
        .config_clock, .reset_n, .address, .write, .write_data, .read_data,
        .far_request(), .far_command(), .far_acknowledge(1'b0),
        .near_request(1'b0), .near_command(3'b0), .near_acknowledge(),
        .tx_clock, .rx_clock, .rxd(8'b0), .d(), .duty(1'b0), .wdet(1'b0), .txphase(), .txdist(),
        .txwen(), .txref(),
        .tx_data(32'b0), .tx_word_clock(), .rx_data(), .rx_word_clock(),
        .mid(), .cal(), .sela(), .selb(), .therm(), .load(), .launch, .dcc(), .peak(),
        .step(), .fastgain(), .fasttime(), .slowgain(), .slowtime(), .tap(), .skewrise(),
        .skewfall(), .trim(), .dacsign(), .dacfull(), .dacpart(), .daclsb(), .trace());

    always @(launch) $display("pins %b", launch);

    // rot 0, dcc 8, peak 2 and step 16 stay at their reset values
    task automatic set_launch(input logic [2:0] code);
        @(negedge config_clock);
        address = 8'h81; write_data = {3'b0, 5'd16, 6'b0, 2'd2, 4'd8, 1'b0, code, 8'b0}; write = 1;
        @(negedge config_clock);
        write = 0;
    endtask

    task automatic read_launch(output logic [2:0] code);
        @(negedge config_clock);
        address = 8'h81;
        @(negedge config_clock);
        @(negedge config_clock);
        code = read_data[10:8];
    endtask

    initial begin
        logic [2:0] field;
        #1 reset_n = 0;
        repeat (4) @(posedge config_clock);
        reset_n = 1;
        for (int cycle = 0; cycle < 2000 && !dut.present[0]; cycle++)
            @(posedge config_clock);
        if (!dut.present[0]) begin
            $display("absent");
            $finish;
        end
        repeat (20) @(posedge config_clock);
        for (int index = 0; index < GOALS; index++) begin
            $display("goal %0d", GOAL[3*index +: 3]);
            set_launch(GOAL[3*index +: 3]);
            repeat (200) @(posedge config_clock);
            read_launch(field);
            $display("read %0d %0d", GOAL[3*index +: 3], field);
        end
        $finish;
    end
endmodule
