// ----------------------------------------------------------------------------
// lane_tx.sv : transmit words, PRBS generator and 32:8 stage
// ----------------------------------------------------------------------------

// ----------------------------------------------------------------------------
// Lane seeds
// ----------------------------------------------------------------------------
// PRBS7 runs on the word's top 7 bits and PRBS31 on its top 31. Lane n starts
// 8n bits along the PRBS7 sequence from the all-ones state, so the 16 lanes
// sit at least 7 bits apart. The lower bits come from a golden-ratio hash of
// the lane, because PRBS7 windows taken as PRBS31 states can put two lanes'
// PRBS31 streams only 32 bits apart.

package prbs_seeds;
    function automatic logic [31:0] lane_seed(input int lane);
        logic [6:0]  state;
        logic [31:0] spread;
        state = '1;
        for (int shift = 0; shift < 8 * lane; shift++)
            state = {state[0] ^ state[1], state[6:1]};
        spread = 32'(lane + 1) * 32'h9E37_79B9;
        return {state, spread[24:0]};
    endfunction
endpackage


module lane_tx
    import prbs_seeds::*;
#(
    parameter int INDEX = 0               // lane, sets the default seed
) (
    input  logic [31:0] seed = lane_seed(INDEX),
    input  logic        clock,            // tck2, 2 GHz
    input  logic        reset_n,
    input  logic [1:0]  mode,             // 0 PRBS7, 1 PRBS31, 2 marker or pattern, 3 data
    input  logic [3:0]  pattern,          // nibble repeated in mode 2, 0 for the marker
    input  logic [31:0] data,
    output logic        word_clock,
    output logic [7:0]  d
);
    localparam logic [31:0] MARKER = 32'h0000_FFFF;

    logic [1:0]  beat, source;
    logic [31:0] word, stored, generated;
    logic        fresh;

    // word clock
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) beat <= 2'd0;
        else          beat <= beat + 2'd1;

    // The word clock leaves through a gate, not straight from the divider
    // register, so that its generated clock sits on the gate's output (one
    // on a divider's own Q pin stops CTS). reset_n holds beat[1] low anyway,
    // so the gate changes nothing.
    assign word_clock = beat[1] & reset_n;

    // word source
    prbs_word generator (.long_order(mode == 2'd1), .check(1'b0), .previous(word),
                         .present(32'b0), .next(generated));

    // The seed is a port, and a reset can't load a port's value into a
    // register, so the word shows the seed until the first word edge.
    assign word = fresh ? seed : stored;

    // A PRBS restarts from the seed whenever its mode is entered, because
    // the marker's zero half would stall PRBS7 and lanes leaving the marker
    // together would otherwise send the same PRBS31. The word registers run
    // on tck2, enabled on the edge where the word clock rises: on the word
    // clock itself they would launch a divider and a tree late into the
    // one-cycle path to d.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            stored <= '0;
            fresh  <= 1'b1;
            source <= 2'd0;
        end else if (beat == 2'd1) begin
            fresh  <= 1'b0;
            source <= mode;
            case (mode)
                2'd2:    stored <= pattern == 4'd0 ? MARKER : {8{pattern}};
                2'd3:    stored <= data;
                default: stored <= mode != source ? seed : generated;
            endcase
        end

    // 32:8, first byte in the beat after the word edge
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) d <= '0;
        else          d <= word[8 * {~beat[1], beat[0]} +: 8];
endmodule
