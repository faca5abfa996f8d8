# Error common to a die's unary cells (ratio_err_samples)

The row `ratio_err_samples` holds the error common to the 15 unary cells of a die, the mean of
their errors against the reference (the binary cells and the dummy, which is the master of four
unit sources split 16 ways), to at most 0.3 uA on mismatch samples 1 to 5 (`cells` bench,
figure `ratio_common_err_ua`). CI's run of b6f784f gave up to 1.74 uA at tt sample 5 on the
extracted array (2026-12-20), and the crossings gave 2.07 uA at ff_cold sample 5
(doc/notes/crossings.md). The row is missed.

## Cause

The reference is a master source of four unit devices, a unary cell's twin (design review
R3-14). The 16 split devices only divide its current, so the sum of the binary cells and the
dummy is the master's current and carries the master's own mismatch. On a die the common error
is the master's error minus the mean of the 15 cells' errors, so its sigma is a cell's sigma
times the square root of 1 + 1/15. The bias replica's mismatch moves VBN and with it every
source in the same proportion, so it drops out of the ratio. With the design review's 0.91 uA a
cell, the common error has a sigma of about 0.94 uA, and five samples all within 0.3 uA have a
chance of about one in a thousand.

Only the unit's gate area and its gm/ID can shrink that sigma. The kit draws each device's threshold
and oxide errors with a sigma of a slope over the square root of W times L, so a cell's current
error is about gm/ID times its threshold error (Pelgrom), and four separate units average like one
device of four times the area. Placement in the common-centroid grid answers gradients and
not these random draws. R3-9 and R3-14 keep every source one unit device on the one line VBN
and the master a unary cell's twin, so the master can take no more area than a unary cell and
no line of its own. The attempts below therefore change the unit itself, which changes every
source of the array, the temp source and the bias replica with it.

## Attempts

Each attempt is a copy of `spice/nepdac_src.sp` and `spice/nepdac_bias.sp` with a new unit
(every unit source and the four replica units) and, where the longer channel moved VBN, the
length of the VBC resistor set to bring the cascode sources (ICAS) back near 0.3 V. The figures
are from the schematic array (`signoff sim signoff/nepdac.toml cells --corner tt --samples 5
--schematic`, 2026-12-20), beside a schematic run of the design in `spice/` as the reference.
The schematic netlists the devices in another order than the extracted array, so its samples
draw other errors: its worst is tt sample 1, not sample 5.

| | Reference | 1: area x2 | 2: area x4 | 3: area x4, lower gm/ID |
|---|---|---|---|---|
| Unit W / L (um) | 2.33 / 0.70 | 3.295 / 0.99 | 4.66 / 1.40 | 3.91 / 1.67 |
| Gate area of a unit (um2) | 1.63 | 3.26 | 6.52 | 6.53 |
| VBC resistor length (um) | 16 | 16.7 | 17.4 | 16.9 |
| Unit gm/ID at tt (ss_cold, ff_hot) | 9.2 (11.1, 8.0) | 9.4 (11.4, 8.1) | 9.7 (11.6, 8.4) | 8.1 (9.8, 6.9) |
| Common error, samples 1 to 5 (uA) | +2.075, -0.587, -0.412, +0.017, +0.067 | +1.419, -0.372, -0.278, +0.012, +0.043 | +1.008, -0.239, -0.193, +0.011, +0.027 | +0.854, -0.182, -0.159, +0.012, +0.024 |
| Worst, against the reference's | 1 (2.075 uA) | 0.684 | 0.486 | 0.412 |
| Unary cell sigma, mean of 5 samples | 1.17 % | 0.79 % | 0.56 % | 0.47 % |
| Common-error sigma, the 0.94 uA scaled | 0.94 uA | 0.64 uA | 0.45 uA | 0.38 uA |
| Chance that five samples all meet 0.3 uA | 0.1 % | 0.6 % | 2.9 % | 6 % |
| Largest trim (`trim_range`, at most 6.3) | 4.23 uA | 3.21 uA | 2.57 uA | 2.33 uA |
| Systematic error (`ratio_err`, at most 0.3) | 0.039 uA | 0.037 uA | 0.028 uA | 0.026 uA |
| Gate capacitance on VBN, 72 units | 0.65 pF | 1.30 pF | 2.68 pF | 2.77 pF |
| Source grid, 120 unit places | 1,072 um2 | 1,515 um2 | 2,257 um2 | 2,144 um2 |
| `wake` at ss_cold, 85 C | 68.4 ns | 75.8 ns | 95.9 ns | 102.3 ns |
| Least saturation margin tt, ss_cold, ff_hot (V) | 0.131, 0.076, 0.080 | 0.126, 0.081, 0.076 | 0.121, 0.082, 0.068 | 0.110, 0.068, 0.056 |

The reference's five errors have an rms of 0.98 uA, and the spread of its 15 unary cells
(1.17 % of 63.5 uA) puts the common error's sigma at 0.77 uA. Both estimates fall in the same
proportion in each attempt, and the table scales the 0.94 uA of the cause above by the rms.

The errors scale as Pelgrom's law says. Area x2 took the worst sample and the rms of the five
to 0.68 of the reference's, and area x4 to 0.49 and 0.48, against 0.71 and 0.50 predicted. The
unary cells' own spread fell in the same proportion, so the change is the master's and the
cells' mismatch and not a shift of the systematic error. Attempt 3 keeps attempt 2's area and
lowers only the unit's W/L, by a factor of 1.42. Its gm/ID falls from 9.7 to 8.1 at tt, and the
worst error and the rms to 0.85 and 0.84 of attempt 2's, as the ratio of the two gm/ID (0.84)
predicts.

Headroom limits attempt 3. A unit of lower W/L has a higher VDSAT, which takes margin from the
unit and replica sources at ff_hot, and its higher VGS lifts VBC, which takes margin from the
split devices at ss_cold. The VBC resistor trades one against the other. At W/L 1.66
(w=3.295 l=1.98, resistor 16 um) the sources kept 43 mV at ff_hot and the split devices 55 mV
at ss_cold, 98 mV together, so no resistor length leaves the row's 50 mV on both. Attempt 3
leaves 56 mV and 68 mV.

The `cells` bench's other rows (`ratio_err`, `trim_range`, `ratio_drift`, `unary_sigma`)
hold in every attempt, and so do `headroom` and `wake`. The `step` bench at ss_cold,
85 C gave 3.64 ns for attempt 3 against 3.64 ns for the reference (schematic). `calpath`,
`caldac` and `cal` were not run on the attempts, and the layout was not drawn for them: the
source grid's area is the present grid's unit pitch (the unit plus 1.74 um in x and 1.33 um
in y) at the attempt's W and L.

Headroom is from `make headroom` (benches/headroom.sp on the schematic) at tt, ss and ff, the
VBN capacitance from the unit's cgg at its operating point in the same deck, and `wake` from
`signoff sim signoff/nepdac.toml wake --corner ss_cold --at temp=85 --schematic` (2026-12-20).
The wake grows 11 to 16 ns a picofarad added on VBN, about the 12.5 ns that the replica's
64 uA needs to slew a picofarad by 0.8 V, so VBN slews from its power-down clamp on the
replica's current and does not settle on its gm (0.6 mS, a time constant of 1 to 5 ns here).

## What 0.3 uA would need

To meet 0.3 uA on five samples with a chance of 90 %, each sample must fall within 0.3 uA with
a chance of 97.9 %, which needs a common-error sigma of 0.130 uA. That is 52 times the present
unit's area at its gm/ID, or 36 times at attempt 3's. On the five schematic samples themselves,
sample 1 needs (2.075 / 0.3) squared, 48 times the area; CI's worst on the extracted array
(1.74 uA at tt sample 5) needs 34 times. At 52 times the area the 72 units put about 34 pF on
VBN, which would slew for about 400 ns more after power-down, and the source grid alone would
be about 14,800 um2, more than the whole array now (10,941 um2).

The wake bounds the unit instead. CI's worst wake on the extracted array is 89.8 ns at
ss_cold, 85 C, so 60 ns are left to the 150 ns limit, and at about 13.5 ns a picofarad VBN can
take about 4.4 pF more: about 8 times the present unit's area. That gives a common-error sigma
near 0.33 uA at the present gm/ID and near 0.28 uA at attempt 3's, and five samples within
0.3 uA with a chance of about 10 to 20 %. A faster wake would need more current in the
replica, and the bias block already draws about 105 uA from VDD at tt (`cells` bench), against
its budget of 100 uA.

The cascoded bias mirror that came after these attempts (doc/notes/full-scale-bias.md) took
the worst wake to 115.1 ns (CI run of f9ae12b, ss_cold, 85 C), which leaves about 2.6 pF for
VBN, about 5 times the present unit's area, and a common-error sigma near 0.42 uA. On that
run's samples (new dies) the row's worst was 0.858 uA at tt sample 2.

## Conclusion

The row stays missed. The best figure of the three attempts is attempt 3, 0.854 uA at tt
sample 1 on the schematic against 2.07 uA for the present design on the same runs. None of the
attempts is taken into `spice/`: each costs wake-up margin (attempt 3 brings the schematic's
wake from 68 to 102 ns, past the 100 ns that the architecture gives the bias lines), a
source grid 1.4 to 2.1 times the present one and, in attempt 3, most of the saturation margin at ff_hot,
while the chance of meeting the row on five samples stays under one in ten. The common error is
trimmed by the calibration, and the present design's largest trim is 4.7 uA of 6.3 on CI's
samples (`trim_range`, met).

The attempts' netlists and patches are kept outside the project, applied to copies of
`spice/nepdac_src.sp` and `spice/nepdac_bias.sp`; the changes are the unit sizes (with `ad`,
`as`, `pd`, `ps` for 0.29 um of diffusion on each side) and the resistor lengths in the table.
