# Yield of mt_12t

Written by `python3 -m magtrack.yieldreport --out reports/yield_12t.md` (magtrack/yieldreport.py) from the GDS of the mt_12t cells and rules/sky130.toml alone; the retargeter's own lists are not read.

## What is counted

- A contact site is the group of licon1 or mcon cuts that join the same two conductors; a gate splits diffusion in two. A rail's mcons are one site. The target is at least 90 % of sites with two or more cuts (magtrack architecture, section 9).
- A constrained edge is a free arc of the constraint graphs rebuilt from the layout (magtrack architecture, section 6, step 3), with the template's n-well, implant and npc edges where the GDS draws them, and an arc on the larger gap of each pair of shapes apart on both axes within 100 nm of its relaxed spacing. The spacing between the two cuts of one site is the kit's by the specification and is not counted.
- An edge under relaxed is a gate failure when its arc had slack: the other edges, each at its value or relaxed, whichever is less, and the cell's outline let it reach relaxed.
- A single cut is a gate failure when a second cut fits beside it at the kit's spacing with nothing else moved: diff and tap keep their shapes; poly, li1 and met1 may grow a patch with the kit's enclosures, clear of other conductors by the kit's spacing and of the cell's sides by half of it.

## Per cell

| cell | contact sites | two or more cuts | share | constrained edges | at relaxed | share | gate failures |
|---|---|---|---|---|---|---|---|
| mt_12t__inv_2 | 9 | 9 | 100.0 % | 229 | 227 | 99.1 % | 0 |
| mt_12t__clkbuf_8 | 30 | 30 | 100.0 % | 1087 | 1009 | 92.8 % | 0 |
| mt_12t__conb_1 | 8 | 8 | 100.0 % | 209 | 207 | 99.0 % | 0 |
| mt_12t__tap_1 | 4 | 4 | 100.0 % | 49 | 49 | 100.0 % | 0 |
| mt_12t__fa_gdi_1 | 73 | 62 | 84.9 % | 2105 | 2009 | 95.4 % | 0 |
| library | 124 | 113 | 91.1 % | 3679 | 3501 | 95.2 % | 0 |

The library meets the 90 % target: 113 of 124 sites, 91.1 %.

## Single cuts

| cell | kind | place um | pair fits | why not |
|---|---|---|---|---|
| mt_12t__fa_gdi_1 | poly licon | (0.64, 1.84) | no | left: li.3 to the li1 (0.255, 1.995); right: licon.2 to the licon1 (1.12, 1.84); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (1.12, 1.84) | no | left: licon.2 to the licon1 (0.64, 1.84); right: li.3 to the li1 (1.49, 1.88); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (2.59, 1.84) | no | left: li.3 to the li1 (2.205, 1.395); right: poly.2 to the poly (3.365, 1.84); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (3.33, 1.84) | no | left: poly.2 to the poly (2.665, 1.84); right: li.3 to the li1 (2.96, 1.675); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (4.47, 1.84) | no | left: li.3 to the li1 (4.115, 1.627); right: poly.2 to the poly (5.2, 1.84); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (5.15, 1.84) | no | left: poly.2 to the poly (4.53, 2.975); right: li.3 to the li1 (4.81, 2.11); down: licon.2 to the licon1 (5.25, 1.28); up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (7.18, 1.84) | no | left: licon.2 to the licon1 (6.7, 1.84); right: li.3 to the li1 (7.535, 1.502); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (8.38, 1.84) | no | left: li.3 to the li1 (8.72, 1.677); right: poly.2 to the poly (9.135, 1.84); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | poly licon | (9.06, 1.84) | no | left: poly.2 to the poly (8.35, 0.92); right: li.3 to the li1 (9.415, 1.397); down: npc: the band covers it by less than the first cut's 100 nm; up: npc: the band covers it by less than the first cut's 100 nm |
| mt_12t__fa_gdi_1 | mcon | (2.96, 2.81) | no | left: li.3 to the li1 (2.59, 2.662); right: li.3 to the li1 (3.33, 2.435); down: met1.2 to the met1 (2.402, 2.22); up: met1.2 to the met1 (1.43, 3.4) |
| mt_12t__fa_gdi_1 | mcon | (9.4, 2.785) | no | left: li.3 to the li1 (8.72, 1.677); right: leaves the cell; down: mcon.2 to the mcon (9.4, 2.405); up: mcon.2 to the mcon (9.06, 3.19) |

## Edges under relaxed

| cell | axis | rule | between | nm | relaxed | largest allowed | had slack |
|---|---|---|---|---|---|---|---|
| mt_12t__inv_2 | y | licon.5c | diff (0.98, 1.12) to licon1 (0.53, 0.94) | 60 | 75 | 65 | no |
| mt_12t__inv_2 | y | licon.5c | diff (0.98, 1.12) to licon1 (1.42, 0.94) | 60 | 75 | 65 | no |
| mt_12t__clkbuf_8 | y | licon.5c | diff (3.33, 1.12) to licon1 (0.52, 0.94) | 60 | 75 | 65 | no |
| mt_12t__clkbuf_8 | y | licon.5c | diff (3.33, 1.12) to licon1 (6.15, 0.94) | 60 | 75 | 65 | no |
| mt_12t__clkbuf_8 | x | poly.7 | poly (5.94, 2) to diff (3.33, 1.12) | 260 | 290 | 260 | no |
| mt_12t__clkbuf_8 | x | poly.7 | poly (5.94, 2) to diff (3.33, 2.705) | 260 | 290 | 260 | no |
| mt_12t__clkbuf_8 | x | licon.5a | licon1 (6.15, 0.94) to diff (3.33, 1.12) | 40 | 50 | 40 | no |
| mt_12t__clkbuf_8 | x | licon.5a | licon1 (6.15, 1.28) to diff (3.33, 1.12) | 40 | 50 | 40 | no |
| mt_12t__clkbuf_8 | x | licon.5a | licon1 (6.15, 2.705) to diff (3.33, 2.705) | 40 | 50 | 40 | no |
| mt_12t__clkbuf_8 | x | licon.5a | licon1 (6.15, 3.045) to diff (3.33, 2.705) | 40 | 50 | 40 | no |
| mt_12t__clkbuf_8 | x | licon.8 | poly (1.12, 1.84) to licon1 (0.26, 1.84) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.8 | poly (4.19, 1.84) to licon1 (2.5, 1.84) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.41, 0.93) to poly (1.62, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.41, 1.27) to poly (1.62, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.41, 2.73) to poly (1.62, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.41, 3.07) to poly (1.62, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.83, 0.97) to poly (2.04, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.83, 1.31) to poly (2.04, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.83, 2.34) to poly (2.04, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (1.83, 2.68) to poly (2.04, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.21, 0.97) to poly (3.42, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.21, 1.31) to poly (3.42, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.21, 2.34) to poly (3.42, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.21, 2.68) to poly (3.42, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.63, 0.93) to poly (3.84, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.63, 1.27) to poly (3.84, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.63, 2.73) to poly (3.84, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (3.63, 3.07) to poly (3.84, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.05, 0.97) to poly (4.26, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.05, 1.31) to poly (4.26, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.05, 2.34) to poly (4.26, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.05, 2.68) to poly (4.26, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.47, 0.93) to poly (4.68, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.47, 1.27) to poly (4.68, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.47, 2.73) to poly (4.68, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.47, 3.07) to poly (4.68, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.89, 0.97) to poly (5.1, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.89, 1.31) to poly (5.1, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.89, 2.34) to poly (5.1, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (4.89, 2.68) to poly (5.1, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.31, 0.93) to poly (5.52, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.31, 1.27) to poly (5.52, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.31, 2.73) to poly (5.52, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.31, 3.07) to poly (5.52, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.73, 0.97) to poly (5.94, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.73, 1.31) to poly (5.94, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.73, 2.34) to poly (5.94, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | licon1 (5.73, 2.68) to poly (5.94, 2) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (1.62, 2) to licon1 (1.83, 0.97) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (1.62, 2) to licon1 (1.83, 1.31) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (1.62, 2) to licon1 (1.83, 2.34) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (1.62, 2) to licon1 (1.83, 2.68) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.42, 2) to licon1 (3.63, 0.93) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.42, 2) to licon1 (3.63, 1.27) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.42, 2) to licon1 (3.63, 2.73) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.42, 2) to licon1 (3.63, 3.07) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.84, 2) to licon1 (4.05, 0.97) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.84, 2) to licon1 (4.05, 1.31) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.84, 2) to licon1 (4.05, 2.34) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (3.84, 2) to licon1 (4.05, 2.68) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.26, 2) to licon1 (4.47, 0.93) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.26, 2) to licon1 (4.47, 1.27) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.26, 2) to licon1 (4.47, 2.73) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.26, 2) to licon1 (4.47, 3.07) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.68, 2) to licon1 (4.89, 0.97) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.68, 2) to licon1 (4.89, 1.31) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.68, 2) to licon1 (4.89, 2.34) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (4.68, 2) to licon1 (4.89, 2.68) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.1, 2) to licon1 (5.31, 0.93) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.1, 2) to licon1 (5.31, 1.27) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.1, 2) to licon1 (5.31, 2.73) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.1, 2) to licon1 (5.31, 3.07) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.52, 2) to licon1 (5.73, 0.97) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.52, 2) to licon1 (5.73, 1.31) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.52, 2) to licon1 (5.73, 2.34) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.52, 2) to licon1 (5.73, 2.68) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.94, 2) to licon1 (6.15, 0.94) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.94, 2) to licon1 (6.15, 1.28) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.94, 2) to licon1 (6.15, 2.705) | 50 | 60 | 50 | no |
| mt_12t__clkbuf_8 | x | licon.11 | poly (5.94, 2) to licon1 (6.15, 3.045) | 50 | 60 | 50 | no |
| mt_12t__conb_1 | y | licon.5c | diff (0.715, 1.12) to licon1 (0.45, 0.94) | 60 | 75 | 65 | no |
| mt_12t__conb_1 | y | licon.5c | diff (0.715, 1.12) to licon1 (0.98, 0.945) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | mcon.2 | mcon (7.15, 2.405) to mcon (7.28, 2.785) | 210 | 225 | 210 | no |
| mt_12t__fa_gdi_1 | y | mcon.2 | mcon (9.4, 2.405) to mcon (9.4, 2.785) | 210 | 225 | 210 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (1.43, 3.4) to met1 (4.83, 4.08) | 140 | 170 | 140 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (3.105, 1.475) to met1 (2.402, 2.22) | 140 | 170 | 150 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (3.105, 1.475) to met1 (6.772, 2.227) | 155 | 170 | 155 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (3.715, 3.4) to met1 (4.83, 4.08) | 140 | 170 | 140 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (6.772, 2.227) to met1 (5.855, 2.785) | 140 | 170 | 140 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (6.772, 2.227) to met1 (7.46, 2.785) | 140 | 170 | 140 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (6.772, 2.227) to met1 (8.61, 2.785) | 140 | 170 | 140 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (0.88, 0.68) to licon1 (0.27, 0.505) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (0.88, 0.68) to licon1 (1.49, 0.505) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (2.815, 0.665) to licon1 (2.22, 0.49) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (2.815, 0.665) to licon1 (3.4, 0.485) | 60 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (4.695, 1.12) to licon1 (4.13, 0.945) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (4.695, 1.12) to licon1 (5.25, 0.94) | 60 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (6.77, 0.67) to licon1 (6.02, 0.495) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (6.77, 0.67) to licon1 (7.52, 0.495) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (8.755, 0.66) to licon1 (8.12, 0.48) | 60 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | licon.5c | diff (8.755, 0.66) to licon1 (9.4, 0.485) | 65 | 75 | 65 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (1.105, 2.815) to met1 (1.285, 2.812) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (1.465, 2.815) to met1 (1.285, 2.812) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (2.41, 0.707) to mcon (1.49, 0.525) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (1.932, 2.812) to mcon (1.86, 2.81) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (1.932, 2.812) to mcon (2.22, 2.81) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (3.87, 2.812) to mcon (2.96, 2.81) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (2.41, 0.707) to mcon (3.33, 0.525) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (3.105, 1.475) to mcon (3.33, 1.29) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (3.87, 2.812) to mcon (4.11, 2.81) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (6.772, 2.227) to mcon (4.13, 2.045) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (3.87, 2.812) to mcon (4.47, 2.81) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (5.15, 3.555) to met1 (7.105, 3.372) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (6.772, 2.227) to mcon (5.49, 2.045) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (5.99, 3.555) to met1 (7.105, 3.372) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (7.54, 1.465) to mcon (6.7, 1.285) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (6.7, 1.645) to met1 (7.54, 1.465) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (6.772, 2.227) to mcon (7.15, 2.045) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (7.747, 0.705) to mcon (7.55, 0.525) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (7.55, 0.885) to met1 (7.747, 0.705) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (7.747, 0.705) to mcon (7.945, 0.525) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (7.945, 0.885) to met1 (7.747, 0.705) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (6.772, 2.227) to mcon (8.01, 2.045) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (7.54, 1.465) to mcon (8.38, 1.285) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | mcon (8.38, 1.645) to met1 (7.54, 1.465) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (7.105, 3.372) to mcon (9.06, 3.19) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.4 | met1 (6.772, 2.227) to mcon (9.4, 2.045) | 30 | 35 | 30 | no |
| mt_12t__fa_gdi_1 | y | met1.2 | met1 (3.87, 2.812) to met1 (7.105, 3.372) | 145 | 170 | 145 | no |
| mt_12t__fa_gdi_1 | y | mcon.2 | mcon (8.01, 2.405) to mcon (7.64, 2.785) | 210 | 225 | 210 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (1.49, 1.88) to li1 (1.49, 1.88) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (2.59, 2.662) to li1 (2.59, 2.662) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (2.96, 1.675) to li1 (2.96, 1.675) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (3.33, 2.435) to li1 (3.33, 2.435) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (4.47, 2.26) to li1 (4.47, 2.26) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (4.81, 2.11) to li1 (4.81, 2.11) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (5.15, 2.65) to li1 (5.15, 2.65) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (8.38, 1.61) to li1 (8.38, 1.61) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (8.72, 1.677) to li1 (8.72, 1.677) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.1 | li1 (9.06, 2.647) to li1 (9.06, 2.647) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | diff/tap.3 | the cell's left side to diff (0.88, 0.68) | 135 | 165 | 135 | no |
| mt_12t__fa_gdi_1 | x | diff/tap.3 | the cell's left side to diff (0.88, 3.255) | 135 | 165 | 135 | no |
| mt_12t__fa_gdi_1 | x | diff/tap.3 | diff (8.72, 2.87) to the cell's right side | 135 | 165 | 135 | no |
| mt_12t__fa_gdi_1 | x | diff/tap.3 | diff (8.755, 0.66) to the cell's right side | 135 | 165 | 135 | no |
| mt_12t__fa_gdi_1 | x | diff/tap.3 | diff (4.895, 3.275) to diff (6.77, 3.225) | 270 | 330 | 270 | no |
| mt_12t__fa_gdi_1 | x | diff/tap.3 | diff (6.77, 3.225) to diff (8.72, 2.87) | 270 | 330 | 270 | no |
| mt_12t__fa_gdi_1 | x | poly.2 | poly (0.635, 1.84) to poly (1.125, 1.84) | 210 | 250 | 210 | no |
| mt_12t__fa_gdi_1 | x | poly.2 | poly (6.525, 1.84) to poly (7.185, 1.84) | 210 | 250 | 210 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (4.115, 1.627) to li1 (4.47, 2.26) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (4.29, 2.792) to li1 (4.81, 2.11) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (4.47, 2.26) to li1 (4.81, 2.11) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (4.81, 2.11) to li1 (5.15, 2.65) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (5.15, 2.65) to li1 (5.505, 2.707) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (6.005, 1.977) to li1 (6.53, 1.61) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (7.165, 2.075) to li1 (7.535, 1.86) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (8.025, 2.505) to li1 (8.38, 1.61) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (8.38, 1.61) to li1 (8.72, 1.677) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (8.72, 1.677) to li1 (9.06, 2.647) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (9.06, 2.647) to li1 (9.415, 1.397) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | li.3 | li1 (9.06, 2.647) to li1 (9.415, 3.04) | 170 | 200 | 170 | no |
| mt_12t__fa_gdi_1 | x | met1.2 | met1 (2.402, 2.22) to met1 (6.772, 2.227) | 140 | 170 | 140 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | diff (6.77, 3.225) to licon1 (6.02, 2.885) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | diff (6.77, 3.225) to licon1 (6.02, 3.225) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | licon1 (7.52, 2.885) to diff (6.77, 3.225) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | licon1 (7.52, 3.225) to diff (6.77, 3.225) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | diff (8.72, 2.87) to licon1 (8.04, 2.53) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | diff (8.72, 2.87) to licon1 (8.04, 2.87) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | licon1 (9.4, 0.485) to diff (8.755, 0.66) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | licon1 (9.4, 0.825) to diff (8.755, 0.66) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | licon1 (9.4, 2.87) to diff (8.72, 2.87) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.5a | licon1 (9.4, 3.21) to diff (8.72, 2.87) | 40 | 50 | 40 | no |
| mt_12t__fa_gdi_1 | x | licon.8 | licon1 (0.64, 1.84) to poly (0.635, 1.84) | 50 | 60 | 50 | no |
| mt_12t__fa_gdi_1 | x | licon.8 | poly (1.125, 1.84) to licon1 (1.12, 1.84) | 50 | 60 | 50 | no |
| mt_12t__fa_gdi_1 | x | licon.8 | licon1 (6.7, 1.84) to poly (6.525, 1.84) | 50 | 60 | 50 | no |
| mt_12t__fa_gdi_1 | x | licon.8 | poly (7.185, 1.84) to licon1 (7.18, 1.84) | 50 | 60 | 50 | no |
| mt_12t__fa_gdi_1 | x | met1.5 | mcon (3.7, 2.045) to met1 (2.402, 2.22) | 60 | 75 | 60 | no |
| mt_12t__fa_gdi_1 | x | met1.5 | mcon (3.7, 2.405) to met1 (2.402, 2.22) | 60 | 75 | 60 | no |
| mt_12t__fa_gdi_1 | x | met1.5 | met1 (6.772, 2.227) to mcon (4.13, 2.045) | 60 | 75 | 60 | no |
| mt_12t__fa_gdi_1 | x | met1.5 | met1 (6.772, 2.227) to mcon (4.13, 2.405) | 60 | 75 | 60 | no |
