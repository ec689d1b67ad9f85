// ----------------------------------------------------------------------------
// lane_codes.sv : one lane's code and status registers
// ----------------------------------------------------------------------------

package code_bus;

    // Engine to every lane. Sequencer writes land only in the lane whose
    // code_select is high, bus writes in the lane whose bus_select is high.
    typedef struct packed {
        // register bus; word also picks the word read back
        logic        bus_write;
        logic [2:0]  word;
        logic [28:0] data;

        // far end's commands, every lane
        logic        answer_write;
        logic        answer_mid;
        logic [1:0]  answer_mode;

        // sequencer
        logic        mode_write;
        logic        mid;
        logic        cal;
        logic [1:0]  mode;
        logic        trim_write;
        logic        flat_write;
        logic [1:0]  comparator;
        logic [7:0]  search_code;
        logic        dcc_write;
        logic        txwen_write;
        logic        txwen;
        logic        txwidth_write;
        logic [1:0]  width_field;
        logic [4:0]  width_code;
        logic        dac_write;
        logic [7:0]  dac;
        logic        echo_write;
        logic [3:0]  echo_field;
        logic [5:0]  echo_value;
        logic [3:0]  view_field;
        logic        spread_write;
        logic [7:0]  spread;
        logic        rot_write;
        logic [6:0]  rot;
        logic        window_write;
        logic [5:0]  window;
        logic        slip_write;
        logic        status_write;
        logic        status_pass;
        logic        status_timeout;
        logic        timeout_write;
        logic [2:0]  step;

        // every lane
        logic        clock_status;     // clock step's result from each lane's own present
        logic        step_timeout;
        logic        clear;
    } control_t;

    // Selected lane to the engine, zero from every other lane.
    typedef struct packed {
        logic        arrived;          // launch at its goal
        logic [3:0]  flat;
        logic [2:0]  launch;           // binary
        logic [6:0]  rot;
        logic [7:0]  dac;
        logic [4:0]  width_code;       // code of control.width_field
        logic [5:0]  echo_code;        // code of control.view_field
    } view_t;

    // status bit of each step
    localparam int STEP_CLOCK = 0, STEP_DUTY = 1, STEP_OFFSET = 2, STEP_ECHO = 3,
                   STEP_ROT = 4, STEP_SLIP = 5, STEP_WIDTH = 6;

    // echo calibration fields, replica fields in their packing order
    localparam logic [3:0] SCAN_LAUNCH = 4'd0, SCAN_STEP = 4'd1, SCAN_FASTGAIN = 4'd2,
                           SCAN_FASTTIME = 4'd3, SCAN_SLOWGAIN = 4'd4, SCAN_SLOWTIME = 4'd5,
                           SCAN_TAP = 4'd6, SCAN_SKEWRISE = 4'd7, SCAN_SKEWFALL = 4'd8;

    // TX width fields in the order searched
    localparam logic [1:0] WIDTH_PHASE2 = 2'd0, WIDTH_PHASE1 = 2'd1, WIDTH_PHASE3 = 2'd2,
                           WIDTH_DIST = 2'd3;

    localparam logic [1:0] MODE_PRBS7 = 2'd0, MODE_MARKER = 2'd2;

endpackage


module lane_codes
    import code_bus::*;
(
    input  logic        clock,             // configuration clock
    input  logic        reset_n,

    input  control_t    control,
    input  logic        code_select,
    input  logic        bus_select,
    output view_t       view,
    output logic [31:0] read_word,

    input  logic        present,
    input  logic        settled,           // rot, launch and mode delivered
    input  logic [21:0] result,

    // codes
    output logic [23:0] trim,
    output logic [6:0]  rot,
    output logic [2:0]  launch,            // Gray code
    output logic [1:0]  mode,
    output logic [7:0]  dac,
    output logic [27:0] replica,           // step lowest
    output logic [3:0]  dcc,
    output logic [19:0] txphase,           // txphase0 lowest
    output logic [4:0]  txdist,
    output logic        txwen,
    output logic [1:0]  peak,
    output logic        cal,
    output logic        mid
);
    logic [2:0] launch_binary, launch_goal, launch_next;
    logic [4:0] step;
    logic [3:0] fastgain, slowgain;
    logic [2:0] fasttime, slowtime, tap, skewrise, skewfall;
    logic [6:0] pass, fail, timeout;
    logic [3:0] flat;
    logic [5:0] slip;                      // found, slip
    logic [5:0] window;
    logic [7:0] spread;
    logic       bus;

    assign bus     = control.bus_write && bus_select;
    assign replica = {skewfall, skewrise, tap, slowtime, slowgain, fasttime, fastgain, step};

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            trim <= {4{6'd32}}; rot <= '0; launch_goal <= 3'd0;
            dcc <= 4'd8; peak <= 2'd2; dac <= '0;
            txphase <= {4{5'd16}}; txdist <= 5'd16; txwen <= 1'b0;
            step <= 5'd16; fastgain <= 4'd8; fasttime <= 3'd4;
            slowgain <= 4'd8; slowtime <= 3'd4; tap <= 3'd0;
            skewrise <= 3'd4; skewfall <= 3'd4;
            cal <= 1'b0; mid <= 1'b1; mode <= MODE_PRBS7;
            pass <= '0; fail <= '0; timeout <= '0; flat <= '0; slip <= '0; window <= '0;
            spread <= '0;
        end else begin
            // bus, held off while training runs
            if (bus && control.word == 3'd0) trim <= control.data[23:0];
            if (bus && control.word == 3'd1) begin
                rot         <= control.data[6:0];
                launch_goal <= control.data[10:8];
                dcc         <= control.data[15:12];
                peak        <= control.data[17:16];
                step        <= control.data[28:24];
            end
            if (bus && control.word == 3'd2) begin
                dac  <= control.data[7:0];
                cal  <= control.data[16];
                mid  <= control.data[17];
                mode <= control.data[21:20];
            end
            if (bus && control.word == 3'd6) begin
                fastgain <= control.data[3:0];
                fasttime <= control.data[6:4];
                slowgain <= control.data[11:8];
                slowtime <= control.data[14:12];
                tap      <= control.data[18:16];
                skewrise <= control.data[22:20];
                skewfall <= control.data[26:24];
            end
            if (bus && control.word == 3'd7) begin
                txphase <= control.data[19:0];
                txdist  <= control.data[24:20];
                txwen   <= control.data[28];
            end

            // far end's commands
            if (control.answer_write) begin
                mid  <= control.answer_mid;
                mode <= control.answer_mode;
            end

            // sequencer
            if (code_select) begin
                if (control.mode_write) begin
                    mid  <= control.mid;
                    mode <= control.mode;
                    cal  <= control.cal;
                end
                if (control.trim_write)
                    trim[6*control.comparator +: 6] <= control.search_code[5:0];
                if (control.dcc_write)   dcc   <= control.search_code[3:0];
                if (control.txwen_write) txwen <= control.txwen;
                if (control.txwidth_write)
                    case (control.width_field)
                        WIDTH_PHASE2: txphase[14:10] <= control.width_code;
                        WIDTH_PHASE1: txphase[9:5]   <= control.width_code;
                        WIDTH_PHASE3: txphase[19:15] <= control.width_code;
                        default:      txdist         <= control.width_code;
                    endcase
                if (control.dac_write) dac <= control.dac;
                if (control.echo_write)
                    case (control.echo_field)
                        SCAN_LAUNCH:   launch_goal <= control.echo_value[2:0];
                        SCAN_STEP:     step        <= control.echo_value[4:0];
                        SCAN_FASTGAIN: fastgain    <= control.echo_value[3:0];
                        SCAN_FASTTIME: fasttime    <= control.echo_value[2:0];
                        SCAN_SLOWGAIN: slowgain    <= control.echo_value[3:0];
                        SCAN_SLOWTIME: slowtime    <= control.echo_value[2:0];
                        SCAN_TAP:      tap         <= control.echo_value[2:0];
                        SCAN_SKEWRISE: skewrise    <= control.echo_value[2:0];
                        default:       skewfall    <= control.echo_value[2:0];
                    endcase
                if (control.spread_write) spread <= control.spread;
                if (control.rot_write)    rot    <= control.rot;
                if (control.window_write) window <= control.window;
                if (control.slip_write)   slip   <= {result[21], result[20:16]};
                if (control.flat_write)   flat[control.comparator] <= 1'b1;
                if (control.status_write) begin
                    pass[control.step]    <= control.status_pass;
                    fail[control.step]    <= !control.status_pass && !control.status_timeout;
                    timeout[control.step] <= control.status_timeout;
                end
                if (control.timeout_write) timeout[control.step] <= 1'b1;
            end

            // every lane at once
            if (control.clock_status) begin
                pass[STEP_CLOCK]    <= present;
                timeout[STEP_CLOCK] <= !present;
            end
            if (control.step_timeout) timeout[control.step] <= 1'b1;
            if (control.clear) begin
                pass <= '0; fail <= '0; timeout <= '0; flat <= '0;
            end
        end

    // ------------------------------------------------------------------------
    // Launch walk
    // ------------------------------------------------------------------------
    // Launch walks to its goal one code per delivered copy, so the pins,
    // which carry its Gray code, move one at a time.
    assign launch_next = launch_goal > launch_binary ? launch_binary + 3'd1
                                                     : launch_binary - 3'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            launch_binary <= 3'd0;
            launch        <= 3'd0;
        end else if (launch_binary != launch_goal && (settled || !present)) begin
            launch_binary <= launch_next;
            launch        <= launch_next ^ (launch_next >> 1);
        end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    view_t      selected;
    logic [4:0] width_code;
    logic [5:0] echo_code;

    always_comb
        case (control.view_field)
            SCAN_LAUNCH:   echo_code = 6'(launch_binary);
            SCAN_STEP:     echo_code = 6'(step);
            SCAN_FASTGAIN: echo_code = 6'(fastgain);
            SCAN_FASTTIME: echo_code = 6'(fasttime);
            SCAN_SLOWGAIN: echo_code = 6'(slowgain);
            SCAN_SLOWTIME: echo_code = 6'(slowtime);
            SCAN_TAP:      echo_code = 6'(tap);
            SCAN_SKEWRISE: echo_code = 6'(skewrise);
            default:       echo_code = 6'(skewfall);
        endcase

    assign width_code = control.width_field == WIDTH_PHASE2 ? txphase[14:10]
                      : control.width_field == WIDTH_PHASE1 ? txphase[9:5]
                      : control.width_field == WIDTH_PHASE3 ? txphase[19:15] : txdist;

    // in view_t's order
    assign selected = {launch_binary == launch_goal, flat, launch_binary, rot, dac, width_code,
                       echo_code};

    assign view = code_select ? selected : '0;

    always_comb
        if (!bus_select) read_word = '0;
        else
            case (control.word)
                3'd0:    read_word = {8'b0, trim};
                3'd1:    read_word = {3'b0, step, 6'b0, peak, dcc, 1'b0, launch_binary, 1'b0, rot};
                3'd2:    read_word = {10'b0, mode, 2'b0, mid, cal, 8'b0, dac};
                3'd3:    read_word = {4'b0, flat, 1'b0, timeout, 1'b0, fail, 1'b0, pass};
                3'd4:    read_word = {2'b0, window, 2'b0, slip, 16'b0};
                3'd5:    read_word = {24'b0, spread};
                3'd6:    read_word = {5'b0, skewfall, 1'b0, skewrise, 1'b0, tap, 1'b0, slowtime,
                                      slowgain, 1'b0, fasttime, fastgain};
                default: read_word = {3'b0, txwen, 3'b0, txdist, txphase};
            endcase
endmodule
