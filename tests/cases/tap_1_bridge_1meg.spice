* tap_1 with a 1 MOhm bridge between the rails
.subckt mt_dense__tap_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 4.6148e-16
Rbridge VPWR VGND 1meg
.ends mt_dense__tap_1
