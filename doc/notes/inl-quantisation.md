# INL over the ss_cold samples: one CALDAC step of residual

`signoff run signoff/nepdac.toml` on c417bf0 with the working tree of 2026-12-20 (the merged
split master, CALDAC attempt 2 and 20-transistor latch, extracted array) gave INL after
calibration of 0.13 to 0.33 LSB on 14 of the 15 `cal` runs and 0.5645 LSB at ss_cold sample 5,
against 0.5. DNL was 0.13 to 0.22 LSB on all 15, every trim inside its range (range_flag 0).

## What the sample shows

From the run's cal_result.npz, each unary cell after calibration against the reference (the
binary cells and the dummy, 58.37 uA), in uA:

    -0.04 -0.25 +0.18 -0.20 +0.08 +0.04 +0.11 +0.11 -0.32 -0.59 -0.59 -0.56 -0.78 +0.02 -0.73

Every cell sits within one CALDAC step of the others (a span of 0.96 uA), as the search
designs: phase B ends one step below the temp source, so a cell's residual is uniform over one
step. Cells 0 to 7 average +0.00 uA and cells 8 to 14 -0.51 uA, and the end-point INL adds the
first eight up: 0.56 LSB at code 139 (about 0.06 LSB of it from the binary cells). The other
samples' residuals span the same width; nothing in them follows the order of calibration (the
first eight cells average above the last seven in 5 of the 15 runs, and the last seven's mean
less the first eight's is +0.03 uA over the 15).

## How often a die misses

The specification fixes the CALDAC step at 1 uA. With ideal binary cells and every unary cell
left uniformly within one 1 uA step (LSB 3.635 uA, ss_cold), the end-point INL over 20,000
draws (numpy default_rng(1), model/linearity.py) has a mean of 0.294 LSB, exceeds 0.4 LSB on
10.0 % of draws and 0.5 LSB on 1.3 %:

    python3 -c "import numpy as np; from model.linearity import transfer, inl_dnl, worst
    rng = np.random.default_rng(1); lsb = 3.635; b = lsb*np.array([1, 2, 4, 8.])
    v = np.array([worst(inl_dnl(transfer(0, b, 16*lsb + rng.uniform(-1, 0, 15)))[0]) for _ in range(20000)])
    print(v.mean(), (v > 0.4).mean(), (v > 0.5).mean())"

The drawn CALDAC's steps (0.73 to 1.43 uA, doc/notes/caldac-mismatch.md), the binary cells'
mismatch and the comparator's noise widen this. So one miss in 15 runs is within what the
design gives; it is not a fault of the sample. The row `inl` stays unmet and listed in
signoff/pending. The model states the yield over 10,000 dies a corner (doc/notes/model.md,
`make model` on samples 1 to 5 at each corner, 2026-12-21): 99.50, 99.57 and 99.73 % of dies
within 0.5 LSB after calibration at tt, ss_cold and ff_hot.

## What could move it

A finer CALDAC step (0.5 uA with one more bit) halves the residual; it is outside the statement
of work's CALDAC and changes the controller's code width. An end-point INL that weighs the
order of the cells (calibrating the unary cells into a sequence that alternates high and low
residuals) would need the residuals known, which the comparator's one-bit answers do not give.

What the design can move is the LSB that the 1 uA residual is measured in. The sample above had
an LSB of 3.635 uA against the specification's 4 uA, because the bias's PMOS mirror copied its
64 uA at another drain voltage than its diode's (59.4 uA at ss_cold). Design attempt 1
(doc/notes/full-scale-bias.md) cascodes that mirror: the LSB at ss_cold now spreads 3.80 to
4.02 uA over samples 1 to 5, where the quantisation alone misses 0.5 LSB on 0.81 % of dies at
the lowest (1.33 % before), and the five `cal` runs at ss_cold gave INL of 0.18 to 0.34 LSB.
Those are new dies, since the added devices change every later mismatch draw.
