* tap_1 with VPB shorted to VNB
.subckt mt_dense__tap_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 4.6148e-16
Rshort VPB VNB 1
.ends mt_dense__tap_1
