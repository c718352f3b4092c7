* clkbuf_8: clock buffer, two stages, 4 then 8 fingers
.subckt clkbuf_8 A X VGND VNB VPB VPWR
* Keep W at least 0.59 um: a licon pair then fits each contacted region after retargeting.
* The template bounds wp/wn at 1.0/0.65, too low to balance one stage: the second stage's slow rise
* is matched by the first stage's slow rise, with the second stage twice the first (balance bench
* benches/clkbuf_8_balance.sp).
* first stage, A to N1: four fingers
XMN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* second stage, N1 to X: eight fingers
XMN4 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP5 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP6 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP7 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP8 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP9 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP10 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP11 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends clkbuf_8
