* clkbuf_8 energy of one cycle, second deck: A rises and falls once, X into a fixed load
* Corner: tt_025C_1v80 (the kit's combined library at tt, 1.8 V, 25 C).
* Point: slew index 2 and load index 2 (from 0) of the product's grid for drive 8: a straight ramp whose
* 20 to 80 % time is 53.1329 ps, and 6.920404 fF on X. tests/test_characterise.py copies signoff extract's
* netlist of mt_dense__clkbuf_8 beside this deck and compares energy_fj with the load's C * V^2 plus the
* Liberty's rise and fall internal energy.
* Figures: energy_fj, the energy that VPWR and VPB deliver over the cycle; x_high and x_low, X at the end
* of each half, to show that it settled.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include mt_dense__clkbuf_8.spice

.param vdd=1.8 slew=53.1329p ramp={slew/0.6} load=6.920404f

* supplies, each its own source
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0

* A rises at 0.5 ns and falls at 2.5 ns, full-swing straight ramps
va a 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 2.5n {vdd} {2.5n+ramp} 0)

* cell under test and its load
xbuf a x vgnd vnb vpb vpwr mt_dense__clkbuf_8
cload x 0 {load}

* time with a 0.5 ps largest step, 10 ps past the last measure: ngspice refuses a FIND at the run's end
.tran 0.1p 4.51n 0 0.5p

* charge delivered by each supply over the cycle (ngspice's current flows into the + terminal)
.meas tran q_vpwr integ i(vpwr) from=0 to=4.5n
.meas tran q_vpb integ i(vpb) from=0 to=4.5n
.meas tran energy_fj param='-vdd*(q_vpwr+q_vpb)*1e15'

* X at the end of each half
.meas tran x_high find v(x) at=2.5n
.meas tran x_low find v(x) at=4.5n

.end
