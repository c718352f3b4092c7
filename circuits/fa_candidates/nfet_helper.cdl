* nfet_helper: GDI cells with a helper nfet
* Each GDI pfet that passes data has an nfet beside it, gated by the select's complement, so that every
* 0 passes through an nfet. The select H and its complement HN are full swing. The carry's 1s still pass
* through the GDI nfet alone (COUT = CIN when H = 1).
.subckt nfet_helper A B CIN SUM COUT VGND VNB VPB VPWR
* A and B inverters
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* H = A ? BN : B by transmission gates, full swing
XMN2 H A BN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 H AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN3 H AN B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 H A B VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* H inverter
XMN4 HN H VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 HN H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* CIN inverter
XMN5 CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 CN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* SUM: nfet passes CN when H, pfet and helper pass CIN when not H
XMN6 SUM H CN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 SUM H CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN7 SUM HN CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* COUT: nfet passes CIN when H, pfet and helper pass A when not H
XMN8 COUT H CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 COUT H A VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN9 COUT HN A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nfet_helper
