* fa_gdi_1 CIN to COUT delay, second deck at tt, 1 ps step
* Corner: tt, 1.8 V, 25 C. CIN ramps between its levels in signoff/mt_dense.toml at 1.8 V (0.0008 to 1.6546 V)
* with a 20 to 80 % slew of 122.474 ps (the Liberty's slew index 2); SUM and COUT each carry 3.521363 fF (load
* index 2). Both side states of the arc's condition !A&B|A&!B, both edges; the delay runs from CIN's 50 %
* (0.8277 V) to COUT's last crossing of 0.9 V. A flat 1 ps largest step and ngspice's own tolerances, where
* the characteriser takes 20 ps under trtol 0.15.
* Measures: delay_rise_ab01, delay_fall_ab01, delay_rise_ab10, delay_fall_ab10 (s).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8 slew=122.474p load=3.521363f
.param low=0.0008 high=1.6546 ramp={slew/0.6}
.include mt_dense__fa_gdi_1.spice

* cell, supplies and loads
xdut a b cin sum cout vgnd vnb vpb vpwr mt_dense__fa_gdi_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
csum sum 0 {load}
ccout cout 0 {load}

* inputs: CIN rises at 0.1 ns and falls at 3.1 ns
va a 0 0
vb b 0 1.8
vcin cin 0 pwl(0 {low} 0.1n {low} {0.1n+ramp} {high} 3.1n {high} {3.1n+ramp} {low})

.control
set noaskquit
* state A=0 B=1
tran 1p 6n 0 1p
meas tran delay_rise_ab01 trig v(cin) val=0.8277 rise=1 targ v(cout) val=0.9 rise=LAST
meas tran delay_fall_ab01 trig v(cin) val=0.8277 fall=1 targ v(cout) val=0.9 fall=LAST
* state A=1 B=0
alter va dc 1.8
alter vb dc 0
tran 1p 6n 0 1p
meas tran delay_rise_ab10 trig v(cin) val=0.8277 rise=1 targ v(cout) val=0.9 rise=LAST
meas tran delay_fall_ab10 trig v(cin) val=0.8277 fall=1 targ v(cout) val=0.9 fall=LAST
.endc
.end
