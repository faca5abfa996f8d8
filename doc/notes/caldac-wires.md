# The lines to the CALDACs had no wire

Each cell's ICAS and the CALDAC bias lines VBNC and VBPC leave the drawn array for CALDACs that
are not drawn yet, and nepdac_core joined them with no capacitance, while every switch-gate line
carries its floorplan estimate (doc/notes/switch-gate-wires.md). nepdac_core now carries an
estimate on each of the 18 lines until the CALDAC row is drawn, and the drawn row will replace
them with its own extraction.

The CALDAC row lies under the array. The drawn array (make layout, 155.10 x 98.17 um since the
wake fix of doc/notes/wake-overshoot.md widened its bias) puts the 16 ICAS pins on metal2 at its
bottom edge, 4.44 um apart from x = 7 to 96 um with a gap of 26.6 um for the binary cells and the
dummy, and VBNC and VBPC on metal3 at its left edge, 92 um up.

| Line | Route | Length | Wire |
|---|---|---|---|
| ICAS (each) | metal2 down past the bias lines into the row, metal3 along the row where 16 CALDACs in the cells' order under 155 um depart from the cells' pitch | 20 + 55 um | 16 fF |
| VBNC, VBPC (each) | metal2 down the array's left edge, metal3 along the row, between VSS shields | 110 + 155 um | 54 fF |

Magic's extraction of five parallel 100 um lines drawn with the kit's sky130A.tech (nominal),
the middle line read (2026-12-21): metal2 0.14 um wide at 0.28 um spacing 0.180 fF/um (0.0073 to
the substrate, 0.086 to each neighbour), metal3 0.3 um at 0.3 um 0.219 fF/um (0.0078 and 0.106).
Every neighbour is a still line or a shield, so the whole of it is taken to VSS.

`wake`, `pd` and the block benches of doc/notes/wake-overshoot.md ran with the first estimates
for the 142 um array (14 fF and 50 fF); the figures of the redrawn array in that note's last
table come from these.
