// ------------------------------------------------------------------
// lowtide_shift.v : dual-rail CPAL shift register of 16 stages
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide_shift (
    input  wire din,
    input  wire phi1,
    input  wire phi2,
    output wire dout,
    output wire doutb,
    output wire one,
    output wire zero,
    inout  wire VPWR,
    inout  wire VGND
);

    wire dinb;
    wire q1,  q1b,  q2,  q2b,  q3,  q3b,  q4,  q4b,  q5,  q5b;
    wire q6,  q6b,  q7,  q7b,  q8,  q8b,  q9,  q9b,  q10, q10b;
    wire q11, q11b, q12, q12b, q13, q13b, q14, q14b, q15, q15b;

    // static entry
    lowtide__inv_1 entry (.A(din), .Y(dinb));

    // stages on alternate phases, odd stages on phi1
    lowtide__cpal_buf_1 stage1  (.IN(din),  .INb(dinb),  .PHI(phi1), .OUT(q1),   .OUTb(q1b));
    lowtide__cpal_buf_1 stage2  (.IN(q1),   .INb(q1b),   .PHI(phi2), .OUT(q2),   .OUTb(q2b));
    lowtide__cpal_buf_1 stage3  (.IN(q2),   .INb(q2b),   .PHI(phi1), .OUT(q3),   .OUTb(q3b));
    lowtide__cpal_buf_1 stage4  (.IN(q3),   .INb(q3b),   .PHI(phi2), .OUT(q4),   .OUTb(q4b));
    lowtide__cpal_buf_1 stage5  (.IN(q4),   .INb(q4b),   .PHI(phi1), .OUT(q5),   .OUTb(q5b));
    lowtide__cpal_buf_1 stage6  (.IN(q5),   .INb(q5b),   .PHI(phi2), .OUT(q6),   .OUTb(q6b));
    lowtide__cpal_buf_1 stage7  (.IN(q6),   .INb(q6b),   .PHI(phi1), .OUT(q7),   .OUTb(q7b));
    lowtide__cpal_buf_1 stage8  (.IN(q7),   .INb(q7b),   .PHI(phi2), .OUT(q8),   .OUTb(q8b));
    lowtide__cpal_buf_1 stage9  (.IN(q8),   .INb(q8b),   .PHI(phi1), .OUT(q9),   .OUTb(q9b));
    lowtide__cpal_buf_1 stage10 (.IN(q9),   .INb(q9b),   .PHI(phi2), .OUT(q10),  .OUTb(q10b));
    lowtide__cpal_buf_1 stage11 (.IN(q10),  .INb(q10b),  .PHI(phi1), .OUT(q11),  .OUTb(q11b));
    lowtide__cpal_buf_1 stage12 (.IN(q11),  .INb(q11b),  .PHI(phi2), .OUT(q12),  .OUTb(q12b));
    lowtide__cpal_buf_1 stage13 (.IN(q12),  .INb(q12b),  .PHI(phi1), .OUT(q13),  .OUTb(q13b));
    lowtide__cpal_buf_1 stage14 (.IN(q13),  .INb(q13b),  .PHI(phi2), .OUT(q14),  .OUTb(q14b));

    // output pair from the second drive
    lowtide__cpal_buf_2 stage15 (.IN(q14),  .INb(q14b),  .PHI(phi1), .OUT(q15),  .OUTb(q15b));
    lowtide__cpal_buf_2 stage16 (.IN(q15),  .INb(q15b),  .PHI(phi2), .OUT(dout), .OUTb(doutb));

    // constants
    lowtide__tie_1 ties (.HI(one), .LO(zero));

endmodule

`default_nettype wire
