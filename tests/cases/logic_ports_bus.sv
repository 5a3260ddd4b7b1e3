// Sequencer ports with the inputs as one bus

module ldo_seq (
    input  logic [4:0] IN,
    output logic BIAS_EN,
    output logic PD,
    output logic PGOOD,
    output logic FAULT
);
    assign BIAS_EN = IN[1];
    assign PD      = ~IN[1];
    assign PGOOD   = &IN;
    assign FAULT   = 1'b0;
endmodule
