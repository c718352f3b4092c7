* fa_gdi_1 CIN charge, second deck at tt
* Corner: tt, 1.8 V, 25 C. CIN ramps between its levels in signoff/mt_dense.toml at 1.8 V (0.0008 to 1.6546 V)
* with a 50 ps slew (an 83.333 ps ramp), SUM and COUT at 0.5 fF: the capacitance condition of signoff's arcs
* check. Each of CIN's four side states rises at 0.1 ns and falls at 4.1 ns. The deck writes time, v(cin)
* and CIN's source current with wrdata; tests/test_fa_liberty.py integrates the current, and v(cin) times
* the current, by the trapezoid rule.
* Prints: cin_low, cin_high (V).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
.include mt_dense__fa_gdi_1.spice

* cell, supplies and loads
xdut a b cin sum cout vgnd vnb vpb vpwr mt_dense__fa_gdi_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
csum sum 0 0.5f
ccout cout 0 0.5f

* inputs
va a 0 0
vb b 0 0
vcin cin 0 pwl(0 0.0008 0.1n 0.0008 0.183333n 1.6546 4.1n 1.6546 4.183333n 0.0008)

.control
set noaskquit
set wr_singlescale
let cin_low = 0.0008
let cin_high = 1.6546
* state A=0 B=0
tran 1p 8n 0 2p
wrdata charge_ab00.txt v(cin) i(vcin)
* state A=0 B=1
alter vb dc 1.8
tran 1p 8n 0 2p
wrdata charge_ab01.txt v(cin) i(vcin)
* state A=1 B=1
alter va dc 1.8
tran 1p 8n 0 2p
wrdata charge_ab11.txt v(cin) i(vcin)
* state A=1 B=0
alter vb dc 0
tran 1p 8n 0 2p
wrdata charge_ab10.txt v(cin) i(vcin)
print cin_low cin_high
.endc
.end
