magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 222 582
<< pwell >>
rect 29 -17 63 17
<< psubdiff >>
rect 58 121 126 145
rect 58 87 75 121
rect 109 87 126 121
rect 58 63 126 87
<< nsubdiff >>
rect 58 457 126 481
rect 58 423 75 457
rect 109 423 126 457
rect 58 399 126 423
<< psubdiffcont >>
rect 75 87 109 121
<< nsubdiffcont >>
rect 75 423 109 457
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
rect 75 457 109 527
rect 75 407 109 423
rect 75 121 109 137
rect 75 17 109 87
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 0 561 184 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
rect 0 496 184 527
rect 0 17 184 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -48 184 -17
<< labels >>
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 s 0 -48 184 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 s 0 496 184 592 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 544
string GENERATOR magtrack.mag from the drawn cell; do not edit
string LEFsite unithd
string MASKHINTS_HVTP 0 250 184 544
string MASKHINTS_NSDM 0 279 184 506 0 -38 184 38
string MASKHINTS_PSDM 0 506 184 582 0 38 184 195
string MASKHINTS_STDCELL 0 0 184 544
<< end >>
