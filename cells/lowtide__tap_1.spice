* lowtide__tap_1: n-well tie to VPWR, substrate tie to VGND
.subckt lowtide__tap_1 VGND VPWR
.ends
