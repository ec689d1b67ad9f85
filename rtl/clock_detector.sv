// ----------------------------------------------------------------------------
// clock_detector.sv : frequency window on a forwarded clock
// ----------------------------------------------------------------------------
// The forwarded clock is divided by 64 and counted in the configuration
// clock over a shared window. A count inside MINIMUM..MAXIMUM marks the clock
// present, and any window outside marks it absent.

module clock_detector #(
    parameter int MINIMUM = 14,
    parameter int MAXIMUM = 26
) (
    input  logic watched,
    input  logic config_clock,
    input  logic config_reset_n,
    input  logic window_end,
    output logic present
);
    logic [5:0] divider;
    logic       slow, slow_seen;
    logic [4:0] edges;

    // The divider takes the configuration reset asynchronously, because the
    // domain's own reset waits for this detector.
    always_ff @(posedge watched or negedge config_reset_n)
        if (!config_reset_n) divider <= '0;
        else                 divider <= divider + 6'd1;

    sync_bit slow_in (.clock(config_clock), .reset_n(config_reset_n),
                      .d(divider[5]), .q(slow));

    always_ff @(posedge config_clock or negedge config_reset_n)
        if (!config_reset_n) begin
            slow_seen <= 1'b0; edges <= '0; present <= 1'b0;
        end else begin
            slow_seen <= slow;
            if (window_end) begin
                present <= edges >= MINIMUM && edges <= MAXIMUM;
                edges   <= '0;
            end else if (slow && !slow_seen && edges != 5'd31)
                edges <= edges + 5'd1;
        end
endmodule
