// ----------------------------------------------------------------------------
// sync_bit.sv : two-flop synchroniser and reset synchroniser
// ----------------------------------------------------------------------------

module sync_bit (
    input  logic clock,
    input  logic reset_n,
    input  logic d,
    output logic q
);
    logic first;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) {q, first} <= 2'b00;
        else          {q, first} <= {first, d};
endmodule


// Asserts at once and releases two clocks after `enable` rises, so a domain
// whose clock is absent sits in reset without needing that clock.
module reset_sync (
    input  logic clock,
    input  logic enable,
    output logic reset_n
);
    logic first;

    always_ff @(posedge clock or negedge enable)
        if (!enable) {reset_n, first} <= 2'b00;
        else         {reset_n, first} <= {first, 1'b1};
endmodule
