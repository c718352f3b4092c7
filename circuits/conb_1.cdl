* conb_1: tie cell. HI comes from a pfet_01v8_hvt whose gate is LO; LO comes from an nfet_01v8
* whose gate is HI. No gate connects to a rail. Library-neutral: the build writes LIB__conb_1.
.subckt conb_1 HI LO VGND VNB VPB VPWR
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends conb_1
