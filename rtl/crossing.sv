// ----------------------------------------------------------------------------
// crossing.sv : toggle handshakes between clock domains
// ----------------------------------------------------------------------------
// Payloads are held in the sending domain from the request toggle until the
// acknowledge comes back, so the receiving side may sample them directly.

// ----------------------------------------------------------------------------
// Code mirror
// ----------------------------------------------------------------------------
// Copies a static code into the destination domain whenever it differs from
// the last copy sent. `settled` is high once the copy has been acknowledged.

module code_mirror #(
    parameter int WIDTH = 8
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic             present,         // destination clock seen
    input  logic [WIDTH-1:0] value,
    output logic             settled,

    input  logic             target_clock,
    input  logic             target_reset_n,
    output logic [WIDTH-1:0] target_value,
    output logic             update           // one target cycle per copy
);
    logic [WIDTH-1:0] sent;
    logic             valid, request, busy;
    logic             acknowledge_sync, acknowledge_seen;
    logic             request_sync, request_seen, acknowledge, pending;

    // source side
    sync_bit acknowledge_in (.clock(source_clock), .reset_n(source_reset_n),
                             .d(acknowledge), .q(acknowledge_sync));

    assign busy    = request != acknowledge_seen;
    assign settled = valid && !busy && sent == value;

    always_ff @(posedge source_clock or negedge source_reset_n)
        if (!source_reset_n) begin
            sent <= '0; valid <= 1'b0; request <= 1'b0; acknowledge_seen <= 1'b0;
        end else if (!present) begin
            valid <= 1'b0; request <= 1'b0; acknowledge_seen <= 1'b0;
        end else begin
            acknowledge_seen <= acknowledge_sync;
            if (!busy && (!valid || sent != value)) begin
                sent    <= value;
                valid   <= 1'b1;
                request <= !request;
            end
        end

    // target side
    sync_bit request_in (.clock(target_clock), .reset_n(target_reset_n),
                         .d(request), .q(request_sync));

    always_ff @(posedge target_clock or negedge target_reset_n)
        if (!target_reset_n) begin
            target_value <= '0; request_seen <= 1'b0; update <= 1'b0;
            pending <= 1'b0; acknowledge <= 1'b0;
        end else begin
            request_seen <= request_sync;
            update       <= request_sync != request_seen;
            pending      <= update;
            if (request_sync != request_seen) target_value <= sent;
            if (pending) acknowledge <= request_seen;
        end
endmodule


// ----------------------------------------------------------------------------
// Request and response
// ----------------------------------------------------------------------------
// One operation at a time. The command must hold still from `start` until
// `done`, and the target holds its result from `complete` until the next
// request, so neither is copied across.

module request_crossing (
    input  logic source_clock,
    input  logic source_reset_n,
    input  logic present,
    input  logic start,
    output logic busy,
    output logic done,                     // result valid from here on

    input  logic target_clock,
    input  logic target_reset_n,
    output logic request,                  // one target cycle
    input  logic complete
);
    logic request_toggle, acknowledge_sync, acknowledge_seen;
    logic acknowledge_toggle, request_sync, request_seen;

    // source side
    sync_bit acknowledge_in (.clock(source_clock), .reset_n(source_reset_n),
                             .d(acknowledge_toggle), .q(acknowledge_sync));

    assign busy = request_toggle != acknowledge_seen;

    always_ff @(posedge source_clock or negedge source_reset_n)
        if (!source_reset_n) begin
            request_toggle <= 1'b0; acknowledge_seen <= 1'b0; done <= 1'b0;
        end else if (!present) begin
            request_toggle <= 1'b0; acknowledge_seen <= 1'b0; done <= 1'b0;
        end else begin
            acknowledge_seen <= acknowledge_sync;
            done             <= busy && acknowledge_sync == request_toggle;
            if (start && !busy) request_toggle <= !request_toggle;
        end

    // target side
    sync_bit request_in (.clock(target_clock), .reset_n(target_reset_n),
                         .d(request_toggle), .q(request_sync));

    assign request = request_sync != request_seen;

    always_ff @(posedge target_clock or negedge target_reset_n)
        if (!target_reset_n) begin
            request_seen <= 1'b0; acknowledge_toggle <= 1'b0;
        end else begin
            request_seen <= request_sync;
            if (complete) acknowledge_toggle <= !acknowledge_toggle;
        end
endmodule
