# Pin track crossings of mt_12t

Written by `python3 -m magtrack.pins mt_12t --out build/reports/pins_12t.md` (magtrack/pins.py) from the cells' GDS in build/gds.

A crossing is a point x = 230 + k 460 nm, y = 170 + j 340 nm from the cell's origin under a signal pin's li1. It is free when an mcon (170 nm) centred on it lies inside the pin net's li1 and one of the kit's L1M1_PR met1 pads (290 x 230 nm either way) keeps met1.2 (140 nm) from every met1 of another net, rails included. Each signal pin needs one free crossing (magtrack architecture, sections 4 and 6, step 6).

| cell | pin | crossings under its li1 | free | free crossings (x, y) um |
|---|---|---|---|---|
| mt_12t__clkbuf_8 | A | 2 | 2 | (0.23, 1.87), (0.23, 2.21) |
| mt_12t__clkbuf_8 | X | 6 | 6 | (2.53, 1.19), (2.53, 1.53), (2.53, 1.87), (2.53, 2.21), (2.53, 2.55), (2.53, 2.89) |
| mt_12t__conb_1 | HI | 4 | 4 | (0.23, 1.87), (0.23, 2.21), (0.23, 2.55), (0.69, 2.89) |
| mt_12t__conb_1 | LO | 3 | 3 | (0.69, 1.53), (0.69, 1.87), (0.69, 2.21) |
| mt_12t__fa_gdi_1 | A | 5 | 4 | (0.69, 0.85), (0.69, 1.19), (0.69, 1.53), (0.69, 1.87) |
| mt_12t__fa_gdi_1 | B | 7 | 3 | (1.15, 1.53), (1.15, 3.23), (1.15, 3.57) |
| mt_12t__fa_gdi_1 | CIN | 7 | 6 | (7.13, 1.87), (9.43, 1.87), (9.43, 2.21), (9.43, 2.55), (9.43, 2.89), (9.43, 3.23) |
| mt_12t__fa_gdi_1 | COUT | 1 | 1 | (5.29, 3.23) |
| mt_12t__fa_gdi_1 | SUM | 1 | 1 | (8.51, 3.23) |
| mt_12t__inv_2 | A | 2 | 2 | (0.23, 1.87), (0.23, 2.21) |
| mt_12t__inv_2 | Y | 7 | 7 | (0.69, 0.85), (0.69, 1.19), (0.69, 1.53), (0.69, 1.87), (0.69, 2.21), (0.69, 2.55), (0.69, 2.89) |
