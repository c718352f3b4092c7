# mt_12t receiver derates
#
# Late cell-delay derates for the receivers of mt_12t__fa_gdi_1's SUM and COUT (magtrack
# architecture, section 8; design review R11), per corner, rounded up to 0.01 and never under 1.
# FA_GDI_1 on CIN and INV_2: the worst ratio of ngspice's delay of a receiving instance (its input's
# 50 % of vdd to its output's) to OpenSTA's delay of that instance's arc with no derate, on the same
# netlist, input slew and loads. OpenSTA looks each receiver up at the slew that its tables propagate,
# so this is the receiver's slowdown as your OpenSTA sees it.
# INV_1 (marked below): not drawn, so in no netlist that OpenSTA can time. Its derate is its worst ratio
# of simulated delay to its schematic (circuits/inv_1.cdl) on a straight ramp of the measured input
# slew into the same load; no chain row holds it.
#
# Set by the derate runs alone: an INV_2 driving a chain of 7 FA_GDI_1 in propagate, input slew
# 0.05 ns, each SUM and COUT carrying wire, an INV_2 and an INV_1 (condition a: wire 1 fF,
# receivers' loads 2 fF; condition b: wire 5 fF, receivers' loads 20 fF), both edges. The rows that
# hold them (chains of 1 to 6 stages, input slew 0.1 ns, end loads 5 and 40 fF, both edges) set none
# of them.
# Written by `python3 -m magtrack.study.receiver_derate mt_12t --write` on 2026-12-20 at commit 9c8f74a;
# the run is build/derate/ (magtrack/study/receiver_derate.py).
# Corners: ss_100C_1v60, tt_025C_1v80, each in its own block below. OpenSTA warns of a derate
# above 2.0 and applies it.
#
# Use, after link_design, at the corner whose Liberty you read:
#   source lib/mt_12t__receiver_derates.tcl
#   mt_12t_receiver_derates tt_025C_1v80 $fa_cin $inv_1 $inv_2
# where each list names the instances that receive a SUM or COUT on that pin: FA_GDI_1 on CIN,
# INV_1 and INV_2 on A. The derate applies to every arc of those instances.

proc mt_12t_receiver_derates {corner fa_gdi_1_cin inv_1 inv_2} {
    switch -- $corner {
        ss_100C_1v60 {
            # fa_gdi_1_cin from fa7 CIN->COUT on c6, condition a, chain input rise: ngspice 317.8 ps,
            #   OpenSTA 57.3 ps at slew 0.2188 ns and load 7.78 fF
            set_timing_derate -late -cell_delay 5.55 [get_cells $fa_gdi_1_cin]
            # inv_1: measured-slew ratio against its schematic, not timed by OpenSTA
            # inv_1 from c4_i1 A->Y on c4, condition a, chain input fall: ngspice 83.4 ps, its schematic on
            #   a straight ramp 0.8 ps at the measured slew 6.119 ns and load 2 fF
            set_timing_derate -late -cell_delay 107.53 [get_cells $inv_1]
            # inv_2 from c6_i2 A->Y on c6, condition b, chain input rise: ngspice 895.1 ps, OpenSTA 242.9 ps
            #   at slew 0.2436 ns and load 20 fF
            set_timing_derate -late -cell_delay 3.69 [get_cells $inv_2]
        }
        tt_025C_1v80 {
            # fa_gdi_1_cin from fa5 CIN->COUT on c4, condition b, chain input rise: ngspice 379.0 ps,
            #   OpenSTA 113.1 ps at slew 0.1588 ns and load 23.8 fF
            set_timing_derate -late -cell_delay 3.36 [get_cells $fa_gdi_1_cin]
            # inv_1: measured-slew ratio against its schematic, not timed by OpenSTA
            # inv_1 from c1_i1 A->Y on c1, condition b, chain input rise: ngspice 378.8 ps, its schematic on
            #   a straight ramp 304.7 ps at the measured slew 0.3155 ns and load 20 fF
            set_timing_derate -late -cell_delay 1.25 [get_cells $inv_1]
            # inv_2 from c5_i2 A->Y on c5, condition b, chain input rise: ngspice 559.2 ps, OpenSTA 159.9 ps
            #   at slew 0.1588 ns and load 20 fF
            set_timing_derate -late -cell_delay 3.50 [get_cells $inv_2]
        }
        default {
            error "mt_12t_receiver_derates: no derates at corner $corner"
        }
    }
}
