* tg_carry: transmission-gate SUM and COUT
* Every data input passes through a transmission gate (nfet_01v8 and pfet_01v8_hvt) selected by the
* full-swing H and HN, so a carry passes both levels without a threshold drop.
.subckt tg_carry A B CIN SUM COUT VGND VNB VPB VPWR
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
* SUM = H ? CN : CIN
XMN6 SUM H CN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 SUM HN CN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN7 SUM HN CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 SUM H CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* COUT = H ? CIN : A
XMN8 COUT H CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 COUT HN CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN9 COUT HN A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 COUT H A VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends tg_carry
