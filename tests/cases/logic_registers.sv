// ----------------------------------------------------------------------------
// logic_registers.sv : lane register words and replica pins of two lanes
// ----------------------------------------------------------------------------
// Prints "read STAGE LANE ADDRESS VALUE" for the eight words of each lane,
// "pins STAGE LANE ..." with the replica pins, "width STAGE LANE ..." with the
// width pins and "reference STAGE ..." with the shared txref pins and word 9,
// after reset and after writes.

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
    logic [LANES*20-1:0] txphase;
    logic [LANES*5-1:0] txdist;
    logic [LANES-1:0]   txwen;
    logic [8:0]         txref;

    always #5000 config_clock = !config_clock;

    gemtwin_logic #(.LANES(LANES)) dut (
        .config_clock, .reset_n, .address, .write, .write_data, .read_data,
        .far_request(), .far_command(), .far_acknowledge(1'b0),
        .near_request(1'b0), .near_command(3'b0), .near_acknowledge(),
        .tx_clock('0), .rx_clock('0), .rxd('0), .d(), .duty('0), .wdet('0), .txphase, .txdist,
        .txwen, .txref,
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
            for (int word = 0; word < 8; word++) begin
                @(negedge config_clock);
                address = 8'h80 + 8 * lane + word;
                @(negedge config_clock);
                $display("read %s %0d %0d %0d", stage, lane, address, read_data);
            end
            $display("pins %s %0d %b %b %b %b %b %b %b %b", stage, lane, step[5*lane +: 5],
                     fastgain[4*lane +: 4], fasttime[3*lane +: 3], slowgain[4*lane +: 4],
                     slowtime[3*lane +: 3], tap[3*lane +: 3], skewrise[3*lane +: 3],
                     skewfall[3*lane +: 3]);
            $display("width %s %0d %b %b %b", stage, lane, txphase[20*lane +: 20],
                     txdist[5*lane +: 5], txwen[lane]);
        end
        @(negedge config_clock);
        address = 8'h09;
        @(negedge config_clock);
        $display("reference %s %b %0d", stage, txref, read_data);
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
        put(8'h8F, 32'hFFFF_FFFF);
        put(8'h09, 32'h00C3_0040);
        show("ones");

        put(8'h8E, 32'h0215_6305);
        put(8'h8F, 32'h0133_2A8C);
        show("pattern");
        $finish;
    end
endmodule
