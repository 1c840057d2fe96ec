// ============================================================================
// nbm_control_cosim.sv
// Vector wrapper of the control for ngspice d_cosim
// ============================================================================
// d_cosim maps one input and one output vector in bit order, so the pins are
// packed here once and the deck's bridges follow the same order.

`timescale 1ns / 1ps

module nbm_control_cosim (
    input  logic [18:0] inputs,   // {TAP[15:0], FIRE, START, EN}, first bridge element is the MSB
    output logic [9:0]  outputs   // {NRST, READY, CODE[7:0]}
);

    nbm_control control (
        .EN    (inputs[0]),
        .START (inputs[1]),
        .FIRE  (inputs[2]),
        .TAP   (inputs[18:3]),
        .CODE  (outputs[7:0]),
        .READY (outputs[8]),
        .NRST  (outputs[9])
    );

endmodule
