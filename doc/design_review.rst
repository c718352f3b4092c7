Second review of the plan: cases
================================

The second review of the plan was filed as an issue. It gives three cases against "magtrack
architecture". Each holds for the plan as written and is entered below: where it bites (the plan's
section), the rule it adds to the part's description, its status, and the project's pending row
that holds it until the part is built and the rule is met.

Nothing was simulated for these entries: the parts they concern (the FA topology study, the chain
study, characterisation and the levels of FA_GDI_1) do not exist yet. The voltages and times quoted
are the plan's figures ("magtrack architecture", section 5), not runs of this project.

``magtrack:case:fa_chain_reduced_swing``
----------------------------------------

:Where: "magtrack architecture", section 5 item 1; sections 10 and 11.
:Case: The study qualifies FA_GDI_1 with full-swing inputs, but in the adder each COUT drives the
   next stage's CIN directly for m stages. At ss, 1.60 V, m = 2, stage 1 passes COUT = 1 through an
   nfet, so stage 2's CIN reaches only 0.85 to 0.97 V. A SUM cell with CIN on a gate then loses a
   second nfet threshold (about 0.63 V by the plan's figures): SUM = 1 reaches about 0.3 to 0.4 V
   against INV_2's VIH of 0.80 V and reads as 0. No planned check sees it: the study states no
   reduced input level, the chain study measures CIN to COUT only, at tt, and the routed block is
   judged on DRC and LVS.
:Rule: The FA topology study qualifies each candidate in a chain of m stages with CIN at the swing
   floor, and checks every SUM and COUT against INV_2's VIL and VIH at tt and ss. A and B are
   qualified the same way at the swing floor, or FA_GDI_1's description requires restored levels
   on A and B.
:Status: not built yet (FA topology study, chain study).
:Pending row: ``magtrack:case:fa_chain_reduced_swing``

``magtrack:case:fa_receiver_derate``
------------------------------------

:Where: "magtrack architecture", section 8 (straight ramp inputs); section 5 items 3 and 4.
:Case: INV_2's tables are made with ramps that reach the full supply. Driven by FA_GDI_1 at ss,
   INV_2's input stops at 0.85 to 0.97 V of 1.60 V: its nfet has less than half the planned overdrive and
   its pfet is not fully off, so its output falls several times more slowly than its table says.
   Timing analysis reads only the 50 % crossing and a slew between low thresholds, and assumes the
   input goes on to 1.60 V. Signoff's arcs check one cell at a time, so each table can agree within
   5 % while every FA_GDI_1 to INV_2 path is optimistic.
:Rule: Characterisation adds a spec row: extracted FA_GDI_1 to INV_2 paths are simulated at tt and
   ss and compared with timing analysis of the same paths. The difference ships as a stated derate
   for every cell that receives SUM or COUT.
:Status: not built yet (characterisation).
:Pending row: ``magtrack:case:fa_receiver_derate``

``magtrack:case:levels_from_inv2``
----------------------------------

:Where: "magtrack architecture", section 5 items 1 and 3; section 13.
:Case: INV_2's VIH and VIL enter only the schematic-level study. The datasheet then states the
   measured swing floor, and signoff's levels carry the same numbers, so the limit follows the
   measurement and cannot catch an unreadable output. If parasitics or a larger load leave the
   extracted cell's passed 1 at 0.78 V at ss, the floor and the limit both become 0.78 V and the row
   passes, while INV_2 needs 0.80 V. The sampling time is not stated either: the plan's nfet-passed
   1 is 0.85 V at 1 ns and 0.97 V at 20 ns into 2 fF.
:Rule: FA_GDI_1's levels limits for SUM and COUT come from INV_2's VIH and VIL at each corner, not
   from FA_GDI_1's own measured output. They apply to the extracted cell at its largest rated load,
   sampled after a stated settling time.
:Status: not built yet (levels of FA_GDI_1; the cell and its characterisation).
:Pending row: ``magtrack:case:levels_from_inv2``
