// ----------------------------------------------------------------------------
// logic_seeds.sv : words of 16 lane generators through mode changes
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_seeds;
    localparam int LANES = 16;

    logic                clock = 0, reset_n = 1;
    logic [1:0]          mode = 2'd0;
    logic [LANES-1:0]    word_clock;
    logic [LANES*8-1:0]  d;

    always #250 clock = !clock;

    generate
        for (genvar l = 0; l < LANES; l++) begin : lanes
            lane_tx #(.INDEX(l)) transmit (.clock, .reset_n, .mode, .pattern(4'd0),
                                           .data(32'h1234_5678),
                                           .word_clock(word_clock[l]), .d(d[8*l +: 8]));

            // every word with the mode that made it, the reset word first
            always @(posedge reset_n)
                #1 $display("word %0d %0d %h", transmit.source, l, transmit.word);
            always @(negedge word_clock[l])
                if (reset_n) $display("word %0d %0d %h", transmit.source, l, transmit.word);
        end
    endgenerate

    // modes change between word edges, so that every lane takes them together
    task automatic run(input logic [1:0] new_mode, input int words);
        mode = new_mode;
        repeat (words) @(posedge word_clock[0]);
        #100;
    endtask

    initial begin
        #1 reset_n = 0;
        #2000 reset_n = 1;
        #100;
        run(2'd0, 12);
        run(2'd2, 3);
        run(2'd1, 12);
        run(2'd2, 2);
        run(2'd0, 12);
        $finish;
    end
endmodule
