* lowtide__cpal_buf_1: two-phase CPAL buffer
* CPL pair N1-N4 charges X or Y from the dual-rail input while PHI is low.
* N5 and N6 pass PHI to the outputs, N7, N8, P1 and P2 latch them on PHI.
* N5 and N6 are 1.68 and P1 and P2 0.42, against the plan's 0.84 each: at
* 0.84 the extracted cell lost the race between N5 and P2 at ss (doc/design_review.rst).
* Every NMOS is nfet_01v8_lvt and P1 and P2 are pfet_01v8: with the standard
* N5 and hvt PMOS the output of the previous bit stayed near 1 V at ss after
* PHI fell and won the next race, and one lvtn band over the NMOS row lets
* any two CPAL cells abut (doc/datasheet.rst, section 9).
* MC1 and MC2 hold about 2.8 fF on X and Y, which lowers the settled peak of
* X under constant data; at tt N2 still sees 2.02 V, against 1.95 V
* (doc/datasheet.rst, section 8).
.subckt lowtide__cpal_buf_1 IN INb OUT OUTb PHI VGND VNB VPB VPWR
MN1 X    IN   IN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 X    INb  IN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 Y    IN   INb  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN4 Y    INb  INb  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 OUT  X    PHI  VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
MN6 OUTb Y    PHI  VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
MN7 OUT  OUTb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN8 OUTb OUT  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP1 OUT  OUTb PHI  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
MP2 OUTb OUT  PHI  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
MC1 VGND X    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.81
MC2 VGND Y    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.81
.ends
