* inv_1: inverter, one finger
.subckt inv_1 A Y VGND VNB VPB VPWR
* Keep W at least 0.59 um: a licon pair then fits each contacted region after retargeting.
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends inv_1
