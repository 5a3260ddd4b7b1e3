// Sequencer ports with PD declared before BIAS_EN

module ldo_seq (
    input  logic CLK,
    input  logic EN,
    input  logic RSTN,
    input  logic VIN_OK,
    input  logic CMP,
    output logic PD,
    output logic BIAS_EN,
    output logic PGOOD,
    output logic FAULT
);
    assign BIAS_EN = EN;
    assign PD      = ~EN;
    assign PGOOD   = CMP & RSTN & VIN_OK & CLK;
    assign FAULT   = 1'b0;
endmodule
