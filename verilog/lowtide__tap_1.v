// ------------------------------------------------------------------
// lowtide__tap_1.v : n-well and substrate tie, no logic
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide__tap_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND
`endif
);
endmodule

`default_nettype wire
