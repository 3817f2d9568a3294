* lowtide__tie_1: constant HI and LO through devices
.subckt lowtide__tie_1 HI LO VGND VNB VPB VPWR
MN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
