// ----------------------------------------------------------------------------
// lane.sv : one lane's codes, clock domains and crossings
// ----------------------------------------------------------------------------

module lane
    import prbs_seeds::*;
    import code_bus::*;
#(
    parameter int INDEX = 0                // lane number, sets its PRBS seed
) (
    // The seed is a port with a default, not a constant inside, so that one
    // hardened lane serves every index and the top ties each copy's seed.
    input  logic [31:0] seed = lane_seed(INDEX),

    input  logic        config_clock,
    input  logic        config_reset_n,
    input  logic        window_end,

    // forwarded-clock domains
    input  logic        tx_clock,         // tck2
    input  logic        rx_clock,         // rck2
    input  logic [7:0]  rxd,
    output logic [7:0]  d,
    output logic        sela,
    output logic        selb,
    output logic [15:0] therm,
    output logic        load,
    output logic [2:0]  launch,

    // core words
    input  logic [31:0] tx_data,
    output logic        tx_word_clock,
    output logic [31:0] rx_data,
    output logic        rx_word_clock,

    // configuration side
    input  control_t    code_control,
    input  logic        code_select,
    input  logic        bus_select,
    output view_t       view,
    output logic [31:0] read_word,
    input  logic [3:0]  tx_pattern,
    output logic        present,          // both forwarded clocks seen
    output logic        settled,          // rot, launch and mode delivered
    input  logic        start,
    input  logic [22:0] command,          // held while busy
    output logic        busy,
    output logic        done,
    output logic [21:0] result,           // held from done to the next start

    // block codes
    output logic [23:0] trim,             // trima in the low six bits
    output logic [3:0]  dcc,
    output logic [19:0] txphase,          // txphase0 in the low five bits
    output logic [4:0]  txdist,
    output logic        txwen,
    output logic [1:0]  peak,
    output logic        cal,
    output logic        mid,
    output logic [4:0]  step,
    output logic [3:0]  fastgain,
    output logic [2:0]  fasttime,
    output logic [3:0]  slowgain,
    output logic [2:0]  slowtime,
    output logic [2:0]  tap,
    output logic [2:0]  skewrise,
    output logic [2:0]  skewfall,
    output logic        dacsign,
    output logic [15:0] dacfull,
    output logic [15:0] dacpart,
    output logic [6:0]  daclsb
);
    logic tx_present, rx_present, tx_reset_n, rx_reset_n;
    logic rot_settled, tx_settled, rot_update;
    logic [6:0] rot;
    logic [2:0] load_stage;
    logic sela_next, selb_next;
    logic [1:0] mode;
    logic [3:0] pattern;
    logic rx_request, rx_complete;
    logic [6:0]  rot_code;
    logic [2:0]  launch_code;
    logic [1:0]  tx_mode;
    logic [7:0]  dac_code;
    logic [27:0] replica_code;

    // code and status registers
    lane_codes codes (
        .clock(config_clock), .reset_n(config_reset_n), .control(code_control),
        .code_select, .bus_select, .view, .read_word, .present, .settled, .result,
        .trim, .rot(rot_code), .launch(launch_code), .mode(tx_mode), .dac(dac_code),
        .replica(replica_code), .dcc, .txphase, .txdist, .txwen, .peak, .cal, .mid);

    dac_decoder margin (.code(dac_code), .dacsign, .dacfull, .dacpart, .daclsb);

    replica_decoder replica (.code(replica_code), .step, .fastgain, .fasttime, .slowgain,
                             .slowtime, .tap, .skewrise, .skewfall);

    // clock presence and domain resets
    clock_detector tx_detector (.watched(tx_clock), .config_clock, .config_reset_n,
                                .window_end, .present(tx_present));
    clock_detector rx_detector (.watched(rx_clock), .config_clock, .config_reset_n,
                                .window_end, .present(rx_present));

    assign present = tx_present && rx_present;

    reset_sync tx_reset (.clock(tx_clock), .enable(present), .reset_n(tx_reset_n));
    reset_sync rx_reset (.clock(rx_clock), .enable(present), .reset_n(rx_reset_n));

    // rotator code, latched by load a cycle after its levels change
    code_mirror #(.WIDTH(7)) rot_mirror (
        .source_clock(config_clock), .source_reset_n(config_reset_n), .present,
        .value(rot_code), .settled(rot_settled),
        .target_clock(rx_clock), .target_reset_n(rx_reset_n),
        .target_value(rot), .update(rot_update));

    rotator_decoder rot_decoder (.code(rot), .sela(sela_next), .selb(selb_next), .therm);

    // The thermometer is loaded first and the selects two cycles later in a
    // second load, so that at a quadrant boundary a select moves only while
    // its phase carries no weight. The selects change while load is low.
    always_ff @(posedge rx_clock or negedge rx_reset_n)
        if (!rx_reset_n) begin
            load_stage <= 3'b000;
            load       <= 1'b0;
            sela       <= 1'b0;
            selb       <= 1'b0;
        end else begin
            load_stage <= {load_stage[1:0], rot_update};
            load       <= rot_update || load_stage[2];
            if (load_stage[1]) begin
                sela <= sela_next;
                selb <= selb_next;
            end
        end

    // launch code, transmit mode and pattern
    code_mirror #(.WIDTH(9)) tx_mirror (
        .source_clock(config_clock), .source_reset_n(config_reset_n), .present,
        .value({tx_pattern, tx_mode, launch_code}), .settled(tx_settled),
        .target_clock(tx_clock), .target_reset_n(tx_reset_n),
        .target_value({pattern, mode, launch}), .update());

    assign settled = rot_settled && tx_settled;

    // data path
    lane_tx transmit (
        .clock(tx_clock), .reset_n(tx_reset_n), .seed, .mode, .pattern, .data(tx_data),
        .word_clock(tx_word_clock), .d);

    lane_rx receive (.clock(rx_clock), .reset_n(rx_reset_n), .rxd,
                     .word_clock(rx_word_clock), .data(rx_data),
                     .request(rx_request), .command, .complete(rx_complete), .result);

    // counts and slips
    request_crossing operation (
        .source_clock(config_clock), .source_reset_n(config_reset_n), .present,
        .start, .busy, .done,
        .target_clock(rx_word_clock), .target_reset_n(rx_reset_n),
        .request(rx_request), .complete(rx_complete));
endmodule
