// ------------------------------------------------------------------
// lowtide__cpal_buf_1.v : two-phase CPAL buffer
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide__cpal_buf_1 (
    output wire OUT,
    output wire OUTb,
    input  wire IN,
    input  wire INb,
    input  wire PHI
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    reg IQ  = 1'b0;
    reg IQN = 1'b0;

    // latch on the dual-rail input pulse
    always @(*) begin
        if (IN | INb) begin
            IQ  = IN;
            IQN = ~IN;
        end
    end

    // an output is low whenever its phase is low
    assign OUT  = IQ & PHI;
    assign OUTb = IQN & PHI;

endmodule

`default_nettype wire
