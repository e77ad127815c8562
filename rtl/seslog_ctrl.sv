// ==============================================================================
// seslog_ctrl.sv  Enable and alpha select decoder
// ==============================================================================
`timescale 1ns / 1ps

module seslog_ctrl (
    input  logic EN,
    input  logic ASEL1,
    input  logic ASEL0,
    output logic ON,
    output logic ONB,
    output logic U1,
    output logic U2
);

    // ASEL 00 alpha 1/4, 01 alpha 1/2, 1x alpha 1
    assign ON  = EN;
    assign ONB = ~EN;
    assign U1  = EN & (ASEL1 | ASEL0);
    assign U2  = EN & ASEL1;

endmodule
