// ----------------------------------------------------------------------------
// prbs_word.sv : PRBS7 and PRBS31 on 32-bit words
// ----------------------------------------------------------------------------
// Bit 0 of a word is the first on the line. PRBS7 is x^7 + x^6 + 1 and
// PRBS31 is x^31 + x^28 + 1, so bit n is bit n-7 xor bit n-6 (n-31 xor n-28).

// With check low, next is the word that follows previous. With check high,
// next is the word expected from previous and the received present word,
// which makes the checker self-synchronising.
module prbs_word (
    input  logic        long_order,       // 0: PRBS7, 1: PRBS31
    input  logic        check,
    input  logic [31:0] previous,
    input  logic [31:0] present,
    output logic [31:0] next
);
    logic [63:0] line;
    logic [31:0] short_check, long_check, short_next, long_next;

    // checker, straight from the recurrence
    assign line        = {present, previous};
    assign short_check = line[56:25] ^ line[57:26];
    assign long_check  = line[32:1] ^ line[35:4];

    // generator, six bits a stage for PRBS7
    assign short_next[5:0]   = previous[30:25] ^ previous[31:26];
    assign short_next[11:6]  = {short_next[4:0], previous[31]} ^ short_next[5:0];
    assign short_next[17:12] = short_next[10:5] ^ short_next[11:6];
    assign short_next[23:18] = short_next[16:11] ^ short_next[17:12];
    assign short_next[29:24] = short_next[22:17] ^ short_next[23:18];
    assign short_next[31:30] = short_next[24:23] ^ short_next[25:24];
    assign long_next[27:0]   = previous[28:1] ^ previous[31:4];
    assign long_next[30:28]  = previous[31:29] ^ long_next[2:0];
    assign long_next[31]     = long_next[0] ^ long_next[3];

    assign next = check ? (long_order ? long_check : short_check)
                        : (long_order ? long_next : short_next);
endmodule
