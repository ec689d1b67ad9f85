// ----------------------------------------------------------------------------
// decoders.sv : rotator, margin DAC and replica code decoders
// ----------------------------------------------------------------------------

// Quadrant selects move only while their phase carries no weight, and codes
// c and c + 64 give the same levels.
module rotator_decoder (
    input  logic [6:0]  code,
    output logic        sela,
    output logic        selb,
    output logic [15:0] therm
);
    logic [1:0] quadrant;
    logic [3:0] weight;
    logic [4:0] ones;

    assign quadrant = code[5:4];
    assign weight   = code[3:0];
    assign sela     = quadrant == 2'd1 || quadrant == 2'd2;
    assign selb     = quadrant == 2'd2 || quadrant == 2'd3;
    assign ones     = quadrant[0] ? 5'd16 - {1'b0, weight} : {1'b0, weight};

    always_comb
        for (int index = 0; index < 16; index++)
            therm[index] = index < ones;
endmodule


// Segments below the magnitude's top are on, the next one is steered through
// the eight-way splitter, and daclsb sets how many eighths of it pass.
module dac_decoder (
    input  logic [7:0]  code,             // two's complement
    output logic        dacsign,
    output logic [15:0] dacfull,
    output logic [15:0] dacpart,
    output logic [6:0]  daclsb
);
    logic [7:0] magnitude;
    logic [3:0] segment;
    logic [2:0] eighths;

    assign dacsign   = code[7];
    assign magnitude = code[7] ? (code == 8'h80 ? 8'd127 : 8'd0 - code) : code;
    assign segment   = magnitude[6:3];
    assign eighths   = magnitude[2:0];

    always_comb begin
        for (int index = 0; index < 16; index++) begin
            dacfull[index] = index < segment;
            dacpart[index] = index == segment;
        end
        for (int index = 0; index < 7; index++)
            daclsb[index] = index < eighths;
    end
endmodule


// The replica's legs are binary weighted, so each pin is its field's bit.
// Fields are packed step first, in the order that echo calibration takes.
module replica_decoder (
    input  logic [27:0] code,
    output logic [4:0]  step,
    output logic [3:0]  fastgain,
    output logic [2:0]  fasttime,
    output logic [3:0]  slowgain,
    output logic [2:0]  slowtime,
    output logic [2:0]  tap,
    output logic [2:0]  skewrise,
    output logic [2:0]  skewfall
);
    assign {skewfall, skewrise, tap, slowtime, slowgain, fasttime, fastgain, step} = code;
endmodule
