# A cell on CALB was read where CALB was moving

`draw_mismatch_ua` compares each unary cell as the model takes it (its read into the load
before calibration, plus its CALDAC's current at the code of the compare, from the tail) with
the current that its park switch carried onto CALB during one compare of its trim. In the
model bench's runs of 2026-12-21 it was 0.045 to 0.120 uA at ss_cold and at most 0.017 uA at
tt and ff_hot, and at ss_cold sample 4 the model's codes differed from the controller's on two
cells. The compare was the one with the least difference between the CALB and CALA currents.

## What the compares show

The `cal` bench at ss_cold, sample 4 (benches/cal_bench.py on signoff's header, 2026-12-21)
was read compare by compare: the cell on CALB less the model's current, against how far CALB
moved over the 50 ns of integration.

| Compare | CALB less CALA current | CALB over the integration | Cell on CALB less the model's |
|---|---|---|---|
| unary 0 at +2 | +0.433 uA | 0.632 to 0.502 V | -0.120 uA |
| unary 8 at +1 | +0.109 uA | 0.635 to 0.553 V | -0.077 uA |
| unary 3 at -1 | -0.062 uA | 0.636 to 0.580 V | -0.058 uA |
| unary 2 at 0 | -0.421 uA | 0.639 to 0.636 V | -0.034 uA |
| unary 14 at +3 | -0.472 uA | 0.640 to 0.644 V | -0.036 uA |
| the 13 at +4 | +0.51 to +1.96 uA | down to 0.27 to 0.49 V | -0.13 to -1.04 uA |
| the 19 others where CALB fell by more than 15 mV | -0.33 to +0.96 uA | down to 0.42 to 0.62 V | -0.04 to -0.20 uA |
| the 22 where CALB rose by more than 15 mV | -0.56 to -4.42 uA | up to 0.66 to 1.22 V | -0.025 to +0.009 uA |
| the 6 where CALB moved 15 mV or less | -0.42 to -0.56 uA | | -0.023 to -0.036 uA |

A cell loses current only while CALB falls. The comparator's balance is not at equal currents
but at its trip point, -0.44 uA in this sample (the mirror hands CALB about 0.7 % less than
CALA carries), so at equal currents CALB already falls by some 60 mV in 50 ns. At ss_cold
the bus's balance level, 0.64 V, leaves the cell's cascode and switch about 50 mV of margin
(the `headroom` row holds 50 mV), and a fall of that size takes the stack toward triode. Where CALB
stood still, within 15 mV, the cells carried 0.023 to 0.036 uA less than the model's current.

## Cause and fix

The cause is the measurement. The compare nearest equal currents is not the compare nearest
the comparator's balance whenever the trip point is away from zero, and at ss_cold the bus
then moves enough to starve the cell. The circuit does not take a decision wrong this way:
CALB moves in the direction of the imbalance whatever the cell loses, and at the trip point,
where the decision turns, CALB is still and the cell carries its current at the balance level.

Fix (benches/cal_bench.py): the cell is read at the compare of its trim over which CALB moved
least, and so is the reference for the model's phase A. At ss_cold sample 4 the figure went
from 0.1199 to 0.0576 uA (unary 3 at -1, the stillest of its four compares with a 56 mV fall).
The figures of every sample are in doc/notes/cal-bench.md; the row `draw_mismatch` holds it
to 0.1 uA, the bound of `calpath`'s dc row.

The 0.02 to 0.04 uA that remain at ss_cold where CALB stood still are more than `calpath`'s dc
figure at the same bus level (at most 0.0105 uA in CI's run of f9ae12b); they were not traced
further.
