* hdchain_inv.spice : kit inverter with round sizes and wiring for the count tests
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.5 l=0.2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.2
C0 A VGND 0.1f
C1 A Y 0.05f
C2 Y VGND 0.2f
.ends sky130_fd_sc_hd__inv_1
