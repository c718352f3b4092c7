# mt_dense__fa_gdi_1: pass inputs

Written by `python3 -m magtrack.characterise mt_dense` from the same ngspice runs as the Liberty
of each corner; do not edit. The cell passes A and CIN through transmission gates to SUM and
COUT, so their drivers charge the outputs' load, and one pin capacitance or one energy leaves
part of it out.

## Drive and rated load

| corner | CIN driven from, V | to, V | rated load (rise, fall), fF |
|---|---|---|---|
| tt_025C_1v80 | 0.0008 | 1.6546 | 23.85, 23.81 |
| ss_100C_1v60 | 0.0176 | 1.1492 | 24.72, 24.68 |

max_capacitance of SUM and COUT is 24.8 fF, the greater rated load
rounded up: one INV_2 input, one FA_GDI_1 CIN in propagate whose outputs each carry an INV_2
input and 2 fF, and 2 fF of wire (report "FA_GDI_1 topology study", section "Chains").

## Pin capacitance against the output load

Charge over swing in fF, inputs at a 50 ps slew, every output at the load of the column,
greatest over side states and edges. The Liberty's figure is the first column, signoff's arcs condition.

| corner | pin | 0.50 fF | 3.52 fF | 24.80 fF |
|---|---|---|---|---|
| tt_025C_1v80 | A | 13.66 | 16.54 | 36.27 |
| tt_025C_1v80 | B | 16.06 | 16.06 | 16.05 |
| tt_025C_1v80 | CIN | 10.87 | 13.90 | 35.17 |
| ss_100C_1v60 | A | 13.64 | 16.52 | 36.21 |
| ss_100C_1v60 | B | 15.99 | 15.99 | 15.99 |
| ss_100C_1v60 | CIN | 11.36 | 14.38 | 35.66 |

## Energy through the inputs

At input slew 122.5 ps and load 3.52 fF, rise plus fall. The Liberty's internal energy
is the supplies' (signoff's definition), from the side state that each table holds. The driver's is
the energy that the switching input's source gives over a rise and a fall in one side state,
the greatest over the states that the condition allows; a block's power adds it to the driving cell.

| corner | arc | when | Liberty, fJ | driver, fJ |
|---|---|---|---|---|
| tt_025C_1v80 | A to SUM | !B&!CIN\|B&CIN | 88.63 | 4.22 |
| tt_025C_1v80 | A to SUM | !B&CIN\|B&!CIN | 55.87 | 15.93 |
| tt_025C_1v80 | B to SUM | !A&!CIN\|A&CIN | 68.11 | 14.58 |
| tt_025C_1v80 | B to SUM | !A&CIN\|A&!CIN | 84.55 | 16.46 |
| tt_025C_1v80 | CIN to SUM | !A&!B\|A&B | 12.83 | 6.70 |
| tt_025C_1v80 | CIN to SUM | !A&B\|A&!B | 25.52 | 7.16 |
| tt_025C_1v80 | A to COUT | !B&CIN\|B&!CIN | 65.66 | 15.93 |
| tt_025C_1v80 | B to COUT | !A&CIN\|A&!CIN | 95.70 | 16.46 |
| tt_025C_1v80 | CIN to COUT | !A&B\|A&!B | 36.89 | 7.16 |
| ss_100C_1v60 | A to SUM | !B&!CIN\|B&CIN | 52.21 | 4.68 |
| ss_100C_1v60 | A to SUM | !B&CIN\|B&!CIN | 52.28 | 14.49 |
| ss_100C_1v60 | B to SUM | !A&!CIN\|A&CIN | 54.03 | 14.98 |
| ss_100C_1v60 | B to SUM | !A&CIN\|A&!CIN | 67.69 | 16.16 |
| ss_100C_1v60 | CIN to SUM | !A&!B\|A&B | 10.80 | 4.59 |
| ss_100C_1v60 | CIN to SUM | !A&B\|A&!B | 20.52 | 4.78 |
| ss_100C_1v60 | A to COUT | !B&CIN\|B&!CIN | 52.30 | 14.49 |
| ss_100C_1v60 | B to COUT | !A&CIN\|A&!CIN | 51.13 | 16.16 |
| ss_100C_1v60 | CIN to COUT | !A&B\|A&!B | 29.49 | 4.78 |
