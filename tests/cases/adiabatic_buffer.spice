* adiabatic_buffer.spice : CPAL buffer with round capacitances for the equation tests
.subckt lowtide__cpal_buf_1 IN INb OUT OUTb PHI VGND VNB VPB VPWR
XN1 x IN IN VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XN2 x INb IN VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XN3 y IN INb VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XN4 y INb INb VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XN5 OUT x PHI VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.4 ps=4 w=1.68 l=0.15
XN6 OUTb y PHI VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.4 ps=4 w=1.68 l=0.15
XP1 OUT OUTb PHI VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XP2 OUTb OUT PHI VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XN7 OUT OUTb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
XN8 OUTb OUT VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C1 x VGND 1f
C2 x OUT 0.5f
C3 x y 0.25f
C4 y VGND 1e-15
C5 OUT VGND 2f
C6 IN VGND 1f
.ends lowtide__cpal_buf_1
