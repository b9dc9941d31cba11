// Encoder RTL as the ramp bench's d_cosim instance, whose ports ngspice takes in this order
`timescale 1ps / 1ps

module ramp_encoder (
    input  logic        clk,
    input  logic        en,
    input  logic [15:1] t,
    output logic [3:0]  d
);

    glevo_encoder encoder (.clk, .en, .t, .d);

endmodule
