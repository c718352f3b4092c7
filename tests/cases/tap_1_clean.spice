* tap_1 clean: the shape of signoff extract's netlist of mt_dense__tap_1, one wiring capacitor
.subckt mt_dense__tap_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 4.6148e-16
.ends mt_dense__tap_1
