* conb_1: tie cell
.subckt conb_1 HI LO VGND VNB VPB VPWR
* Tie no gate to a rail: LO drives the pfet gate and HI the nfet gate.
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends conb_1
