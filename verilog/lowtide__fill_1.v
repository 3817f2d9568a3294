// ------------------------------------------------------------------
// lowtide__fill_1.v : filler, no logic
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide__fill_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);
endmodule

`default_nettype wire
