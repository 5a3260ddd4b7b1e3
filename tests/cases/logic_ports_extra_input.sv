// Sequencer ports with a power-on reset input added after CMP

module ldo_seq (
    input  logic CLK,
    input  logic EN,
    input  logic RSTN,
    input  logic VIN_OK,
    input  logic CMP,
    input  logic POR_N,
    output logic BIAS_EN,
    output logic PD,
    output logic PGOOD,
    output logic FAULT
);
    assign BIAS_EN = EN & POR_N;
    assign PD      = ~BIAS_EN;
    assign PGOOD   = CMP & RSTN & VIN_OK & CLK;
    assign FAULT   = 1'b0;
endmodule
