* lowtide__fill_1: filler, rails and wells only
.subckt lowtide__fill_1 VGND VNB VPB VPWR
.ends
