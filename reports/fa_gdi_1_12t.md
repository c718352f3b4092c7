# mt_12t__fa_gdi_1: pass inputs

Written by `python3 -m magtrack.characterise mt_12t` from the same ngspice runs as the Liberty
of each corner; do not edit. The cell passes A and CIN through transmission gates to SUM and
COUT, so their drivers charge the outputs' load, and one pin capacitance or one energy leaves
part of it out.

## Drive and rated load

| corner | CIN driven from, V | to, V | rated load (rise, fall), fF |
|---|---|---|---|
| tt_025C_1v80 | 0.0008 | 1.6160 | 25.42, 25.37 |
| ss_100C_1v60 | 0.0176 | 1.1070 | 26.41, 26.37 |

max_capacitance of SUM and COUT is 26.5 fF, the greater rated load
rounded up: one INV_2 input, one FA_GDI_1 CIN in propagate whose outputs each carry an INV_2
input and 2 fF, and 2 fF of wire (report "FA_GDI_1 topology study", section "Chains").

## Pin capacitance against the output load

Charge over swing in fF, inputs at a 50 ps slew, every output at the load of the column,
greatest over side states and edges. The Liberty's figure is the first column, signoff's arcs condition.

| corner | pin | 0.50 fF | 3.64 fF | 26.50 fF |
|---|---|---|---|---|
| tt_025C_1v80 | A | 14.73 | 17.74 | 38.80 |
| tt_025C_1v80 | B | 18.24 | 18.24 | 18.24 |
| tt_025C_1v80 | CIN | 11.89 | 15.03 | 37.88 |
| ss_100C_1v60 | A | 14.66 | 17.65 | 38.69 |
| ss_100C_1v60 | B | 18.18 | 18.19 | 18.18 |
| ss_100C_1v60 | CIN | 12.42 | 15.56 | 38.42 |

## Energy through the inputs

At input slew 122.5 ps and load 3.64 fF, rise plus fall. The Liberty's internal energy
is the supplies' (signoff's definition), from the side state that each table holds. The driver's is
the energy that the switching input's source gives over a rise and a fall in one side state,
the greatest over the states that the condition allows; a block's power adds it to the driving cell.

| corner | arc | when | Liberty, fJ | driver, fJ |
|---|---|---|---|---|
| tt_025C_1v80 | A to SUM | !B&!CIN\|B&CIN | 98.29 | 5.12 |
| tt_025C_1v80 | A to SUM | !B&CIN\|B&!CIN | 61.84 | 16.56 |
| tt_025C_1v80 | B to SUM | !A&!CIN\|A&CIN | 76.41 | 17.77 |
| tt_025C_1v80 | B to SUM | !A&CIN\|A&!CIN | 94.22 | 19.80 |
| tt_025C_1v80 | CIN to SUM | !A&!B\|A&B | 13.42 | 7.20 |
| tt_025C_1v80 | CIN to SUM | !A&B\|A&!B | 26.20 | 7.63 |
| tt_025C_1v80 | A to COUT | !B&CIN\|B&!CIN | 73.46 | 16.56 |
| tt_025C_1v80 | B to COUT | !A&CIN\|A&!CIN | 105.74 | 19.80 |
| tt_025C_1v80 | CIN to COUT | !A&B\|A&!B | 37.94 | 7.63 |
| ss_100C_1v60 | A to SUM | !B&!CIN\|B&CIN | 58.29 | 5.52 |
| ss_100C_1v60 | A to SUM | !B&CIN\|B&!CIN | 58.34 | 15.01 |
| ss_100C_1v60 | B to SUM | !A&!CIN\|A&CIN | 60.48 | 17.79 |
| ss_100C_1v60 | B to SUM | !A&CIN\|A&!CIN | 75.10 | 19.08 |
| ss_100C_1v60 | CIN to SUM | !A&!B\|A&B | 11.05 | 4.74 |
| ss_100C_1v60 | CIN to SUM | !A&B\|A&!B | 20.62 | 4.89 |
| ss_100C_1v60 | A to COUT | !B&CIN\|B&!CIN | 58.38 | 15.01 |
| ss_100C_1v60 | B to COUT | !A&CIN\|A&!CIN | 56.06 | 19.08 |
| ss_100C_1v60 | CIN to COUT | !A&B\|A&!B | 29.87 | 4.89 |
