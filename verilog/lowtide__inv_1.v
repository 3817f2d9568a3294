// ------------------------------------------------------------------
// lowtide__inv_1.v : static inverter
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide__inv_1 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    assign Y = ~A;

endmodule

`default_nettype wire
