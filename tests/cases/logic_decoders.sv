// ----------------------------------------------------------------------------
// logic_decoders.sv : prints every code's decoder pins
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_decoders;
    logic [6:0]  rot;
    logic        sela, selb, dacsign;
    logic [15:0] therm, dacfull, dacpart;
    logic [7:0]  dac;
    logic [6:0]  daclsb;
    logic [27:0] replica;
    logic [4:0]  step;
    logic [3:0]  fastgain, slowgain;
    logic [2:0]  fasttime, slowtime, tap, skewrise, skewfall;

    // replica fields packed step first: lowest bit and width of each
    int low [8]   = '{0, 5, 9, 12, 16, 19, 22, 25};
    int width [8] = '{5, 4, 3, 4, 3, 3, 3, 3};

    rotator_decoder rotator (.code(rot), .sela, .selb, .therm);
    dac_decoder margin (.code(dac), .dacsign, .dacfull, .dacpart, .daclsb);
    replica_decoder shaping (.code(replica), .step, .fastgain, .fasttime, .slowgain, .slowtime,
                             .tap, .skewrise, .skewfall);

    initial begin
        for (int code = 0; code < 128; code++) begin
            rot = code;
            #1 $display("rot %0d %b %b %b", code, sela, selb, therm);
        end
        for (int code = -128; code < 128; code++) begin
            dac = code;
            #1 $display("dac %0d %b %b %b %b", code, dacsign, dacfull, dacpart, daclsb);
        end
        // each field through its codes, the others held at all ones
        for (int field = 0; field < 8; field++)
            for (int code = 0; code < 1 << width[field]; code++) begin
                replica = '1;
                for (int bit_index = 0; bit_index < width[field]; bit_index++)
                    replica[low[field] + bit_index] = code[bit_index];
                #1 $display("replica %0d %b %b %b %b %b %b %b %b", replica, step, fastgain,
                            fasttime, slowgain, slowtime, tap, skewrise, skewfall);
            end
        $finish;
    end
endmodule
