* inv_2 source: the shape of signoff extract's netlist of mt_dense__inv_2, two fingers a side and six wiring capacitors
.subckt mt_dense__inv_2 A Y VGND VNB VPB VPWR
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A VGND 6e-17
Cw1 A VNB 2e-16
Cw2 A Y 7e-17
Cw3 VGND VNB 2.5e-16
Cw4 VNB VPB 3.4e-16
Cw5 VPWR Y 7.5e-17
.ends mt_dense__inv_2
