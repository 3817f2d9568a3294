// ------------------------------------------------------------------
// block.v : two CPAL stages and a tap for the coupling tests
// ------------------------------------------------------------------

module mini (din, dinb, phi1, phi2, q2, q2b);
    input  din, dinb, phi1, phi2;
    output q2, q2b;
    wire   q1, q1b;

    lowtide__cpal_buf_1 s1   (.IN(din), .INb(dinb), .PHI(phi1), .OUT(q1), .OUTb(q1b));
    lowtide__cpal_buf_1 s2   (.IN(q1), .INb(q1b), .PHI(phi2), .OUT(q2), .OUTb(q2b));
    lowtide__tap_1      tap0 ();
endmodule
