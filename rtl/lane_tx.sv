// ----------------------------------------------------------------------------
// lane_tx.sv : transmit words, PRBS generator and 32:8 stage
// ----------------------------------------------------------------------------

module lane_tx (
    input  logic        clock,            // tck2, 2 GHz
    input  logic        reset_n,
    input  logic [1:0]  mode,             // 0 PRBS7, 1 PRBS31, 2 marker, 3 data
    input  logic [31:0] data,
    output logic        word_clock,
    output logic [7:0]  d
);
    localparam logic [31:0] MARKER = 32'h0000_FFFF;

    logic [1:0]  beat;
    logic [31:0] word, generated;

    // word clock
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) beat <= 2'd0;
        else          beat <= beat + 2'd1;

    assign word_clock = beat[1];

    // word source
    prbs_word generator (.long_order(mode == 2'd1), .check(1'b0), .previous(word),
                         .present(32'b0), .next(generated));

    // A PRBS that starts from zeros, or from the marker's zero half, would
    // stay at zero, so it restarts from ones.
    always_ff @(posedge word_clock or negedge reset_n)
        if (!reset_n) word <= '1;
        else case (mode)
            2'd2:    word <= MARKER;
            2'd3:    word <= data;
            default: word <= generated == 32'b0 ? '1 : generated;
        endcase

    // 32:8, first byte in the beat after the word edge
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) d <= '0;
        else          d <= word[8 * {~beat[1], beat[0]} +: 8];
endmodule
