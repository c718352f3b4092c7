* fa_chain_levels: mt_dense__fa_gdi_1 chain of 6, levels at 7 ns
* Corner: each corner of the configuration (tt_025C_1v80, ss_100C_1v60); signoff sets models, temp,
* vdd and, for a row's samples, the seed.
* Written by python3 -m magtrack.study.chain_levels --write: edit magtrack/study/chain_levels.py, not
* this file (tests/test_chain_levels.py holds the two alike).
*
* A chain of 6 stages, each stage's CIN the previous stage's COUT; the first CIN from an
* mt_dense__inv_2, A and B through inv_1. Every SUM and COUT carries the rated load of
* reports/fa_topology.md: one INV_2 input, one FA_GDI_1 CIN (the next stage's, or a stage held in
* propagate whose outputs each carry an INV_2 input and 2 fF), and 2 fF of wire.
* Experiments, as in the study: prop, gen1, kill1, kill5, kill6. Each output is sampled 7 ns
* (FA_GDI_1's settling time) after the switching input's 50 % crossing, at both edges.
* VIL and VIH: unity-gain points of mt_dense__inv_2 and inv_1, unloaded, in this run; the lowest VIL
* and the highest VIH count. A margin is VIL less a 0, or a 1 less VIH.
* Prints, as name = number: each stage's highest 0 and lowest 1 of CIN, SUM and COUT (V);
* margin_low_mv, margin_high_mv, margin_mv; cin_lowest_v, the lowest 1 on CIN of stage 6;
* cin_drive_margin_mv, that less CIN's stated drive 2.527 * vdd - 2.894, the 1 of CIN's levels in
* signoff/mt_dense.toml.

* inv_1 is not drawn yet, so its schematic (circuits/inv_1.cdl) stands here; signoff keeps it, being
* no library cell. Once mt_dense__inv_1 is drawn, name that cell here and drop this copy.
.subckt inv_1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends inv_1

* rated load: one INV_2 input, one FA_GDI_1 CIN in propagate, 2 fF of wire
.subckt rated_load IN VGND VPWR
xinv IN inv_out VGND VGND VPWR VPWR mt_dense__inv_2
xfa VGND VPWR IN fa_sum fa_cout VGND VGND VPWR VPWR mt_dense__fa_gdi_1
xsum fa_sum sum_out VGND VGND VPWR VPWR mt_dense__inv_2
csum fa_sum VGND 2f
xcout fa_cout cout_out VGND VGND VPWR VPWR mt_dense__inv_2
ccout fa_cout VGND 2f
cwire IN VGND 2f
.ends rated_load

* next-stage load: one INV_2 input and 2 fF of wire beside the next stage's CIN
.subckt stage_load IN VGND VPWR
xinv IN inv_out VGND VGND VPWR VPWR mt_dense__inv_2
cwire IN VGND 2f
.ends stage_load

* supply
vpwr vpwr 0 {vdd}

* experiment parameters: CIN of stage 1 in states 0, 1, 2; each stage's A and B in state 1
.param cin_0=0 cin_1=1 cin_2=0
.param a1=0 b1=1 a2=0 b2=1 a3=0 b3=1 a4=0 b4=1 a5=0 b5=1 a6=0 b6=1

* chain: CIN of stage 1 from an INV_2, A and B through inv_1
vcin cin_drv 0 pwl(0 {(1-cin_0)*vdd} 5n {(1-cin_0)*vdd} 5.05n {(1-cin_1)*vdd} 30n {(1-cin_1)*vdd} 30.05n {(1-cin_2)*vdd})
xcin cin_drv c0 0 0 vpwr vpwr mt_dense__inv_2
* stage 1
va1 a1_drv 0 pwl(0 {vdd} 5n {vdd} 5.05n {(1-a1)*vdd} 30n {(1-a1)*vdd} 30.05n {vdd})
xa1 a1_drv a1 0 0 vpwr vpwr inv_1
vb1 b1_drv 0 pwl(0 0 5n 0 5.05n {(1-b1)*vdd} 30n {(1-b1)*vdd} 30.05n 0)
xb1 b1_drv b1 0 0 vpwr vpwr inv_1
xfa1 a1 b1 c0 s1 c1 0 0 vpwr vpwr mt_dense__fa_gdi_1
xls1 s1 0 vpwr rated_load
xlc1 c1 0 vpwr stage_load
* stage 2
va2 a2_drv 0 pwl(0 {vdd} 5n {vdd} 5.05n {(1-a2)*vdd} 30n {(1-a2)*vdd} 30.05n {vdd})
xa2 a2_drv a2 0 0 vpwr vpwr inv_1
vb2 b2_drv 0 pwl(0 0 5n 0 5.05n {(1-b2)*vdd} 30n {(1-b2)*vdd} 30.05n 0)
xb2 b2_drv b2 0 0 vpwr vpwr inv_1
xfa2 a2 b2 c1 s2 c2 0 0 vpwr vpwr mt_dense__fa_gdi_1
xls2 s2 0 vpwr rated_load
xlc2 c2 0 vpwr stage_load
* stage 3
va3 a3_drv 0 pwl(0 {vdd} 5n {vdd} 5.05n {(1-a3)*vdd} 30n {(1-a3)*vdd} 30.05n {vdd})
xa3 a3_drv a3 0 0 vpwr vpwr inv_1
vb3 b3_drv 0 pwl(0 0 5n 0 5.05n {(1-b3)*vdd} 30n {(1-b3)*vdd} 30.05n 0)
xb3 b3_drv b3 0 0 vpwr vpwr inv_1
xfa3 a3 b3 c2 s3 c3 0 0 vpwr vpwr mt_dense__fa_gdi_1
xls3 s3 0 vpwr rated_load
xlc3 c3 0 vpwr stage_load
* stage 4
va4 a4_drv 0 pwl(0 {vdd} 5n {vdd} 5.05n {(1-a4)*vdd} 30n {(1-a4)*vdd} 30.05n {vdd})
xa4 a4_drv a4 0 0 vpwr vpwr inv_1
vb4 b4_drv 0 pwl(0 0 5n 0 5.05n {(1-b4)*vdd} 30n {(1-b4)*vdd} 30.05n 0)
xb4 b4_drv b4 0 0 vpwr vpwr inv_1
xfa4 a4 b4 c3 s4 c4 0 0 vpwr vpwr mt_dense__fa_gdi_1
xls4 s4 0 vpwr rated_load
xlc4 c4 0 vpwr stage_load
* stage 5
va5 a5_drv 0 pwl(0 {vdd} 5n {vdd} 5.05n {(1-a5)*vdd} 30n {(1-a5)*vdd} 30.05n {vdd})
xa5 a5_drv a5 0 0 vpwr vpwr inv_1
vb5 b5_drv 0 pwl(0 0 5n 0 5.05n {(1-b5)*vdd} 30n {(1-b5)*vdd} 30.05n 0)
xb5 b5_drv b5 0 0 vpwr vpwr inv_1
xfa5 a5 b5 c4 s5 c5 0 0 vpwr vpwr mt_dense__fa_gdi_1
xls5 s5 0 vpwr rated_load
xlc5 c5 0 vpwr stage_load
* stage 6
va6 a6_drv 0 pwl(0 {vdd} 5n {vdd} 5.05n {(1-a6)*vdd} 30n {(1-a6)*vdd} 30.05n {vdd})
xa6 a6_drv a6 0 0 vpwr vpwr inv_1
vb6 b6_drv 0 pwl(0 0 5n 0 5.05n {(1-b6)*vdd} 30n {(1-b6)*vdd} 30.05n 0)
xb6 b6_drv b6 0 0 vpwr vpwr inv_1
xfa6 a6 b6 c5 s6 c6 0 0 vpwr vpwr mt_dense__fa_gdi_1
xls6 s6 0 vpwr rated_load
xlc6 c6 0 vpwr rated_load

* receivers, unloaded, on one input that only the DC sweep moves
vrx rx 0 0
xrx_inv_1 rx y_inv_1 0 0 vpwr vpwr inv_1
xrx_inv_2 rx y_inv_2 0 0 vpwr vpwr mt_dense__inv_2

.control
* Start every level before any analysis, in the constants plot: a let in a later plot finds
* it there and sets it, where a new name would stay in that plot alone.
let vdd_v = @vpwr[dc]
let half_v = vdd_v / 2
let sweep_from_v = 0.25 * vdd_v
let sweep_to_v = 0.65 * vdd_v
let vil_v = 0
let vih_v = 0
let cin1_high0_v = -vdd_v
let cin1_low1_v = 2 * vdd_v
let sum1_high0_v = -vdd_v
let sum1_low1_v = 2 * vdd_v
let cout1_high0_v = -vdd_v
let cout1_low1_v = 2 * vdd_v
let cin2_high0_v = -vdd_v
let cin2_low1_v = 2 * vdd_v
let sum2_high0_v = -vdd_v
let sum2_low1_v = 2 * vdd_v
let cout2_high0_v = -vdd_v
let cout2_low1_v = 2 * vdd_v
let cin3_high0_v = -vdd_v
let cin3_low1_v = 2 * vdd_v
let sum3_high0_v = -vdd_v
let sum3_low1_v = 2 * vdd_v
let cout3_high0_v = -vdd_v
let cout3_low1_v = 2 * vdd_v
let cin4_high0_v = -vdd_v
let cin4_low1_v = 2 * vdd_v
let sum4_high0_v = -vdd_v
let sum4_low1_v = 2 * vdd_v
let cout4_high0_v = -vdd_v
let cout4_low1_v = 2 * vdd_v
let cin5_high0_v = -vdd_v
let cin5_low1_v = 2 * vdd_v
let sum5_high0_v = -vdd_v
let sum5_low1_v = 2 * vdd_v
let cout5_high0_v = -vdd_v
let cout5_low1_v = 2 * vdd_v
let cin6_high0_v = -vdd_v
let cin6_low1_v = 2 * vdd_v
let sum6_high0_v = -vdd_v
let sum6_low1_v = 2 * vdd_v
let cout6_high0_v = -vdd_v
let cout6_low1_v = 2 * vdd_v

* receivers' thresholds: unity-gain points, the lowest VIL and the highest VIH
dc vrx $&sweep_from_v $&sweep_to_v 0.002
let gain_inv_1 = deriv(v(y_inv_1))
meas dc vil_inv_1 when gain_inv_1=-1 cross=1
meas dc vih_inv_1 when gain_inv_1=-1 cross=2
let gain_inv_2 = deriv(v(y_inv_2))
meas dc vil_inv_2 when gain_inv_2=-1 cross=1
meas dc vih_inv_2 when gain_inv_2=-1 cross=2
let vil_v = vil_inv_1
if vil_inv_2 < vil_v
  let vil_v = vil_inv_2
end
let vih_v = vih_inv_1
if vih_inv_2 > vih_v
  let vih_v = vih_inv_2
end

* prop: every stage propagating, CIN of stage 1 toggling
alterparam cin_0=0
alterparam cin_1=1
alterparam cin_2=0
alterparam a1=0
alterparam b1=1
alterparam a2=0
alterparam b2=1
alterparam a3=0
alterparam b3=1
alterparam a4=0
alterparam b4=1
alterparam a5=0
alterparam b5=1
alterparam a6=0
alterparam b6=1
reset
tran 0.1n 42n
* edge 1: CIN of stage 1 rises; sample 7 ns after its 50 % crossing
meas tran x_prop_1 when v(c0)=$&half_v cross=1 from=4.5n
let t_at = x_prop_1 + 7e-9
meas tran prop_1_cin1 find v(c0) at=$&t_at
if prop_1_cin1 < cin1_low1_v
  let cin1_low1_v = prop_1_cin1
end
meas tran prop_1_sum1 find v(s1) at=$&t_at
if prop_1_sum1 > sum1_high0_v
  let sum1_high0_v = prop_1_sum1
end
meas tran prop_1_cout1 find v(c1) at=$&t_at
if prop_1_cout1 < cout1_low1_v
  let cout1_low1_v = prop_1_cout1
end
meas tran prop_1_cin2 find v(c1) at=$&t_at
if prop_1_cin2 < cin2_low1_v
  let cin2_low1_v = prop_1_cin2
end
meas tran prop_1_sum2 find v(s2) at=$&t_at
if prop_1_sum2 > sum2_high0_v
  let sum2_high0_v = prop_1_sum2
end
meas tran prop_1_cout2 find v(c2) at=$&t_at
if prop_1_cout2 < cout2_low1_v
  let cout2_low1_v = prop_1_cout2
end
meas tran prop_1_cin3 find v(c2) at=$&t_at
if prop_1_cin3 < cin3_low1_v
  let cin3_low1_v = prop_1_cin3
end
meas tran prop_1_sum3 find v(s3) at=$&t_at
if prop_1_sum3 > sum3_high0_v
  let sum3_high0_v = prop_1_sum3
end
meas tran prop_1_cout3 find v(c3) at=$&t_at
if prop_1_cout3 < cout3_low1_v
  let cout3_low1_v = prop_1_cout3
end
meas tran prop_1_cin4 find v(c3) at=$&t_at
if prop_1_cin4 < cin4_low1_v
  let cin4_low1_v = prop_1_cin4
end
meas tran prop_1_sum4 find v(s4) at=$&t_at
if prop_1_sum4 > sum4_high0_v
  let sum4_high0_v = prop_1_sum4
end
meas tran prop_1_cout4 find v(c4) at=$&t_at
if prop_1_cout4 < cout4_low1_v
  let cout4_low1_v = prop_1_cout4
end
meas tran prop_1_cin5 find v(c4) at=$&t_at
if prop_1_cin5 < cin5_low1_v
  let cin5_low1_v = prop_1_cin5
end
meas tran prop_1_sum5 find v(s5) at=$&t_at
if prop_1_sum5 > sum5_high0_v
  let sum5_high0_v = prop_1_sum5
end
meas tran prop_1_cout5 find v(c5) at=$&t_at
if prop_1_cout5 < cout5_low1_v
  let cout5_low1_v = prop_1_cout5
end
meas tran prop_1_cin6 find v(c5) at=$&t_at
if prop_1_cin6 < cin6_low1_v
  let cin6_low1_v = prop_1_cin6
end
meas tran prop_1_sum6 find v(s6) at=$&t_at
if prop_1_sum6 > sum6_high0_v
  let sum6_high0_v = prop_1_sum6
end
meas tran prop_1_cout6 find v(c6) at=$&t_at
if prop_1_cout6 < cout6_low1_v
  let cout6_low1_v = prop_1_cout6
end
* edge 2: CIN of stage 1 falls; sample 7 ns after its 50 % crossing
meas tran x_prop_2 when v(c0)=$&half_v cross=1 from=29.5n
let t_at = x_prop_2 + 7e-9
meas tran prop_2_cin1 find v(c0) at=$&t_at
if prop_2_cin1 > cin1_high0_v
  let cin1_high0_v = prop_2_cin1
end
meas tran prop_2_sum1 find v(s1) at=$&t_at
if prop_2_sum1 < sum1_low1_v
  let sum1_low1_v = prop_2_sum1
end
meas tran prop_2_cout1 find v(c1) at=$&t_at
if prop_2_cout1 > cout1_high0_v
  let cout1_high0_v = prop_2_cout1
end
meas tran prop_2_cin2 find v(c1) at=$&t_at
if prop_2_cin2 > cin2_high0_v
  let cin2_high0_v = prop_2_cin2
end
meas tran prop_2_sum2 find v(s2) at=$&t_at
if prop_2_sum2 < sum2_low1_v
  let sum2_low1_v = prop_2_sum2
end
meas tran prop_2_cout2 find v(c2) at=$&t_at
if prop_2_cout2 > cout2_high0_v
  let cout2_high0_v = prop_2_cout2
end
meas tran prop_2_cin3 find v(c2) at=$&t_at
if prop_2_cin3 > cin3_high0_v
  let cin3_high0_v = prop_2_cin3
end
meas tran prop_2_sum3 find v(s3) at=$&t_at
if prop_2_sum3 < sum3_low1_v
  let sum3_low1_v = prop_2_sum3
end
meas tran prop_2_cout3 find v(c3) at=$&t_at
if prop_2_cout3 > cout3_high0_v
  let cout3_high0_v = prop_2_cout3
end
meas tran prop_2_cin4 find v(c3) at=$&t_at
if prop_2_cin4 > cin4_high0_v
  let cin4_high0_v = prop_2_cin4
end
meas tran prop_2_sum4 find v(s4) at=$&t_at
if prop_2_sum4 < sum4_low1_v
  let sum4_low1_v = prop_2_sum4
end
meas tran prop_2_cout4 find v(c4) at=$&t_at
if prop_2_cout4 > cout4_high0_v
  let cout4_high0_v = prop_2_cout4
end
meas tran prop_2_cin5 find v(c4) at=$&t_at
if prop_2_cin5 > cin5_high0_v
  let cin5_high0_v = prop_2_cin5
end
meas tran prop_2_sum5 find v(s5) at=$&t_at
if prop_2_sum5 < sum5_low1_v
  let sum5_low1_v = prop_2_sum5
end
meas tran prop_2_cout5 find v(c5) at=$&t_at
if prop_2_cout5 > cout5_high0_v
  let cout5_high0_v = prop_2_cout5
end
meas tran prop_2_cin6 find v(c5) at=$&t_at
if prop_2_cin6 > cin6_high0_v
  let cin6_high0_v = prop_2_cin6
end
meas tran prop_2_sum6 find v(s6) at=$&t_at
if prop_2_sum6 < sum6_low1_v
  let sum6_low1_v = prop_2_sum6
end
meas tran prop_2_cout6 find v(c6) at=$&t_at
if prop_2_cout6 > cout6_high0_v
  let cout6_high0_v = prop_2_cout6
end

* gen1: a generate at stage 1, CIN of stage 1 at 0
alterparam cin_0=0
alterparam cin_1=0
alterparam cin_2=0
alterparam a1=1
alterparam b1=1
alterparam a2=0
alterparam b2=1
alterparam a3=0
alterparam b3=1
alterparam a4=0
alterparam b4=1
alterparam a5=0
alterparam b5=1
alterparam a6=0
alterparam b6=1
reset
tran 0.1n 42n
* edge 1: A of stage 1 rises; sample 7 ns after its 50 % crossing
meas tran x_gen1_1 when v(a1)=$&half_v cross=1 from=4.5n
let t_at = x_gen1_1 + 7e-9
meas tran gen1_1_cin1 find v(c0) at=$&t_at
if gen1_1_cin1 > cin1_high0_v
  let cin1_high0_v = gen1_1_cin1
end
meas tran gen1_1_sum1 find v(s1) at=$&t_at
if gen1_1_sum1 > sum1_high0_v
  let sum1_high0_v = gen1_1_sum1
end
meas tran gen1_1_cout1 find v(c1) at=$&t_at
if gen1_1_cout1 < cout1_low1_v
  let cout1_low1_v = gen1_1_cout1
end
meas tran gen1_1_cin2 find v(c1) at=$&t_at
if gen1_1_cin2 < cin2_low1_v
  let cin2_low1_v = gen1_1_cin2
end
meas tran gen1_1_sum2 find v(s2) at=$&t_at
if gen1_1_sum2 > sum2_high0_v
  let sum2_high0_v = gen1_1_sum2
end
meas tran gen1_1_cout2 find v(c2) at=$&t_at
if gen1_1_cout2 < cout2_low1_v
  let cout2_low1_v = gen1_1_cout2
end
meas tran gen1_1_cin3 find v(c2) at=$&t_at
if gen1_1_cin3 < cin3_low1_v
  let cin3_low1_v = gen1_1_cin3
end
meas tran gen1_1_sum3 find v(s3) at=$&t_at
if gen1_1_sum3 > sum3_high0_v
  let sum3_high0_v = gen1_1_sum3
end
meas tran gen1_1_cout3 find v(c3) at=$&t_at
if gen1_1_cout3 < cout3_low1_v
  let cout3_low1_v = gen1_1_cout3
end
meas tran gen1_1_cin4 find v(c3) at=$&t_at
if gen1_1_cin4 < cin4_low1_v
  let cin4_low1_v = gen1_1_cin4
end
meas tran gen1_1_sum4 find v(s4) at=$&t_at
if gen1_1_sum4 > sum4_high0_v
  let sum4_high0_v = gen1_1_sum4
end
meas tran gen1_1_cout4 find v(c4) at=$&t_at
if gen1_1_cout4 < cout4_low1_v
  let cout4_low1_v = gen1_1_cout4
end
meas tran gen1_1_cin5 find v(c4) at=$&t_at
if gen1_1_cin5 < cin5_low1_v
  let cin5_low1_v = gen1_1_cin5
end
meas tran gen1_1_sum5 find v(s5) at=$&t_at
if gen1_1_sum5 > sum5_high0_v
  let sum5_high0_v = gen1_1_sum5
end
meas tran gen1_1_cout5 find v(c5) at=$&t_at
if gen1_1_cout5 < cout5_low1_v
  let cout5_low1_v = gen1_1_cout5
end
meas tran gen1_1_cin6 find v(c5) at=$&t_at
if gen1_1_cin6 < cin6_low1_v
  let cin6_low1_v = gen1_1_cin6
end
meas tran gen1_1_sum6 find v(s6) at=$&t_at
if gen1_1_sum6 > sum6_high0_v
  let sum6_high0_v = gen1_1_sum6
end
meas tran gen1_1_cout6 find v(c6) at=$&t_at
if gen1_1_cout6 < cout6_low1_v
  let cout6_low1_v = gen1_1_cout6
end
* edge 2: A of stage 1 falls; sample 7 ns after its 50 % crossing
meas tran x_gen1_2 when v(a1)=$&half_v cross=1 from=29.5n
let t_at = x_gen1_2 + 7e-9
meas tran gen1_2_cin1 find v(c0) at=$&t_at
if gen1_2_cin1 > cin1_high0_v
  let cin1_high0_v = gen1_2_cin1
end
meas tran gen1_2_sum1 find v(s1) at=$&t_at
if gen1_2_sum1 < sum1_low1_v
  let sum1_low1_v = gen1_2_sum1
end
meas tran gen1_2_cout1 find v(c1) at=$&t_at
if gen1_2_cout1 > cout1_high0_v
  let cout1_high0_v = gen1_2_cout1
end
meas tran gen1_2_cin2 find v(c1) at=$&t_at
if gen1_2_cin2 > cin2_high0_v
  let cin2_high0_v = gen1_2_cin2
end
meas tran gen1_2_sum2 find v(s2) at=$&t_at
if gen1_2_sum2 < sum2_low1_v
  let sum2_low1_v = gen1_2_sum2
end
meas tran gen1_2_cout2 find v(c2) at=$&t_at
if gen1_2_cout2 > cout2_high0_v
  let cout2_high0_v = gen1_2_cout2
end
meas tran gen1_2_cin3 find v(c2) at=$&t_at
if gen1_2_cin3 > cin3_high0_v
  let cin3_high0_v = gen1_2_cin3
end
meas tran gen1_2_sum3 find v(s3) at=$&t_at
if gen1_2_sum3 < sum3_low1_v
  let sum3_low1_v = gen1_2_sum3
end
meas tran gen1_2_cout3 find v(c3) at=$&t_at
if gen1_2_cout3 > cout3_high0_v
  let cout3_high0_v = gen1_2_cout3
end
meas tran gen1_2_cin4 find v(c3) at=$&t_at
if gen1_2_cin4 > cin4_high0_v
  let cin4_high0_v = gen1_2_cin4
end
meas tran gen1_2_sum4 find v(s4) at=$&t_at
if gen1_2_sum4 < sum4_low1_v
  let sum4_low1_v = gen1_2_sum4
end
meas tran gen1_2_cout4 find v(c4) at=$&t_at
if gen1_2_cout4 > cout4_high0_v
  let cout4_high0_v = gen1_2_cout4
end
meas tran gen1_2_cin5 find v(c4) at=$&t_at
if gen1_2_cin5 > cin5_high0_v
  let cin5_high0_v = gen1_2_cin5
end
meas tran gen1_2_sum5 find v(s5) at=$&t_at
if gen1_2_sum5 < sum5_low1_v
  let sum5_low1_v = gen1_2_sum5
end
meas tran gen1_2_cout5 find v(c5) at=$&t_at
if gen1_2_cout5 > cout5_high0_v
  let cout5_high0_v = gen1_2_cout5
end
meas tran gen1_2_cin6 find v(c5) at=$&t_at
if gen1_2_cin6 > cin6_high0_v
  let cin6_high0_v = gen1_2_cin6
end
meas tran gen1_2_sum6 find v(s6) at=$&t_at
if gen1_2_sum6 < sum6_low1_v
  let sum6_low1_v = gen1_2_sum6
end
meas tran gen1_2_cout6 find v(c6) at=$&t_at
if gen1_2_cout6 > cout6_high0_v
  let cout6_high0_v = gen1_2_cout6
end

* kill1: a kill at stage 1, CIN of stage 1 at 1
alterparam cin_0=1
alterparam cin_1=1
alterparam cin_2=1
alterparam a1=0
alterparam b1=0
alterparam a2=0
alterparam b2=1
alterparam a3=0
alterparam b3=1
alterparam a4=0
alterparam b4=1
alterparam a5=0
alterparam b5=1
alterparam a6=0
alterparam b6=1
reset
tran 0.1n 42n
* edge 1: B of stage 1 falls; sample 7 ns after its 50 % crossing
meas tran x_kill1_1 when v(b1)=$&half_v cross=1 from=4.5n
let t_at = x_kill1_1 + 7e-9
meas tran kill1_1_cin1 find v(c0) at=$&t_at
if kill1_1_cin1 < cin1_low1_v
  let cin1_low1_v = kill1_1_cin1
end
meas tran kill1_1_sum1 find v(s1) at=$&t_at
if kill1_1_sum1 < sum1_low1_v
  let sum1_low1_v = kill1_1_sum1
end
meas tran kill1_1_cout1 find v(c1) at=$&t_at
if kill1_1_cout1 > cout1_high0_v
  let cout1_high0_v = kill1_1_cout1
end
meas tran kill1_1_cin2 find v(c1) at=$&t_at
if kill1_1_cin2 > cin2_high0_v
  let cin2_high0_v = kill1_1_cin2
end
meas tran kill1_1_sum2 find v(s2) at=$&t_at
if kill1_1_sum2 < sum2_low1_v
  let sum2_low1_v = kill1_1_sum2
end
meas tran kill1_1_cout2 find v(c2) at=$&t_at
if kill1_1_cout2 > cout2_high0_v
  let cout2_high0_v = kill1_1_cout2
end
meas tran kill1_1_cin3 find v(c2) at=$&t_at
if kill1_1_cin3 > cin3_high0_v
  let cin3_high0_v = kill1_1_cin3
end
meas tran kill1_1_sum3 find v(s3) at=$&t_at
if kill1_1_sum3 < sum3_low1_v
  let sum3_low1_v = kill1_1_sum3
end
meas tran kill1_1_cout3 find v(c3) at=$&t_at
if kill1_1_cout3 > cout3_high0_v
  let cout3_high0_v = kill1_1_cout3
end
meas tran kill1_1_cin4 find v(c3) at=$&t_at
if kill1_1_cin4 > cin4_high0_v
  let cin4_high0_v = kill1_1_cin4
end
meas tran kill1_1_sum4 find v(s4) at=$&t_at
if kill1_1_sum4 < sum4_low1_v
  let sum4_low1_v = kill1_1_sum4
end
meas tran kill1_1_cout4 find v(c4) at=$&t_at
if kill1_1_cout4 > cout4_high0_v
  let cout4_high0_v = kill1_1_cout4
end
meas tran kill1_1_cin5 find v(c4) at=$&t_at
if kill1_1_cin5 > cin5_high0_v
  let cin5_high0_v = kill1_1_cin5
end
meas tran kill1_1_sum5 find v(s5) at=$&t_at
if kill1_1_sum5 < sum5_low1_v
  let sum5_low1_v = kill1_1_sum5
end
meas tran kill1_1_cout5 find v(c5) at=$&t_at
if kill1_1_cout5 > cout5_high0_v
  let cout5_high0_v = kill1_1_cout5
end
meas tran kill1_1_cin6 find v(c5) at=$&t_at
if kill1_1_cin6 > cin6_high0_v
  let cin6_high0_v = kill1_1_cin6
end
meas tran kill1_1_sum6 find v(s6) at=$&t_at
if kill1_1_sum6 < sum6_low1_v
  let sum6_low1_v = kill1_1_sum6
end
meas tran kill1_1_cout6 find v(c6) at=$&t_at
if kill1_1_cout6 > cout6_high0_v
  let cout6_high0_v = kill1_1_cout6
end
* edge 2: B of stage 1 rises; sample 7 ns after its 50 % crossing
meas tran x_kill1_2 when v(b1)=$&half_v cross=1 from=29.5n
let t_at = x_kill1_2 + 7e-9
meas tran kill1_2_cin1 find v(c0) at=$&t_at
if kill1_2_cin1 < cin1_low1_v
  let cin1_low1_v = kill1_2_cin1
end
meas tran kill1_2_sum1 find v(s1) at=$&t_at
if kill1_2_sum1 > sum1_high0_v
  let sum1_high0_v = kill1_2_sum1
end
meas tran kill1_2_cout1 find v(c1) at=$&t_at
if kill1_2_cout1 < cout1_low1_v
  let cout1_low1_v = kill1_2_cout1
end
meas tran kill1_2_cin2 find v(c1) at=$&t_at
if kill1_2_cin2 < cin2_low1_v
  let cin2_low1_v = kill1_2_cin2
end
meas tran kill1_2_sum2 find v(s2) at=$&t_at
if kill1_2_sum2 > sum2_high0_v
  let sum2_high0_v = kill1_2_sum2
end
meas tran kill1_2_cout2 find v(c2) at=$&t_at
if kill1_2_cout2 < cout2_low1_v
  let cout2_low1_v = kill1_2_cout2
end
meas tran kill1_2_cin3 find v(c2) at=$&t_at
if kill1_2_cin3 < cin3_low1_v
  let cin3_low1_v = kill1_2_cin3
end
meas tran kill1_2_sum3 find v(s3) at=$&t_at
if kill1_2_sum3 > sum3_high0_v
  let sum3_high0_v = kill1_2_sum3
end
meas tran kill1_2_cout3 find v(c3) at=$&t_at
if kill1_2_cout3 < cout3_low1_v
  let cout3_low1_v = kill1_2_cout3
end
meas tran kill1_2_cin4 find v(c3) at=$&t_at
if kill1_2_cin4 < cin4_low1_v
  let cin4_low1_v = kill1_2_cin4
end
meas tran kill1_2_sum4 find v(s4) at=$&t_at
if kill1_2_sum4 > sum4_high0_v
  let sum4_high0_v = kill1_2_sum4
end
meas tran kill1_2_cout4 find v(c4) at=$&t_at
if kill1_2_cout4 < cout4_low1_v
  let cout4_low1_v = kill1_2_cout4
end
meas tran kill1_2_cin5 find v(c4) at=$&t_at
if kill1_2_cin5 < cin5_low1_v
  let cin5_low1_v = kill1_2_cin5
end
meas tran kill1_2_sum5 find v(s5) at=$&t_at
if kill1_2_sum5 > sum5_high0_v
  let sum5_high0_v = kill1_2_sum5
end
meas tran kill1_2_cout5 find v(c5) at=$&t_at
if kill1_2_cout5 < cout5_low1_v
  let cout5_low1_v = kill1_2_cout5
end
meas tran kill1_2_cin6 find v(c5) at=$&t_at
if kill1_2_cin6 < cin6_low1_v
  let cin6_low1_v = kill1_2_cin6
end
meas tran kill1_2_sum6 find v(s6) at=$&t_at
if kill1_2_sum6 > sum6_high0_v
  let sum6_high0_v = kill1_2_sum6
end
meas tran kill1_2_cout6 find v(c6) at=$&t_at
if kill1_2_cout6 < cout6_low1_v
  let cout6_low1_v = kill1_2_cout6
end

* kill5: a kill at stage 5, CIN of stage 1 at 1
alterparam cin_0=1
alterparam cin_1=1
alterparam cin_2=1
alterparam a1=0
alterparam b1=1
alterparam a2=0
alterparam b2=1
alterparam a3=0
alterparam b3=1
alterparam a4=0
alterparam b4=1
alterparam a5=0
alterparam b5=0
alterparam a6=0
alterparam b6=1
reset
tran 0.1n 42n
* edge 1: B of stage 5 falls; sample 7 ns after its 50 % crossing
meas tran x_kill5_1 when v(b5)=$&half_v cross=1 from=4.5n
let t_at = x_kill5_1 + 7e-9
meas tran kill5_1_cin1 find v(c0) at=$&t_at
if kill5_1_cin1 < cin1_low1_v
  let cin1_low1_v = kill5_1_cin1
end
meas tran kill5_1_sum1 find v(s1) at=$&t_at
if kill5_1_sum1 > sum1_high0_v
  let sum1_high0_v = kill5_1_sum1
end
meas tran kill5_1_cout1 find v(c1) at=$&t_at
if kill5_1_cout1 < cout1_low1_v
  let cout1_low1_v = kill5_1_cout1
end
meas tran kill5_1_cin2 find v(c1) at=$&t_at
if kill5_1_cin2 < cin2_low1_v
  let cin2_low1_v = kill5_1_cin2
end
meas tran kill5_1_sum2 find v(s2) at=$&t_at
if kill5_1_sum2 > sum2_high0_v
  let sum2_high0_v = kill5_1_sum2
end
meas tran kill5_1_cout2 find v(c2) at=$&t_at
if kill5_1_cout2 < cout2_low1_v
  let cout2_low1_v = kill5_1_cout2
end
meas tran kill5_1_cin3 find v(c2) at=$&t_at
if kill5_1_cin3 < cin3_low1_v
  let cin3_low1_v = kill5_1_cin3
end
meas tran kill5_1_sum3 find v(s3) at=$&t_at
if kill5_1_sum3 > sum3_high0_v
  let sum3_high0_v = kill5_1_sum3
end
meas tran kill5_1_cout3 find v(c3) at=$&t_at
if kill5_1_cout3 < cout3_low1_v
  let cout3_low1_v = kill5_1_cout3
end
meas tran kill5_1_cin4 find v(c3) at=$&t_at
if kill5_1_cin4 < cin4_low1_v
  let cin4_low1_v = kill5_1_cin4
end
meas tran kill5_1_sum4 find v(s4) at=$&t_at
if kill5_1_sum4 > sum4_high0_v
  let sum4_high0_v = kill5_1_sum4
end
meas tran kill5_1_cout4 find v(c4) at=$&t_at
if kill5_1_cout4 < cout4_low1_v
  let cout4_low1_v = kill5_1_cout4
end
meas tran kill5_1_cin5 find v(c4) at=$&t_at
if kill5_1_cin5 < cin5_low1_v
  let cin5_low1_v = kill5_1_cin5
end
meas tran kill5_1_sum5 find v(s5) at=$&t_at
if kill5_1_sum5 < sum5_low1_v
  let sum5_low1_v = kill5_1_sum5
end
meas tran kill5_1_cout5 find v(c5) at=$&t_at
if kill5_1_cout5 > cout5_high0_v
  let cout5_high0_v = kill5_1_cout5
end
meas tran kill5_1_cin6 find v(c5) at=$&t_at
if kill5_1_cin6 > cin6_high0_v
  let cin6_high0_v = kill5_1_cin6
end
meas tran kill5_1_sum6 find v(s6) at=$&t_at
if kill5_1_sum6 < sum6_low1_v
  let sum6_low1_v = kill5_1_sum6
end
meas tran kill5_1_cout6 find v(c6) at=$&t_at
if kill5_1_cout6 > cout6_high0_v
  let cout6_high0_v = kill5_1_cout6
end
* edge 2: B of stage 5 rises; sample 7 ns after its 50 % crossing
meas tran x_kill5_2 when v(b5)=$&half_v cross=1 from=29.5n
let t_at = x_kill5_2 + 7e-9
meas tran kill5_2_cin1 find v(c0) at=$&t_at
if kill5_2_cin1 < cin1_low1_v
  let cin1_low1_v = kill5_2_cin1
end
meas tran kill5_2_sum1 find v(s1) at=$&t_at
if kill5_2_sum1 > sum1_high0_v
  let sum1_high0_v = kill5_2_sum1
end
meas tran kill5_2_cout1 find v(c1) at=$&t_at
if kill5_2_cout1 < cout1_low1_v
  let cout1_low1_v = kill5_2_cout1
end
meas tran kill5_2_cin2 find v(c1) at=$&t_at
if kill5_2_cin2 < cin2_low1_v
  let cin2_low1_v = kill5_2_cin2
end
meas tran kill5_2_sum2 find v(s2) at=$&t_at
if kill5_2_sum2 > sum2_high0_v
  let sum2_high0_v = kill5_2_sum2
end
meas tran kill5_2_cout2 find v(c2) at=$&t_at
if kill5_2_cout2 < cout2_low1_v
  let cout2_low1_v = kill5_2_cout2
end
meas tran kill5_2_cin3 find v(c2) at=$&t_at
if kill5_2_cin3 < cin3_low1_v
  let cin3_low1_v = kill5_2_cin3
end
meas tran kill5_2_sum3 find v(s3) at=$&t_at
if kill5_2_sum3 > sum3_high0_v
  let sum3_high0_v = kill5_2_sum3
end
meas tran kill5_2_cout3 find v(c3) at=$&t_at
if kill5_2_cout3 < cout3_low1_v
  let cout3_low1_v = kill5_2_cout3
end
meas tran kill5_2_cin4 find v(c3) at=$&t_at
if kill5_2_cin4 < cin4_low1_v
  let cin4_low1_v = kill5_2_cin4
end
meas tran kill5_2_sum4 find v(s4) at=$&t_at
if kill5_2_sum4 > sum4_high0_v
  let sum4_high0_v = kill5_2_sum4
end
meas tran kill5_2_cout4 find v(c4) at=$&t_at
if kill5_2_cout4 < cout4_low1_v
  let cout4_low1_v = kill5_2_cout4
end
meas tran kill5_2_cin5 find v(c4) at=$&t_at
if kill5_2_cin5 < cin5_low1_v
  let cin5_low1_v = kill5_2_cin5
end
meas tran kill5_2_sum5 find v(s5) at=$&t_at
if kill5_2_sum5 > sum5_high0_v
  let sum5_high0_v = kill5_2_sum5
end
meas tran kill5_2_cout5 find v(c5) at=$&t_at
if kill5_2_cout5 < cout5_low1_v
  let cout5_low1_v = kill5_2_cout5
end
meas tran kill5_2_cin6 find v(c5) at=$&t_at
if kill5_2_cin6 < cin6_low1_v
  let cin6_low1_v = kill5_2_cin6
end
meas tran kill5_2_sum6 find v(s6) at=$&t_at
if kill5_2_sum6 > sum6_high0_v
  let sum6_high0_v = kill5_2_sum6
end
meas tran kill5_2_cout6 find v(c6) at=$&t_at
if kill5_2_cout6 < cout6_low1_v
  let cout6_low1_v = kill5_2_cout6
end

* kill6: a kill at stage 6, CIN of stage 1 at 1
alterparam cin_0=1
alterparam cin_1=1
alterparam cin_2=1
alterparam a1=0
alterparam b1=1
alterparam a2=0
alterparam b2=1
alterparam a3=0
alterparam b3=1
alterparam a4=0
alterparam b4=1
alterparam a5=0
alterparam b5=1
alterparam a6=0
alterparam b6=0
reset
tran 0.1n 42n
* edge 1: B of stage 6 falls; sample 7 ns after its 50 % crossing
meas tran x_kill6_1 when v(b6)=$&half_v cross=1 from=4.5n
let t_at = x_kill6_1 + 7e-9
meas tran kill6_1_cin1 find v(c0) at=$&t_at
if kill6_1_cin1 < cin1_low1_v
  let cin1_low1_v = kill6_1_cin1
end
meas tran kill6_1_sum1 find v(s1) at=$&t_at
if kill6_1_sum1 > sum1_high0_v
  let sum1_high0_v = kill6_1_sum1
end
meas tran kill6_1_cout1 find v(c1) at=$&t_at
if kill6_1_cout1 < cout1_low1_v
  let cout1_low1_v = kill6_1_cout1
end
meas tran kill6_1_cin2 find v(c1) at=$&t_at
if kill6_1_cin2 < cin2_low1_v
  let cin2_low1_v = kill6_1_cin2
end
meas tran kill6_1_sum2 find v(s2) at=$&t_at
if kill6_1_sum2 > sum2_high0_v
  let sum2_high0_v = kill6_1_sum2
end
meas tran kill6_1_cout2 find v(c2) at=$&t_at
if kill6_1_cout2 < cout2_low1_v
  let cout2_low1_v = kill6_1_cout2
end
meas tran kill6_1_cin3 find v(c2) at=$&t_at
if kill6_1_cin3 < cin3_low1_v
  let cin3_low1_v = kill6_1_cin3
end
meas tran kill6_1_sum3 find v(s3) at=$&t_at
if kill6_1_sum3 > sum3_high0_v
  let sum3_high0_v = kill6_1_sum3
end
meas tran kill6_1_cout3 find v(c3) at=$&t_at
if kill6_1_cout3 < cout3_low1_v
  let cout3_low1_v = kill6_1_cout3
end
meas tran kill6_1_cin4 find v(c3) at=$&t_at
if kill6_1_cin4 < cin4_low1_v
  let cin4_low1_v = kill6_1_cin4
end
meas tran kill6_1_sum4 find v(s4) at=$&t_at
if kill6_1_sum4 > sum4_high0_v
  let sum4_high0_v = kill6_1_sum4
end
meas tran kill6_1_cout4 find v(c4) at=$&t_at
if kill6_1_cout4 < cout4_low1_v
  let cout4_low1_v = kill6_1_cout4
end
meas tran kill6_1_cin5 find v(c4) at=$&t_at
if kill6_1_cin5 < cin5_low1_v
  let cin5_low1_v = kill6_1_cin5
end
meas tran kill6_1_sum5 find v(s5) at=$&t_at
if kill6_1_sum5 > sum5_high0_v
  let sum5_high0_v = kill6_1_sum5
end
meas tran kill6_1_cout5 find v(c5) at=$&t_at
if kill6_1_cout5 < cout5_low1_v
  let cout5_low1_v = kill6_1_cout5
end
meas tran kill6_1_cin6 find v(c5) at=$&t_at
if kill6_1_cin6 < cin6_low1_v
  let cin6_low1_v = kill6_1_cin6
end
meas tran kill6_1_sum6 find v(s6) at=$&t_at
if kill6_1_sum6 < sum6_low1_v
  let sum6_low1_v = kill6_1_sum6
end
meas tran kill6_1_cout6 find v(c6) at=$&t_at
if kill6_1_cout6 > cout6_high0_v
  let cout6_high0_v = kill6_1_cout6
end
* edge 2: B of stage 6 rises; sample 7 ns after its 50 % crossing
meas tran x_kill6_2 when v(b6)=$&half_v cross=1 from=29.5n
let t_at = x_kill6_2 + 7e-9
meas tran kill6_2_cin1 find v(c0) at=$&t_at
if kill6_2_cin1 < cin1_low1_v
  let cin1_low1_v = kill6_2_cin1
end
meas tran kill6_2_sum1 find v(s1) at=$&t_at
if kill6_2_sum1 > sum1_high0_v
  let sum1_high0_v = kill6_2_sum1
end
meas tran kill6_2_cout1 find v(c1) at=$&t_at
if kill6_2_cout1 < cout1_low1_v
  let cout1_low1_v = kill6_2_cout1
end
meas tran kill6_2_cin2 find v(c1) at=$&t_at
if kill6_2_cin2 < cin2_low1_v
  let cin2_low1_v = kill6_2_cin2
end
meas tran kill6_2_sum2 find v(s2) at=$&t_at
if kill6_2_sum2 > sum2_high0_v
  let sum2_high0_v = kill6_2_sum2
end
meas tran kill6_2_cout2 find v(c2) at=$&t_at
if kill6_2_cout2 < cout2_low1_v
  let cout2_low1_v = kill6_2_cout2
end
meas tran kill6_2_cin3 find v(c2) at=$&t_at
if kill6_2_cin3 < cin3_low1_v
  let cin3_low1_v = kill6_2_cin3
end
meas tran kill6_2_sum3 find v(s3) at=$&t_at
if kill6_2_sum3 > sum3_high0_v
  let sum3_high0_v = kill6_2_sum3
end
meas tran kill6_2_cout3 find v(c3) at=$&t_at
if kill6_2_cout3 < cout3_low1_v
  let cout3_low1_v = kill6_2_cout3
end
meas tran kill6_2_cin4 find v(c3) at=$&t_at
if kill6_2_cin4 < cin4_low1_v
  let cin4_low1_v = kill6_2_cin4
end
meas tran kill6_2_sum4 find v(s4) at=$&t_at
if kill6_2_sum4 > sum4_high0_v
  let sum4_high0_v = kill6_2_sum4
end
meas tran kill6_2_cout4 find v(c4) at=$&t_at
if kill6_2_cout4 < cout4_low1_v
  let cout4_low1_v = kill6_2_cout4
end
meas tran kill6_2_cin5 find v(c4) at=$&t_at
if kill6_2_cin5 < cin5_low1_v
  let cin5_low1_v = kill6_2_cin5
end
meas tran kill6_2_sum5 find v(s5) at=$&t_at
if kill6_2_sum5 > sum5_high0_v
  let sum5_high0_v = kill6_2_sum5
end
meas tran kill6_2_cout5 find v(c5) at=$&t_at
if kill6_2_cout5 < cout5_low1_v
  let cout5_low1_v = kill6_2_cout5
end
meas tran kill6_2_cin6 find v(c5) at=$&t_at
if kill6_2_cin6 < cin6_low1_v
  let cin6_low1_v = kill6_2_cin6
end
meas tran kill6_2_sum6 find v(s6) at=$&t_at
if kill6_2_sum6 > sum6_high0_v
  let sum6_high0_v = kill6_2_sum6
end
meas tran kill6_2_cout6 find v(c6) at=$&t_at
if kill6_2_cout6 < cout6_low1_v
  let cout6_low1_v = kill6_2_cout6
end

* levels per stage and port
print cin1_high0_v
print cin1_low1_v
print sum1_high0_v
print sum1_low1_v
print cout1_high0_v
print cout1_low1_v
print cin2_high0_v
print cin2_low1_v
print sum2_high0_v
print sum2_low1_v
print cout2_high0_v
print cout2_low1_v
print cin3_high0_v
print cin3_low1_v
print sum3_high0_v
print sum3_low1_v
print cout3_high0_v
print cout3_low1_v
print cin4_high0_v
print cin4_low1_v
print sum4_high0_v
print sum4_low1_v
print cout4_high0_v
print cout4_low1_v
print cin5_high0_v
print cin5_low1_v
print sum5_high0_v
print sum5_low1_v
print cout5_high0_v
print cout5_low1_v
print cin6_high0_v
print cin6_low1_v
print sum6_high0_v
print sum6_low1_v
print cout6_high0_v
print cout6_low1_v

* margins against the receivers: the highest 0 and the lowest 1 of any stage
let high0_v = cin1_high0_v
let low1_v = cin1_low1_v
if cin1_high0_v > high0_v
  let high0_v = cin1_high0_v
end
if cin1_low1_v < low1_v
  let low1_v = cin1_low1_v
end
if sum1_high0_v > high0_v
  let high0_v = sum1_high0_v
end
if sum1_low1_v < low1_v
  let low1_v = sum1_low1_v
end
if cout1_high0_v > high0_v
  let high0_v = cout1_high0_v
end
if cout1_low1_v < low1_v
  let low1_v = cout1_low1_v
end
if cin2_high0_v > high0_v
  let high0_v = cin2_high0_v
end
if cin2_low1_v < low1_v
  let low1_v = cin2_low1_v
end
if sum2_high0_v > high0_v
  let high0_v = sum2_high0_v
end
if sum2_low1_v < low1_v
  let low1_v = sum2_low1_v
end
if cout2_high0_v > high0_v
  let high0_v = cout2_high0_v
end
if cout2_low1_v < low1_v
  let low1_v = cout2_low1_v
end
if cin3_high0_v > high0_v
  let high0_v = cin3_high0_v
end
if cin3_low1_v < low1_v
  let low1_v = cin3_low1_v
end
if sum3_high0_v > high0_v
  let high0_v = sum3_high0_v
end
if sum3_low1_v < low1_v
  let low1_v = sum3_low1_v
end
if cout3_high0_v > high0_v
  let high0_v = cout3_high0_v
end
if cout3_low1_v < low1_v
  let low1_v = cout3_low1_v
end
if cin4_high0_v > high0_v
  let high0_v = cin4_high0_v
end
if cin4_low1_v < low1_v
  let low1_v = cin4_low1_v
end
if sum4_high0_v > high0_v
  let high0_v = sum4_high0_v
end
if sum4_low1_v < low1_v
  let low1_v = sum4_low1_v
end
if cout4_high0_v > high0_v
  let high0_v = cout4_high0_v
end
if cout4_low1_v < low1_v
  let low1_v = cout4_low1_v
end
if cin5_high0_v > high0_v
  let high0_v = cin5_high0_v
end
if cin5_low1_v < low1_v
  let low1_v = cin5_low1_v
end
if sum5_high0_v > high0_v
  let high0_v = sum5_high0_v
end
if sum5_low1_v < low1_v
  let low1_v = sum5_low1_v
end
if cout5_high0_v > high0_v
  let high0_v = cout5_high0_v
end
if cout5_low1_v < low1_v
  let low1_v = cout5_low1_v
end
if cin6_high0_v > high0_v
  let high0_v = cin6_high0_v
end
if cin6_low1_v < low1_v
  let low1_v = cin6_low1_v
end
if sum6_high0_v > high0_v
  let high0_v = sum6_high0_v
end
if sum6_low1_v < low1_v
  let low1_v = sum6_low1_v
end
if cout6_high0_v > high0_v
  let high0_v = cout6_high0_v
end
if cout6_low1_v < low1_v
  let low1_v = cout6_low1_v
end
let margin_low_mv = 1000 * (vil_v - high0_v)
let margin_high_mv = 1000 * (low1_v - vih_v)
let margin_mv = margin_low_mv
if margin_high_mv < margin_mv
  let margin_mv = margin_high_mv
end

* CIN of stage 6 against its stated drive
let cin_lowest_v = cin6_low1_v
let cin_drive_v = 2.527 * vdd_v - 2.894
let cin_drive_margin_mv = 1000 * (cin_lowest_v - cin_drive_v)

print vdd_v vil_v vih_v
print margin_low_mv margin_high_mv margin_mv
print cin_lowest_v cin_drive_v cin_drive_margin_mv
.endc

.end
