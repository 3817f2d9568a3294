* cells.spice : extracted CPAL buffer for the coupling tests, three devices
.subckt lowtide__cpal_buf_1 IN INb OUT OUTb PHI VGND VNB VPB VPWR
X0 PHI x OUT VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 OUTb y PHI VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 OUT OUTb PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 IN OUT 5e-16
Cw1 OUT x 2e-16
.ends
