* lowtide__cpal_buf_2: two-phase CPAL buffer, twice the drive of lowtide__cpal_buf_1
* CPL pair N1-N4 charges X or Y from the dual-rail input while PHI is low.
* N5 and N6 pass PHI to the outputs, N7, N8, P1 and P2 latch them on PHI.
* N5 and N6 are 3.36, twice buf_1's 1.68, so that the output follows PHI
* into twice the load. N1 to N4 and the latch keep buf_1's sizes.
* Every NMOS is nfet_01v8_lvt and P1 and P2 are pfet_01v8, as in buf_1.
* MC1 and MC2 are 2.16 long against buf_1's 0.81: the gate of N5 on X is
* twice buf_1's, and so is its bootstrap unless X has more capacitance.
* At 2.16 N2 still sees 2.07 V at tt under a constant 1, against 1.95 V
* (doc/datasheet.rst, section 8).
.subckt lowtide__cpal_buf_2 IN INb OUT OUTb PHI VGND VNB VPB VPWR
MN1 X    IN   IN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 X    INb  IN   VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 Y    IN   INb  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN4 Y    INb  INb  VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 OUT  X    PHI  VNB sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
MN6 OUTb Y    PHI  VNB sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
MN7 OUT  OUTb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN8 OUTb OUT  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP1 OUT  OUTb PHI  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
MP2 OUTb OUT  PHI  VPB sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
MC1 VGND X    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.16
MC2 VGND Y    VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.16
.ends
