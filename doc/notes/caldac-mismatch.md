# CALDAC steps over mismatch samples

Judged on mismatch samples 1 to 5, the `calpath` bench gave CALDAC steps of -0.18 to 1.35 uA
at tt (2026-12-20), a negative step at the sinking side's carry from 3 to 4. The `caldac` bench
(all 16 CALDACs on their cells, codes -7 to +7 as a DC sweep) over 30 samples at tt gave -0.37 to
2.47 uA. Three causes were measured there:

- A bit of two or four units was one device with `m=2` or `m=4`. The kit scales a device's
  mismatch by the square root of its `mult` parameter, and `m` leaves `mult` at 1, so the four
  units of bit 2 drew one error of a single unit's sigma: four times one unit's error in uA,
  where four drawn units would give twice.
- The sinking unit (w=0.5 l=1) runs in weak inversion and carries the kit's narrow-width factor
  of 1.46 on its threshold spread: 10 to 12.5 % sigma a unit (50 units each of several sizes at a
  0.27 V drain, tt, ss_cold, ff_hot). The sourcing unit (pfet_01v8_lvt w=0.5 l=2) had 3.1 to 4.9 %.
- The step of every CALDAC scaled with one common error of 4.0 to 5.8 % sigma: the IREF diode
  (w=2 l=1, gm/ID near 11) against its copy that feeds VBPC was a 4.3 % pair, and each diode of
  eight fingers added 1.3 to 4 %.

A unit's current spread is about 4.8 to 5 %·um over the square root of its gate area, for both
the nfet at the 0.27 V left under ICAS and the pfet_01v8_lvt at the headroom of 1.62 V (ss_cold).

## Attempts

| Attempt | Units (sink, source) | Bias | Steps, 30 samples x 16 CALDACs | Wake (block bench) | Outcome |
|---|---|---|---|---|---|
| first cut | w=0.5 l=1, w=0.5 l=2, `m` copies | 8-finger diodes, timed boost | -0.37 to 2.47 uA (tt) | 155 ns tt 85 C | non-monotonic |
| 1 | w=1 l=4, w=1 l=4, `m` with `mult` | the same, diodes of the new units | 0.75 to 1.20 uA (tt), gain sigma 4 % | over 250 ns | wake |
| 2 | w=1 l=2, w=0.5 l=2 | cascoded IREF mirror, 16-finger diodes, clamps to the on-rail, no boost | 0.58 to 1.43 uA (ss_cold), 0.67 to 1.36 (tt), gain sigma 1.7 to 2.4 % | 67 to 92 ns, all corners, -40 to 85 C | kept |
| 3 | w=1 l=4, w=1 l=4 | as attempt 2 | 0.79 to 1.22 uA (ss_cold), 0.84 to 1.20 (tt), schematic | 171 to 278 ns | wake |

Attempt 1 put four times the gate area on each line; VBNC was still 64 mV off 200 ns after
power-down. Attempt 2 is the design now in spice/: its `calpath` steps on samples 1 to 5 are
0.735 to 1.110 uA at tt, ss_cold and ff_hot (10 of 15 under 0.9, one over 1.1), every step
positive, the lowest at a carry of the sourcing side (ss_cold sample 3). Attempt 3 doubles the
area of both units again; its lines (3 to 3.5 pF each) need over 170 ns to wake.

## Why 0.9 to 1.1 uA is out of reach within the budgets

A step at the carry from 3 to 4 takes the error of seven units, so its sigma is 2.65 times a
unit's. With a common gain sigma of 1.5 %, a Monte Carlo of the 14 steps (2 % systematic low)
passes all five samples in 22 % of trials at a unit sigma of 2.4 %, 65 % at 1.7 % and 93 % at
1.2 %. A unit sigma of 1.2 % needs about 16 um² a unit on both sides, 1,800 um² of gate on each
line over the 112 units of the 16 CALDACs: about 10 pF on VBPC and 8 pF on VBNC, against 1.2 and
1.5 pF in attempt 2. To wake from its clamp and settle within a few mV, a line needs a time
constant C/gm near 20 ns, which takes about 110 uA in the VBPC diode (gm/ID 4.4) and 35 uA in the
VBNC diode, 150 uA more than attempt 2, against the bias block's budget of 100 uA; a diode of 110
fingers of 16 um² is also three times the drawn array's width. Holding the lines through
power-down instead of clamping them does not help: the units' channels change state when ICAS
floats and returns, which moves a held line by about a third of the units' overdrive, and a
floating line drifts with leakage over a long power-down.

The step rows stay unmet. What the calibration needs from the CALDAC is kept: every step is
positive with margin (the smallest of 480 CALDACs over 30 samples is 0.58 uA at ss_cold), so the
search and its one-code final step work, and a step reaches 1.43 uA at most.
