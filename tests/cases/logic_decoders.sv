// ----------------------------------------------------------------------------
// logic_decoders.sv : prints every rot and dac code's decoder pins
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_decoders;
    logic [6:0]  rot;
    logic        sela, selb, dacsign;
    logic [15:0] therm, dacfull, dacpart;
    logic [7:0]  dac;
    logic [6:0]  daclsb;

    rotator_decoder rotator (.code(rot), .sela, .selb, .therm);
    dac_decoder margin (.code(dac), .dacsign, .dacfull, .dacpart, .daclsb);

    initial begin
        for (int code = 0; code < 128; code++) begin
            rot = code;
            #1 $display("rot %0d %b %b %b", code, sela, selb, therm);
        end
        for (int code = -128; code < 128; code++) begin
            dac = code;
            #1 $display("dac %0d %b %b %b %b", code, dacsign, dacfull, dacpart, daclsb);
        end
        $finish;
    end
endmodule
