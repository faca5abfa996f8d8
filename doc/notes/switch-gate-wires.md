# Switch-gate lines had no wire in the core

The first core joined each latch output to its switch gate with no wire, while the latch bench
loaded each output with 40 fF, so `step` and `supply` saw a lighter load than the latch was sized
for. The latch row lies beside the drawn array, so every gate line crosses it, and the line stays
outside the array's extraction once the array is drawn.

Fix: nepdac_core carries one estimate on every gate line (gp and gn of the 19 latches, the park
lines that are the calibration switches' gates, and the dummy's and temp source's controller
lines), and the latch bench uses the same wire plus the unary cell's switch (W = 3 um, the largest)
on each output. The estimate comes from a floorplan and the kit's own extraction rules:

| Item | Value |
|---|---|
| Array side (drawn core: 142.06 x 93.97 um, `make layout`, 2026-12-20) | at most 145 um |
| Longest run: across the array, a jog along the latch row, into the row | 145 + 60 + 10 = 215 um |
| Metal2, 0.14 um wide at 0.28 um spacing, a still neighbour or shield each side | 0.180 fF/um |
| of which to substrate / to each neighbour | 0.0073 / 0.086 fF/um |
| Wire on each line | 39 fF |
| Wire resistance (0.125 ohm/sq), delay into 39 fF | 190 ohm, about 4 ps (left out) |

The capacitance per um is Magic's extraction of five parallel 100 um lines drawn with the kit's
`sky130A.tech` (nominal variant), the middle line read. The gate lines of one latch are drawn gp,
park, gn, with a VSS shield between latches, so no line has a neighbour that moves the other way
at the same edge. The clock line along the latch row is about 145 um, 28 fF in nepdac_clkbuf.

The first estimate took the array's side as at most 120 um (34 fF). The drawn array came out
128.19 um wide once the CALDAC bias diodes grew (doc/notes/caldac-mismatch.md), so the estimate
was 36 fF on a side of at most 130 um. The cascoded bias mirror (doc/notes/full-scale-bias.md)
took the array to 142.06 um, so the estimate is now 39 fF on a side of at most 145 um, in
nepdac_core and the latch bench alike, and 28 fF on the clock line. The `latch` bench with it
(2026-12-20): the gates cross 0.77 ns after the clock at ss_cold, -40 C (0.74 with 36 fF), at
1.377 V or more, and the block draws 110 to 140 uA (106 to 134).
