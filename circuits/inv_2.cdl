* inv_2: inverter, two fingers each side. Library-neutral schematic: the build writes
* LIB__inv_2 for each library. Sizes: nfet_01v8 2 x 0.65 um, pfet_01v8_hvt 2 x 1.00 um, L 0.15 um.
* Each contacted source/drain region is 0.65 um or more across W, room for a licon pair (0.59 um).
.subckt inv_2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends inv_2
