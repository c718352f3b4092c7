# Review table

One row for each finding R1 to R10 of "Design review of the magtrack plan". Each row names the
part of the project that answers the finding, its status, and the test or run that covers it.
Status is `covered` when that test exists in tests/ and passes, or `open: part not built` when
the part does not exist yet; an open row stays open until its part and its test exist, and the
part stands in signoff/pending with its reason. Plan sections are those of "magtrack architecture".

| finding | part of the project | status | test or run that covers it |
|---|---|---|---|
| R1: a fixed W, L, cut or rail is an arc pair (+w, -w), a zero-weight cycle, so longest paths need Bellman-Ford on negated weights, not a topological order | retargeter, compact step (section 6, step 4) | open: part not built | none yet; planned test: a two-node W pair solves and a planted positive cycle fails naming the rule of each arc (pending row `magtrack:library:mt_12t`) |
| R2: retarget equivalence compared the parasitic capacitors, so every clean cell failed; compare transistors only, with W and L | retarget equivalence with netgen (section 12) | open: part not built | none yet; planned test: the clean inv_2 pair matches and a planted extra device fails (pending rows `magtrack:study:equivalence`, `magtrack:case:equivalence_extra_device`) |
| R3: 90 % doubled contacts cannot be reached with 0.42 um source/drain regions and a fixed cell width | dense cells, magtrack/draw/ (section 4); retargeter and yield report (sections 6 and 9) | dense regions covered; library share open: part not built | tests/test_cells.py::test_contacted_diffusion_wide_enough (every licon1 on diff of inv_2, conb_1 and tap_1 sits on a region 590 nm or more across W) and tests/test_cells.py::test_planted_narrow_ndiff (590 nm passes, 585 and 580 nm fail); the 90 % library share needs the retargeter and the yield report's library share run (pending rows `magtrack:library:mt_12t`, `magtrack:study:yield`) |
| R4: the yield gate trusted the compactor's own miss list; it must rebuild and solve the graphs from the target GDS | yield report and gate, magtrack/yieldreport.py (section 9) | open: part not built | none yet; planned run: fault 1 in signoff's faults check (pending rows `magtrack:study:yield`, `magtrack:fault:compactor_ignores_rule`) |
| R5: fault 3 (A and CIN swapped) needs two named entries on one patch, and its capacitance half fails only when C(A)/C(CIN) exceeds 1.35 | FA topology study (section 5) and the faults of the mt_12t sign-off (section 13) | open: part not built | none yet (pending rows `magtrack:study:fa_topology`, `magtrack:fault:a_cin_swap_lvs`, `magtrack:fault:a_cin_swap_capacitance`) |
| R6: the plan's rule IDs were not the tech file's; each rule is keyed by the ID that sky130A.tech prints, with its layers and context, and via1 values derive from stated composites | rules/sky130.toml, magtrack/rules.py, magtrack/techfile.py (section 2) | covered | tests/test_rules.py::test_every_rule_matches_the_kit, ::test_required_rules_present, ::test_via1_composites_derive_from_deck_parts, ::test_several_contexts_need_one_named (licon.11), ::test_made_up_id_fails, ::test_deck_id_the_deck_lacks_fails, ::test_kit_off_by_5_fails, ::test_message_matching_several_values_fails, ::test_truncated_tech_file_fails |
| R7: internal energy goes negative on pass-driven outputs when the full load CV2 is subtracted | characterisation, magtrack/characterise/ (section 8) | open: part not built | none yet; planned test point: CIN to COUT energy of FA_GDI_1 against a hand calculation (pending row `magtrack:view:liberty`) |
| R8: a GDI diffusion input has no single pin capacitance; its condition is signoff's, and the datasheet states the load dependence | characterisation (section 8) | open: part not built | none yet; planned test pinning the condition read from signoff's report.json (pending row `magtrack:view:liberty`) |
| R9: one ngspice process per arc and slew breaks the 2-core budget; one process per (cell, corner) with loops inside | characterisation, chain study and CI (sections 8, 11, 13 and 15) | open: part not built | none yet; planned run: CI's time per stage on 2 cores (pending rows `magtrack:view:liberty`, `magtrack:study:chain`) |
| R10: one re-solve per pushed arc costs about 25 s per adder; push a rule at a time, about 20 solves per cell | retargeter, compact step (section 6, step 4) | open: part not built | none yet; planned run: retarget time per cell, printed (pending row `magtrack:library:mt_12t`) |

Run behind the covered rows: `python3 -m pytest -q tests/test_rules.py tests/test_cells.py` at commit
cd4a5cf, 90 passed, no xfail; it reads the kit's sky130A.tech and KLayout deck under $PDK_ROOT.
Open rows name the test or run that the plan calls for; none of them exists yet.
