// ----------------------------------------------------------------------------
// gemtwin_logic.sv : lane logic top, LANES wide
// ----------------------------------------------------------------------------

module gemtwin_logic #(
    parameter int LANES = 16
) (
    input  logic                config_clock,
    input  logic                reset_n,

    // register bus, configuration clock
    input  logic [7:0]          address,
    input  logic                write,
    input  logic [31:0]         write_data,
    output logic [31:0]         read_data,

    // sideband between the two dies' configuration domains
    output logic                far_request,
    output logic [2:0]          far_command,
    input  logic                far_acknowledge,
    input  logic                near_request,
    input  logic [2:0]          near_command,
    output logic                near_acknowledge,

    // forwarded-clock domains
    input  logic [LANES-1:0]    tx_clock,       // tck2
    input  logic [LANES-1:0]    rx_clock,       // rck2
    input  logic [LANES*8-1:0]  rxd,
    output logic [LANES*8-1:0]  d,
    input  logic [LANES-1:0]    duty,
    input  logic [LANES-1:0]    wdet,

    // core words
    input  logic [LANES*32-1:0] tx_data,
    output logic [LANES-1:0]    tx_word_clock,
    output logic [LANES*32-1:0] rx_data,
    output logic [LANES-1:0]    rx_word_clock,

    // block pins
    output logic [LANES-1:0]    mid,
    output logic [LANES-1:0]    cal,
    output logic [LANES-1:0]    sela,
    output logic [LANES-1:0]    selb,
    output logic [LANES*16-1:0] therm,
    output logic [LANES-1:0]    load,
    output logic [LANES*3-1:0]  launch,         // Gray code
    output logic [LANES*4-1:0]  dcc,
    output logic [LANES*20-1:0] txphase,        // txphase0 in the low five bits
    output logic [LANES*5-1:0]  txdist,
    output logic [LANES-1:0]    txwen,
    output logic [8:0]          txref,          // one bus for every lane
    output logic [LANES*2-1:0]  peak,
    output logic [LANES*5-1:0]  step,
    output logic [LANES*4-1:0]  fastgain,
    output logic [LANES*3-1:0]  fasttime,
    output logic [LANES*4-1:0]  slowgain,
    output logic [LANES*3-1:0]  slowtime,
    output logic [LANES*3-1:0]  tap,
    output logic [LANES*3-1:0]  skewrise,
    output logic [LANES*3-1:0]  skewfall,
    output logic [LANES*24-1:0] trim,           // trima in the low six bits
    output logic [LANES-1:0]    dacsign,
    output logic [LANES*16-1:0] dacfull,
    output logic [LANES*16-1:0] dacpart,
    output logic [LANES*7-1:0]  daclsb,

    output logic                trace
);
    import code_bus::*;

    logic [LANES-1:0]    present, settled, start, busy, done;
    logic [22:0]         command;
    logic [LANES*22-1:0] result;
    control_t            code_control;
    logic [LANES-1:0]    code_select, bus_select;
    logic [LANES*$bits(view_t)-1:0] view;
    logic [LANES*32-1:0] read_word;
    logic                window_end;
    logic [3:0]          pattern;

    engine #(.LANES(LANES)) control (
        .clock(config_clock), .reset_n, .address, .write, .write_data, .read_data,
        .present, .settled, .start, .command, .busy, .done, .result, .duty, .wdet, .window_end,
        .code_control, .code_select, .bus_select, .view, .read_word, .txref, .pattern,
        .far_request, .far_command, .far_acknowledge,
        .near_request, .near_command, .near_acknowledge, .trace);

    generate
        for (genvar l = 0; l < LANES; l++) begin : lanes
            lane #(.INDEX(l)) slice (
                .config_clock, .config_reset_n(reset_n), .window_end,
                .tx_clock(tx_clock[l]), .rx_clock(rx_clock[l]),
                .rxd(rxd[8*l +: 8]), .d(d[8*l +: 8]),
                .sela(sela[l]), .selb(selb[l]), .therm(therm[16*l +: 16]), .load(load[l]),
                .launch(launch[3*l +: 3]),
                .tx_data(tx_data[32*l +: 32]), .tx_word_clock(tx_word_clock[l]),
                .rx_data(rx_data[32*l +: 32]), .rx_word_clock(rx_word_clock[l]),
                .code_control, .code_select(code_select[l]), .bus_select(bus_select[l]),
                .view(view[$bits(view_t)*l +: $bits(view_t)]),
                .read_word(read_word[32*l +: 32]), .tx_pattern(pattern),
                .present(present[l]), .settled(settled[l]),
                .start(start[l]), .command, .busy(busy[l]), .done(done[l]),
                .result(result[22*l +: 22]),
                .trim(trim[24*l +: 24]), .dcc(dcc[4*l +: 4]), .txphase(txphase[20*l +: 20]),
                .txdist(txdist[5*l +: 5]), .txwen(txwen[l]), .peak(peak[2*l +: 2]),
                .cal(cal[l]), .mid(mid[l]),
                .step(step[5*l +: 5]), .fastgain(fastgain[4*l +: 4]),
                .fasttime(fasttime[3*l +: 3]), .slowgain(slowgain[4*l +: 4]),
                .slowtime(slowtime[3*l +: 3]), .tap(tap[3*l +: 3]),
                .skewrise(skewrise[3*l +: 3]), .skewfall(skewfall[3*l +: 3]),
                .dacsign(dacsign[l]), .dacfull(dacfull[16*l +: 16]),
                .dacpart(dacpart[16*l +: 16]), .daclsb(daclsb[7*l +: 7]));
        end
    endgenerate
endmodule
