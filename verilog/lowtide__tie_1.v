// ------------------------------------------------------------------
// lowtide__tie_1.v : constant HI and LO
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide__tie_1 (
    output wire HI,
    output wire LO
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule

`default_nettype wire
