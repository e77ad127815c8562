// ==============================================================================
// seslog.v  Pin view of the Seslog macro
// ==============================================================================
`timescale 1ns / 1ps
`default_nettype none

// The macro is analog and the module holds no behaviour. IIN, IREF and IOUT
// carry analog currents and are declared inout, so that digital tools neither
// buffer nor tie them.
(* blackbox *)
module seslog (
    inout  wire VDD,
    inout  wire VSS,
    inout  wire IIN,
    inout  wire IREF,
    inout  wire IOUT,
    input  wire EN,
    input  wire ASEL1,
    input  wire ASEL0
);
endmodule

`default_nettype wire
