Design review
=============

This table is the design review of the plan, one row per finding: R1 to R15 of "Design review of the
magtrack plan" (R11 to R15 from its section "Review of the revised FA plan"), cases 1 to 3 of the
second review of the plan, filed as an issue, Y1 to Y27, found while the contact doubler, the yield
gate, the pin crossings, the gate contact band, the routed block, the fill cells, the characteriser,
FA_GDI_1's Liberty and its receivers' derates were built and documented, and R16 to R21 of the same document's third turn (sections "Review of the plan for routing
and characterisation" and "Review of the 12-track poly-contact band"). Plan sections are those of "magtrack architecture". Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A test is named only if it is in ``tests/`` and passes. A part that is not built yet is said so, with its
row in ``signoff/pending``; the row stays there until the part and its test exist. Severity is high when
a clean cell fails sign-off or a fault is never caught, medium when a requirement or budget is missed,
low otherwise.

The figures in the failing cases are those of "Design review of the magtrack plan" and, for cases 1 to 3,
the plan's own ("magtrack architecture", section 5); none is a run of this project. Rows Y1 to Y9 give
figures of this project's own runs, each with the commit it ran on. A row that names
``make fa-study`` points to the report "FA_GDI_1 topology study", which names its run and commit. The tests
named below pass in one run of ``python3 -m pytest -q`` (1006 passed, 4 listed misses as strict xfail, no
skip), which runs ngspice and reads the kit's sky130A.tech and KLayout deck under ``$PDK_ROOT``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1: a fixed W, L, cut or rail is an arc pair (+w, -w), a zero-weight cycle, so longest paths by
       topological order fail on the first transistor; with one arc only, W moves and lvs fails.
     - high
     - Section 6, step 4: longest paths on negated weights (networkx's Goldberg-Radzik form of
       Bellman-Ford) in ``magtrack/retarget/compact.py``; a positive cycle names the rule of each arc;
       a push that closes one is backed off and listed. The graphs from real cells are not built yet.
     - ``tests/test_compact.py::test_fixed_w_pair_solves_to_exactly_its_size``,
       ``::test_planted_positive_cycle_names_both_rules``, ``::test_push_that_closes_a_cycle_is_backed_off``.
       On real cells: not built yet (pending row ``magtrack:library:mt_12t``).
   * - R2: retarget equivalence compares the parasitic capacitors of ``signoff extract``, so every clean
       cell fails.
     - high
     - Section 12: ``magtrack/retarget/equivalence.py`` with a netgen setup that sources the kit's,
       ignores class c and compares every transistor with W and L, fingers unmerged; a signoff bench runs it
       on each of the five central cells, source against target.
     - ``tests/test_equivalence.py``; ``make``: signoff/mt_12t.toml's spec rows ``equivalence_inv_2``,
       ``equivalence_clkbuf_8``, ``equivalence_fa_gdi_1``, ``equivalence_conb_1``, ``equivalence_tap_1``.
       The planted case as a signoff fault is not built yet (pending row
       ``magtrack:case:equivalence_extra_device``).
   * - R3: 90 % doubled contacts cannot be reached with 0.42 um source/drain regions and a fixed cell
       width (ceiling 74 to 75 % on the hd equivalents).
     - high
     - Sections 4, 5 and 6: contacted source/drain regions 0.59 um or more across W (0.63 um where a
       column ends its strip, licon.5c); at most one extra site per cell, area reported. The five dense
       central cells are drawn so, and every diffusion licon1 can pair. The count on the drawn cells,
       width kept and nothing compacted, finds 98 of 124 sites (79.0 %); the retargeter compacts, adds
       at most one site and grows li1 and met1 patches (Y5), and doubles 113 of 124 (91.1 %). Nine of
       fa_gdi_1's ten gate contacts stay single: each pair along x needs 340 nm more of a row the
       added site has spent.
     - ``tests/test_cells.py::test_contacted_diffusion_wide_enough``, ``::test_planted_narrow_ndiff``;
       ``tests/test_report_contacts.py``; ``tests/test_contacts.py``. Run: ``signoff run
       signoff/mt_12t.toml`` at commit 0ada87e, spec row ``contacts_doubled`` (91.12 %) and report "Yield of mt_12t".
   * - R4: the yield gate trusts the compactor's own miss list, so a compactor that skips li.3 passes.
     - high
     - Section 9: ``magtrack/yieldreport.py`` rebuilds the graphs from the target GDS with graph.py,
       reads each edge off the layout and fails on an edge under relaxed whose arc had slack, and on a
       single cut beside which its own fit test places a pair; it never reads the retargeter's lists.
     - ``tests/test_yieldreport.py``, ``tests/test_yield_gate_case.py``. Run: ``signoff run
       signoff/mt_12t.toml`` at commit 0ada87e, its faults check: ``compactor_ignores_rule`` caught by ``yield_gate_failures``
       (34), ``contact_pair_merged`` by ``contacts_doubled`` (8.06 %), ``yield_gate_case`` by
       ``yield_gate_failures`` (1).
   * - R5: fault 3 (A and CIN swapped) cannot fail two checks from one entry, and its capacitance half
       fails only when C(A)/C(CIN) exceeds 1.35.
     - high
     - Section 13: two named entries on one patch, ``tests/faults/a_cin_swapped.patch`` (the drawing puts
       A's pin on CIN's gate contact and CIN's on A's): ``a_cin_swapped_lvs`` (``lvs:mt_dense__fa_gdi_1``)
       and ``a_cin_swapped_capacitance`` (``arcs:mt_dense__fa_gdi_1/tt_025C_1v80/capacitance/A``) in
       ``signoff/mt_dense.toml``. The schematic study's ratio of 1.42 does not hold on the extracted
       cell: in signoff's condition the Liberty gives C(A) 13.66 and C(CIN) 10.87 fF at tt (1.26), 13.64
       and 11.36 fF at ss (1.20). Under the patch each capacitance item still passes (signoff's charge
       over swing on the pin named A is 10.74 to 10.85 fF at tt), so the capacitance half is a listed
       miss; 43 delay and 29 slew items of fa_gdi_1 fail under it at tt.
     - ``tests/test_fault_a_cin.py`` (the patch applies, swaps the two labels, and a garbled copy fails).
       Run: ``signoff run`` of a copy with the patch and with the entries added (helper clone of commit
       4348bab with the Liberty of that commit): lvs fails ("port A lacks 1 nfet_01v8 gate ..."), the
       capacitance items pass. The capacitance half stays open (pending row
       ``mt_dense:faults:a_cin_swapped_capacitance``).
   * - R6: the plan's rule IDs are not the tech file's (ct.2 for mcon.2); via1 exists only as
       composites; licon.11 has four contexts.
     - medium
     - Section 2: each rule keyed by the ID that sky130A.tech prints, with layers and context; via1
       values derived from stated composites. Built: ``rules/sky130.toml``, ``magtrack/rules.py``,
       ``magtrack/techfile.py``.
     - ``tests/test_rules.py::test_every_rule_matches_the_kit``, ``::test_required_rules_present``,
       ``::test_via1_composites_derive_from_deck_parts``, ``::test_several_contexts_need_one_named``,
       ``::test_made_up_id_fails``, ``::test_deck_id_the_deck_lacks_fails``,
       ``::test_kit_off_by_5_fails``, ``::test_message_matching_several_values_fails``,
       ``::test_truncated_tech_file_fails``.
   * - R7: internal energy goes negative on pass-driven outputs when the full load CV2 is subtracted,
       so the energy item fails.
     - high
     - Section 8: subtract the load's charge only for the share the supply delivered, measured per
       source. ``magtrack/characterise/deck.py``, ``supply_shares``: on each output rise the share is the
       slope of the supplies' charge against the load, between the least and the greatest load of the
       same arc, side state, edge and slew, held between 0 and 1; ``reduce`` subtracts that share of
       C vdd (Vend - Vstart). The FA study keeps its own (``magtrack/study/fa_topology.py``, ``energy``).
     - ``tests/test_characterise.py::test_supply_share_is_the_slope_of_the_supplies_charge`` (both
       orders), ``::test_supply_share_is_held_between_0_and_1``, ``::test_energy_against_second_deck``
       (clkbuf_8 over one cycle against a second deck); ``tests/test_fa_topology.py`` for the study.
       Run: ``signoff run signoff/LIB.toml --only liberty,arcs`` on the Liberty of commit cb4b974: every
       energy item passes in both libraries, fa_gdi_1's among them (mt_dense at ss: COUT from A 53.18 fJ
       against signoff's 53.39 fJ; mt_12t at ss: COUT from CIN 22.55 fJ against 21.57 fJ, "while CIN
       charges the load").
   * - R8: a GDI diffusion input has no single pin capacitance; any condition other than signoff's is
       off by up to 8x.
     - high
     - Section 8: every input's capacitance is charge over swing with inputs at a 50 ps slew and every
       output at 0.5 fF, the condition of signoff's capacitance decks of fa_gdi_1 (ramps of 83.3 and 16.7 ps,
       50 and 10 ps from 20 to 80 %, 0.5 fF on SUM and COUT), greatest over arcs, side states and edges; a
       committed excerpt of that deck (``tests/fixtures/``) pins it. The Liberty header states the condition, and the report
       "mt_dense__fa_gdi_1: pass inputs" (``reports/fa_gdi_1_dense.md``, and ``_12t`` for mt_12t) gives
       C(A), C(B) and C(CIN) at the least, middle and greatest load: C(CIN) 10.87, 13.90 and 35.17 fF
       at tt in mt_dense. inv_2's C(A) moved 0.01 % with the new condition.
     - ``tests/test_fa_liberty.py::test_capacitance_condition_is_signoffs``,
       ``::test_cin_capacitance_against_the_charge_integrated_from_a_second_deck`` (its source current
       integrated by the trapezoid rule), ``::test_rated_load_against_a_hand_sum``;
       ``tests/test_characterise.py::test_pin_capacitance_against_hand_calculation`` (inv_2).
   * - R9: one ngspice process per arc and slew breaks the 2-core budget.
     - medium
     - Sections 8, 11, 13 and 15: one process per (cell, corner) with loops inside. The FA study runs
       one process per (candidate, corner) for all chains and experiments and one for the single adder,
       in a pool of ``nproc`` workers. ``magtrack/characterise/run.py`` runs one process per cell,
       corner and switching input, every leakage state, arc, side state, edge, slew and load of that
       input inside it, on a pool of ``nproc`` workers, and prints its transients done of those planned.
       FA_GDI_1 takes a 5 by 5 grid and an LTE-controlled step to stay within budget (Y21, Y23).
     - Run: ``make fa-study`` on 8 cores, 1045 s of runs. CI on a clean clone at commit 2791a00 on 8
       cores: 1489 s (test 385 s, signoff 1099 s); characterisation of all seven cells at both corners
       478.1 CPU-seconds (92.9 s) for mt_dense and 560.1 (112.1 s) for mt_12t, 17.3 CPU-minutes against
       section 15's 22. The same CI at commit f6e507d pinned to 2 cores (``taskset -c 0,1``): 3129 s
       (test 426 s, signoff 2700 s), under the 60 minutes. The chain study is not built yet (pending
       row ``magtrack:study:chain``).
   * - R10: one re-solve per pushed arc costs about 25 s per adder against 1 s per cell.
     - medium
     - Section 6, step 4: ``compact`` pushes a rule at a time with one solve each, plus one per back-off
       and one retry per arc left under relaxed (Y2); the retarget command prints solves and time per
       cell. fa_gdi_1 takes 1536 solves (45 s), over the plan's about 20: the contact doubler solves
       both axes at kit for each of its 226 trials, and the command adds arcs found after each solve
       (graph.py judges visibility on the source layout).
     - ``tests/test_compact.py::test_large_graph_compacts_in_few_solves``; ``tests/test_retarget.py``;
       run: ``make`` (the retarget step prints each cell's solves and time). The solve count over budget
       stands in pending row ``magtrack:library:mt_12t``.
   * - R11: a whole-path derate applied to the receiver alone is optimistic, and a row comparing it with
       the path cannot fail.
     - high
     - Section 8: ``magtrack/study/receiver_derate.py`` states a late derate per receiver kind and corner
       (``lib/LIB__receiver_derates.tcl``, a procedure you call with the receiving instances): for
       FA_GDI_1's CIN and INV_2 the worst ratio of ngspice's delay of a receiving instance to OpenSTA's
       delay of that instance's arc, on a derate chain of 7 stages at 0.05 ns and two load conditions;
       for INV_1, not drawn, its ratio against its schematic on a ramp of the measured slew. The ratio
       against the table at the measured slew, as the plan words it, leaves timing analysis under
       ngspice (Y25). Rows in both configurations hold each stated derate at or above its ratio, and
       OpenSTA with the derates on the receiving instances at or above ngspice on extracted chains of 1
       to 6 stages at end loads of 5 and 40 fF, input slew 0.1 ns, both edges, none of which set a derate.
     - ``tests/test_receiver_derate.py`` (the worst case in both orders; a derate of 1.00 fails a row;
       garbled OpenSTA and ngspice output fails; one OpenSTA arc against the test's own bilinear reading of the
       table). A
       derate just under the stated one still holds every row (a listed miss, pending row
       ``magtrack:case:receiver_derate_just_under``). Run: ``signoff sim signoff/LIB.toml receiver_derate``
       (README, "FA_GDI_1 in a block").
   * - R12: the carry hop COUT to CIN is the critical path and nothing compares it with timing analysis
       at ss.
     - high
     - Sections 5, 8, 10 and 11: receivers of SUM and COUT limited to FA_GDI_1's CIN, INV_1 and INV_2,
       whose worst thresholds the FA study and the extracted chain bench measure at both corners; the
       chain bench holds the extracted chain of 6 at tt and ss. The receiver derate bench times chains
       of 1 to 6 FA_GDI_1 and their INV_2 by OpenSTA with the stated derates against ngspice, with rows
       that bind at ss as at tt.
     - ``tests/test_thresholds.py``; ``benches/fa_chain_levels.sp`` in signoff's spec rows
       ``fa_chain_margin_tt`` and ``fa_chain_margin_ss``; ``tests/test_chain_levels.py``; the spec rows
       ``receiver_derate_chain_m1`` to ``_m6`` of both configurations (R11). In the routed adder16,
       ``block/adder16.py`` refuses any receiver of SUM or COUT but FA_GDI_1's CIN, INV_1 and INV_2
       (``tests/test_adder16.py::test_refuses_other_receivers``). The carry-chain study of section 11 is
       its own issue (pending row ``magtrack:study:chain``).
   * - R13: a 0 mV margin on the nominal netlist leaves nothing for mismatch; about half of the
       instances fall below the receiver's VIH.
     - high
     - Section 5: the FA study draws 30 mismatch samples at tt (fixed seeds) and sets the guard band at
       three times the largest sigma of any margin; the extracted chain bench holds every one of 30
       samples at tt at or above 0 mV and the nominal margin at ss at or above the guard band.
     - Run: ``make fa-study`` (report "FA_GDI_1 topology study", section "Mismatch and guard band");
       ``make``: signoff's spec rows ``fa_chain_margin_tt`` (30 samples) and ``fa_chain_margin_ss``.
   * - R14: CIN driven at one floor tests stage 2, not stages 3 to m, which settle lower.
     - high
     - Section 5: the extracted chain bench prints each stage's CIN, SUM and COUT levels; ``levels``
       drives CIN at stage 6's highest 0 and lowest 1 on the extracted chain, rounded to the strict
       side, and a row holds the measured CIN at or above that drive. The study's schematic CIN levels
       and its 5 ns settling time proved optimistic against the extracted chain (its devices carry no
       junction areas); the extracted chain needs 7 ns, which ``signoff/mt_dense.toml`` states.
     - ``make``: signoff's spec row ``fa_chain_cin``; ``tests/test_chain_levels.py``. The study's
       optimism is a listed miss (pending row ``magtrack:case:fa_study_junction_areas``).
   * - R15: the stand-in bench for tap_1 either cannot run (a source on each of VPWR, VPB, VGND and VNB
       loops through an extracted tie) or sees nothing (as extracted, VPB and VNB float).
     - high
     - Section 13: ``benches/supply_isolation.sp`` drives VPWR and VGND only, holds VPB and VNB through
       1 GOhm to their own rails and bounds the rail current, which a bridge fails. It cannot see the
       well ties: the routed check judges them in adder16, whose LVS compares each transistor's body.
     - ``benches/supply_isolation.sp``, run by signoff's logic item ``mt_dense__tap_1/bench``;
       ``tests/test_supply_isolation.py``; the fault ``tap_ntap_contact_removed`` of
       ``signoff/mt_dense.toml`` (tap_1 without its ntap licon1), caught by ``routed:lvs`` (``signoff
       run signoff/mt_dense.toml --only faults`` at commit 59640c4: port vpwr lacks 222 pfet_01v8_hvt
       bodies).
   * - Case 1 (``magtrack:case:fa_chain_reduced_swing``): FA_GDI_1 is qualified with full-swing inputs,
       but at ss stage 2's CIN reaches only 0.85 to 0.97 V and SUM = 1 reads as 0 at INV_2.
     - high
     - Section 5: the FA study qualifies each candidate in chains of m = 1 to 6, each CIN the previous
       COUT, at tt and ss; the paper's cell, the cell with CIN on a GDI gate and the nfet-only carry fail
       there, the transmission-gate cell holds m = 6. The extracted chain bench holds the drawn cell's
       chain of 6 at both corners at its settling time.
     - Run: ``make fa-study``; ``make``: signoff's spec rows ``fa_chain_margin_tt``,
       ``fa_chain_margin_ss``, ``fa_chain_cin``; ``tests/test_fa_topology.py``,
       ``tests/test_chain_levels.py``.
   * - Case 2 (``magtrack:case:fa_receiver_derate``): INV_2's tables assume a full-swing input, so every
       FA_GDI_1 to INV_2 path is optimistic while each table agrees within 5 %.
     - high
     - Section 8: extracted FA_GDI_1 to INV_2 paths at tt and ss against timing analysis, as spec rows,
       with a stated late derate for every receiver of SUM and COUT (R11).
     - The spec rows ``receiver_derate_inv_2``, ``receiver_derate_fa_gdi_1_cin``,
       ``receiver_derate_inv_1`` and ``receiver_derate_chain_m1`` to ``_m6`` of both configurations;
       ``tests/test_receiver_derate.py``.
   * - Case 3 (``magtrack:case:levels_from_inv2``): FA_GDI_1's levels limits follow its own measured
       floor, so a passed 1 of 0.78 V at ss passes against INV_2's 0.80 V VIH.
     - high
     - Sections 5 and 13: ``levels`` for SUM and COUT are the receivers' lowest VIL and highest VIH per
       corner from the FA study; signoff's logic item runs the extracted cell with them, and the chain
       bench holds the rated load at the settling time, with the receivers measured in the same deck.
     - ``make``: signoff's logic item ``mt_dense__fa_gdi_1`` and spec rows ``fa_chain_margin_tt``,
       ``fa_chain_margin_ss``; ``tests/test_fa_report.py::test_linear_bound_strict_at_both_corners``,
       ``tests/test_chain_levels.py::test_levels_are_the_reports_and_the_benchs``.
   * - Y1: networkx 3.6 detects a positive cycle that ``find_negative_cycle`` cannot trace ("detected but
       not found"), or traces one of zero weight, so the compactor crashed or named the wrong rules.
     - medium
     - ``magtrack/retarget/compact.py``: where networkx raises or returns a cycle that is not positive, a
       plain Bellman-Ford walk of the predecessors traces it.
     - ``tests/test_compact.py::test_cycle_traced_where_networkx_cannot``.
   * - Y2: arcs of one rule are backed off in insertion order, so an arc backed off early keeps its kit
       value where a later back-off left it room; the gate found fa_gdi_1's met1.4 edges at 30 nm that
       could reach 35 nm (``python3 -m magtrack.yieldreport --bench`` on the cells of commit e5d7ddf).
     - medium
     - ``compact``: after the last rule, each arc still under relaxed is raised alone once more and kept
       where it fits.
     - ``tests/test_compact.py::test_retry_raises_an_arc_backed_off_too_early``; run: the yield gate,
       no failure in ``signoff run signoff/mt_12t.toml`` at commit 0ada87e.
   * - Y3: graph.py judges visibility on the source, so two shapes side by side there can face each
       other once moved with no arc between them: clkbuf_8 had two li1 180 nm apart that could stand at
       200 nm (the gate on the cells of commit e5d7ddf with the retry of Y2).
     - medium
     - ``magtrack/retarget/run.py``: after each solve, a watched pair closer than relaxed with no arc on
       the axis that parts it gets one, and the cell is solved again.
     - Run: the yield gate, no failure in ``signoff run signoff/mt_12t.toml`` at commit 0ada87e.
   * - Y4: arcs added for the unpaired cell's solve held pairs that no longer met in the paired cell,
       and kept fa_gdi_1's met1 stack under relaxed.
     - medium
     - ``run.py``: the final solve starts with no added arc and adds its own.
     - Run: the yield gate, no failure in ``signoff run signoff/mt_12t.toml`` at commit 0ada87e.
   * - Y5: a pair grows the whole shape that holds it: a pair in a met1 track makes the whole track
       590 nm tall, so fa_gdi_1's five tracks no longer stack between the rails, and a pair on an li1
       riser widens the whole riser into its neighbour. The library reached 111 of 124 (89.5 %), and
       the gate found a single mcon beside which a pair fits (the gate on the cells of commit 680bab9).
     - high
     - ``magtrack/retarget/contacts.py``: where a pair does not fit with its holders grown whole, li1
       and met1 each grow a patch of their own, held on the holder and enclosing the pair alone.
     - ``tests/test_contacts.py``; run: ``signoff run signoff/mt_12t.toml`` at commit 0ada87e: 113 of
       124 sites (91.12 %), 4 with a patch (the retarget command's count), drc and lvs passing.
   * - Y6: the gate's slack ignored corners: a move it counted as slack could bring two shapes apart on
       both axes under relaxed.
     - medium
     - ``yieldreport.corner_arcs``: each pair apart on both axes within 100 nm of its relaxed value is
       held on the axis of the larger gap, as the retargeter holds it.
     - ``tests/test_yieldreport.py::test_corner_pair_held_on_its_larger_gap``,
       ``::test_corner_pair_far_apart_or_on_one_net_is_free``.
   * - Y7: the bench printed the share to two digits, so 89.995 % printed as 90.00 and passed the row.
     - low
     - ``yieldreport``: the printed share is floored to its digits.
     - ``tests/test_yieldreport.py::test_share_just_under_and_at_90``.
   * - Y8: signoff takes a command bench's figures only from a command that reads ``$SIGNOFF_NETLIST``;
       the gate needs no netlist, so both yield rows gave no value.
     - high
     - ``yieldreport --bench`` compares the transistors of the bench's cell in signoff's netlist with
       those of its GDS and fails where they differ.
     - ``tests/test_yieldreport.py::test_bench_reads_signoff_netlist``.
   * - Y9: with its contacts doubled, mt_12t's chain of six fa_gdi_1 gives stage 6's CIN a lowest 1 of
       1.616 V (tt) and 1.108 V (ss), 38 and 41 mV under the drive that mt_dense's chain sets, so
       ``fa_chain_cin`` failed (``signoff run signoff/mt_12t.toml`` on the cells of commit b0cd684).
     - high
     - mt_12t drives CIN at its own chain's stage-6 levels (2.545 * vdd - 2.965, rounded down at both
       corners); the logic item runs fa_gdi_1 with that weaker 1, and ``fa_chain_cin`` holds the chain
       to it.
     - ``tests/test_chain_levels.py::test_mt_12t_states_its_own_cin_drive``; run: ``signoff run
       signoff/mt_12t.toml`` at commit 0ada87e, ``fa_chain_cin`` 0.45 mV, ``fa_chain_margin_ss`` 126.9 mV (at least 17).
   * - R16: FA_GDI_1's CIN tables made with a full-swing ramp while signoff drives CIN at its
       ``levels``; every CIN arc through a gate then misses the arcs tolerance.
     - high
     - Section 8: ``magtrack/characterise`` reads each input's levels from the [[cell]] entry of
       ``signoff/LIB.toml`` and ramps CIN between them at each corner (0.0008 to 1.6546 V at tt and 0.0176
       to 1.1492 V at ss in mt_dense), timing from the middle of that swing; the Liberty header states
       the drive, and the Makefile characterises again when the configuration changes.
     - ``tests/test_fa_liberty.py::test_liberty_states_the_configured_drive_of_cin`` (both libraries,
       both corners), ``tests/test_characterise.py::test_deck_ramps_cin_between_its_levels_and_times_from_its_middle``.
       Run: ``signoff run signoff/LIB.toml --only liberty,arcs`` on the Liberty of commit cb4b974: liberty
       69 of 69 and arcs 275 of 275 (mt_dense), 69 of 69 and 264 of 264 (mt_12t), every CIN arc among them.
   * - R17: the stage budgets added up to more than the whole, and fault 4 as planned reran place and
       route in its copy.
     - medium
     - Section 15 counts CPU-minutes that add up to the whole. ``block/stream.py`` writes the routed
       database as DEF from place and route's ODB and streams the GDS, apart from ``block/flow.tcl``;
       fault 4 (``tests/faults/inv2_output_mcon_removed.patch``) patches that step alone and its build
       reruns only it. Both blocks' place and route and stream took 27 CPU-seconds, and each routed
       check about 13 (``make blocks`` and ``signoff run --only routed`` at commit 3d0d3b1), against
       the 8 CPU-minutes of section 15. Characterisation of six cells of each library took 9.3
       CPU-minutes against its 20 (R9).
     - Fault ``inv2_output_mcon_removed`` of ``signoff/mt_12t.toml``, caught by ``routed:lvs``;
       ``tests/test_stream.py``.
   * - R18: fault 2 merges every pair, a larger fault than the one named; one pair merged leaves 112 of
       124 sites (90.3 %), which passes the library row.
     - medium
     - Section 13: the patch is to merge exactly one pair and fail a per-cell doubled-site row. Not built
       yet: ``tests/faults/contact_pair_merged.patch`` still merges every pair, and the lock holds no
       per-cell row.
     - None: not built yet (pending row ``magtrack:fault:contact_pair_merged_one``).
   * - R19: no signal pin of either library held a track crossing where an mcon and its met1 pad fit, and
       the LEF declared fa_gdi_1's pin met1 straps as OBS, so OpenROAD's detailed route of a 16-bit
       adder stopped at pin access (``DRT-0073``) on fa_gdi_1's B, CIN and COUT.
     - high
     - Sections 3, 4 and 6, step 6: each PIN holds all li1 and met1 of its net; the dense generators land
       each signal pin on a free crossing; the retargeter holds one per pin by anchor arcs and stops,
       naming the pin, where it cannot.
     - ``tests/test_lef.py::test_pin_holds_its_nets_li1``, ``::test_obs_meets_no_pin``,
       ``tests/test_pins.py``, ``tests/test_pin_access.py``; run: ``make`` in the project tree at commit 84b9655,
       every signal pin of both libraries with a free crossing (``reports/pins_dense.md``,
       ``reports/pins_12t.md``) and 3 or more of OpenROAD's access points in N, FS, FN and S at two
       site offsets (``reports/pin_access_dense.md``, ``reports/pin_access_12t.md``); both libraries'
       drc, lvs, lef, abutment, logic and spec passing.
   * - Y10: with each pin's li1 held over a crossing, fa_gdi_1 became width-critical along a chain of
       x spacing arcs between shapes that the source shows side by side but the solved y sets apart, so
       the retargeter kept two poly.7 edges at 280 nm and one li.3 edge at 170 nm that the yield gate,
       whose graphs are built on the target, found could reach relaxed (3 gate failures, ``python3 -m
       magtrack.yieldreport`` on cells retargeted before the fix, which no commit holds).
     - medium
     - ``magtrack/retarget/run.py``: the x graph leaves out a same-layer spacing arc whose two shapes the
       solved y parts by the rule's relaxed value or more; the watched pairs still catch any pair that
       meets after the x solve.
     - ``tests/test_pins.py::test_x_spacing_dropped_only_when_y_parts_by_relaxed``; run: ``make`` at
       commit 84b9655, the yield gate with 0 failures and 113 of 123 sites doubled (91.86 %).
   * - R20: the poly-contact band that holds a vertical gate-contact pair does not give inv_2 back its
       fourth site: its relaxed x pitch needs 1500 nm.
     - low
     - Section 2: the band buys doubled gate contacts, not width. Built: ``[template.12t]`` in
       ``rules/sky130.toml`` moves npc's top to 2365 nm and psdm's bottom to 2375 nm (one track more than
       before), so two gate cuts stand at 1755..1925 and 2095..2265 nm; the retargeter pairs gate contacts
       along y there and along x only where y cannot hold the pair. Widths in sites, before and after:
       inv_2 4 and 4, conb_1 4 and 4, tap_1 2 and 2, fa_gdi_1 21 and 21, clkbuf_8 14 and 13 (its gate
       contacts no longer pair along x).
     - ``tests/test_rules.py::test_twelve_track_band_heights_follow_their_arithmetic``,
       ``tests/test_contacts.py::test_inv_2_gate_contact_pairs_along_y_in_the_band_and_along_x_in_a_short_one``,
       ``::test_gate_contact_tries_x_only_where_y_fails``,
       ``::test_band_one_step_short_leaves_a_gate_contact_single``,
       ``tests/test_yieldreport.py::test_single_gate_cut_in_a_band_that_holds_a_pair_fails``; run: CI on a
       clean clone at commit 6c961ef: 122 of 123 sites doubled (99.18 %), every gate contact paired along
       y, the yield gate with 0 failures. Chain level bench before (``signoff run signoff/mt_12t.toml
       --only spec`` at commit 7861dcf) and after (the same CI run): least margin at tt 647.39 and
       647.41 mV, at ss 166.44 and 145.60 mV (at least 17), CIN drive margin 11.23 and 3.76 mV at tt,
       14.72 and 7.57 mV at ss; no run parts the second gate cuts from the layout's other moves.
   * - R21: the band's sizing leaves out li.3 beside a source column whose contact pairs along W
       (325 nm from the diffusion's edge at relaxed values, not licon.14's 225).
     - medium
     - Section 2: the band leaves room for the stack -licon.5c + li.5 + li.3 + li.5 at the rule file's
       relaxed values (-75 + 95 + 200 + 95 = 315 nm; the review's 325 takes licon.5c at 65): ndiff up to
       1440 nm and pdiff from 2580 nm, still 555 nm (nfets) and 265 nm (pfets) more than hd's room.
     - ``tests/test_rules.py::test_twelve_track_band_heights_follow_their_arithmetic``; run: CI on a clean
       clone at commit 6c961ef, drc and lvs of every mt_12t cell passing.
   * - Y11: with gate contacts paired in y, fa_gdi_1's final solve stopped on a positive cycle of +195 nm:
       a repair arc for two li1 that met across a corner went on y, the first choice, and the height
       cannot hold it over two y-paired mcons and the gate contact's li1 (``python3 -m magtrack.retarget``
       on the tree of commit 95651e3 before the fix).
     - high
     - ``magtrack/retarget/run.py``: a repair arc whose pair the source parts on both axes keeps its x arc
       as a second choice; when a y solve's cycle holds such an arc, the arc moves to x and the round is
       solved again. An arc with no second choice leaves the error standing.
     - ``tests/test_retarget.py::test_repair_arc_moves_to_x_when_y_cannot_hold_it``,
       ``::test_repair_arc_with_no_other_axis_fails``; run: CI on a clean clone at commit 6c961ef.
   * - Y12: in fault 1's copy (li.3 never pushed), the yield gate stopped on fa_gdi_1 with "li.5 y arc
       is 5 nm, under the kit's 80 nm; the layout breaks the rule file", where signoff's drc passes: an
       li1 tab reaching the cut by 5 nm tied with the li1 column that holds it (both enclose it by 0 on x),
       and the first shape won. The bench gave no value, so the fault was not caught (``signoff run
       signoff/mt_12t.toml`` at commit 95651e3 before the fix).
     - high
     - ``magtrack/retarget/graph.py``: on a tie of the least enclosure, the holder with the larger
       enclosure on the other axis holds the cut, in the retargeter's graphs and the gate's alike.
     - ``tests/test_graph.py::test_cut_enclosure_goes_to_the_column_not_the_tab``; run: ``python3 -m
       magtrack.yieldreport`` on the cells of fault 1's copy, 52 gate failures; CI on a clean clone at
       commit 6c961ef, fault ``compactor_ignores_rule`` caught.
   * - Y13: the first adder16 on unithd had 13 rows where the flow sized 14, and 96 um2 of its core
       (one row of 77 sites) held no cell: ``initialize_floorplan`` starts rows at a multiple of the row
       height, and a 4.08 um margin is 1.5 rows of 2.72 um (``make blocks`` before commit 3d0d3b1).
     - medium
     - ``block/flow.tcl``: the core's margin in y is whole rows of at least 4.08 um, and the flow stops
       where the rows made differ from the rows sized; its area line takes the core from the rows made.
     - Run: ``make blocks`` at commit 3d0d3b1: logic, taps and fills add up to the core in both
       blocks (mt_dense 671.89 + 40.04 + 636.86 = 1348.79 um2).
   * - Y14: fault 4's first patch printed the mcon it dropped but left the DEF unchanged (it compared
       lines by identity, so no line matched), and signoff's faults check said "no item of routed:lvs
       went from pass to fail" (``signoff run signoff/mt_12t.toml --only faults`` at commit 3d0d3b1).
     - high
     - ``tests/faults/inv2_output_mcon_removed.patch`` drops the line by its index and keeps the DEF's
       " ;" terminator; the block's LVS then finds an10 unmatched.
     - Run: the patch applied to a copy at commit 3d0d3b1, ``python3 block/stream.py mt_12t`` and
       ``signoff run signoff/mt_12t.toml --only routed``: lvs fails, net an10 unmatched.
   * - Y15: the retargeter refused the dense fill_1, a cell of rails alone: "5 node(s) unreachable from
       anchor 'left'" (``python3 -m magtrack.retarget mt_dense mt_12t fill_1`` at commit 842c61a). No
       shape spans the cell, so no arc of the x graph reaches its right edge.
     - medium
     - ``magtrack/retarget/run.py``: a cell whose moved layers hold its rails alone keeps its source width
       by a fixed arc from the left edge to the right; the template's layers are drawn at the 12-track
       positions, with li1 rails and rail mcons only where the source has them.
     - ``tests/test_retarget.py::test_fills_move_with_their_width``,
       ``::test_rails_alone_names_only_a_cell_of_rails``.
   * - Y16: a fill with the template's li1 rails and no cut fails signoff's lef check: "a gate or inner
       wire lies outside SIZE 0.46 BY 2.72, at (0.23, -0.043)", and the same on fill_2 and on both mt_12t
       fills (``signoff run signoff/mt_dense.toml --only drc,abutment,lvs,pex,lef,original,spec,rebuilt``
       at commit c5e7a78). With no mcon the li1 rails join no net, so they stand under OBS as inner wires
       that cross the outline.
     - high
     - Section 6 ("fill_1 and fill_2 carry met1 rails and no cut"): ``magtrack/draw/fill.py`` draws the
       met1 rails alone; ``new_cell`` leaves out the li1 rails with ``li1_rails=False``. A neighbour's li1
       rail ends at the fill's side; signoff's abutment check judges those junctions.
     - ``tests/test_fill.py::test_lef_spacer_with_met1_rails_alone``,
       ``::test_template_logic_cell_less_its_li1_rails_and_rail_mcons``; run: ``signoff run`` of both
       libraries with the same checks, lef passing on the fills; ``make blocks`` and ``signoff run
       --only routed`` of both libraries at commit 657b8b7, the adder16 with fill_1 and fill_2 in every
       gap (37 and 236 on unithd, 34 and 247 on mt12t): 562 devices match, no DRC violation.
   * - Y17: a flat largest step of 5 ps, as section 8 planned, moved the fastest points of inv_2 at tt by
       3.1 % in delay, 15 % in slew and 14 % in energy against 1 ps (signoff's arcs check still passed:
       inv_2's energy at slew 10 ps and load 0.5 fF was 7.67 fJ in the Liberty and 8.29 fJ in its
       ngspice, within its factor of 1.35); a flat 1 ps held them but took 17 CPU-minutes for both
       libraries, near section 15's 20, most of it waiting for large loads to settle.
     - medium
     - ``magtrack/characterise/deck.py``, ``step_ps``: each run's largest step is a twentieth of the
       input ramp or of the load's time constant, whichever is shorter, from 1 to 5 ps. Section 8's
       "5 ps, checked against 1 ps" now reads: steps of 1 to 5 ps, checked against a fifth of themselves.
     - ``tests/test_characterise.py::test_steps_against_a_fifth_of_them`` (inv_2 and clkbuf_8 at tt, three
       slews by three loads, both edges: delay within 0.5 %, slew and energy within 1 %, slew to 0.1 ps).
       Run: ``signoff run signoff/mt_dense.toml --only arcs`` at commit ab919f6: that energy item 8.28 fJ
       against 8.287 fJ.
   * - Y18: leakage at ngspice's default gmin is mostly the solver's 1e-12 S across each junction: inv_2
       at tt gave 11.89 and 6.89 pW for A = 1 and 0, against 5.42 and 0.41 pW at 1e-15 S; and conb_1,
       with no path between the rails, gave a few 1e-17 W of either sign.
     - low
     - ``magtrack/characterise/deck.py`` runs the leakage operating points at gmin 1e-15 S and the
       transients at the default; ``tables.leakage`` writes each state to 1 fW and stops on a state
       below zero. The Liberty header states both.
     - ``tests/test_characterise.py::test_leakage_against_second_deck`` (a second deck at gmin 1e-15 S:
       0.4150 and 5.4200 pW against 0.4148 and 5.4201 pW). signoff's arcs check passes the leakage items.
   * - Y19: the FA study's energy (``magtrack/study/fa_topology.py``, ``energy``) takes a supply charge
       below zero as zero. On inv_2's output fall under a 10 ps input into 0.5 fF the supplies take
       back 1.7 fC (the pull-up returns the charge that A's edge couples onto Y), so that definition
       would give 0 where the characteriser gives -3.07 fJ, and rise plus fall 11.35 fJ where signoff
       finds 8.29 fJ.
     - medium
     - The characteriser keeps the signed supply charge. FA_GDI_1's Liberty is to use one definition
       that holds both: the share for pass-driven outputs without the clamp. Not built yet (pending row
       ``magtrack:view:liberty_fa_gdi_1``).
     - Run: ``signoff run signoff/mt_dense.toml --only arcs`` at commit ab919f6, inv_2's energy item at
       tt: 8.28 fJ in the Liberty, 8.287 fJ in signoff's ngspice; the edge figures are those that
       ``tests/test_characterise.py::test_steps_against_a_fifth_of_them`` prints.
   * - Y20: ngspice refuses a FIND at the very end of a run ("find(AT) : out of interval"), which
       stopped the first characterisation of inv_2.
     - low
     - ``magtrack/characterise/deck.py`` runs each transient 10 ps past its last measure.
     - The test points of ``tests/test_characterise.py``, each of whose runs reads its output's level
       10 ps before the run ends.
   * - Y21: screening FA_GDI_1's side states at the table's four corners and tabulating the slowest
       leaves tables that miss signoff's slowest state inside the grid: the slower state changes within
       one table. A to COUT, output rise, mt_dense at ss: (B=0, CIN=1) gives 22, 767, 167 and 842 ps at
       the corners, (B=1, CIN=0) 200, 439, 731 and 986 ps.
     - high
     - ``magtrack/characterise`` tabulates every side state that a `when` allows at every point and
       writes the slowest there (two states for each of FA_GDI_1's nine arcs). To pay for it FA_GDI_1 takes
       5 slews by 5 loads instead of 7 by 7, and its runs a flat 20 ps largest step under trtol 0.15 (Y23).
     - ``tests/test_characterise.py::test_arc_tables_takes_the_slowest_side_state``. Run: the corner
       figures come from a screening deck of 144 runs at commit 4348bab (``characterise_job`` on
       ``build/extracted/mt_dense``); signoff's arcs check passes every delay item of fa_gdi_1 at
       both corners in both libraries (see R16).
   * - Y22: a pass-gate output never reaches 80 % of vdd when it passes CIN's reduced 1: at ss, CIN's
       drive stops at 1.149 V against 1.28 V, so a slew from 20 to 80 % of vdd cannot be measured, and a
       settled check against the rail refuses every CIN to COUT run.
     - high
     - The characteriser takes the output's slew from 20 to 80 % of its own swing, start to end, as
       signoff's arcs check measures it (its CIN to COUT rise at ss, 23 ps slew and 1.96 fF: 119.8 ps,
       where the own-swing reading of its own run gives 119.9 ps), the delay from the input's middle to
       50 % of vdd, and counts an output as settled at its rail or at a level that an input is driven
       to. The Liberty header states all three.
     - ``tests/test_characterise.py::test_reduce_takes_a_passed_level_as_settled`` (2 % of vdd either
       side), ``::test_deck_ramps_cin_between_its_levels_and_times_from_its_middle``;
       ``tests/test_fa_liberty.py::test_cin_to_cout_delay_against_a_second_deck_with_a_1_ps_step``.
   * - Y23: FA_GDI_1's runs last nanoseconds, and the 1 to 5 ps largest step of Y17 (a twentieth of a
       14 kOhm pull times a 0.5 fF load is under 1 ps) costs 0.9 s a run: 1,836 runs a corner and library,
       27 CPU-minutes for both libraries on the 7 by 7 grid against 13 left in section 15's budget.
     - medium
     - A cell that states a settling time runs a flat 20 ps largest step under ngspice's truncation
       error at trtol 0.15 and chgtol 1e-16, as signoff's arcs decks run: FA_GDI_1's 144 screening runs
       at tt moved by at most 0.8 % or 0.5 ps against the 1 to 5 ps rule in a third of its time (38 s
       against 108 s), and a flat 50 ps moved them by up to 2.4 %. Its grid is 5 by 5 (Y21).
     - ``tests/test_fa_liberty.py::test_cin_to_cout_delay_against_a_second_deck_with_a_1_ps_step`` (a
       flat 1 ps step at ngspice's own tolerances). Run: ``python3 -m magtrack.characterise LIB`` prints
       its CPU-seconds (README, section on Liberty).
   * - Y24: signoff's capacitance item compares the Liberty's figure with the charge over swing of the
       runs it happens to hold, not of every side state, so the range it prints moves with the Liberty.
       With stand-in tables it printed 6.859 to 13.66 fF for mt_dense's A at tt; with the characterised
       ones 9.154 to 10.18 fF, against the Liberty's 13.66 fF (the greatest over side states and edges, a
       ratio of 1.342 where 1.35 fails).
     - medium
     - The Liberty keeps section 8's definition, the greatest over side states and edges, which holds
       any sample whose greatest figure is 10.12 fF or more; no single figure holds every sample of A,
       whose states span 6.86 to 13.66 fF (1.99 times). The margin is named here rather than mended by
       a figure chosen to fit one sample.
     - Run: ``signoff run signoff/mt_dense.toml --only liberty,arcs``, stand-in tables at commit
       3c15c54 and the characterised ones of R16; the item passes at both corners in both libraries.
   * - Y25: derates taken as the plan words them, each receiver's delay over its table at the measured
       input slew and load, leave OpenSTA under ngspice on the longer chains at tt: mt_dense m = 4, 5, 6
       by 45, 130 and 247 ps, mt_12t m = 5, 6 by 16 and 108 ps (mt_dense m = 6 at 40 fF: ngspice 1130
       ps, OpenSTA 883 ps with the derates). OpenSTA looks each receiver up at the slew its tables
       propagate, about 0.1 ns, where the real carry is slow-tailed, up to 1.3 ns at tt.
     - high
     - The stated derate is the receiver's own slowdown against the table at the slew and load that
       OpenSTA propagates to it (ngspice's delay of the instance over OpenSTA's arc of it, no derate),
       which is the slowdown a user's timing analysis needs; the measured-slew ratios are still printed
       (``measured_slew_ratio_KIND``). With them every chain row holds at both corners in both
       libraries (least margin 112 ps, mt_dense m = 1 at tt).
     - ``tests/test_receiver_derate.py``; run: ``python3 -m magtrack.study.receiver_derate LIB --write``
       at commit 9c8f74a (the derates files name it) and ``signoff sim signoff/LIB.toml receiver_derate``.
   * - Y26: FA_GDI_1 hands CIN's edge on, so its output transition reaches 2.2 ns (mt_dense) and 2.3 ns
       (mt_12t) at ss at its tables' slowest input, 1.5 ns, and the rated load, and the carry's slews
       in the derate bench reach 6.7 ns at ss; every cell's tables and max_transition end at 1.5 ns.
     - medium
     - Not mended in this issue: timing analysis extrapolates past the grid there (38 FA_GDI_1 CIN and
       23 INV_2 cases of the derate bench at ss), and INV_1's schematic derate reaches 5.08 and 107.53 at
       ss from delays near zero. The grids are to reach the slews that FA_GDI_1 gives (pending row
       ``magtrack:case:fa_slew_past_grid``).
     - Run: ``python3 -m magtrack.study.receiver_derate LIB --write`` prints ``off_grid_cases_KIND``;
       the transition tables of ``lib/LIB__ss_100C_1v60.lib``.
   * - Y27: the README let you take FA_GDI_1's leakage with CIN = 1 as a settled cell's, and
       ss_100C_1v60 as the slow bound when cold.
     - low
     - The README states both limits (section on Liberty).
     - None: a change of the documents.
