// ----------------------------------------------------------------------------
// lane_tx.sv : transmit words, PRBS generator and 32:8 stage
// ----------------------------------------------------------------------------

module lane_tx #(
    parameter int INDEX = 0               // lane, sets the PRBS seed
) (
    input  logic        clock,            // tck2, 2 GHz
    input  logic        reset_n,
    input  logic [1:0]  mode,             // 0 PRBS7, 1 PRBS31, 2 marker or pattern, 3 data
    input  logic [3:0]  pattern,          // nibble repeated in mode 2, 0 for the marker
    input  logic [31:0] data,
    output logic        word_clock,
    output logic [7:0]  d
);
    localparam logic [31:0] MARKER = 32'h0000_FFFF;

    // PRBS7 runs on the word's top 7 bits and PRBS31 on its top 31. Lane n
    // starts 8n bits along the PRBS7 sequence from the all-ones state, so
    // the 16 lanes sit at least 7 bits apart. The lower bits come from a
    // golden-ratio hash of the lane, because PRBS7 windows taken as PRBS31
    // states can put two lanes' PRBS31 streams only 32 bits apart.
    function automatic logic [31:0] lane_seed(input int lane);
        logic [6:0]  state;
        logic [31:0] spread;
        state = '1;
        for (int shift = 0; shift < 8 * lane; shift++)
            state = {state[0] ^ state[1], state[6:1]};
        spread = 32'(lane + 1) * 32'h9E37_79B9;
        return {state, spread[24:0]};
    endfunction

    localparam logic [31:0] SEED = lane_seed(INDEX);

    logic [1:0]  beat, source;
    logic [31:0] word, generated;

    // word clock
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) beat <= 2'd0;
        else          beat <= beat + 2'd1;

    assign word_clock = beat[1];

    // word source
    prbs_word generator (.long_order(mode == 2'd1), .check(1'b0), .previous(word),
                         .present(32'b0), .next(generated));

    // A PRBS restarts from the seed whenever its mode is entered, because
    // the marker's zero half would stall PRBS7 and lanes leaving the marker
    // together would otherwise send the same PRBS31.
    always_ff @(posedge word_clock or negedge reset_n)
        if (!reset_n) begin
            word   <= SEED;
            source <= 2'd0;
        end else begin
            source <= mode;
            case (mode)
                2'd2:    word <= pattern == 4'd0 ? MARKER : {8{pattern}};
                2'd3:    word <= data;
                default: word <= mode != source ? SEED : generated;
            endcase
        end

    // 32:8, first byte in the beat after the word edge
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) d <= '0;
        else          d <= word[8 * {~beat[1], beat[0]} +: 8];
endmodule
