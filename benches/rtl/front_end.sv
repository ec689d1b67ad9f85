// ----------------------------------------------------------------------------
// front_end.sv : receive path stand-in drawing bits from the model
// ----------------------------------------------------------------------------
// The model sets, per comparator, either the chance of a one (far end at mid
// or cal asserted) or the chance of an error on the far bit, plus the far bit
// that the comparator samples. Bits are drawn here against those thresholds,
// so the model is consulted only when a code or mode moves.

`timescale 1ps/1ps

module front_end #(
    parameter int SEED = 1,
    parameter int BASE = 40               // far bits between send and sample
) (
    input  logic         far_clock,       // the sending end's tck2
    input  logic [7:0]   far_d,
    input  logic         rx_clock,        // own rck2
    input  logic         drawing,         // receiver busy, rxd holds otherwise
    input  logic         config_clock,
    input  logic [127:0] threshold,       // 2^31 scale, comparator 0 low
    input  logic [3:0]   data_mode,
    input  logic [31:0]  shift,           // signed bits later than nominal
    input  logic [31:0]  duty_threshold,
    input  logic [31:0]  width_threshold,
    output logic [7:0]   rxd,
    output logic         duty,
    output logic         wdet
);
    logic [127:0] history;                // bit 0 is the newest far bit
    integer       seed_duty, seed_width, run_seed, start;
    logic         draw_clock;

    // Bits wait while nothing counts them, which keeps Icarus quick.
    assign draw_clock = rx_clock && drawing;

    // The run's seed sets the draws and where the word boundary falls, as
    // the dividers' start state does in the lane.
    initial begin
        if (!$value$plusargs("seed=%d", run_seed)) run_seed = 1;
        seed_duty = SEED + 7919 + run_seed;
        seed_width = SEED + 104729 + run_seed;
        start     = (run_seed * 13 + SEED) % 32;
        history   = '0;
        duty      = 1'b0;
        wdet      = 1'b0;
    end

    always @(posedge far_clock)
        history <= {history[119:0], far_d[0], far_d[1], far_d[2], far_d[3],
                    far_d[4], far_d[5], far_d[6], far_d[7]};

    // one process a bit, with constant selects, to keep Icarus quick
    generate
        for (genvar j = 0; j < 8; j++) begin : bits
            localparam int COMPARATOR = j % 4;
            logic [31:0] limit, state;
            logic        on_data;
            integer      position;

            assign limit   = threshold[32*COMPARATOR +: 32];
            assign on_data = data_mode[COMPARATOR];

            initial begin
                #0;
                state    = 32'h9E37_79B9 ^ (SEED * 16 + j) ^ (run_seed * 32'h85EB_CA6B);
                position = BASE + start + 7 - j;
                rxd[j]   = 1'b0;
            end

            always @(shift) begin
                position = BASE + start + 7 - j - $signed(shift[8*COMPARATOR +: 8]);
                if (position < 0)   position = 0;
                if (position > 127) position = 127;
            end

            // xorshift draw, skipped where the outcome is certain
            always @(posedge draw_clock)
                if (limit == 32'd0)
                    rxd[j] <= on_data && history[position];
                else if (limit[31])
                    rxd[j] <= !on_data || !history[position];
                else begin
                    state = state ^ (state << 13);
                    state = state ^ (state >> 17);
                    state = state ^ (state << 5);
                    rxd[j] <= on_data ? history[position] ^ ({1'b0, state[30:0]} < limit)
                                      : {1'b0, state[30:0]} < limit;
                end
        end
    endgenerate

    always @(posedge config_clock) begin : detector
        integer draw;
        draw = $random(seed_duty) & 32'h7FFF_FFFF;
        duty <= draw < duty_threshold;
    end

    always @(posedge config_clock) begin : width_detector
        integer draw;
        draw = $random(seed_width) & 32'h7FFF_FFFF;
        wdet <= draw < width_threshold;
    end
endmodule
