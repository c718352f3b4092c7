* tap_1: well tap, no device
.subckt tap_1 VGND VNB VPB VPWR
* State the four ports only: the layout's ntap ties VPB to VPWR and its ptap ties VNB to VGND.
.ends tap_1
