* tap_1: well tap, no device. The ntap ties the n-well (VPB) to VPWR and the ptap ties the
* substrate (VNB) to VGND in the layout; the schematic states the four ports only.
* Library-neutral: the build writes LIB__tap_1.
.subckt tap_1 VGND VNB VPB VPWR
.ends tap_1
