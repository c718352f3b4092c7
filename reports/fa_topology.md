# FA_GDI_1 topology study

Written by `python3 -m magtrack.study.fa_topology --report reports/fa_topology.md` (magtrack/study/fa_topology.py, report by magtrack/study/fa_report.py). Every figure below comes from one run of the study at commit 048f3bc: ngspice with the kit's combined models, one thread a run, schematics from circuits/ (no layout, no parasitics).

## The choice

You get **tg_carry** as FA_GDI_1 (20 transistors): transmission-gate SUM and COUT.

It is the candidate that holds every chain from m = 1 to 6 at both corners at the least settling time (4 ns on nominal margins), with ties going to fewer transistors. Its stated settling time, with the guard band at ss and every mismatch sample at tt at or above 0 mV, is **5 ns** after the last input's 50 % crossing: FA_GDI_1's step in signoff's logic check and the ceiling of its Liberty delays. The grid of settling times tried is 1, 2, 3, 4, 5, 7, 10, 20 ns.

The largest m that qualifies at ss with the guard band: **6**.

## Receivers' thresholds

SUM and COUT may be received only by FA_GDI_1's CIN, INV_1 and INV_2. VIL and VIH are the unity-gain points of each inverter's DC transfer curve, unloaded (magtrack/study/thresholds.py); the limits are the lowest VIL and the highest VIH.

| corner | cell | VIL V | VM V | VIH V |
|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | 0.696 | 0.797 | 0.876 |
| tt_025C_1v80 | inv_2 | 0.696 | 0.797 | 0.876 |
| ss_100C_1v60 | inv_1 | 0.654 | 0.733 | 0.797 |
| ss_100C_1v60 | inv_2 | 0.654 | 0.733 | 0.797 |

## What was run

- One adder through every input vector and every single-input change (an Euler walk of 24 changes), A and B through INV_1, CIN through INV_2.
- Chains of m = 1 to 6 stages, each stage's CIN the previous stage's COUT, the first CIN from an INV_2, A and B through INV_1: every stage propagating with the first CIN toggling, and for each stage in turn a generate and a kill there with the others propagating.
- Rated load on every SUM and COUT, the largest that FA_GDI_1's Liberty will rate: one INV_2 input, one FA_GDI_1 CIN (the next stage's, or a stage held in propagate whose own outputs carry an INV_2 input and 2 fF), and 2 fF of wire.
- Each output sampled at each settling time after the switching input's 50 % crossing; a margin is VIL less a 0 or a 1 less VIH, in mV.
- Mismatch: 30 samples of tg_carry at tt_025C_1v80 (seeds 1 to 30, the kit's tt_mm models), on the chain of m = 6 with all its experiments.

## Candidates

| candidate | transistors | what it is |
|---|---|---|
| cin_gate | 15 | SUM selected by CIN |
| gdi_paper | 10 | the lead paper's GDI full adder |
| nfet_helper | 18 | GDI cells with a helper nfet |
| tg_carry | 20 | transmission-gate SUM and COUT |

No candidate keeps CIN off every gate: SUM is CIN or its complement, and with CIN as data on both sides the complement must come in as a port, which the port list (A B CIN SUM COUT) does not carry. The nearest puts CIN on one inverter's gates only, as any receiver of a carry does. Each CDL in circuits/fa_candidates/ states its structure.

### Worst margin per m at 5 ns (mV)

| candidate | corner | m = 1 | m = 2 | m = 3 | m = 4 | m = 5 | m = 6 | largest m | worst place |
|---|---|---|---|---|---|---|---|---|---|
| cin_gate | tt_025C_1v80 | -216 | -216 | -216 | -216 | -216 | -220 | 0 | m = 6, kill6 edge 1, stage 6 SUM = 1 at 0.655 V |
| cin_gate | ss_100C_1v60 | -180 | -180 | -213 | -618 | -820 | -884 | 0 | m = 6, kill2 edge 2, stage 6 SUM = 0 at 1.539 V |
| gdi_paper | tt_025C_1v80 | -679 | -876 | -876 | -876 | -876 | -876 | 0 | m = 4, kill4 edge 1, stage 4 SUM = 1 at -0.000 V |
| gdi_paper | ss_100C_1v60 | -611 | -797 | -797 | -797 | -797 | -797 | 0 | m = 6, kill6 edge 1, stage 6 SUM = 1 at -0.000 V |
| nfet_helper | tt_025C_1v80 | 201 | 128 | 80 | 35 | -9 | -151 | 4 | m = 6, prop edge 1, stage 6 SUM = 0 at 0.847 V |
| nfet_helper | ss_100C_1v60 | 85 | -2 | -228 | -595 | -596 | -596 | 1 | m = 6, prop edge 1, stage 3 SUM = 0 at 1.250 V |
| tg_carry | tt_025C_1v80 | 696 | 696 | 696 | 696 | 696 | 696 | 6 | m = 6, prop edge 1, stage 6 SUM = 0 at 0.000 V |
| tg_carry | ss_100C_1v60 | 654 | 654 | 654 | 654 | 604 | 329 | 6 | m = 6, gen1 edge 1, stage 6 COUT = 1 at 1.126 V |

Largest m is judged at each corner alone: at or above 0 mV at tt_025C_1v80, at or above the guard band (17 mV) at ss_100C_1v60. Over both corners:

| candidate | largest m, both corners |
|---|---|
| cin_gate | 0 |
| gdi_paper | 0 |
| nfet_helper | 1 |
| tg_carry | 6 |

### Worst margin over m = 1 to 6 by settling time (mV)

| candidate | corner | 1 ns | 2 ns | 3 ns | 4 ns | 5 ns | 7 ns | 10 ns | 20 ns |
|---|---|---|---|---|---|---|---|---|---|
| cin_gate | tt_025C_1v80 | -1108 | -998 | -716 | -307 | -220 | -207 | -193 | -168 |
| cin_gate | ss_100C_1v60 | -961 | -946 | -931 | -910 | -884 | -815 | -609 | -197 |
| gdi_paper | tt_025C_1v80 | -876 | -876 | -876 | -876 | -876 | -876 | -876 | -876 |
| gdi_paper | ss_100C_1v60 | -799 | -798 | -798 | -797 | -797 | -797 | -797 | -797 |
| nfet_helper | tt_025C_1v80 | -687 | -688 | -686 | -444 | -151 | -7 | 35 | 93 |
| nfet_helper | ss_100C_1v60 | -777 | -595 | -596 | -596 | -596 | -596 | -596 | -57 |
| tg_carry | tt_025C_1v80 | -1105 | -841 | 295 | 639 | 696 | 696 | 696 | 696 |
| tg_carry | ss_100C_1v60 | -949 | -944 | -892 | 14 | 329 | 654 | 654 | 654 |

### One adder at 5 ns

| candidate | corner | highest 0 V | lowest 1 V | worst margin mV | CIN to COUT ps (worst) | A to SUM ps (worst) | energy fJ a change (mean) | C(A) fF | C(CIN) fF |
|---|---|---|---|---|---|---|---|---|---|
| cin_gate | tt_025C_1v80 | 0.887 | 1.079 | -192 | 363 | 4211 | 9.5 | 7.38 | 3.65 |
| cin_gate | ss_100C_1v60 | 0.821 | 0.885 | -167 | 1407 | 7486 | 7.3 | 7.43 | 3.57 |
| gdi_paper | tt_025C_1v80 | 1.340 | 0.383 | -644 | no 50 % crossing | no 50 % crossing | 3.9 | 4.16 | 41.08 |
| gdi_paper | ss_100C_1v60 | 1.200 | 0.272 | -546 | no 50 % crossing | no 50 % crossing | 3.0 | 4.22 | 9.82 |
| nfet_helper | tt_025C_1v80 | 0.000 | 1.077 | 201 | 430 | 667 | 10.0 | 7.73 | 5.20 |
| nfet_helper | ss_100C_1v60 | 0.000 | 0.882 | 84 | 1483 | 1859 | 7.6 | 6.80 | 5.16 |
| tg_carry | tt_025C_1v80 | 0.000 | 1.800 | 696 | 96 | 381 | 12.8 | 8.19 | 5.78 |
| tg_carry | ss_100C_1v60 | 0.000 | 1.600 | 654 | 150 | 568 | 9.8 | 7.74 | 5.75 |

Energy a change is the charge that the adder's own supply delivers, less leakage, less the load's charge only for the share that the supply delivered, times vdd. Pin capacitance is charge over swing with 0.5 fF on each output, the largest over side states and both edges.

### Chain delay, first CIN to last COUT (ps, rise / fall)

| candidate | corner | m = 1 | m = 2 | m = 3 | m = 4 | m = 5 | m = 6 |
|---|---|---|---|---|---|---|---|
| cin_gate | tt_025C_1v80 | 362 / 18 | 1355 / 67 | 2857 / 136 | 4839 / 216 | 7248 / 307 | 10124 / 404 |
| cin_gate | ss_100C_1v60 | 1405 / 25 | 5327 / 91 | 10773 / 181 | 17881 / 268 | no 50 % crossing / no 50 % crossing | no 50 % crossing / no 50 % crossing |
| gdi_paper | tt_025C_1v80 | 422 / 17 | 1313 / 52 | 2619 / 99 | 4251 / 153 | 6254 / 219 | 8622 / 292 |
| gdi_paper | ss_100C_1v60 | 1441 / 24 | 4870 / 72 | 9625 / 131 | 15650 / 191 | 23047 / 213 | no 50 % crossing / no 50 % crossing |
| nfet_helper | tt_025C_1v80 | 433 / 17 | 1352 / 54 | 2703 / 103 | 4395 / 159 | 6472 / 226 | 8929 / 302 |
| nfet_helper | ss_100C_1v60 | 1482 / 24 | 5021 / 74 | 9921 / 136 | 16155 / 195 | 23818 / 203 | no 50 % crossing / no 50 % crossing |
| tg_carry | tt_025C_1v80 | 96 / 54 | 302 / 153 | 609 / 286 | 1007 / 446 | 1488 / 642 | 2045 / 868 |
| tg_carry | ss_100C_1v60 | 150 / 86 | 476 / 250 | 953 / 473 | 1583 / 757 | 2360 / 1107 | 3282 / 1518 |

### The paper's cell

- tt_025C_1v80: one adder's highest 0 is 1.340 V against VIL 0.696 V; worst place in the chains: m = 4, kill4 edge 1, stage 4 SUM = 1 at -0.000 V.
- ss_100C_1v60: one adder's highest 0 is 1.200 V against VIL 0.654 V; worst place in the chains: m = 6, kill6 edge 1, stage 6 SUM = 1 at -0.000 V.

### tg_carry: levels per stage in the chain of 6 at 5 ns (V)

Each hop settles lower, so the last stage receives the weakest carry. Highest 0 / lowest 1 over every experiment of the chain:

| corner | stage | CIN | SUM | COUT |
|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0.000 / 1.792 | 0.000 / 1.800 | 0.000 / 1.754 |
| tt_025C_1v80 | 2 | 0.000 / 1.754 | 0.000 / 1.800 | 0.000 / 1.732 |
| tt_025C_1v80 | 3 | 0.000 / 1.732 | 0.000 / 1.800 | 0.000 / 1.712 |
| tt_025C_1v80 | 4 | 0.000 / 1.712 | 0.000 / 1.800 | 0.000 / 1.695 |
| tt_025C_1v80 | 5 | 0.000 / 1.695 | 0.000 / 1.797 | 0.000 / 1.682 |
| tt_025C_1v80 | 6 | 0.000 / 1.682 | 0.000 / 1.788 | 0.000 / 1.674 |
| ss_100C_1v60 | 1 | 0.000 / 1.575 | 0.000 / 1.600 | 0.004 / 1.487 |
| ss_100C_1v60 | 2 | 0.004 / 1.487 | 0.000 / 1.600 | 0.006 / 1.425 |
| ss_100C_1v60 | 3 | 0.006 / 1.425 | 0.000 / 1.600 | 0.008 / 1.357 |
| ss_100C_1v60 | 4 | 0.008 / 1.357 | 0.000 / 1.596 | 0.009 / 1.285 |
| ss_100C_1v60 | 5 | 0.009 / 1.285 | 0.000 / 1.582 | 0.010 / 1.207 |
| ss_100C_1v60 | 6 | 0.010 / 1.207 | 0.002 / 1.557 | 0.011 / 1.126 |

## Mismatch and guard band

Sigma is the largest of any one margin over the samples; its place is named.

| settling ns | samples | mean worst margin mV | least worst margin mV | largest sigma mV | its place | guard band (3 sigma) mV |
|---|---|---|---|---|---|---|
| 1 | 30 | -1104 | -1107 | 194.3 | m = 6, kill5 edge 2, stage 6 SUM = 0 at 0.689 V | 583 |
| 2 | 30 | -807 | -1005 | 241.8 | m = 6, kill2 edge 2, stage 6 SUM = 0 at 0.732 V | 725 |
| 3 | 30 | 289 | 231 | 21.6 | m = 6, gen1 edge 1, stage 6 COUT = 1 at 1.155 V | 65 |
| 4 | 30 | 636 | 604 | 11.2 | m = 6, gen1 edge 1, stage 6 COUT = 1 at 1.509 V | 34 |
| 5 | 30 | 696 | 696 | 5.7 | m = 6, gen1 edge 1, stage 6 COUT = 1 at 1.672 V | 17 |
| 7 | 30 | 696 | 696 | 1.4 | m = 6, gen1 edge 1, stage 6 COUT = 1 at 1.776 V | 4 |
| 10 | 30 | 696 | 696 | 0.1 | m = 6, gen1 edge 1, stage 6 COUT = 1 at 1.798 V | 0 |
| 20 | 30 | 696 | 696 | 0.0 | m = 6, prop edge 1, stage 1 CIN = 1 at 1.800 V | 0 |

At 5 ns the guard band is 17 mV; every sample at tt_025C_1v80 has its worst margin at 696 mV or above.

## For the datasheet and signoff

Swing floor of tg_carry over every chain to m = 6 at 5 ns:

| corner | highest 0 V | lowest 1 V |
|---|---|---|
| tt_025C_1v80 | 0.000 | 1.674 |
| ss_100C_1v60 | 0.011 | 1.126 |

CIN of stage 6 (the weakest carry): tt_025C_1v80 highest 0 0.000 V, lowest 1 1.682 V; ss_100C_1v60 highest 0 0.010 V, lowest 1 1.207 V.

signoff's `levels` for FA_GDI_1, each rounded to the strict side at both corners:

```toml
levels = {SUM = ["0.209 * vdd + 0.319", "0.393 * vdd + 0.169"], COUT = ["0.209 * vdd + 0.319", "0.393 * vdd + 0.169"], CIN = ["-0.049 * vdd + 0.089", "2.377 * vdd - 2.597"]}
```

SUM and COUT: the receivers' lowest VIL and highest VIH. CIN: driven at the highest 0 and the lowest 1 that stage m's CIN reaches.

Slew thresholds for the library: 20 % and 80 % of vdd (delay threshold 50 %): every output crosses both, with 5 % of vdd to spare, at both corners once settled (20 ns: tt_025C_1v80 highest 0 0.000 V, lowest 1 1.800 V; ss_100C_1v60 highest 0 0.000 V, lowest 1 1.600 V).

C(A)/C(CIN) of tg_carry: 1.42 (largest over the corners).
