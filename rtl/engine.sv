// ----------------------------------------------------------------------------
// engine.sv : register block and training sequencer
// ----------------------------------------------------------------------------

module engine
    import code_bus::*;
#(
    parameter int LANES = 16
) (
    input  logic                 clock,           // configuration clock
    input  logic                 reset_n,

    // register bus
    input  logic [7:0]           address,
    input  logic                 write,
    input  logic [31:0]          write_data,
    output logic [31:0]          read_data,

    // lanes
    input  logic [LANES-1:0]     present,
    input  logic [LANES-1:0]     settled,
    output logic [LANES-1:0]     start,
    output logic [22:0]          command,
    input  logic [LANES-1:0]     busy,
    input  logic [LANES-1:0]     done,
    input  logic [LANES*22-1:0]  result,
    input  logic [LANES-1:0]     duty,            // duty detectors, asynchronous
    input  logic [LANES-1:0]     wdet,            // TX width detectors, asynchronous
    output logic                 window_end,

    // lanes' code registers
    output control_t             code_control,
    output logic [LANES-1:0]     code_select,     // lane under the sequencer
    output logic [LANES-1:0]     bus_select,      // lane of the bus address
    input  logic [LANES*$bits(view_t)-1:0] view,  // zero but for the selected lane
    input  logic [LANES*32-1:0]  read_word,       // zero but for the bus address's lane
    output logic [8:0]           txref,           // one bus for every lane
    output logic [3:0]           pattern,         // nibble of the fixed word, 0 for the marker

    // sideband to the far end's configuration domain
    output logic                 far_request,
    output logic [2:0]           far_command,
    input  logic                 far_acknowledge,
    input  logic                 near_request,
    input  logic [2:0]           near_command,
    output logic                 near_acknowledge,

    output logic                 trace            // a measurement ended
);
    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int LANE_BITS = LANES > 1 ? $clog2(LANES) : 1;

    localparam logic [2:0] SIDE_IDLE = 3'd0, SIDE_SEND = 3'd1, SIDE_ALIGN = 3'd2,
                           SIDE_TRAIN = 3'd3, SIDE_DONE = 3'd4;

    localparam logic [1:0] OPERATION_ERRORS = 2'd0, OPERATION_ONES = 2'd1,
                           OPERATION_ALIGN = 2'd2;

    localparam int ROT_WINDOW_MINIMUM = 4;     // error-free codes for a pass
    localparam logic [7:0] NO_SPREAD = 8'hFF;

    // search fields and tests
    typedef enum logic [1:0] {FIELD_TRIM, FIELD_DAC, FIELD_DCC, FIELD_TXREF} field_t;
    typedef enum logic [1:0] {TEST_HALF, TEST_ANY, TEST_ALL} test_t;

    // echo calibration rounds
    localparam logic [1:0] ROUND_LAUNCH = 2'd0, ROUND_FIRST = 2'd1, ROUND_SECOND = 2'd2,
                           ROUND_RELAUNCH = 2'd3;
    localparam logic [1:0] SECOND_PASSES = 2'd3;   // most passes of one code either side

    // Cycles dropped before a detector count. Four configuration cycles and
    // the synchroniser cover the detector's 32 tck2 periods after a word
    // change for any configuration clock up to 250 MHz.
    localparam int WIDTH_SETTLE = 4;
    localparam int WIDTH_BRACKET = 16;         // reference codes either side of the last flip

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic        control_leader, control_cal_shorted, control_far_train;
    logic        control_width_only;              // start runs the width step alone
    logic [15:0] error_window, ones_window, duty_window, width_window;
    logic [8:0]  txref_r;
    logic [23:0] handshake_limit, step_limit, far_limit;

    logic [15:0] last_count;

    // eye scan: DAC codes, rot offsets from the lane's code, dwell in words
    logic [7:0]           eye_dac_low, eye_dac_high;
    logic [6:0]           eye_rot_low, eye_rot_high;
    logic [3:0]           eye_dac_step, eye_rot_step;
    logic [15:0]          eye_dwell;
    logic [LANE_BITS-1:0] eye_lane;
    logic                 eye_start, eye_acknowledge;

    logic        running, finished, far_pass, far_timeout, far_absent;
    logic        start_write;

    // selected lane's codes
    view_t lane_view;

    always_comb begin
        lane_view = '0;
        for (int l = 0; l < LANES; l++)
            lane_view |= view[$bits(view_t)*l +: $bits(view_t)];
    end

    // ------------------------------------------------------------------------
    // Detector window
    // ------------------------------------------------------------------------
    logic [5:0] window_count;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) window_count <= '0;
        else          window_count <= window_count + 6'd1;

    assign window_end = window_count == 6'd63;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    logic [LANES-1:0] duty_sync;
    logic             far_acknowledge_sync, near_request_sync;
    logic [2:0]       near_command_sync;

    generate
        for (genvar l = 0; l < LANES; l++) begin : duty_in
            sync_bit sync (.clock, .reset_n, .d(duty[l]), .q(duty_sync[l]));
        end
        for (genvar b = 0; b < 3; b++) begin : command_in
            sync_bit sync (.clock, .reset_n, .d(near_command[b]), .q(near_command_sync[b]));
        end
    endgenerate

    sync_bit acknowledge_in (.clock, .reset_n, .d(far_acknowledge), .q(far_acknowledge_sync));
    sync_bit request_in (.clock, .reset_n, .d(near_request), .q(near_request_sync));

    // ------------------------------------------------------------------------
    // Responder
    // ------------------------------------------------------------------------
    // The far end's commands set every lane's transmit state here, and the
    // acknowledge waits until each present lane has taken its new mode.
    typedef enum logic [2:0] {ANSWER_IDLE, ANSWER_LATCH, ANSWER_APPLY, ANSWER_SETTLE,
                              ANSWER_HOLD} answer_t;

    answer_t    answer;
    logic [2:0] answer_command;
    logic       answer_write, train_requested, far_finished;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            answer <= ANSWER_IDLE; answer_command <= SIDE_IDLE; answer_write <= 1'b0;
            near_acknowledge <= 1'b0; train_requested <= 1'b0; far_finished <= 1'b0;
        end else begin
            answer_write <= 1'b0;
            case (answer)
                ANSWER_IDLE:
                    if (near_request_sync) answer <= ANSWER_LATCH;
                // the command is read a cycle after the request, so that it
                // has passed its own synchroniser whatever the clock phases
                ANSWER_LATCH: begin
                    answer_command <= near_command_sync;
                    answer_write   <= near_command_sync == SIDE_IDLE
                                   || near_command_sync == SIDE_SEND
                                   || near_command_sync == SIDE_ALIGN;
                    answer         <= ANSWER_APPLY;
                end
                ANSWER_APPLY: begin
                    if (answer_command == SIDE_TRAIN) train_requested <= 1'b1;
                    if (answer_command == SIDE_DONE)  far_finished <= 1'b1;
                    answer <= ANSWER_SETTLE;
                end
                ANSWER_SETTLE:
                    if ((settled | ~present) == '1) begin
                        near_acknowledge <= 1'b1;
                        answer           <= ANSWER_HOLD;
                    end
                ANSWER_HOLD:
                    if (!near_request_sync) begin
                        near_acknowledge <= 1'b0;
                        answer           <= ANSWER_IDLE;
                    end
                default: answer <= ANSWER_IDLE;
            endcase
            if (start_write) begin
                train_requested <= 1'b0;
                far_finished    <= 1'b0;
            end
        end

    // ------------------------------------------------------------------------
    // Requester
    // ------------------------------------------------------------------------
    typedef enum logic [1:0] {ASK_IDLE, ASK_RAISE, ASK_WAIT, ASK_DROP} ask_t;

    ask_t        ask;
    logic        ask_go, ask_done, ask_timeout;
    logic [2:0]  ask_command;
    logic [23:0] ask_count;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            ask <= ASK_IDLE; far_request <= 1'b0; far_command <= SIDE_IDLE;
            ask_done <= 1'b0; ask_timeout <= 1'b0; ask_count <= '0;
        end else begin
            ask_done <= 1'b0;
            case (ask)
                ASK_IDLE:
                    if (ask_go) begin
                        far_command <= ask_command;
                        ask_timeout <= 1'b0;
                        ask_count   <= '0;
                        ask         <= ASK_RAISE;
                    end
                // the command settles a cycle ahead of the request
                ASK_RAISE: begin
                    far_request <= 1'b1;
                    ask         <= ASK_WAIT;
                end
                ASK_WAIT: begin
                    ask_count <= ask_count + 24'd1;
                    if (far_acknowledge_sync) begin
                        far_request <= 1'b0;
                        ask_count   <= '0;
                        ask         <= ASK_DROP;
                    end else if (ask_count >= handshake_limit) begin
                        far_request <= 1'b0;
                        ask_timeout <= 1'b1;
                        ask_done    <= 1'b1;
                        ask         <= ASK_IDLE;
                    end
                end
                ASK_DROP: begin
                    ask_count <= ask_count + 24'd1;
                    if (!far_acknowledge_sync || ask_count >= handshake_limit) begin
                        ask_timeout <= far_acknowledge_sync;
                        ask_done    <= 1'b1;
                        ask         <= ASK_IDLE;
                    end
                end
                default: ask <= ASK_IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Measurement
    // ------------------------------------------------------------------------
    typedef enum logic [2:0] {MEASURE_IDLE, MEASURE_SETTLE, MEASURE_WAIT,
                              MEASURE_DUTY, MEASURE_END} measure_t;

    measure_t             measure;
    logic                 measure_go, measure_done, measure_failed, measure_on_duty;
    logic                 measure_on_width;     // with measure_on_duty: count wdet
    logic [23:0]          count_start, count_stop;
    logic                 counted;
    logic [22:0]          measure_command;
    logic [15:0]          measure_count, duty_count;
    logic [23:0]          measure_time;
    logic [LANE_BITS-1:0] lane_index;
    logic                 abort;
    logic                 codes_settled;

    // no count starts while launch is still on its way
    assign codes_settled = settled[lane_index] && lane_view.arrived;

    assign command = measure_command;

    // one synchroniser behind the lane select, which holds still during a count
    logic width_sync;
    sync_bit width_in (.clock, .reset_n, .d(wdet[lane_index]), .q(width_sync));

    // a width count waits for the pattern to reach the lane and the detector to settle
    assign count_start = measure_on_width ? 24'(WIDTH_SETTLE) : 24'd0;
    assign count_stop  = count_start + 24'(measure_on_width ? width_window : duty_window);
    assign counted     = measure_on_width ? width_sync : duty_sync[lane_index];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            measure <= MEASURE_IDLE; measure_done <= 1'b0; measure_failed <= 1'b0;
            measure_count <= '0; duty_count <= '0; measure_time <= '0;
        end else begin
            measure_done <= 1'b0;
            measure_time <= measure_time + 24'd1;
            case (measure)
                MEASURE_IDLE:
                    if (measure_go) begin
                        measure_time   <= '0;
                        measure_failed <= 1'b0;
                        duty_count     <= '0;
                        measure        <= MEASURE_SETTLE;
                    end
                // codes crossing into the lane must land before a count starts
                MEASURE_SETTLE:
                    if (!present[lane_index] || measure_time >= handshake_limit) begin
                        measure_failed <= 1'b1;
                        measure        <= MEASURE_END;
                    end else if (measure_on_duty
                                 && (!measure_on_width || codes_settled)) begin
                        measure_time <= '0;
                        measure      <= MEASURE_DUTY;
                    end else if (!measure_on_duty && codes_settled
                                 && !busy[lane_index])
                        measure <= MEASURE_WAIT;
                MEASURE_WAIT:
                    if (done[lane_index]) begin
                        measure_count <= result[22*lane_index +: 16];
                        measure_done  <= 1'b1;
                        measure       <= MEASURE_IDLE;
                    end else if (!present[lane_index] || measure_time >= handshake_limit) begin
                        measure_failed <= 1'b1;
                        measure        <= MEASURE_END;
                    end
                MEASURE_DUTY:
                    if (measure_time >= count_stop) begin
                        measure_count <= duty_count;
                        measure       <= MEASURE_END;
                    end else if (counted && measure_time >= count_start)
                        duty_count <= duty_count + 16'd1;
                MEASURE_END: begin
                    measure_done <= 1'b1;
                    measure      <= MEASURE_IDLE;
                end
                default: measure <= MEASURE_IDLE;
            endcase
            if (abort) measure <= MEASURE_IDLE;
        end

    assign trace = measure_done;

    always_comb begin
        start = '0;
        start[lane_index] = measure == MEASURE_SETTLE && present[lane_index] && !measure_on_duty
                            && measure_time < handshake_limit && codes_settled
                            && !busy[lane_index];
    end

    // ------------------------------------------------------------------------
    // Crossing search
    // ------------------------------------------------------------------------
    // Finds the first code between low and high at which the test gives the
    // same answer as at high, by bisection. Both ends are measured first, so
    // the polarity of the field needs no assumption and a field with no
    // crossing in range is reported. Codes take ten bits and their sums
    // eleven, because txref spans 0 to 511.
    typedef enum logic [2:0] {SEARCH_IDLE, SEARCH_SET, SEARCH_MEASURE, SEARCH_WAIT,
                              SEARCH_DECIDE, SEARCH_END} search_t;

    search_t            search;
    logic               search_go, search_done, search_found, search_failed;
    field_t             search_field;
    test_t              search_test;
    logic [1:0]         search_comparator;
    logic signed [9:0]  search_low, search_high, search_code, search_result;
    logic signed [9:0]  bound_low, bound_high;
    logic [1:0]         search_phase;         // 0 low end, 1 high end, 2 bisection
    logic               answer_low, answer_now;
    logic [17:0]        search_total;
    logic signed [19:0] miss_low, miss_high, miss_now;   // twice the distance from half
    logic               search_write;

    always_comb
        case (search_test)
            TEST_HALF: answer_now = {2'b0, measure_count, 1'b0} > 19'(search_total);
            TEST_ANY:  answer_now = measure_count != 16'd0;
            default:   answer_now = 18'(measure_count) >= search_total;
        endcase

    assign miss_now = 20'(measure_count) * 2 - 20'(search_total);

    function automatic logic [19:0] magnitude(input logic signed [19:0] value);
        return value < 0 ? -value : value;
    endfunction

    always_ff @(posedge clock or negedge reset_n) begin : bisection
        logic signed [9:0]  low, high;
        logic signed [19:0] low_miss, high_miss;
        if (!reset_n) begin
            search <= SEARCH_IDLE; search_done <= 1'b0; search_found <= 1'b0;
            search_failed <= 1'b0; search_code <= '0; search_result <= '0;
            bound_low <= '0; bound_high <= '0; search_phase <= '0; search_write <= 1'b0;
            answer_low <= 1'b0; miss_low <= '0; miss_high <= '0;
        end else begin
            search_done  <= 1'b0;
            search_write <= 1'b0;
            case (search)
                SEARCH_IDLE:
                    if (search_go) begin
                        search_code   <= search_low;
                        bound_low     <= search_low;
                        bound_high    <= search_high;
                        search_phase  <= 2'd0;
                        search_failed <= 1'b0;
                        search_found  <= 1'b0;
                        search        <= SEARCH_SET;
                    end
                SEARCH_SET: begin
                    search_write <= 1'b1;
                    search       <= SEARCH_MEASURE;
                end
                SEARCH_MEASURE: search <= SEARCH_WAIT;
                SEARCH_WAIT:
                    if (measure_done) begin
                        if (measure_failed) begin
                            search_failed <= 1'b1;
                            search_result <= search_code;
                            search        <= SEARCH_END;
                        end else
                            search <= SEARCH_DECIDE;
                    end
                SEARCH_DECIDE:
                    if (search_phase == 2'd0) begin
                        answer_low   <= answer_now;
                        miss_low     <= miss_now;
                        search_code  <= bound_high;
                        search_phase <= 2'd1;
                        search       <= SEARCH_SET;
                    end else if (search_phase == 2'd1 && answer_now == answer_low) begin
                        // No crossing: keep the end nearer half, or the middle
                        // when both ends saturate and show no direction.
                        if (magnitude(miss_low) < magnitude(miss_now))
                            search_result <= bound_low;
                        else if (magnitude(miss_now) < magnitude(miss_low))
                            search_result <= bound_high;
                        else
                            search_result <= 10'((11'(bound_low) + 11'(bound_high) + 11'sd1)
                                                 >>> 1);
                        search <= SEARCH_END;
                    end else begin
                        low       = bound_low;
                        high      = bound_high;
                        low_miss  = miss_low;
                        high_miss = miss_now;
                        if (search_phase == 2'd2) begin
                            high_miss = miss_high;
                            if (answer_now == answer_low) begin
                                low      = search_code;
                                low_miss = miss_now;
                            end else begin
                                high      = search_code;
                                high_miss = miss_now;
                            end
                        end
                        bound_low    <= low;
                        bound_high   <= high;
                        miss_low     <= low_miss;
                        miss_high    <= high_miss;
                        search_phase <= 2'd2;
                        if (high - low <= 9'sd1) begin
                            // a half test keeps the nearer of the two codes
                            search_found  <= 1'b1;
                            search_result <= search_test == TEST_HALF
                                             && magnitude(low_miss) < magnitude(high_miss)
                                           ? low : high;
                            search        <= SEARCH_END;
                        end else begin
                            search_code <= 10'((11'(low) + 11'(high)) >>> 1);
                            search      <= SEARCH_SET;
                        end
                    end
                SEARCH_END: begin
                    search_code  <= search_result;
                    search_write <= 1'b1;
                    search_done  <= 1'b1;
                    search       <= SEARCH_IDLE;
                end
                default: search <= SEARCH_IDLE;
            endcase
            if (abort) search <= SEARCH_IDLE;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    typedef enum logic [5:0] {
        RUN_IDLE, RUN_WAIT_TRAIN, RUN_CLOCK,
        RUN_DUTY, RUN_DUTY_WAIT,
        RUN_OFFSET_ASK, RUN_OFFSET, RUN_OFFSET_WAIT,
        RUN_ECHO_ASK, RUN_ECHO, RUN_ECHO_SET, RUN_ECHO_ANY, RUN_ECHO_ANY_WAIT, RUN_ECHO_ALL,
        RUN_ECHO_ALL_WAIT, RUN_ECHO_BEST, RUN_ECHO_NEXT,
        RUN_ROT_ASK, RUN_ROT, RUN_ROT_MEASURE, RUN_ROT_WAIT, RUN_ROT_FIND, RUN_ROT_EDGE,
        RUN_ROT_EDGE_WAIT, RUN_ROT_SET,
        RUN_SLIP_ASK, RUN_SLIP, RUN_SLIP_WAIT,
        RUN_WIDTH_ASK, RUN_WIDTH, RUN_WIDTH_FIELD, RUN_WIDTH_CODE, RUN_WIDTH_REF_WAIT,
        RUN_WIDTH_DECIDE, RUN_WIDTH_SET,
        RUN_SEND_ASK, RUN_FAR_ASK, RUN_FAR_WAIT, RUN_DONE_ASK,
        RUN_EYE, RUN_EYE_SET, RUN_EYE_WAIT, RUN_EYE_POST, RUN_EYE_END,
        RUN_ASKING, RUN_LANE_END, RUN_FINISH
    } run_t;

    run_t              run, run_after_ask;
    logic [LANES-1:0]  lane_dropped;          // lane left out after a time-out
    logic [23:0]       step_time, far_time;
    logic [3:0]        scan_field, next_field;
    logic [1:0]        scan_round, next_round, scan_pass;
    logic              scan_fine, scan_skip, scan_last_field, scan_moved, field_moved;
    logic [5:0]        field_now;             // lane's code of next_field
    logic [5:0]        start_code, start_last;
    logic              start_fine;
    logic [5:0]        scan_code, scan_last, scan_best, plateau_start, scan_centre, scan_next;
    logic [5:0]        scan_origin;           // code the field held, kept on a tie
    logic              on_plateau;
    logic [7:0]        spread, spread_best;
    logic signed [8:0] edge_any, edge_all;
    logic              edge_any_known, edge_all_known, wide;
    logic [15:0]       rot_clean;              // every fourth code of one turn
    logic [6:0]        rot_index, run_length, run_best;
    logic [3:0]        run_end;
    logic [5:0]        window_low, window_high, rot_probe;
    logic              probe_high;
    logic [2:0]        current_step;
    logic              lane_timed_out;
    logic [1:0]        lane_write_mode;
    logic              lane_write_mid, lane_write_cal, lane_write;
    logic [2:0]        ask_kind;
    logic              sequence_measure;
    logic [1:0]        width_field, width_read, width_phase;
    logic [4:0]        width_low, width_high, width_code, width_now;
    logic signed [11:0] width_sum, sum_low, sum_high;   // plus flip codes less minus ones
    logic              width_ok, width_again, width_narrow, width_bracket;
    logic [3:0]        pattern_r;
    logic [6:0]        eye_rot_base, eye_rot_at;
    logic [7:0]        eye_dac_base, eye_dac_at;
    logic [15:0]       eye_count;
    logic              eye_valid, eye_busy, eye_failed;
    logic signed [8:0] eye_dac_next;
    logic signed [7:0] eye_rot_next;

    assign pattern = pattern_r;

    // next point, in signed sums that cannot wrap past the last code
    assign eye_dac_next = $signed({eye_dac_at[7], eye_dac_at}) + $signed({5'b0, eye_dac_step});
    assign eye_rot_next = $signed({eye_rot_at[6], eye_rot_at}) + $signed({4'b0, eye_rot_step});
    assign txref   = txref_r;

    // a step that overruns its limit ends with a time-out
    assign lane_timed_out = step_time >= step_limit;
    assign abort = running && lane_timed_out
                && run != RUN_IDLE && run != RUN_WAIT_TRAIN && run != RUN_CLOCK
                && run != RUN_ASKING && run != RUN_FAR_WAIT && run != RUN_LANE_END
                && run != RUN_FINISH && run != RUN_EYE_POST;

    localparam int EDGE_BRACKET = 8;

    function automatic logic signed [8:0] bracket_low(input logic signed [8:0] edge_code,
                                                      input logic narrow);
        return narrow && edge_code > -9'sd128 + EDGE_BRACKET ? edge_code - EDGE_BRACKET[8:0]
                                                             : -9'sd128;
    endfunction

    function automatic logic signed [8:0] bracket_high(input logic signed [8:0] edge_code,
                                                       input logic narrow);
        return narrow && edge_code < 9'sd127 - EDGE_BRACKET ? edge_code + EDGE_BRACKET[8:0]
                                                            : 9'sd127;
    endfunction

    // In the first pass the fields of four bits or more are scanned on a
    // grid of pitch 4 from code 2 and then within 2 codes of the grid's
    // best, which reaches every code. Launch and the narrower fields go code
    // by code, and the second pass looks one code either side.
    function automatic logic [5:0] field_top(input logic [3:0] field);
        case (field)
            SCAN_STEP:                    return 6'd31;
            SCAN_FASTGAIN, SCAN_SLOWGAIN: return 6'd15;
            default:                      return 6'd7;
        endcase
    endfunction

    function automatic logic field_coarse(input logic [3:0] field);
        return field == SCAN_STEP || field == SCAN_FASTGAIN || field == SCAN_SLOWGAIN;
    endfunction

    // Patterns of each width field, as nibbles with window 0 in bit 0, each
    // half high so that every mean sits near mid. The flip codes of a
    // field's first two patterns count plus and of its last two minus. The
    // sum rises with the field's code and is zero where the field is right:
    // windows 0 and 1 against 2 and 3 for boundary 2, window 0 against 1
    // for boundary 1, window 2 against 3 for boundary 3, and two runs a
    // nibble against one for the distortion. The distortion cancels in the
    // first three sums and the widths in the last, and the detector's
    // offset and the far die's mid level in all of them.
    function automatic logic [3:0] width_pattern(input logic [1:0] field, input logic [1:0] read);
        case ({field, read})
            {WIDTH_PHASE2, 2'd0}, {WIDTH_PHASE2, 2'd1}, {WIDTH_DIST, 2'd2}: return 4'h3;
            {WIDTH_PHASE2, 2'd2}, {WIDTH_PHASE2, 2'd3}, {WIDTH_DIST, 2'd3}: return 4'hC;
            {WIDTH_PHASE1, 2'd1}, {WIDTH_PHASE3, 2'd3}:                     return 4'h9;
            {WIDTH_PHASE1, 2'd3}, {WIDTH_PHASE3, 2'd1}:                     return 4'h6;
            {WIDTH_PHASE1, 2'd2}, {WIDTH_PHASE3, 2'd2}, {WIDTH_DIST, 2'd1}: return 4'hA;
            default:                                                        return 4'h5;
        endcase
    endfunction

    function automatic logic [11:0] size(input logic signed [11:0] value);
        return value < 0 ? -value : value;
    endfunction

    logic [4:0] width_top;
    assign width_top = 5'd31;

    assign width_now = lane_view.width_code;

    always_comb
        if (!scan_fine)
            scan_next = scan_code + 6'd4;
        else if (scan_skip && scan_code + 6'd1 == scan_centre)
            scan_next = scan_code + 6'd2;
        else
            scan_next = scan_code + 6'd1;

    // Launch, every replica field, the fields again one code either side
    // until none moves (at most SECOND_PASSES times), then launch again.
    always_comb begin
        scan_last_field = scan_round == ROUND_RELAUNCH;
        field_moved     = scan_moved || scan_best != scan_origin;
        next_field      = scan_field + 4'd1;
        next_round      = scan_round;
        if (scan_round == ROUND_LAUNCH) begin
            next_field = SCAN_STEP;
            next_round = ROUND_FIRST;
        end else if (scan_field == SCAN_SKEWFALL) begin
            if (scan_round == ROUND_FIRST
                || field_moved && scan_pass != SECOND_PASSES - 2'd1) begin
                next_field = SCAN_STEP;
                next_round = ROUND_SECOND;
            end else begin
                next_field = SCAN_LAUNCH;
                next_round = ROUND_RELAUNCH;
            end
        end
        field_now = lane_view.echo_code;

        // settings of the next field's scan
        start_fine = 1'b1;
        start_code = 6'd0;
        start_last = field_top(next_field);
        if (next_round == ROUND_FIRST && field_coarse(next_field)) begin
            start_fine = 1'b0;
            start_code = 6'd2;
            start_last = field_top(next_field) - 6'd1;
        end else if (next_round == ROUND_SECOND) begin
            start_code = field_now == 6'd0 ? 6'd0 : field_now - 6'd1;
            start_last = field_now == field_top(next_field) ? field_now : field_now + 6'd1;
        end
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run <= RUN_IDLE; run_after_ask <= RUN_IDLE; running <= 1'b0; finished <= 1'b0;
            far_pass <= 1'b0; far_timeout <= 1'b0; far_absent <= 1'b0;
            lane_index <= '0; lane_dropped <= '0; step_time <= '0; far_time <= '0;
            sequence_measure <= 1'b0; measure_command <= '0; measure_on_duty <= 1'b0;
            search_go <= 1'b0; search_field <= FIELD_TRIM; search_test <= TEST_HALF;
            search_comparator <= '0; search_low <= '0; search_high <= '0; search_total <= '0;
            ask_go <= 1'b0; ask_command <= SIDE_IDLE; ask_kind <= '0;
            scan_field <= '0; scan_round <= '0; scan_fine <= 1'b0; scan_skip <= 1'b0;
            scan_code <= '0; scan_last <= '0; scan_origin <= '0; scan_pass <= '0;
            scan_moved <= 1'b0;
            scan_best <= '0; spread <= '0; spread_best <= '0; edge_any <= '0; edge_all <= '0;
            plateau_start <= '0; on_plateau <= 1'b0; scan_centre <= '0;
            edge_any_known <= 1'b0; edge_all_known <= 1'b0; wide <= 1'b0;
            rot_clean <= '0; rot_index <= '0; run_length <= '0; run_best <= '0; run_end <= '0;
            window_low <= '0; window_high <= '0; rot_probe <= '0; probe_high <= 1'b0;
            current_step <= '0; lane_write <= 1'b0; lane_write_mid <= 1'b0;
            lane_write_cal <= 1'b0;
            lane_write_mode <= MODE_PRBS7;
            measure_on_width <= 1'b0; width_bracket <= 1'b0;
            width_field <= '0; width_read <= '0; width_phase <= '0; width_low <= '0;
            width_high <= '0; width_code <= '0; width_sum <= '0; sum_low <= '0; sum_high <= '0;
            width_ok <= 1'b0; width_again <= 1'b0; width_narrow <= 1'b0; pattern_r <= '0;
            eye_rot_base <= '0; eye_rot_at <= '0; eye_dac_base <= '0; eye_dac_at <= '0;
            eye_count <= '0; eye_valid <= 1'b0; eye_busy <= 1'b0; eye_failed <= 1'b0;
        end else begin
            sequence_measure <= 1'b0;
            search_go  <= 1'b0;
            ask_go     <= 1'b0;
            lane_write <= 1'b0;
            step_time  <= step_time + 24'd1;

            case (run)
                RUN_IDLE:
                    if (eye_start) begin
                        running    <= 1'b1;
                        eye_busy   <= 1'b1;
                        eye_failed <= 1'b0;
                        eye_valid  <= 1'b0;
                        lane_index <= eye_lane;
                        step_time  <= '0;
                        run        <= RUN_EYE;
                    end else if (start_write) begin
                        running      <= 1'b1;
                        finished     <= 1'b0;
                        far_pass     <= 1'b0;
                        far_timeout  <= 1'b0;
                        far_absent   <= 1'b0;
                        lane_dropped <= '0;
                        step_time    <= '0;
                        width_again  <= 1'b0;
                        if (control_leader) run <= RUN_CLOCK;
                        else                run <= RUN_WAIT_TRAIN;
                    end

                RUN_WAIT_TRAIN: begin
                    step_time <= '0;
                    if (train_requested) run <= RUN_CLOCK;
                end

                // every lane's forwarded clocks, or a time-out
                RUN_CLOCK: begin
                    current_step <= STEP_CLOCK;
                    if (present == '1 || step_time >= handshake_limit) begin
                        lane_dropped <= ~present;
                        lane_index   <= '0;
                        step_time    <= '0;
                        if (control_width_only) run <= RUN_WIDTH_ASK;
                        else                    run <= RUN_DUTY;
                    end
                end

                // duty detector to half high
                RUN_DUTY: begin
                    current_step <= STEP_DUTY;
                    if (lane_dropped[lane_index]) run <= RUN_LANE_END;
                    else begin
                        measure_on_duty  <= 1'b1;
                        measure_on_width <= 1'b0;
                        search_field    <= FIELD_DCC;
                        search_test     <= TEST_HALF;
                        search_low      <= 9'sd0;
                        search_high     <= 9'sd15;
                        search_total    <= 18'(duty_window);
                        search_go       <= 1'b1;
                        run             <= RUN_DUTY_WAIT;
                    end
                end
                RUN_DUTY_WAIT:
                    if (search_done) run <= RUN_LANE_END;

                // both ends idle at mid, each comparator to half ones
                RUN_OFFSET_ASK: begin
                    current_step  <= STEP_OFFSET;
                    ask_kind      <= SIDE_IDLE;
                    run_after_ask <= RUN_OFFSET;
                    run           <= RUN_ASKING;
                end
                RUN_OFFSET: begin
                    current_step <= STEP_OFFSET;
                    if (lane_dropped[lane_index] || far_absent) run <= RUN_LANE_END;
                    else begin
                        lane_write        <= 1'b1;
                        lane_write_mid    <= 1'b1;
                        lane_write_cal    <= control_cal_shorted;
                        lane_write_mode   <= MODE_PRBS7;
                        measure_on_duty   <= 1'b0;
                        measure_command   <= {1'b0, OPERATION_ONES,
                                              4'b0001 << search_comparator, ones_window};
                        search_field      <= FIELD_TRIM;
                        search_test       <= TEST_HALF;
                        search_low        <= 9'sd0;
                        search_high       <= 9'sd63;
                        search_total      <= {ones_window, 3'b000};
                        search_go         <= 1'b1;
                        run               <= RUN_OFFSET_WAIT;
                    end
                end
                RUN_OFFSET_WAIT:
                    if (search_done) begin
                        if (search_failed || search_comparator == 2'd3) begin
                            search_comparator <= '0;
                            run               <= RUN_LANE_END;
                        end else begin
                            search_comparator <= search_comparator + 2'd1;
                            run               <= RUN_OFFSET;
                        end
                    end

                // far end at mid, local PRBS: launch, the replica fields, launch
                RUN_ECHO_ASK: begin
                    current_step  <= STEP_ECHO;
                    ask_kind      <= SIDE_IDLE;
                    run_after_ask <= RUN_ECHO;
                    run           <= RUN_ASKING;
                end
                RUN_ECHO: begin
                    current_step <= STEP_ECHO;
                    if (lane_dropped[lane_index] || far_absent) run <= RUN_LANE_END;
                    else begin
                        lane_write      <= 1'b1;
                        lane_write_mid  <= 1'b0;
                        lane_write_cal  <= 1'b0;
                        lane_write_mode <= MODE_PRBS7;
                        scan_field      <= SCAN_LAUNCH;
                        scan_round      <= ROUND_LAUNCH;
                        scan_pass       <= '0;
                        scan_fine       <= 1'b1;
                        scan_skip       <= 1'b0;
                        scan_code       <= 6'd0;
                        scan_last       <= 6'd7;
                        spread_best     <= NO_SPREAD;
                        scan_best       <= 6'(lane_view.launch);
                        scan_origin     <= 6'(lane_view.launch);
                        edge_any_known  <= 1'b0;
                        edge_all_known  <= 1'b0;
                        wide            <= 1'b0;
                        on_plateau      <= 1'b0;
                        run             <= RUN_ECHO_SET;
                    end
                end
                RUN_ECHO_SET: run <= RUN_ECHO_ANY;
                // Each edge is first looked for within EDGE_BRACKET codes of
                // where it was at the last setting, and over the whole DAC
                // range only when it is not there.
                RUN_ECHO_ANY: begin
                    measure_on_duty <= 1'b0;
                    measure_command <= {1'b0, OPERATION_ONES, 4'b1111, ones_window};
                    search_field    <= FIELD_DAC;
                    search_test     <= TEST_ANY;
                    search_low      <= bracket_low(edge_any, edge_any_known && !wide);
                    search_high     <= bracket_high(edge_any, edge_any_known && !wide);
                    search_total    <= {ones_window, 5'b00000};
                    search_go       <= 1'b1;
                    run             <= RUN_ECHO_ANY_WAIT;
                end
                RUN_ECHO_ANY_WAIT:
                    if (search_done) begin
                        if (search_failed) run <= RUN_LANE_END;
                        else if (!search_found && edge_any_known && !wide) begin
                            wide <= 1'b1;
                            run  <= RUN_ECHO_ANY;
                        end else begin
                            wide           <= 1'b0;
                            edge_any       <= search_result;
                            edge_any_known <= search_found;
                            run            <= RUN_ECHO_ALL;
                        end
                    end
                RUN_ECHO_ALL: begin
                    search_test <= TEST_ALL;
                    search_low  <= bracket_low(edge_all, edge_all_known && !wide);
                    search_high <= bracket_high(edge_all, edge_all_known && !wide);
                    search_go   <= 1'b1;
                    run         <= RUN_ECHO_ALL_WAIT;
                end
                RUN_ECHO_ALL_WAIT:
                    if (search_done) begin
                        if (search_failed) run <= RUN_LANE_END;
                        else if (!search_found && edge_all_known && !wide) begin
                            wide <= 1'b1;
                            run  <= RUN_ECHO_ALL;
                        end else begin
                            wide           <= 1'b0;
                            edge_all       <= search_result;
                            edge_all_known <= search_found;
                            if (search_found && edge_any_known)
                                spread <= 8'(search_result > edge_any ? search_result - edge_any
                                                                      : edge_any - search_result);
                            else
                                spread <= NO_SPREAD;
                            run <= RUN_ECHO_BEST;
                        end
                    end
                // Launch takes the middle of the run of codes whose spread is
                // within two codes of the best, because a spread that flat
                // says only that no echo edge reaches a sampling instant.
                RUN_ECHO_BEST: begin
                    if (scan_field != SCAN_LAUNCH) begin
                        if (spread < spread_best
                            || spread == spread_best && scan_code == scan_origin) begin
                            spread_best <= spread;
                            scan_best   <= scan_code;
                        end
                    end else if (9'(spread) + 9'd2 < 9'(spread_best)) begin
                        spread_best    <= spread;
                        plateau_start  <= scan_code;
                        scan_best      <= scan_code;
                        on_plateau     <= 1'b1;
                    end else if (on_plateau && 9'(spread) <= 9'(spread_best) + 9'd2
                                 && spread != NO_SPREAD) begin
                        if (spread < spread_best) spread_best <= spread;
                        scan_best <= (plateau_start + scan_code) >> 1;
                    end else
                        on_plateau <= 1'b0;
                    run <= RUN_ECHO_NEXT;
                end
                // The fine pass skips the coarse code it is centred on. A
                // field whose every setting lost an edge keeps its code.
                RUN_ECHO_NEXT:
                    if (scan_next <= scan_last) begin
                        scan_code <= scan_next;
                        run       <= RUN_ECHO_SET;
                    end else if (!scan_fine) begin
                        scan_fine   <= 1'b1;
                        scan_skip   <= 1'b1;
                        scan_centre <= scan_best;
                        scan_code   <= scan_best >= 6'd2 ? scan_best - 6'd2 : 6'd0;
                        scan_last   <= scan_best + 6'd2 > field_top(scan_field)
                                     ? field_top(scan_field) : scan_best + 6'd2;
                        run         <= RUN_ECHO_SET;
                    end else if (!scan_last_field) begin
                        scan_field  <= next_field;
                        scan_round  <= next_round;
                        scan_moved  <= next_field != SCAN_STEP && field_moved;
                        if (scan_round == ROUND_SECOND && next_round == ROUND_SECOND
                            && next_field == SCAN_STEP)
                            scan_pass <= scan_pass + 2'd1;
                        scan_fine   <= start_fine;
                        scan_skip   <= 1'b0;
                        scan_code   <= start_code;
                        scan_last   <= start_last;
                        scan_best   <= field_now;
                        scan_origin <= field_now;
                        spread_best <= NO_SPREAD;
                        on_plateau  <= 1'b0;
                        run         <= RUN_ECHO_SET;
                    end else
                        run <= RUN_LANE_END;

                // Far end sending PRBS7: error-free window over every fourth
                // rot code of one 8 GHz turn. This end idles at mid, so that
                // the echo of a replica not yet trimmed cannot move the window.
                RUN_ROT_ASK: begin
                    current_step  <= STEP_ROT;
                    ask_kind      <= SIDE_SEND;
                    run_after_ask <= RUN_ROT;
                    run           <= RUN_ASKING;
                end
                RUN_ROT: begin
                    current_step <= STEP_ROT;
                    if (lane_dropped[lane_index] || far_absent) run <= RUN_LANE_END;
                    else begin
                        lane_write      <= 1'b1;
                        lane_write_mid  <= 1'b1;
                        lane_write_cal  <= 1'b0;
                        lane_write_mode <= MODE_PRBS7;
                        rot_index       <= '0;
                        measure_on_duty <= 1'b0;
                        measure_command <= {1'b0, OPERATION_ERRORS, 4'b0000, error_window};
                        run             <= RUN_ROT_MEASURE;
                    end
                end
                RUN_ROT_MEASURE: begin
                    sequence_measure <= 1'b1;
                    run        <= RUN_ROT_WAIT;
                end
                RUN_ROT_WAIT:
                    if (measure_done) begin
                        if (measure_failed) run <= RUN_LANE_END;
                        else begin
                            rot_clean[rot_index[3:0]] <= measure_count == 16'd0;
                            if (rot_index == 7'd15) begin
                                rot_index  <= '0;
                                run_length <= '0;
                                run_best   <= '0;
                                run        <= RUN_ROT_FIND;
                            end else begin
                                rot_index <= rot_index + 7'd1;
                                run       <= RUN_ROT_MEASURE;
                            end
                        end
                    end
                // longest circular run of clean codes, walked twice round
                RUN_ROT_FIND: begin
                    if (rot_clean[rot_index[3:0]]) begin
                        if (run_length < 7'd16) run_length <= run_length + 7'd1;
                        if (run_length + 7'd1 > run_best && run_length < 7'd16) begin
                            run_best <= run_length + 7'd1;
                            run_end  <= rot_index[3:0];
                        end
                    end else
                        run_length <= '0;
                    rot_index <= rot_index + 7'd1;
                    if (rot_index == 7'd31) begin
                        window_low  <= 6'({run_end, 2'b00} - {run_best[4:0], 2'b00} + 6'd4);
                        window_high <= {run_end, 2'b00};
                        probe_high  <= 1'b0;
                        if (run_best == 7'd0 || run_best == 7'd16) run <= RUN_ROT_SET;
                        else                                       run <= RUN_ROT_EDGE;
                    end
                end
                // Each edge of the window is probed once half way to the
                // next coarse code, which halves the window's uncertainty.
                RUN_ROT_EDGE: begin
                    rot_probe        <= probe_high ? window_high + 6'd2 : window_low - 6'd2;
                    sequence_measure <= 1'b1;
                    run              <= RUN_ROT_EDGE_WAIT;
                end
                RUN_ROT_EDGE_WAIT:
                    if (measure_done) begin
                        if (measure_failed) run <= RUN_LANE_END;
                        else begin
                            if (measure_count == 16'd0) begin
                                if (probe_high) window_high <= rot_probe;
                                else            window_low  <= rot_probe;
                            end
                            probe_high <= 1'b1;
                            if (probe_high) run <= RUN_ROT_SET;
                            else            run <= RUN_ROT_EDGE;
                        end
                    end
                RUN_ROT_SET: run <= RUN_LANE_END;

                // Far end at mid, this end sending fixed words. Each field is
                // bisected on the sign of a sum of four flip codes of the
                // detector reference, one for each of the field's patterns.
                RUN_WIDTH_ASK: begin
                    current_step  <= STEP_WIDTH;
                    ask_kind      <= SIDE_IDLE;
                    run_after_ask <= RUN_WIDTH;
                    run           <= RUN_ASKING;
                end
                RUN_WIDTH: begin
                    current_step <= STEP_WIDTH;
                    if (lane_dropped[lane_index] || far_absent) run <= RUN_LANE_END;
                    else begin
                        lane_write       <= 1'b1;
                        lane_write_mid   <= 1'b0;
                        lane_write_cal   <= 1'b0;
                        lane_write_mode  <= MODE_MARKER;
                        measure_on_duty  <= 1'b1;
                        measure_on_width <= 1'b1;
                        width_field      <= WIDTH_PHASE2;
                        width_ok         <= 1'b1;
                        width_bracket    <= 1'b0;
                        run              <= RUN_WIDTH_FIELD;
                    end
                end
                // The rerun at echo's launch code looks within two codes of
                // the last ones first and over the whole field only when the
                // sign does not change there.
                RUN_WIDTH_FIELD: begin
                    width_narrow <= width_again;
                    width_low    <= width_again && width_now > 5'd2 ? width_now - 5'd2 : 5'd0;
                    width_high   <= width_again && width_now + 5'd2 < width_top ? width_now + 5'd2
                                                                              : width_top;
                    width_code   <= width_again && width_now > 5'd2 ? width_now - 5'd2 : 5'd0;
                    width_phase  <= 2'd0;
                    width_read   <= 2'd0;
                    width_sum    <= '0;
                    run          <= RUN_WIDTH_CODE;
                end
                // Every search after a lane's first looks within BRACKET
                // codes of the last flip code, and over the whole range only
                // when the flip is not there.
                RUN_WIDTH_CODE: begin
                    pattern_r    <= width_pattern(width_field, width_read);
                    search_field <= FIELD_TXREF;
                    search_test  <= TEST_HALF;
                    search_low   <= width_bracket && txref_r > 9'(WIDTH_BRACKET)
                                  ? 10'(txref_r) - 10'(WIDTH_BRACKET) : 10'sd0;
                    search_high  <= width_bracket && txref_r < 9'(511 - WIDTH_BRACKET)
                                  ? 10'(txref_r) + 10'(WIDTH_BRACKET) : 10'sd511;
                    search_total <= 18'(width_window);
                    search_go    <= 1'b1;
                    run          <= RUN_WIDTH_REF_WAIT;
                end
                RUN_WIDTH_REF_WAIT:
                    if (search_done) begin
                        if (search_failed) run <= RUN_LANE_END;
                        else if (!search_found && width_bracket) begin
                            width_bracket <= 1'b0;
                            run           <= RUN_WIDTH_CODE;
                        end else begin
                            if (!search_found) width_ok <= 1'b0;
                            width_bracket <= 1'b1;
                            width_sum     <= !width_read[1] ? width_sum + 12'(search_result)
                                                            : width_sum - 12'(search_result);
                            width_read    <= width_read + 2'd1;
                            if (width_read == 2'd3) run <= RUN_WIDTH_DECIDE;
                            else                    run <= RUN_WIDTH_CODE;
                        end
                    end
                // Both ends first, then bisection. With no change of sign in
                // range the end nearer zero is kept and the step fails.
                RUN_WIDTH_DECIDE: begin : width_decide
                    logic [4:0]         low, high;
                    logic signed [11:0] low_sum, high_sum;
                    low      = width_low;
                    high     = width_high;
                    low_sum  = sum_low;
                    high_sum = width_sum;
                    if (width_phase == 2'd2) begin
                        high_sum = sum_high;
                        if (width_sum <= 0) begin
                            low     = width_code;
                            low_sum = width_sum;
                        end else begin
                            high     = width_code;
                            high_sum = width_sum;
                        end
                    end
                    width_low  <= low;
                    width_high <= high;
                    sum_low    <= low_sum;
                    sum_high   <= high_sum;
                    width_sum  <= '0;
                    if (width_phase == 2'd0) begin
                        sum_low     <= width_sum;
                        width_code  <= width_high;
                        width_phase <= 2'd1;
                        run         <= RUN_WIDTH_CODE;
                    end else if (width_phase == 2'd1 && (sum_low > 0 || width_sum < 0)) begin
                        if (width_narrow) begin
                            width_narrow <= 1'b0;
                            width_low    <= 5'd0;
                            width_high   <= width_top;
                            width_code   <= 5'd0;
                            width_phase  <= 2'd0;
                            run          <= RUN_WIDTH_CODE;
                        end else begin
                            width_ok   <= 1'b0;
                            width_code <= size(sum_low) <= size(width_sum) ? width_low
                                                                            : width_high;
                            run        <= RUN_WIDTH_SET;
                        end
                    end else if (high - low <= 5'd1) begin
                        width_code <= size(low_sum) < size(high_sum) ? low : high;
                        run        <= RUN_WIDTH_SET;
                    end else begin
                        width_code  <= 5'((6'(low) + 6'(high)) >> 1);
                        width_phase <= 2'd2;
                        run         <= RUN_WIDTH_CODE;
                    end
                end
                RUN_WIDTH_SET:
                    if (width_field == WIDTH_DIST) begin
                        lane_write      <= 1'b1;
                        lane_write_mid  <= 1'b0;
                        lane_write_cal  <= 1'b0;
                        lane_write_mode <= MODE_PRBS7;
                        run             <= RUN_LANE_END;
                    end else begin
                        width_field <= width_field + 2'd1;
                        run         <= RUN_WIDTH_FIELD;
                    end

                // far end sending the marker: word order by bit slip
                RUN_SLIP_ASK: begin
                    current_step  <= STEP_SLIP;
                    ask_kind      <= SIDE_ALIGN;
                    run_after_ask <= RUN_SLIP;
                    run           <= RUN_ASKING;
                end
                RUN_SLIP: begin
                    current_step <= STEP_SLIP;
                    if (lane_dropped[lane_index] || far_absent) run <= RUN_LANE_END;
                    else begin
                        measure_on_duty <= 1'b0;
                        measure_command <= {1'b0, OPERATION_ALIGN, 4'b0000, 16'd0};
                        sequence_measure <= 1'b1;
                        run             <= RUN_SLIP_WAIT;
                    end
                end
                RUN_SLIP_WAIT:
                    if (measure_done) run <= RUN_LANE_END;

                // mission: far end back to PRBS7, then the far receiver
                RUN_SEND_ASK: begin
                    ask_kind      <= SIDE_SEND;
                    if (control_leader) run_after_ask <= RUN_FAR_ASK;
                    else                run_after_ask <= RUN_DONE_ASK;
                    run           <= RUN_ASKING;
                end
                // the far receiver needs this end's transmitter
                RUN_FAR_ASK: begin
                    ask_kind      <= SIDE_TRAIN;
                    run_after_ask <= RUN_FAR_WAIT;
                    far_time      <= '0;
                    if (lane_dropped == '1 || !control_far_train) run <= RUN_FINISH;
                    else                                         run <= RUN_ASKING;
                end
                RUN_FAR_WAIT: begin
                    far_time <= far_time + 24'd1;
                    step_time <= '0;
                    if (far_absent) run <= RUN_FINISH;
                    else if (far_finished) begin
                        far_pass <= 1'b1;
                        run      <= RUN_FINISH;
                    end else if (far_time >= far_limit) begin
                        far_timeout <= 1'b1;
                        run         <= RUN_FINISH;
                    end
                end
                RUN_DONE_ASK: begin
                    ask_kind      <= SIDE_DONE;
                    run_after_ask <= RUN_FINISH;
                    run           <= RUN_ASKING;
                end

                // one sideband request, skipped once the far end has missed one
                RUN_ASKING:
                    if (far_absent) begin
                        lane_index <= '0;
                        step_time  <= '0;
                        run        <= run_after_ask;
                    end else if (!ask_go && ask == ASK_IDLE && !ask_done) begin
                        ask_command <= ask_kind;
                        ask_go      <= 1'b1;
                        run         <= RUN_ASKING;
                    end else if (ask_done) begin
                        if (ask_timeout) begin
                            far_absent <= 1'b1;
                            if (ask_kind == SIDE_TRAIN) far_timeout <= 1'b1;
                        end
                        lane_index <= '0;
                        step_time  <= '0;
                        run        <= run_after_ask;
                    end

                // Eye scan: rot offsets outer, DAC codes inner, one error count
                // of eye_dwell words a point, each held until the host takes it.
                // The lane's own codes come back at the end.
                RUN_EYE: begin
                    eye_rot_base    <= lane_view.rot;
                    eye_dac_base    <= lane_view.dac;
                    eye_rot_at      <= eye_rot_low;
                    eye_dac_at      <= eye_dac_low;
                    measure_on_duty <= 1'b0;
                    measure_command <= {1'b0, OPERATION_ERRORS, 4'b0000, eye_dwell};
                    if (!present[lane_index]) begin
                        eye_failed <= 1'b1;
                        run        <= RUN_EYE_END;
                    end else
                        run <= RUN_EYE_SET;
                end
                RUN_EYE_SET: begin
                    step_time        <= '0;
                    sequence_measure <= 1'b1;
                    run              <= RUN_EYE_WAIT;
                end
                RUN_EYE_WAIT:
                    if (measure_done) begin
                        if (measure_failed) begin
                            eye_failed <= 1'b1;
                            run        <= RUN_EYE_END;
                        end else begin
                            eye_count <= measure_count;
                            eye_valid <= 1'b1;
                            run       <= RUN_EYE_POST;
                        end
                    end
                RUN_EYE_POST:
                    if (eye_acknowledge) begin
                        eye_valid <= 1'b0;
                        if (eye_dac_next <= $signed({eye_dac_high[7], eye_dac_high})
                            && eye_dac_step != 4'd0) begin
                            eye_dac_at <= eye_dac_next[7:0];
                            run        <= RUN_EYE_SET;
                        end else if (eye_rot_next <= $signed({eye_rot_high[6], eye_rot_high})
                                     && eye_rot_step != 4'd0) begin
                            eye_dac_at <= eye_dac_low;
                            eye_rot_at <= eye_rot_next[6:0];
                            run        <= RUN_EYE_SET;
                        end else
                            run <= RUN_EYE_END;
                    end
                RUN_EYE_END: begin
                    running  <= 1'b0;
                    eye_busy <= 1'b0;
                    run      <= RUN_IDLE;
                end

                // status of the step just run on this lane, then the next
                RUN_LANE_END: begin
                    step_time <= '0;
                    pattern_r <= '0;
                    if (lane_index == LANE_BITS'(LANES - 1)) begin
                        lane_index <= '0;
                        // Rot goes before echo, because launch is judged at
                        // the sampling instants that rot sets. The width step
                        // runs before echo and again at the launch code that
                        // echo calibration leaves.
                        case (current_step)
                            STEP_CLOCK, STEP_DUTY: run <= RUN_OFFSET_ASK;
                            STEP_OFFSET:           run <= RUN_ROT_ASK;
                            STEP_ROT:              run <= RUN_WIDTH_ASK;
                            STEP_WIDTH:
                                if (control_width_only) run <= RUN_FINISH;
                                else if (width_again)   run <= RUN_SLIP_ASK;
                                else                    run <= RUN_ECHO_ASK;
                            STEP_ECHO: begin
                                width_again <= 1'b1;
                                run         <= RUN_WIDTH_ASK;
                            end
                            default:               run <= RUN_SEND_ASK;
                        endcase
                    end else begin
                        lane_index <= lane_index + 1'b1;
                        case (current_step)
                            STEP_DUTY:   run <= RUN_DUTY;
                            STEP_OFFSET: run <= RUN_OFFSET;
                            STEP_ECHO:   run <= RUN_ECHO;
                            STEP_ROT:    run <= RUN_ROT;
                            STEP_WIDTH:  run <= RUN_WIDTH;
                            default:     run <= RUN_SLIP;
                        endcase
                    end
                end

                RUN_FINISH: begin
                    running  <= 1'b0;
                    finished <= 1'b1;
                    run      <= RUN_IDLE;
                end

                default: run <= RUN_IDLE;
            endcase

            if (abort) begin
                lane_dropped[lane_index] <= 1'b1;
                run                      <= RUN_LANE_END;
            end

            // any failed measurement leaves the lane out of later steps
            if (measure_done && measure_failed) lane_dropped[lane_index] <= 1'b1;
        end


    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    assign start_write = write && address == 8'h00 && write_data[0];

    // a scan starts from 0x0E; a write to 0x0D hands back the point read there
    assign eye_start       = write && !running && address == 8'h0E && write_data[0];
    assign eye_acknowledge = write && address == 8'h0D;

    // middle of the clean window, which may wrap round the turn
    logic [5:0] rot_span;
    logic [6:0] rot_centre;
    assign rot_span   = window_high - window_low;
    assign rot_centre = {1'b0, window_low + (rot_span >> 1)};

    // global registers
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            control_leader <= 1'b1; control_cal_shorted <= 1'b0; control_far_train <= 1'b1;
            control_width_only <= 1'b0;
            error_window <= 16'd32; ones_window <= 16'd16; duty_window <= 16'd128;
            width_window <= 16'd16; txref_r <= 9'd256;
            handshake_limit <= 24'd2048; step_limit <= 24'd1 << 20; far_limit <= 24'd1 << 22;
            last_count <= '0;
            eye_dac_low <= 8'h80; eye_dac_high <= 8'h7F; eye_dac_step <= 4'd1;
            eye_rot_low <= '0; eye_rot_high <= '0; eye_rot_step <= 4'd1;
            eye_dwell <= 16'd1024; eye_lane <= '0;
        end else begin
            if (write && !running) begin
                if (address == 8'h00) begin
                    control_leader      <= write_data[1];
                    control_width_only  <= write_data[4];
                    control_cal_shorted <= write_data[2];
                    control_far_train   <= !write_data[3];
                end
                if (address == 8'h02) {ones_window, error_window} <= write_data;
                if (address == 8'h03) duty_window     <= write_data[15:0];
                if (address == 8'h04) handshake_limit <= write_data[23:0];
                if (address == 8'h05) step_limit      <= write_data[23:0];
                if (address == 8'h06) far_limit       <= write_data[23:0];
                if (address == 8'h09) {txref_r, width_window} <= write_data[24:0];
                if (address == 8'h0A) begin
                    eye_dac_low  <= write_data[7:0];
                    eye_dac_high <= write_data[15:8];
                    eye_dac_step <= write_data[19:16];
                    eye_lane     <= LANE_BITS'(write_data[27:24]);
                end
                if (address == 8'h0B) begin
                    eye_rot_low  <= write_data[6:0];
                    eye_rot_high <= write_data[14:8];
                    eye_rot_step <= write_data[19:16];
                end
                if (address == 8'h0C) eye_dwell <= write_data[15:0];
            end
            if (search_write && search_field == FIELD_TXREF) txref_r <= search_code[8:0];
            if (measure_done && !measure_failed) last_count <= measure_count;
        end

    // What the sequencer writes into the lane it is working on
    logic       trim_write, dac_write, dcc_write, echo_write, rot_write, width_write;
    logic       txwidth_write, txwen_write;
    logic       spread_write, slip_write, status_write, flat_write, timeout_write;
    logic [6:0] rot_value;
    logic [5:0] width_value, echo_value;
    logic [7:0] dac_value;
    logic       status_pass, status_timeout, field_done;

    assign field_done = run == RUN_ECHO_NEXT && scan_fine && scan_next > scan_last;

    always_comb begin
        trim_write   = search_write && search_field == FIELD_TRIM;
        dcc_write    = search_write && search_field == FIELD_DCC;
        txwidth_write = run == RUN_WIDTH_CODE || run == RUN_WIDTH_SET;
        txwen_write   = run == RUN_WIDTH || run == RUN_LANE_END;
        dac_write    = search_write && search_field == FIELD_DAC || run == RUN_ECHO_BEST
                       || run == RUN_EYE_SET || run == RUN_EYE_END;
        case (run)
            RUN_ECHO_BEST: dac_value = 8'd0;
            RUN_EYE_SET:   dac_value = eye_dac_at;
            RUN_EYE_END:   dac_value = eye_dac_base;
            default:       dac_value = search_code[7:0];
        endcase

        // the echo field under scan takes each setting, then its best
        echo_write   = run == RUN_ECHO_SET || field_done;
        echo_value   = run == RUN_ECHO_SET ? scan_code : scan_best;
        spread_write = field_done && scan_last_field;

        rot_write    = run == RUN_ROT_MEASURE || run == RUN_ROT_EDGE || run == RUN_ROT_SET
                       || run == RUN_EYE_SET || run == RUN_EYE_END;
        case (run)
            RUN_EYE_SET:     rot_value = eye_rot_base + eye_rot_at;
            RUN_EYE_END:     rot_value = eye_rot_base;
            RUN_ROT_MEASURE: rot_value = {1'b0, rot_index[3:0], 2'b00};
            RUN_ROT_EDGE:    rot_value = {1'b0, probe_high ? window_high + 6'd2 : window_low - 6'd2};
            default:         rot_value = run_best == 7'd0 ? 7'd0
                                       : run_best == 7'd16 ? 7'd32 : rot_centre;
        endcase
        width_write  = run == RUN_ROT_SET;
        width_value  = run_best == 7'd0 ? 6'd0 : run_best == 7'd16 ? 6'd63 : rot_span + 6'd1;
        slip_write   = run == RUN_SLIP_WAIT && measure_done && !measure_failed;
        flat_write   = run == RUN_OFFSET_WAIT && search_done && !search_found;

        // pass, fail or time-out of one step
        status_write   = 1'b1;
        status_pass    = 1'b0;
        status_timeout = 1'b0;
        if (run == RUN_DUTY_WAIT && search_done) begin
            status_pass    = search_found;
            status_timeout = search_failed;
        end else if (run == RUN_OFFSET_WAIT && search_done
                     && (search_failed || search_comparator == 2'd3)) begin
            status_pass    = !search_failed && search_found && lane_view.flat == 4'b0;
            status_timeout = search_failed;
        end else if (field_done && scan_last_field)
            status_pass = spread_best != NO_SPREAD;
        else if ((run == RUN_ECHO_ANY_WAIT || run == RUN_ECHO_ALL_WAIT) && search_done
                 && search_failed)
            status_timeout = 1'b1;
        else if (run == RUN_ROT_WAIT && measure_done && measure_failed)
            status_timeout = 1'b1;
        else if (run == RUN_ROT_SET)
            status_pass = run_best != 7'd0
                          && (run_best == 7'd16 || rot_span + 6'd1 >= 6'(ROT_WINDOW_MINIMUM));
        else if (run == RUN_SLIP_WAIT && measure_done) begin
            status_pass    = !measure_failed && result[22*lane_index + 21];
            status_timeout = measure_failed;
        end else if (run == RUN_WIDTH_SET && width_field == WIDTH_DIST)
            status_pass = width_ok;
        else if (run == RUN_WIDTH_REF_WAIT && search_done && search_failed)
            status_timeout = 1'b1;
        else
            status_write = 1'b0;

        // steps cut short: overrun, or a far end that missed its handshake
        timeout_write = abort || (run == RUN_OFFSET || run == RUN_ECHO || run == RUN_ROT
                                  || run == RUN_SLIP || run == RUN_WIDTH)
                                 && far_absent && !lane_dropped[lane_index];
    end

    // ------------------------------------------------------------------------
    // Lane code writes
    // ------------------------------------------------------------------------
    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            code_select[l] = lane_index == LANE_BITS'(l);
            bus_select[l]  = address[6:3] == 4'(l);
        end
    end

    // bus, held off while training runs
    assign code_control.bus_write = write && !running && address[7];
    assign code_control.word      = address[2:0];
    assign code_control.data      = write_data[28:0];

    // far end's commands
    assign code_control.answer_write = answer_write;
    assign code_control.answer_mid   = answer_command == SIDE_IDLE;
    assign code_control.answer_mode  = answer_command == SIDE_ALIGN ? MODE_MARKER : MODE_PRBS7;

    // sequencer
    assign code_control.mode_write     = lane_write;
    assign code_control.mid            = lane_write_mid;
    assign code_control.cal            = lane_write_cal;
    assign code_control.mode           = lane_write_mode;
    assign code_control.trim_write     = trim_write;
    assign code_control.flat_write     = flat_write;
    assign code_control.comparator     = search_comparator;
    assign code_control.search_code    = search_code[7:0];
    assign code_control.dcc_write      = dcc_write;
    assign code_control.txwen_write    = txwen_write;
    assign code_control.txwen          = run == RUN_WIDTH;
    assign code_control.txwidth_write  = txwidth_write;
    assign code_control.width_field    = width_field;
    assign code_control.width_code     = width_code;
    assign code_control.dac_write      = dac_write;
    assign code_control.dac            = dac_value;
    assign code_control.echo_write     = echo_write;
    assign code_control.echo_field     = scan_field;
    assign code_control.echo_value     = echo_value;
    assign code_control.view_field     = next_field;
    assign code_control.spread_write   = spread_write;
    assign code_control.spread         = spread_best;
    assign code_control.rot_write      = rot_write;
    assign code_control.rot            = rot_value;
    assign code_control.window_write   = width_write;
    assign code_control.window         = width_value;
    assign code_control.slip_write     = slip_write;
    assign code_control.status_write   = status_write;
    assign code_control.status_pass    = status_pass;
    assign code_control.status_timeout = status_timeout;
    assign code_control.timeout_write  = timeout_write;
    assign code_control.step           = current_step;

    // every lane at once
    assign code_control.clock_status = run == RUN_CLOCK
                                       && (present == '1 || step_time >= handshake_limit);
    assign code_control.step_timeout = run == RUN_ASKING && ask_done && ask_timeout;
    assign code_control.clear        = start_write && !running;

    // ------------------------------------------------------------------------
    // Measurement start
    // ------------------------------------------------------------------------
    assign measure_go = sequence_measure || search == SEARCH_MEASURE;

    // ------------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------------
    logic [31:0] lane_read;

    always_comb begin
        lane_read = '0;
        for (int l = 0; l < LANES; l++)
            lane_read |= read_word[32*l +: 32];
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) read_data <= '0;
        else if (address[7])
            read_data <= lane_read;
        else
            case (address[3:0])
                4'h0: read_data <= {27'b0, control_width_only, !control_far_train,
                                    control_cal_shorted, control_leader, 1'b0};
                4'h1: read_data <= {24'b0, eye_failed, eye_busy, far_absent, far_timeout,
                                    far_pass, train_requested, finished, running};
                4'h2: read_data <= {ones_window, error_window};
                4'h3: read_data <= {16'b0, duty_window};
                4'h4: read_data <= {8'b0, handshake_limit};
                4'h5: read_data <= {8'b0, step_limit};
                4'h6: read_data <= {8'b0, far_limit};
                4'h7: read_data <= 32'(present);
                4'h8: read_data <= {16'b0, last_count};
                4'h9: read_data <= {7'b0, txref_r, width_window};
                4'hA: read_data <= {4'(eye_lane), 4'b0, eye_dac_step, eye_dac_high, eye_dac_low};
                4'hB: read_data <= {12'b0, eye_rot_step, 1'b0, eye_rot_high, 1'b0, eye_rot_low};
                4'hC: read_data <= {16'b0, eye_dwell};
                4'hD: read_data <= {eye_valid, eye_rot_at, eye_dac_at, eye_count};
                default: read_data <= '0;
            endcase
endmodule
