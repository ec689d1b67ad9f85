// ----------------------------------------------------------------------------
// logic_prbs.sv : prints generated and checked PRBS words
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_prbs;
    logic        long_order, check;
    logic [31:0] previous, present, next;
    logic [31:0] words [12];

    prbs_word word (.long_order, .check, .previous, .present, .next);

    initial begin
        for (int order = 0; order < 2; order++) begin
            // generator from an all-ones word
            long_order = order;
            check      = 0;
            previous   = 32'hFFFF_FFFF;
            present    = 32'h0;
            for (int index = 0; index < 12; index++) begin
                #1 words[index] = previous;
                $display("word %0d %h", order, previous);
                previous = next;
            end

            // checker on clean words and on one flipped bit (bit 5)
            check = 1;
            for (int index = 1; index < 11; index++) begin
                previous = words[index];
                present  = words[index + 1];
                #1 $display("clean %0d %h %h", order, present, next);
                present  = words[index + 1] ^ 32'h20;
                #1 $display("flipped %0d %h %h", order, present, next);
            end
        end
        $finish;
    end
endmodule
