* cin_gate: SUM selected by CIN
* SUM = CIN ? HN : H, a GDI cell with CIN on its gates and no CIN inverter; the carry cell is
* nfet_helper's. It shows case 1 of the second review: a reduced CIN on a gate.
.subckt cin_gate A B CIN SUM COUT VGND VNB VPB VPWR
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
* SUM: GDI cell G=CIN, N=HN, P=H
XMN6 SUM CIN HN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 SUM CIN H VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* COUT: nfet passes CIN when H, pfet and helper pass A when not H
XMN8 COUT H CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 COUT H A VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN9 COUT HN A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends cin_gate
