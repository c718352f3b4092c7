* inv_2 leakage, second deck: one cell with A at 0 and one with A at 1, each on its own sources
* Corner: tt_025C_1v80 (the kit's combined library at tt, 1.8 V, 25 C).
* tests/test_characterise.py copies signoff extract's netlist of mt_dense__inv_2 beside this deck.
* Figures: leak_a0_w and leak_a1_w, the power from every source of each cell at its DC operating point,
* -sum(V * I) with ngspice's current into each source's + terminal, at gmin 1e-15 S as the
* characteriser states (ngspice's default 1e-12 S across each junction adds pW to figures of a few pW).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include mt_dense__inv_2.spice

.param vdd=1.8
.option gmin=1e-15

* A at 0: supplies, wells and input each a source
vpwr0 pwr0 0 {vdd}
vpb0 pb0 0 {vdd}
vgnd0 gnd0 0 0
vnb0 nb0 0 0
va0 a0 0 0
x0 a0 y0 gnd0 nb0 pb0 pwr0 mt_dense__inv_2

* A at 1
vpwr1 pwr1 0 {vdd}
vpb1 pb1 0 {vdd}
vgnd1 gnd1 0 0
vnb1 nb1 0 0
va1 a1 0 {vdd}
x1 a1 y1 gnd1 nb1 pb1 pwr1 mt_dense__inv_2

.control
op
let leak_a0_w = -(v(pwr0)*i(vpwr0) + v(pb0)*i(vpb0) + v(gnd0)*i(vgnd0) + v(nb0)*i(vnb0) + v(a0)*i(va0))
let leak_a1_w = -(v(pwr1)*i(vpwr1) + v(pb1)*i(vpb1) + v(gnd1)*i(vgnd1) + v(nb1)*i(vnb1) + v(a1)*i(va1))
print leak_a0_w leak_a1_w
quit
.endc
.end
