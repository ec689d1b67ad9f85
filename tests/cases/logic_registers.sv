// ----------------------------------------------------------------------------
// logic_registers.sv : lane register words and replica pins of two lanes
// ----------------------------------------------------------------------------
// Prints "read STAGE LANE ADDRESS VALUE" for the seven words of each lane and
// "pins STAGE LANE ..." with the replica pins, after reset and after writes.

`timescale 1ps/1ps

module logic_registers;
    localparam int LANES = 2;

    logic               config_clock = 0, reset_n = 1;
    logic [7:0]         address = 0;
    logic               write = 0;
    logic [31:0]        write_data = 0, read_data;
    logic [LANES*5-1:0] step;
    logic [LANES*4-1:0] fastgain, slowgain;
    logic [LANES*3-1:0] fasttime, slowtime, tap, skewrise, skewfall;

    always #5000 config_clock = !config_clock;

    gemtwin_logic #(.LANES(LANES)) dut (
        .config_clock, .reset_n, .address, .write, .write_data, .read_data,
        .far_request(), .far_command(), .far_acknowledge(1'b0),
        .near_request(1'b0), .near_command(3'b0), .near_acknowledge(),
        .tx_clock('0), .rx_clock('0), .rxd('0), .d(), .duty('0),
        .tx_data('0), .tx_word_clock(), .rx_data(), .rx_word_clock(),
        .mid(), .cal(), .sela(), .selb(), .therm(), .load(), .launch(), .dcc(), .peak(),
        .step, .fastgain, .fasttime, .slowgain, .slowtime, .tap, .skewrise, .skewfall, .trim(),
        .dacsign(), .dacfull(), .dacpart(), .daclsb(), .trace());

    task automatic put(input logic [7:0] where, input logic [31:0] value);
        @(negedge config_clock);
        address = where; write_data = value; write = 1;
        @(negedge config_clock);
        write = 0;
    endtask

    task automatic show(input string stage);
        for (int lane = 0; lane < LANES; lane++) begin
            for (int word = 0; word < 7; word++) begin
                @(negedge config_clock);
                address = 8'h80 + 8 * lane + word;
                @(negedge config_clock);
                $display("read %s %0d %0d %0d", stage, lane, address, read_data);
            end
            $display("pins %s %0d %b %b %b %b %b %b %b %b", stage, lane, step[5*lane +: 5],
                     fastgain[4*lane +: 4], fasttime[3*lane +: 3], slowgain[4*lane +: 4],
                     slowtime[3*lane +: 3], tap[3*lane +: 3], skewrise[3*lane +: 3],
                     skewfall[3*lane +: 3]);
        end
    endtask

    initial begin
        #1 reset_n = 0;
        repeat (4) @(posedge config_clock);
        reset_n = 1;
        show("reset");

        // lane 1 only: every replica field away from reset, and a full word 2
        put(8'h8E, 32'hFFFF_FFFF);
        put(8'h89, 32'h1300_0000);
        put(8'h8A, 32'h0000_0F05);
        show("ones");

        put(8'h8E, 32'h0215_6305);
        show("pattern");
        $finish;
    end
endmodule
