# Timing, energy and leakage of inv_2 and clkbuf_8 beside the kit's hd cells

Written by `python3 -m magtrack.report_timing --out build/reports/timing_vs_kit.md` (magtrack/report_timing.py).

## Design

You compare inv_2 and clkbuf_8 of mt_dense (the dense 2.72 um template) and of mt_12t (the 12-track template that the retargeter makes from mt_dense's GDS) with the kit's sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__clkbuf_8, corner by corner, at one table point per cell.

- Ours: build/lib/LIB__CORNER.lib, written by `python3 -m magtrack.characterise LIB` (make target build/lib/LIB.stamp) from ngspice runs on the netlists of signoff extract (magtrack architecture, section 8).
- The kit's: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib, the file of the same corner name.
- Both put delay at 50 % of the swing and slew from 20 to 80 % (each file's threshold attributes; the report stops if they differ, or if the units, supply or temperature differ).

## Table point

Each point is on our grid: slew index 2 and load index 3 (from 0) of each cell's tables. The kit's grids differ per cell and corner, so you read the kit at the same point by bilinear interpolation in each table's own indices, linear in slew and in load, as timing tools read a table; the last column says whether the point was a grid point of every kit table read or was interpolated.

| corner | VDD V | temperature C | input slew ns | inv_2 load pF | clkbuf_8 load pF | kit read by |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 25 | 0.0531329 | 0.01287307 | 0.02574615 | inv_2: bilinear interpolation; clkbuf_8: bilinear interpolation |
| ss_100C_1v60 | 1.6 | 100 | 0.0531329 | 0.01287307 | 0.02574615 | inv_2: bilinear interpolation; clkbuf_8: bilinear interpolation |

## Results

The arc is A to the output (Y of inv_2, X of clkbuf_8); each edge named is the output's. Ratios are ours over the kit's.

### inv_2 at tt_025C_1v80

| figure | unit | mt_dense | mt_12t | kit | mt_dense / kit | mt_12t / kit |
|---|---|---|---|---|---|---|
| delay, output rise | ps | 84.78 | 85.57 | 76.01 | 1.12 | 1.13 |
| delay, output fall | ps | 47.55 | 47.93 | 48.70 | 0.976 | 0.984 |
| slew, output rise | ps | 77.15 | 77.88 | 65.37 | 1.18 | 1.19 |
| slew, output fall | ps | 33.71 | 33.99 | 33.58 | 1.00 | 1.01 |
| internal energy, rise + fall | fJ | 8.809 | 9.386 | 8.629 | 1.02 | 1.09 |
| A rise capacitance | fF | 4.639 | 4.880 | 4.642 | 0.999 | 1.05 |
| A fall capacitance | fF | 4.638 | 4.880 | 4.276 | 1.08 | 1.14 |
| leakage, cell | pW | 2.917 | 2.917 | 4.248 | 0.687 | 0.687 |
| leakage, A = 0 | pW | 0.4150 | 0.4150 | 0.5535 | 0.750 | 0.750 |
| leakage, A = 1 | pW | 5.420 | 5.420 | 7.942 | 0.682 | 0.682 |

### clkbuf_8 at tt_025C_1v80

| figure | unit | mt_dense | mt_12t | kit | mt_dense / kit | mt_12t / kit |
|---|---|---|---|---|---|---|
| delay, output rise | ps | 88.11 | 90.13 | 142.4 | 0.619 | 0.633 |
| delay, output fall | ps | 106.3 | 108.9 | 155.2 | 0.685 | 0.702 |
| slew, output rise | ps | 44.93 | 45.89 | 61.92 | 0.726 | 0.741 |
| slew, output fall | ps | 27.36 | 28.21 | 46.53 | 0.588 | 0.606 |
| internal energy, rise + fall | fJ | 111.2 | 116.6 | 89.18 | 1.25 | 1.31 |
| A rise capacitance | fF | 9.295 | 9.730 | 4.157 | 2.24 | 2.34 |
| A fall capacitance | fF | 9.293 | 9.726 | 3.677 | 2.53 | 2.65 |
| leakage, cell | pW | 17.50 | 17.50 | 7.190 | 2.43 | 2.43 |
| leakage, A = 0 | pW | 22.51 | 22.51 | 6.866 | 3.28 | 3.28 |
| leakage, A = 1 | pW | 12.50 | 12.50 | 7.514 | 1.66 | 1.66 |

### inv_2 at ss_100C_1v60

| figure | unit | mt_dense | mt_12t | kit | mt_dense / kit | mt_12t / kit |
|---|---|---|---|---|---|---|
| delay, output rise | ps | 111.1 | 112.3 | 110.5 | 1.00 | 1.02 |
| delay, output fall | ps | 64.52 | 65.13 | 78.60 | 0.821 | 0.829 |
| slew, output rise | ps | 106.1 | 107.2 | 104.5 | 1.02 | 1.03 |
| slew, output fall | ps | 48.29 | 48.78 | 60.99 | 0.792 | 0.800 |
| internal energy, rise + fall | fJ | 7.630 | 8.117 | 7.725 | 0.988 | 1.05 |
| A rise capacitance | fF | 4.537 | 4.778 | 4.609 | 0.984 | 1.04 |
| A fall capacitance | fF | 4.536 | 4.778 | 4.300 | 1.05 | 1.11 |
| leakage, cell | pW | 6.792 | 6.880 | 4574 | 0.00148 | 0.00150 |
| leakage, A = 0 | pW | 10.43 | 10.54 | 1103 | 0.00946 | 0.00956 |
| leakage, A = 1 | pW | 3.150 | 3.222 | 8046 | 0.000391 | 0.000400 |

### clkbuf_8 at ss_100C_1v60

| figure | unit | mt_dense | mt_12t | kit | mt_dense / kit | mt_12t / kit |
|---|---|---|---|---|---|---|
| delay, output rise | ps | 124.7 | 127.9 | 241.4 | 0.517 | 0.530 |
| delay, output fall | ps | 147.2 | 151.2 | 260.3 | 0.565 | 0.581 |
| slew, output rise | ps | 63.22 | 64.68 | 99.97 | 0.632 | 0.647 |
| slew, output fall | ps | 40.48 | 41.73 | 79.04 | 0.512 | 0.528 |
| internal energy, rise + fall | fJ | 90.24 | 94.70 | 73.40 | 1.23 | 1.29 |
| A rise capacitance | fF | 9.090 | 9.525 | 4.151 | 2.19 | 2.29 |
| A fall capacitance | fF | 9.088 | 9.521 | 3.720 | 2.44 | 2.56 |
| leakage, cell | pW | 40.75 | 41.72 | 10755 | 0.00379 | 0.00388 |
| leakage, A = 0 | pW | 33.47 | 34.27 | 10958 | 0.00305 | 0.00313 |
| leakage, A = 1 | pW | 48.03 | 49.17 | 10552 | 0.00455 | 0.00466 |

## What the figures mean

- Internal energy is rise_power plus fall_power of the internal_power group related to A. Ours is the energy from VPWR and VPB, less leakage, less the load's CV2 on each output rise (the header of our Liberty file). The kit's rise plus fall is the kit's own definition: its fall_power is negative at most points, so you compare the sums only, never one edge.
- Pin capacitance is each file's rise_capacitance and fall_capacitance of A; the capacitance attribute of each file derives from these two and is left out.
- Leakage is cell_leakage_power and the leakage_power of each state of A. Ours is the power from every source at a DC operating point, and the cell's figure is the mean of the states.
- clkbuf_8 is not the kit's circuit: its first stage has four fingers of nfet_01v8 at 0.65 um and pfet_01v8_hvt at 1.0 um (magtrack/library.py), where the kit's SPICE netlist has two of 0.42 and 1.0 um, and its output nfets are 0.65 um against 0.42. The wider gates on A give its greater pin capacitance and energy and its shorter delay and slew.
- At ss_100C_1v60 the kit's leakage is two to three orders above ours. ngspice with the kit's combined models gives ours at the same operating points (signoff's arcs check measures the same), so the kit's Liberty leakage comes from another characterisation; the cause is not established here.
