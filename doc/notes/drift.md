# Calibration over temperature (`make drift`)

The macro calibrates once and keeps its 16 codes through power-down, so a die calibrated at one
end of the temperature range runs at the other with the same codes. `make drift` records INL and
DNL for that case on mismatch seeds 1 to 5. It is a characterisation and not a row: each unary
cell's mismatch error scales with its gm/ID over temperature while its CALDAC correction stays,
so a full-range figure cannot be held to the limits as a gate (design review, R3-13). The
systematic part of the drift is gated on its own by `ratio_drift`.

## How the runs are made

`make drift CORNER=tt` runs `scripts/drift.py` with at most three ngspice runs at a time. For
each seed it runs two chains, one calibrating at -40 C and one at 85 C:

1. `benches/cal.sp` at the calibrating temperature, exactly as `make cal` runs it: it
   calibrates and its log gives the 16 trim codes, and `cal_post.py` gives INL and DNL.
2. The same deck, corner and seed at the other temperature, with the timeline of
   `plan.cal_timeline(codes)`. It is the `cal` timeline up to the clock edge where `cal_start`
   would rise. From that edge the 16 codes are written over the code port, one a clock period
   (`we`, `addr` 0 to 14 for the unary cells and 15 for the temp source, `wdata` as 4-bit two's
   complement), and the port then returns idle. `cal_start` never rises. The cells are read at
   the times of the `cal` bench's post-calibration reads, and `cal_post.py written` gives INL and
   DNL from those reads (it fails if `cal_done` rises in such a run).

`scripts/run_deck.py` takes two options for this: `--temp` sets the deck's `.temp`, and
`--stim` points the deck's `timeline` d_source at another file. Without them its netlist is the
same as before, byte for byte (the `cal`, `step` and `wake` decks at ss seed 3 were compared).
With them, three lines change: the header's comment, `.temp` and the timeline's file name
(`tests/test_drift.py`). The deck and its instance order are unchanged, so a cal run and the
code-write run of the same seed draw the same mismatch. The seed is run_deck's, as in `make
cal`: seed N sets `.option seed=N` with the kit's mismatch sections switched on
(`MC_MM_SWITCH=1`), the seed numbers that sign-off uses for its samples 1 to 5. As the README
says for `make cal`, run_deck's seed N is not sign-off's sample N device for device, because the
two list the devices in another order. The array is the extracted netlist
`build/extracted/nepdac_array.spice`, which `make drift` extracts first when it is missing.

The controller's side is checked in `tests/test_drift.py`: Icarus plays the code-write timeline
into `nepdac_ctrl` with the benches' clock and reads every address back, for unequal codes over
the whole range in both orders; no calibration starts.

## Shared draws

Each seed has a cal run and a code-write run at -40 C (calibrating at -40 C, and reading there
with the 85 C codes), and likewise at 85 C. Their reads before the calibration or the code
writes agree exactly at every seed, both temperatures and both corners run (the largest
difference printed is 0.0e+00 uA), so the two runs are the same die. `drift.py table` fails
when they differ by more than 0.001 uA. As a check of the code port, seed 1's -40 C codes were
also written at -40 C (`scripts/drift.py run --loopback`, tt): INL 0.3713 and DNL 0.1281 LSB, equal to the cal run's, with
every cell within 0.0002 uA of its read after the calibration.

## Results at tt

Made on 2026-12-20 at the tt process and 1.80 V with the extracted array, by
`scripts/drift.py run --corner tt` on seed 1 (with `--loopback`) and then on seeds 2 to 5, two
chains at a time, and `scripts/drift.py table`: the runs of `make drift CORNER=tt`. INL and DNL are end-point, in LSB, from each cell's read. "Moved"
is each unary cell's error against its run's own LSB, in the code-write run less the cal run
(the same codes), the mean over the 15 cells and the largest. CPU times are in seconds.

| Seed | Calibrated at | INL | DNL | Read at | INL | DNL | INL change | DNL change | Moved, mean | Moved, largest | Cal CPU | Read CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -40 C | 0.3713 | 0.1281 | 85 C | 0.3083 | 0.1588 | -0.0630 | +0.0307 | -0.0035 | -0.0825 | 666 | 242 |
| 1 | 85 C | 0.2520 | 0.1757 | -40 C | 0.3504 | 0.3145 | +0.0984 | +0.1388 | +0.0036 | +0.0847 | 577 | 311 |
| 2 | -40 C | 0.3732 | 0.2450 | 85 C | 0.4018 | 0.3596 | +0.0286 | +0.1146 | -0.0030 | +0.1496 | 663 | 255 |
| 2 | 85 C | 0.1394 | 0.1998 | -40 C | 0.1454 | 0.1858 | +0.0060 | -0.0140 | +0.0031 | -0.1503 | 575 | 310 |
| 3 | -40 C | 0.3121 | 0.1275 | 85 C | 0.2913 | 0.1521 | -0.0208 | +0.0246 | +0.0001 | -0.0478 | 642 | 248 |
| 3 | 85 C | 0.2137 | 0.1495 | -40 C | 0.2466 | 0.1819 | +0.0329 | +0.0324 | -0.0002 | +0.0492 | 573 | 296 |
| 4 | -40 C | 0.2510 | 0.1583 | 85 C | 0.4016 | 0.1720 | +0.1506 | +0.0137 | +0.0030 | -0.0840 | 694 | 240 |
| 4 | 85 C | 0.2027 | 0.1972 | -40 C | 0.3181 | 0.3022 | +0.1154 | +0.1050 | -0.0032 | +0.0874 | 541 | 296 |
| 5 | -40 C | 0.1975 | 0.2218 | 85 C | 0.2185 | 0.2682 | +0.0210 | +0.0464 | +0.0037 | +0.1293 | 673 | 247 |
| 5 | 85 C | 0.2693 | 0.1562 | -40 C | 0.2347 | 0.2226 | -0.0346 | +0.0664 | -0.0037 | +0.1298 | 542 | 292 |

The specification's limits (INL at most 0.5 LSB, DNL at most 0.4 LSB, carries included) hold
at tt after the move, in both directions, on all five seeds. The worst figures after a move
are INL 0.4018 LSB (seed 2, calibrated at -40 C and read at 85 C; 0.4016 on seed 4) and DNL
0.3596 LSB (seed 2, the same run), 1.24 and 1.11 times inside the limits. The largest changes
from the calibrating temperature are 0.1506 LSB of INL (seed 4, -40 to 85 C) and 0.1388 LSB of
DNL (seed 1, 85 to -40 C). No trim reached its range (range flag 0 in every run).

The drift is the one that R3-13 describes. The mean move of the unary cells is at most
0.004 LSB (0.015 uA), so the systematic part is small, as `ratio_drift` requires. Each cell's
own move follows its mismatch: over the 15 cells of each run it is -0.23 to -0.24 times the
cell's error before calibration when moving from -40 to 85 C, and 0.31 to 0.34 times it from
85 to -40 C (correlation 0.98 to 1.00 on every seed). The largest move, 0.60 uA (0.15 LSB), is
on seed 2, whose cells are the furthest apart before calibration (0.85 LSB). The binary cells
move by at most 0.04 LSB. A DNL change needs a large mover at a major carry, which seed 2 has
at the carry from 15 to 16 (DNL -0.36 after the move to 85 C).

## Results at ss

The same record at the ss process and 1.62 V, -40 and 85 C, 2026-12-20, made with
`scripts/drift.py run --corner ss` on seeds 1 and 2, 3, 4 and 5 in turn (`--calibrate-at` to keep
three runs at a time), which are the runs of `make drift CORNER=ss`.

| Seed | Calibrated at | INL | DNL | Read at | INL | DNL | INL change | DNL change | Moved, mean | Moved, largest | Cal CPU | Read CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -40 C | 0.3797 | 0.1326 | 85 C | 0.3206 | 0.1629 | -0.0591 | +0.0303 | -0.0031 | -0.0845 | 576 | 257 |
| 1 | 85 C | 0.2743 | 0.1885 | -40 C | 0.3519 | 0.3217 | +0.0776 | +0.1332 | +0.0032 | +0.0851 | 567 | 285 |
| 2 | -40 C | 0.1964 | 0.1978 | 85 C | 0.2638 | 0.3137 | +0.0674 | +0.1159 | -0.0021 | +0.1534 | 612 | 246 |
| 2 | 85 C | 0.1740 | 0.1903 | -40 C | 0.1625 | 0.1791 | -0.0115 | -0.0112 | +0.0021 | -0.1532 | 581 | 296 |
| 3 | -40 C | 0.2642 | 0.1457 | 85 C | 0.2732 | 0.1589 | +0.0090 | +0.0132 | +0.0008 | -0.0492 | 545 | 191 |
| 3 | 85 C | 0.2159 | 0.1440 | -40 C | 0.2536 | 0.1763 | +0.0377 | +0.0323 | -0.0008 | -0.0503 | 499 | 224 |
| 4 | -40 C | 0.2728 | 0.2133 | 85 C | 0.2556 | 0.2161 | -0.0172 | +0.0028 | +0.0018 | -0.0881 | 460 | 190 |
| 4 | 85 C | 0.2411 | 0.2398 | -40 C | 0.3178 | 0.3124 | +0.0767 | +0.0726 | -0.0020 | +0.0907 | 433 | 258 |
| 5 | -40 C | 0.3256 | 0.2780 | 85 C | 0.3392 | 0.3135 | +0.0136 | +0.0355 | +0.0028 | -0.1292 | 469 | 231 |
| 5 | 85 C | 0.2959 | 0.2043 | -40 C | 0.3341 | 0.3371 | +0.0382 | +0.1328 | -0.0027 | +0.1339 | 442 | 210 |

The limits hold at ss too, in both directions on all five seeds: the worst after a move is INL
0.3519 LSB (seed 1, 85 to -40 C) and DNL 0.3371 LSB (seed 5, 85 to -40 C), and the largest
changes are 0.0776 LSB of INL and 0.1332 LSB of DNL. Each unary cell moved by -0.23 to -0.25
times its error before calibration from -40 to 85 C and 0.31 to 0.34 times it from 85 to
-40 C, at most 0.58 uA, with a mean under 0.013 uA. The moves of a seed are nearly those of the
same seed at tt, since both draw from the same seed. No trim reached its range. The ff corner was not
run.

## Run time

CPU times are those of each run, ngspice and its post script (from `wait4`), made with up to
three of these runs at a time while other ngspice runs shared the 8 cores (load average about
15). At tt a cal run took 541 to 694 s and a code-write run 240 to 311 s: it runs the same
9.54 us timeline with no comparator activity. The tt record took 20 minutes for seed 1 with its
loopback and 59 minutes for seeds 2 to 5, two chains at a time. At ss a cal run took 433 to
612 s and a code-write run 190 to 296 s; the machine was less loaded for seeds 3 to 5, whose
runs were the shorter ones. One chain (a cal run and its code-write run) took 11 to 20 minutes.
