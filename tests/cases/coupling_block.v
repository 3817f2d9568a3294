// ------------------------------------------------------------------
// coupling_block.v : two CPAL stages for the coupling tests
// ------------------------------------------------------------------

module coupling_block (din, phi1, phi2, q2, q2b);
    input  din, phi1, phi2;
    output q2, q2b;
    wire   dinb, q1, q1b;

    lowtide__inv_1      u_inv (.A(din), .Y(dinb));
    lowtide__cpal_buf_1 s1    (.IN(din), .INb(dinb), .PHI(phi1), .OUT(q1), .OUTb(q1b));
    lowtide__cpal_buf_1 s2    (.IN(q1), .INb(q1b), .PHI(phi2), .OUT(q2), .OUTb(q2b));
endmodule
