* gdi_paper: the lead paper's GDI full adder
* Reconstructed from the GDI cell of the companion paper (section "GDI logic"): a cell is one nfet and one
* pfet on a common gate G, the nfet's source on input N and the pfet's on input P, so OUT = G ? N : P.
* Fig. 2(c) of the lead paper is not in its text; its ten transistors are taken as the usual GDI full
* adder built from such cells: H = A ? B' : B, SUM = H ? CIN' : CIN, COUT = H ? CIN : A, with inverters
* for B' and CIN'. Bulks sit on the rails (VPB, VNB), as the issue states, not on N and P.
.subckt gdi_paper A B CIN SUM COUT VGND VNB VPB VPWR
* B inverter
XMN0 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* H: GDI cell G=A, N=BN, P=B
XMN1 H A BN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 H A B VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* CIN inverter
XMN2 CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 CN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* SUM: GDI cell G=H, N=CN, P=CIN
XMN3 SUM H CN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 SUM H CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* COUT: GDI cell G=H, N=CIN, P=A
XMN4 COUT H CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 COUT H A VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends gdi_paper
