# magtrack

magtrack is a SKY130 standard-cell library and its Python retargeter. Cells are drawn by the project's own
generators in a dense template (2.72 um rows, the kit's `unithd` site, 0.46 x 2.72 um) and are to be moved
to a 12-track yield template (4.08 um rows, site `mt12t`), relaxing spacings and doubling contacts wherever
the rules allow. The users are a shuttle team whose arithmetic blocks want yield margin more than density.

## What is built

- `magtrack/`: the geometry core (`geometry.py`, `layers.py`, `gds.py`: own GDSII writer, gdstk reader),
  the rule file loader (`rules.py`) and its tech-file check (`techfile.py`), the row template
  (`template.py`), the cell generators (`draw/`), the views (`views/lef.py`, `views/verilog.py`) and the
  build (`build.py`).
- `rules/sky130.toml`: both templates and every rule the cells use, by the Magic tech file's rule IDs, each
  with the kit's value and the project's relaxed value. The 12-track template's poly-contact band (npc
  1655 to 2365 nm) holds two gate contacts stacked in y at the kit's licon.2 with licon.15 (100 nm of npc)
  around them; each edge's arithmetic stands beside it in the file.
- `circuits/`: library-neutral CDL schematics, written apart from the layouts.
- Dense cells, the five central cells: `mt_dense__inv_2`, `mt_dense__clkbuf_8` (4 then 8 fingers),
  `mt_dense__fa_gdi_1` (the FA study's transmission-gate adder, 22 sites), `mt_dense__conb_1`, `mt_dense__tap_1`.
  `signoff/mt_dense.toml` plants fault 3 of the specification, A and CIN swapped on fa_gdi_1's drawing
  (`tests/faults/a_cin_swapped.patch`), in two entries: lvs catches it; the capacitance item of A cannot,
  since the extracted cell's C(A) and C(CIN) lie within 1.35 of each other (a listed miss, review R5).
- Fill cells `mt_dense__fill_1`, `mt_dense__fill_2` (`magtrack/draw/fill.py`, CORE SPACER): the template's met1
  rails, wells, implants, hvtp and npc, and no li1, cut, diffusion or poly; the retargeter keeps their width.
- `magtrack/mag.py`: the Magic .mag writer, with the kit's standard-cell device and contact types; Magic
  reads each .mag back and its GDS equals the core's (tests/test_mag.py).
- `benches/supply_isolation.sp`: the bench that stands in for logic on cells with no logic (tap_1); it
  bounds the current between the rails and cannot see the well ties, which the routed check judges.
- `benches/fa_chain_levels.sp` (written by `magtrack/study/chain_levels.py`): the extracted chain of six
  fa_gdi_1 at the rated load, sampled at 7 ns, against the receivers' thresholds measured in the same deck;
  `benches/clkbuf_8_balance.sp`: clkbuf_8's rise against fall delay. signoff's spec rows hold both.
- `magtrack/extract.py`: shapes, nets, devices, rails and pins of a cell from its GDS or its drawing, used by the
  LEF writer, the pin landing, the crossing counter, the yield gate and the retargeter.
- `magtrack/retarget/`, part built:
  `compact.py` (longest paths with fixed sizes, rule-at-a-time pushes to the relaxed values),
  `place_template.py` (the 12-track template's fixed layers and the anchors the compactor holds),
  `graph.py` (one constraint graph per axis from the extracted cell and the rule file), `contacts.py` (each
  single licon1 and mcon becomes a pair of cuts at the kit's spacing where the cell still compacts within
  one added site, the holding li1 and met1 grown whole or by a patch of their own; a gate contact pairs
  along y in the npc band, and along x only where y cannot hold the pair) and `equivalence.py`
  (netgen compares a source and a target netlist, transistors with W and L), and `run.py`:
  `python3 -m magtrack.retarget mt_dense mt_12t CELL...` moves each dense cell from its GDS into the 12-track
  template and prints its solves, time, width in sites, contact sites doubled, each pair that widened the
  cell and each gate contact paired along x with the reason y could not hold it, and misses. The site LEF is
  `lef/mt12t_site.lef` (`magtrack/views/site_lef.py`).
- `magtrack/yieldreport.py`, the yield report and gate: from the mt_12t GDS and the rule file alone it counts
  contact sites with two or more cuts and edges at their relaxed values, and counts as failures each edge
  under relaxed that could have reached it and each single cut beside which a pair fits. A signal pin's
  label on a track crossing holds the li1 under it there, as the retargeter holds it.
  `reports/yield_12t.md` is its report; signoff runs it as the bench `yield` with the rows
  `contacts_doubled` (at least 90 %) and `yield_gate_failures` (none).
- mt_12t, the five central cells made by the retargeter, signed off by `signoff/mt_12t.toml` with the chain
  level bench on the target cells (`benches/fa_chain_levels_mt_12t.sp`) and the retarget equivalence of each
  cell (`magtrack/retarget/equivalence_bench.py`), the yield gate, and faults 1 and 2 of the specification
  and the yield gate's planted case (`tests/faults/`, `tests/cases/make_yield_gate_case.py`); committed LEF
  and Verilog views under `lef/` and `verilog/`, `reports/area_12t.md` beside the dense cells and the kit's
  hd cells, and `reports/yield_12t.md`.
- `reports/contacts_dense.md` (`magtrack/report_contacts.py`): the contact sites of the drawn cells that
  can hold a pair in the 12-track template with the cell's width kept and nothing compacted.
- The FA_GDI_1 topology study (`magtrack/study/`): the receivers' thresholds (`thresholds.py`), the
  candidates in `circuits/fa_candidates/`, chains of m = 1 to 6 stages at tt and ss (`fa_topology.py`)
  and its report `reports/fa_topology.md`, which names the run and commit behind its figures.
- Routable pins. Each LEF PIN holds every li1 and met1 shape of its own net; OBS holds other nets only.
  Each signal pin's li1 covers a track crossing where an mcon and the kit's L1M1_PR met1 pad fit against
  the cell's other met1, rails included (`magtrack/crossings.py`). The dense generators widen a pin's li1
  over the nearest such crossing where it has none (`magtrack/draw/landing.py`); the retargeter holds
  each pin's li1 over a free crossing of the 12-track grid by anchor arcs and stops, naming the pin, where
  none can be held. `python3 -m magtrack.pins LIB --out FILE` counts the free crossings per pin from the
  GDS; its reports are `reports/pins_dense.md` and `reports/pins_12t.md`.
- Pin access: `python3 -m magtrack.pin_access LIB --out FILE` (`magtrack/pin_access.py`,
  `magtrack/pin_access.tcl`) places each cell of a library in N, FS, FN and S at two site offsets in one
  OpenROAD design, with the kit's tech LEF and tracks, met1 as the lowest routing layer and li1 for pin
  access, and counts the access points that OpenROAD's `pin_access` finds per signal pin; each needs two.
  Its reports are `reports/pin_access_dense.md` and `reports/pin_access_12t.md`; `make pin-access`
  rebuilds both.
- Timing beside the kit: `python3 -m magtrack.report_timing --out FILE` (`magtrack/report_timing.py`, with
  the Liberty reader `magtrack/liberty_read.py`) sets delay, slew, internal energy, pin capacitance and
  leakage of inv_2 and clkbuf_8 of both libraries, from build/lib, beside the kit's hd cells from its own
  Liberty at tt_025C_1v80 and ss_100C_1v60, reading the kit by bilinear interpolation at our table point.
  Its report is `reports/timing_vs_kit.md`; `make 12t-reports` copies it there.
- The routed adder16 (`block/`; magtrack architecture, section 10), the same block on each library's site:
  `block/adder16.py LIB --m 2 --out FILE` writes its structural Verilog (ports `a[15:0] b[15:0] cin sum[15:0]
  cout`): FA_GDI_1 per bit with an INV_2 on the carry after every m stages, the groups after an odd number
  of carry inverters on inverted operands (INV_2 stands in for INV_1), every SUM restored by INV_2, cout
  driven by clkbuf_8, and conb_1 tying the inputs of one spare FA_GDI_1 and one spare INV_2, whose outputs
  stay open for a metal-only fix. The script refuses any receiver of SUM or COUT but FA_GDI_1's CIN, INV_1
  and INV_2. `block/adder16_tb.v` checks it in Icarus against a + b + cin (`make adder16-sim`).
  `block/flow.tcl` (OpenROAD) floorplans whole rows and sites, lays the kit's tracks, puts pins on met2 and
  met3, places tap_1 by `tapcell -distance 14`, builds met1 rails with met4 stripes, places, fills every gap
  with fill_2 and fill_1, routes on met1 to met5 with li1 for pin access only, and stops where a cell lies
  past the kit's latch-up distance of 15 um from a tap of each of its wells (`block/taps.tcl`) or the
  route is not clean. `block/stream.py` then writes the routed database as DEF and the GDS with the cells'
  GDS merged, as a step of its own. `make blocks` runs both; signoff's `[routed]` judges DRC and LVS.

  | figure (`make blocks` and `signoff run --only routed`, commit baf20c5) | mt_dense (unithd) | mt_12t (mt12t) |
  |---|---|---|
  | rows x sites, core | 14 x 77, 35.42 x 38.08 um | 12 x 95, 43.70 x 48.96 um |
  | core area, um2 | 1348.79 | 2139.55 |
  | logic, taps, fills, um2 | 671.89, 40.04, 636.86 | 1069.78, 78.83, 990.95 |
  | utilisation (logic and taps) | 52.8 % | 53.7 % |
  | cells | fa_gdi_1 17, inv_2 49, clkbuf_8 1, conb_1 1, tap_1 16, fill_2 236, fill_1 37 | fa_gdi_1 17, inv_2 49, clkbuf_8 1, conb_1 1, tap_1 21, fill_2 247, fill_1 34 |
  | tap distance (limit 15 um) | 13.80 um | 13.80 um |
  | detailed route violations | 0 | 0 |
  | wirelength (li1 0 um) | 871 um | 887 um |
  | Icarus, `make adder16-sim` | 10,008 vectors checked, 0 errors | 10,008 vectors checked, 0 errors |
  | signoff routed | pass: 562 devices match, no DRC violation | pass: 562 devices match, no DRC violation |
- Liberty and Verilog path delays (`magtrack/characterise/`; magtrack architecture, section 8):
  `python3 -m magtrack.characterise LIB --cells inv_2 clkbuf_8 conb_1 tap_1 fill_1 fill_2 fa_gdi_1 --out build`
  extracts the cells with `signoff extract` (the netlists that signoff's arcs check simulates), runs one
  ngspice process per cell, corner and switching input on a pool of `nproc` workers, and writes
  `build/lib/LIB__CORNER.lib` at tt_025C_1v80 and ss_100C_1v60, the Verilog of each cell with arcs, whose
  `specify` delays are the typical corner's table at slew index 2 and load index 2 (a state-dependent path
  for each `when`), and FA_GDI_1's pass-input report `build/reports/fa_gdi_1_LIB.md`. You read a library
  into OpenSTA with `read_liberty lib/mt_12t__tt_025C_1v80.lib`. ss_100C_1v60 bounds delay at 100 C only: on a
  1.6 V supply the cells are slower when colder, and no Liberty covers that yet.

  | what | how it is measured |
  |---|---|
  | tables | 7 input slews (0.01 to 1.5 ns, the kit's hd grid at tt) by 7 loads (0.5 fF to the drive times 0.165716 pF); FA_GDI_1: 5 slews over the same range by 5 loads from 0.5 fF to its rated load (review Y21, Y23) |
  | inputs | straight ramps from rail to rail; FA_GDI_1's CIN between the levels that `signoff/LIB.toml` states for it |
  | side states | every state that an arc's `when` allows, the slowest written at each point |
  | delay | from 50 % of the input's swing to the output's last crossing of 50 % of vdd |
  | slew | from 20 to 80 % of the output's own swing, start to end (a pass-gate output stops at the level it passes) |
  | pin capacitance | charge over swing, inputs at a 50 ps slew and every output at 0.5 fF (signoff's condition), the greatest over arcs, side states and edges |
  | internal energy | rise plus fall: energy from VPWR and VPB, less leakage, less the share of the load's charge that the supplies deliver (the slope of their charge against the load) |
  | leakage | power from every source at a DC operating point of each input state, gmin 1e-15 S, to 1 fW; FA_GDI_1's CIN sits there at its stated drive level, so at ss_100C_1v60 its states with CIN = 1 overstate a settled cell, whose CIN reaches vdd |

  Each run checks that the output settled within 2 % of vdd of its rail, or of a level that an input is
  driven to, and that every `.meas` printed a number; anything else stops the characterisation, and so
  does a FA_GDI_1 delay above its stated settling time of 7 ns. Each run's largest step is a twentieth of
  the input ramp or of the load's time constant, from 1 to 5 ps (review Y17); FA_GDI_1's runs take a flat
  20 ps under trtol 0.15 (review Y23).

  | figure (CI on a clean clone at commit 2791a00, 8 cores) | mt_dense | mt_12t |
  |---|---|---|
  | signoff liberty | 69 of 69 items pass | 69 of 69 |
  | signoff arcs, fa_gdi_1's items at both corners among them | 275 of 275 | 264 of 264 |
  | signoff rebuilt, Liberty, Verilog and the pass-input report among them | 28 of 28 | 22 of 22 |
  | signoff spec, the receiver derate rows among them | 16 of 16 | 24 of 24 |
  | characterisation, 7 cells at 2 corners | 92.9 s, 478.1 CPU-seconds | 112.1 s, 560.1 CPU-seconds |
  | verdict | SIGNOFF OPEN: faults, whose open item is fault 3's capacitance half (review R5) | SIGNOFF PASS |

  The same CI pinned to 2 cores (`taskset -c 0,1`, commit f6e507d) took 3129 s: test 426 s, signoff 2700 s.

- FA_GDI_1 in a block. Its Liberty is made for the way the adder uses it, and holds only there:

  | rule | why |
  |---|---|
  | A and B arrive full swing, through INV_1 or a buffer | the cell passes them through transmission gates |
  | SUM and COUT drive only FA_GDI_1's CIN, INV_1 or INV_2, at most `max_capacitance` (the rated load, 24.8 fF in mt_dense, 26.5 fF in mt_12t) | they stop at reduced levels; `block/adder16.py` refuses any other receiver |
  | CIN comes from a COUT, with an INV_2 restoring the carry after at most 6 stages | the tables of CIN were made with CIN driven between its stated levels |
  | allow 7 ns for an output to settle | the extracted chain of six settles in 7 ns at ss |

  | corner | CIN's drive in mt_dense, V | in mt_12t, V |
  |---|---|---|
  | tt_025C_1v80 | 0.0008 to 1.6546 | 0.0008 to 1.6160 |
  | ss_100C_1v60 | 0.0176 to 1.1492 | 0.0176 to 1.1070 |

  A and CIN feed the outputs' load through their pass gates, so their charge grows with it: C(CIN) in
  mt_dense at tt is 10.9 fF with 0.5 fF on SUM and COUT and 35.2 fF with the rated load. The reports
  `reports/fa_gdi_1_dense.md` and `reports/fa_gdi_1_12t.md` give each input's capacitance at three loads
  and the energy that each input's driver gives beside the Liberty's internal energy; add the driver's
  to the driving cell when you sum a block's power.

  A receiver of SUM or COUT sees a slow-tailed input that its table does not hold, so you time it with a
  late derate on each receiving instance (`lib/LIB__receiver_derates.tcl`, written by
  `python3 -m magtrack.study.receiver_derate LIB --write`; review R11, Y25):

      read_liberty lib/mt_12t__tt_025C_1v80.lib
      read_verilog adder16.v
      link_design adder16
      source lib/mt_12t__receiver_derates.tcl
      mt_12t_receiver_derates tt_025C_1v80 $fa_on_cin $inv_1_on_sum_or_cout $inv_2_on_sum_or_cout

  | receiver | mt_dense tt | mt_dense ss | mt_12t tt | mt_12t ss |
  |---|---|---|---|---|
  | FA_GDI_1 on CIN | 3.95 | 5.10 | 3.36 | 5.55 |
  | INV_1 on A (from its schematic) | 1.26 | 5.08 | 1.25 | 107.53 |
  | INV_2 on A | 3.54 | 3.75 | 3.50 | 3.69 |

  Each derate is the worst ratio of ngspice's delay of a receiving instance to OpenSTA's delay of its arc
  on a derate chain of seven stages. INV_1 is not drawn, so its figure is its delay against its schematic
  on a ramp of the measured slew; at ss it rests on delays near zero past the tables' 1.5 ns (review Y26),
  so time INV_1 receivers at ss from simulation. signoff's rows hold OpenSTA with these derates at or
  above ngspice on extracted chains of 1 to 6 stages and their INV_2, at both corners.
- Committed views: `lef/`, `lib/`, `mag/`, `verilog/`, `reports/area_dense.md`. Each names its
  generator; `signoff`'s rebuilt check holds each to a fresh build (Liberty figures within 1 %).
- `signoff/mt_dense.toml`, `signoff/mt_12t.toml` and `signoff/pending`, the list of every item not met and
  every part of the specification not built yet.

The plan is in the document "magtrack architecture"; its review and the project's answers are in
`doc/design_review.rst`.

## Tools the project needs

`signoff` is the project's sign-off command; the project cannot be signed off without it. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending`.
The build also needs Magic, Netgen, ngspice, KLayout, OpenROAD, OpenSTA (`sta`) and Icarus Verilog on
PATH, and the sky130A kit at `$PDK_ROOT`; a missing tool stops the build with its name. Python 3.11 with networkx, numpy, scipy, gdstk, klayout and
pytest (`python3 -m pip install networkx numpy scipy gdstk klayout pytest`).

## On a fresh machine

    make        # builds every cell from source, retargets it and runs signoff on both libraries
    make test   # the tests

Other targets: `make blocks` (both routed adder16 blocks), `make adder16-sim` (the adder16 netlists in
Icarus), `make pin-access` (OpenROAD's pin access on the committed LEFs of both libraries),
`make thresholds` (VIL, VM and VIH of INV_1 and INV_2), `make fa-study` (the FA topology
study: about 25 minutes on 8 cores, so CI does not run it; it rewrites `reports/fa_topology.md`),
`make dense-cells` (GDS, LEF, Verilog and CDL into build/), `make build/lib/mt_dense.stamp` (the Liberty
and the Verilog with path delays into build/), `make dense-views` and
`make dense-reports` (refresh the committed views and reports from the build), `make signoff-dense`;
`make 12t-cells`, `make 12t-views`, `make 12t-reports` and `make signoff-12t` for the retargeted library.
CI runs `.ci/run`: it installs what it uses, runs `make test`, prints `signoff/pending`, then `make`.
