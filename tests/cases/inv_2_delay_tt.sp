* inv_2 delay and slew, second deck: A rises then falls once, Y into a fixed load
* Corner: tt_025C_1v80 (the kit's combined library at tt, 1.8 V, 25 C).
* Point: slew index 3 and load index 3 (from 0) of the product's grid for drive 2: a straight ramp whose
* 20 to 80 % time is 122.474 ps, and 12.87307 fF on Y. tests/test_characterise.py copies signoff
* extract's netlist of mt_dense__inv_2 beside this deck and compares its figures with the Liberty tables.
* Figures: delay_fall and delay_rise (A at 50 % to Y at 50 %, named by Y's edge), slew_fall and
* slew_rise (Y from 20 to 80 % of the swing).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include mt_dense__inv_2.spice

.param vdd=1.8 slew=122.474p ramp={slew/0.6} load=12.87307f

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* A rises at 1 ns and falls at 4 ns, full-swing straight ramps
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* cell under test and its load
xinv a y vgnd vgnd vpwr vpwr mt_dense__inv_2
cload y 0 {load}

* time with a 0.5 ps largest step
.tran 0.1p 7n 0 0.5p

* delays, 50 % to 50 %
.meas tran delay_fall trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran delay_rise trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1

* slews, 20 to 80 % of the swing
.meas tran slew_fall trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran slew_rise trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1

.end
