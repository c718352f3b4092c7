* fa_gdi_1: full adder, transmission-gate carry
* The chosen candidate of the FA topology study (tg_carry; report "FA_GDI_1 topology study", section
* "The choice"). Departures from the lead paper's GDI full adder (gdi_paper), each for a measured reason
* in that report:
* 1. H = A xor B comes from transmission gates with A and B inverters, full swing, where the paper's
*    2-transistor GDI cell passes B's 0 through an hvt pfet and leaves H, a select, as a degraded low.
* 2. SUM and COUT pass every input through a transmission gate (nfet_01v8 beside pfet_01v8_hvt) selected
*    by H and its complement HN, so a 0 never passes through a pfet alone and a 1 never through an nfet
*    alone: the paper's cell fails every chain at both corners, and nfet-only carries (nfet_helper)
*    fail beyond m = 1 at ss.
* 3. CIN drives the gates of one inverter only, as any receiver of a carry does: keeping CIN off every
*    gate needs its complement, which the ports do not carry; SUM with CIN on a GDI gate (cin_gate)
*    fails at both corners.
* 4. Bulks sit on the rails (VPB, VNB), not on the GDI inputs.
* A and CIN stay the diffusion inputs of the carry mux, as in the paper, so they load the cell differently.
* A and B must arrive full swing (through INV_1 or a buffer); SUM and COUT may be received only by
* FA_GDI_1's CIN, INV_1 and INV_2.
.subckt fa_gdi_1 A B CIN SUM COUT VGND VNB VPB VPWR
* A and B inverters
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* H = A ? BN : B by transmission gates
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
.ends fa_gdi_1
