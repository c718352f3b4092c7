* Rise and fall balance of mt_dense__clkbuf_8
* Corner: tt_025C_1v80, where the specification states the balance; signoff sets models, temp and vdd.
* A is driven through INV_2 (circuits/inv_2.cdl) from a 50 ps ramp, for a realistic edge. X drives
* 4 x C(A) plus the wire of its LEF pin:
*   C(A) = 9.3 fF, charge over swing at A on the extracted cell at tt (cin_ff below measures it
*          again); the schematic gives 8.2 fF, as its devices carry no junction areas and no wire;
*   wire = 1.0 fF, the round figure, taken over the pin's own li1: X's LEF pin is 2.69 x 0.17 um,
*          0.457 um2 x 36.99 aF/um2 + 5.72 um x 40.70 aF/um = 0.25 fF with Magic's sky130A locali
*          values, and 1.0 fF leaves room for the first stub of route.
* Figures: delay_rise_ps and delay_fall_ps (A at 50 % to X at 50 %), balance_pct = 100 |rise - fall| / mean.

.include ../circuits/inv_2.cdl

.param cin=9.3f cwire=1.0f
.param cload='4*cin+cwire'

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* drive: ramp into INV_2, INV_2 into A through a 0 V sense source
vin in 0 pulse({vdd} 0 1n 50p 50p 2n 10n)
xdrv in ad vgnd vgnd vpwr vpwr inv_2
vsense ad a 0

* cell under test and its load
xdut a x vgnd vgnd vpwr vpwr mt_dense__clkbuf_8
cload x 0 {cload}

* A rises at 1 ns and falls at 3 ns
.tran 1p 5.5n

* delays, 50 % to 50 %
.meas tran rise_s trig v(a) val='vdd/2' rise=1 targ v(x) val='vdd/2' rise=1
.meas tran fall_s trig v(a) val='vdd/2' fall=1 targ v(x) val='vdd/2' fall=1
.meas tran delay_rise_ps param='rise_s*1e12'
.meas tran delay_fall_ps param='fall_s*1e12'
.meas tran balance_pct param='100*abs(rise_s-fall_s)/((rise_s+fall_s)/2)'

* C(A): charge into A over each edge, over the swing
.meas tran q_rise integ i(vsense) from=0.5n to=3n
.meas tran q_fall integ i(vsense) from=3n to=5.5n
.meas tran cin_ff param='(q_rise-q_fall)/2/vdd*1e15'

.end
