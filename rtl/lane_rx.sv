// ----------------------------------------------------------------------------
// lane_rx.sv : 8:32 stage, bit slip, PRBS checker and counter
// ----------------------------------------------------------------------------

module lane_rx (
    input  logic        clock,            // rck2, 2 GHz
    input  logic        reset_n,
    input  logic [7:0]  rxd,
    output logic        word_clock,
    output logic [31:0] data,             // aligned word, settles half a word after its edge

    // operations, word clock domain; the command holds still while one runs
    input  logic        request,
    input  logic [22:0] command,          // long, op[1:0], mask[3:0], window[15:0]
    output logic        complete,
    output logic [21:0] result            // found, slip[4:0], count[15:0]
);
    localparam logic [31:0] MARKER  = 32'h0000_FFFF;
    localparam int          SETTLE  = 4;    // words dropped after a request
    localparam int          HITS    = 4;    // marker words in a row

    typedef enum logic [1:0] {COUNT_ERRORS, COUNT_ONES, ALIGN} operation_t;
    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, SLIP_WAIT, SLIP_MATCH, FINISH} state_t;

    // ------------------------------------------------------------------------
    // 8:32
    // ------------------------------------------------------------------------
    logic [1:0]  beat;
    logic [23:0] gathered;
    logic [31:0] raw;

    // raw changes where the word clock falls, half a word away from the word
    // clock edge at which the word domain takes it
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            beat <= 2'd0; gathered <= '0; raw <= '0;
        end else begin
            beat     <= beat + 2'd1;
            gathered <= {rxd, gathered[23:8]};
            if (beat == 2'd3) raw <= {rxd, gathered};
        end

    // through a gate, as in lane_tx
    assign word_clock = beat[1] & reset_n;

    // ------------------------------------------------------------------------
    // Bit slip and checker
    // ------------------------------------------------------------------------
    logic [31:0] raw_previous, expected, events;
    logic [63:0] stream;
    logic [4:0]  slip;
    logic [5:0]  popcount;
    logic        long_order, ones_mode;
    logic [3:0]  mask;
    logic [15:0] window;

    assign long_order = command[22];
    assign ones_mode  = command[21:20] == COUNT_ONES;
    assign mask       = command[19:16];
    assign window     = command[15:0];

    assign stream = {raw, raw_previous};
    assign data   = stream[slip +: 32];

    // The checker needs no word alignment, so it runs ahead of the bit slip.
    prbs_word expectation (.long_order(long_order), .check(1'b1), .previous(raw_previous),
                           .present(raw), .next(expected));

    assign events = ones_mode ? raw & {8{mask}} : raw ^ expected;

    always_ff @(posedge word_clock or negedge reset_n)
        if (!reset_n) begin
            raw_previous <= '0; popcount <= '0;
        end else begin
            raw_previous <= raw;
            popcount     <= 6'($countones(events));
        end

    // ------------------------------------------------------------------------
    // Operations
    // ------------------------------------------------------------------------
    state_t      state;
    logic [15:0] words, count;
    logic [2:0]  hits, wait_words;
    logic        found;

    assign result = {found, slip, count};

    always_ff @(posedge word_clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE; words <= '0; count <= '0; slip <= '0; found <= 1'b0;
            hits <= '0; wait_words <= '0; complete <= 1'b0;
        end else begin
            complete <= 1'b0;
            case (state)
                IDLE:
                    if (request) begin
                        words      <= '0;
                        count      <= '0;
                        if (command[21:20] == ALIGN) begin
                            slip <= '0; found <= 1'b0;
                            wait_words <= '0;
                            state <= SLIP_WAIT;
                        end else
                            state <= SETTLING;
                    end

                SETTLING: begin
                    words <= words + 16'd1;
                    if (words == SETTLE - 1) begin
                        words <= '0;
                        state <= COUNTING;
                    end
                end

                COUNTING: begin
                    count <= 17'(count) + 17'(popcount) > 17'hFFFF ? 16'hFFFF
                                                              : count + 16'(popcount);
                    words <= words + 16'd1;
                    if (words + 16'd1 >= window) state <= FINISH;
                end

                // a new slip reaches data at once; the wait also lets the
                // first marker words through the receive pipeline
                SLIP_WAIT: begin
                    wait_words <= wait_words + 3'd1;
                    hits    <= '0;
                    if (wait_words == 3'd2) state <= SLIP_MATCH;
                end

                SLIP_MATCH:
                    if (data == MARKER) begin
                        hits <= hits + 3'd1;
                        if (hits == HITS - 1) begin
                            found <= 1'b1;
                            state <= FINISH;
                        end
                    end else if (slip == 5'd31) begin
                        slip  <= '0;
                        state <= FINISH;
                    end else begin
                        slip       <= slip + 5'd1;
                        wait_words <= '0;
                        state      <= SLIP_WAIT;
                    end

                FINISH: begin
                    complete <= 1'b1;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
endmodule
