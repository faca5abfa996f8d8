# The `cal` bench: one calibration, the transistors' figures and the model's

The `cal` command bench (`benches/cal_bench.py`) calibrates each mismatch sample once and
serves every row on that calibration: `inl`, `dnl`, `inl_typical` and the stretch
`inl_stretch` on the transistors, and `model_inl`, `model_curve`, `draw_mismatch` and the
stretch `model_sfdr` on the model's calibration of the same die (design review R4-3). Before,
a `model` bench ran the same deck a second time. `make cal CORNER=ss SEED=7` runs the same
bench outside signoff, prints its figures and the 16 codes, and draws `cal.png` in
`build/cal/ss_seed7`.

## The deck

The command writes one deck: the title of `benches/cal.sp`, `$SIGNOFF_HEADER`, then
`benches/cal.sp` with `$ROOT` filled in and its include of the array's schematic replaced by
`$SIGNOFF_NETLIST` (all five leaf cells, the array extracted). Three lines differ from the
file, and each must be found exactly once or the command fails: the array's include, the
timeline's file and the clock's file. The `.control` block is the command's own.

| Part of the timeline (`benches/plan.py`) | From |
|---|---|
| reset released | 60 ns |
| cell reads with codes 0 (codes 0, 1, 2, 4, 8, 16 to 240), a period each | 100 ns |
| calibration (cal_done 6.851 us after cal_start) | 540 ns |
| cell reads with the codes that the calibration left | 7.44 us |
| din 127, then 128 two periods later (the statement of work's step) | 7.84 us |
| din 240, every unary cell on IOUTP | 7.94 us |
| the tail: 105 writes over the code port, four periods each | 7.98 us |
| end | 16.40 us |

Up to 7.94 us this is the timeline of the `cal` deck before the merge, so every figure that
`cal` printed then comes from the same reads of the same circuit: at ss_cold sample 1 the 40
reads of the merged run equalled those of `benches/cal.sp` run alone to the last bit, and so
did the 16 codes. `make drift` still runs `benches/cal.sp` with its own `.control`, which
stops there.

`make cal` builds the header with `scripts/run_deck.py` and writes the leaf cells' netlists
(the array extracted, as `make pex` leaves it) into its run folder, with the start-up file that
signoff gives its runs (`ngbehavior=hsa` and the others). Without that file the kit's mismatch
draws another die for the same seed. With it, `--corner ss --seed 4` gave the 16 codes, the
INL before calibration (0.8508 LSB), the trip point (-0.4445 uA) and the bracket (0.1332 uA)
of the `model` bench's ss_cold sample 4 of 2026-12-21, and `--corner ss --seed 1` the codes
and figures of signoff's ss_cold sample 1 in the sweep below.

## In place, during the calibration

The park switches are found in the netlist by their gate nets, as `benches/headroom.py` finds
its devices: every transistor of `nepdac_array` on `gcu0` to `gcu14`, `gcb0` to `gcb3` and
`gcd1` (onto CALB) and on `gct` (the temp source onto CALA). Extraction may name either end of
a switch its drain, so each current is signed from the end that meets the bus. The CALB current
is the sum of all 20 switches, so the leakage of the parked-off cells is counted as the
comparator sees it. The deck also saves the comparator's output, its clock, the equaliser and
the voltages of CALA and CALB.

Each of the 64 compares is found from the controller's own lines: the rising edge of the
comparator clock, the last opening of the equaliser before it, and the next fall of the clock,
at which the controller takes the output. The buses integrate from the opening to the clock's
rise (50 ns), so the mean of each switch's current over that window is its current in that
compare, CALB's change over it shows how far the bus moved, and the comparator's output 1 ns
before the clock falls is its decision. The decisions are replayed through the model's search
(`search._trim`); they must give the controller's 16 codes from its trim log, or the command
fails. The replay also labels each compare with the code at which it was made.

CALB integrates a compare's imbalance against the mirror's current, so it stands still only
near the comparator's trip point. Away from it CALB moves, and where it falls at ss_cold the
cell on it carries less than at the balance level (doc/notes/draw-mismatch.md). The cells and
the reference are therefore read in place at the compare over which CALB moved least.

## The tail

After the step din goes to 240, so every unary cell is on IOUTP and the latch clock stops.
Each unary CALDAC in turn is written 0, +1, -1, +2, -2, +4, -4 over the code port; a write is
taken at the rising edge 10 ns after the bench sets it, and its state is read from 2 to 9 ns
after the next write's port lines change. Each sinking weight is the state at +1, +2 or +4 less
the state at 0, each sourcing weight the state at 0 less the state at -1, -2 or -4.

Four periods a write, and the read just after the next write's breakpoint, for two reasons. A
code change kicks VBNC and VBPC, which every CALDAC shares, by up to 1.7 mV, and they come back
to within 0.02 mV in about 50 ns; with two periods the weights moved by up to 13.6 nA. And with
nothing moving ngspice steps at the 5 ns limit across the 50 ohm and 1 pF load (a 50 ps time
constant), where the trapezoidal rule alternates the IOUTP current from point to point by up
to 0.15 uA either side of its mean (ss_cold sample 1; 0.008 uA at reltol 1e-4); the breakpoint
restarts the integration and ends that. At ss_cold sample 1 the 90
weights were within 0.52 nA of a run at reltol 1e-4 (doc/notes/cal-run-time.md).

## The comparator's noise

A second deck runs the `cmp` bench's fixture on the same header and netlist: the first line of
`benches/cmp.sp`, the header and netlist, the rest of its circuit, and its `.control` up to the
line `let nz = inoise_total`, which must appear once after a `noise` line in the file's one
`.control` section, or the command fails. It prints the input-referred noise integrated from
10 kHz to 10 MHz, with no KLU. `cmp_noise_ua` is an estimate (ngspice has no periodic noise
analysis). The model's search for `inl_err_lsb` is noise-free.

## The model's die and its search

| Model's input | Measured |
|---|---|
| each cell's current before calibration | the reads with codes 0 (IOUTP) |
| each unary CALDAC's six bit weights | the tail |
| the reference | the CALB current at phase A's compare over which CALB moved least |
| the temp source at code 0 | the CALA current at phase A's first compare |
| the temp source at other codes | the CALA current at each code where CALA carried it (phase A's codes, and the trimmed code through phase B), and at any other code bit weights: those of the sign that phase A searched by least squares over its codes, the other sign's the unary CALDACs' mean |
| phase A's trip point | bracketed by the decisions of all 60 unary compares, in the currents that CALB and CALA carried: the middle of the largest difference that gave 0 and the least that gave 1 |
| unary cell j's trip point | bracketed likewise by the other 14 unary cells' compares, in the model's currents (each cell's read plus its CALDAC at the code compared, against CALA), so whatever a cell on CALB loses against its read at the balance level is in the trip point |

`model/search.py` then calibrates the die, phase A included, each trim at its own trip point.
Phase A is the model's own (design review R4-4): the controller's temp code and path enter only
as labels of what was measured, and a wrong decision of the transistors' comparator in phase A
leaves the model's temp code where the measured currents put it (`tests/test_cal_bench.py`).
The model's transfer after calibration is each pre-calibration read plus that cell's CALDAC
current at the model's code; its INL (end-point, `model/linearity.py`) is set against the
transistors' from the post-calibration reads.

| Figure | Meaning |
|---|---|
| `inl_lsb`, `dnl_lsb`, `inl_pre_lsb`, `dnl_pre_lsb` | the transistors' end-point INL and DNL after and before calibration, from the reads |
| `cal_time_us`, `lsb_ua`, `range_flag` | cal_start to cal_done; the mean LSB after calibration; the controller's range flag |
| `inl_err_lsb` | the model's INL after calibration less the transistors', both the end-point figure (the largest magnitude over codes), as a magnitude |
| `inl_curve_err_lsb` | the largest difference over codes between the two INL curves |
| `inl_model_lsb` | the model's INL after calibration |
| `codes_differ` | codes of the 16 on which the model's search and the controller's differ |
| `sfdr_dbc` | `model/spectrum.py` through the model's calibrated transfer |
| `draw_mismatch_ua` | the largest difference between a unary cell as the model takes it (its read, plus its CALDAC at the code) and its current on CALB, at the compare of its trim over which CALB moved least |
| `trip_ua`, `trip_bracket_ua` | phase A's trip point, and the widest of the unary trims' brackets |
| `cmp_noise_ua` | the comparator's input-referred noise, an estimate from `.noise` |
| `cosim_behind` | how often the controller ran ahead of ngspice's accepted time (doc/notes/cosim-run-ahead.md) |
| `sim_cpu_s`, `sim_iterations` | CPU seconds of the two ngspice runs, and the calibration deck's Newton iterations |

`inl_err_lsb` compares the figures, because the specification's INL is throughout the
end-point figure and the model's yield over seeds is a statement about that figure. The curve
difference shows whether the model put the same cells on the same codes: a unary code one step
off moves the curve by up to 0.25 LSB from that cell's segment on, and a temp code one step off
moves every unary trim, so the curve by up to about 0.23 LSB along the whole range.

## Results

`signoff sim signoff/nepdac.toml cal --corner tt,ss_cold,ff_hot --samples 5 -j 2` (2026-12-21,
this note's design, the array extracted, two runs at a time with other runs on the machine):

| Corner, sample | inl_lsb | dnl_lsb | inl_pre_lsb | inl_err_lsb | inl_curve_err_lsb | inl_model_lsb | codes_differ | sfdr_dbc | draw_mismatch_ua | trip_ua | trip_bracket_ua | cmp_noise_ua | cosim_behind | sim_cpu_s | sim_iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 0.2653 | 0.1812 | 0.6616 | 0.0006 | 0.0007 | 0.2658 | 0 | 63.4263 | 0.0106 | 0.0331 | 0.3555 | 0.0279 | 13 | 354 | 74937 |
| tt 2 | 0.2408 | 0.2086 | 0.5221 | 0.0749 | 0.4037 | 0.1658 | 15 | 67.4309 | 0.0130 | 0.2012 | 0.1137 | 0.0282 | 19 | 348 | 74111 |
| tt 3 | 0.3462 | 0.1876 | 0.5024 | 0.0003 | 0.0005 | 0.3465 | 0 | 61.6895 | 0.0098 | -0.1103 | 0.0829 | 0.0283 | 12 | 361 | 75448 |
| tt 4 | 0.2376 | 0.1037 | 0.7137 | 0.0003 | 0.0005 | 0.2379 | 0 | 63.5731 | 0.0148 | -0.5582 | 0.4694 | 0.0291 | 16 | 379 | 75914 |
| tt 5 | 0.2643 | 0.1333 | 0.5456 | 0.0000 | 0.0005 | 0.2644 | 0 | 60.9635 | 0.0125 | -0.0225 | 0.1120 | 0.0292 | 23 | 440 | 74644 |
| ss_cold 1 | 0.2091 | 0.1234 | 0.7827 | 0.0006 | 0.0009 | 0.2085 | 0 | 67.4245 | 0.0586 | -0.0594 | 0.2475 | 0.0289 | 24 | 429 | 76315 |
| ss_cold 2 | 0.1803 | 0.1301 | 0.6039 | 0.0058 | 0.1071 | 0.1861 | 1 | 67.3782 | 0.0452 | 0.2135 | 0.4399 | 0.0293 | 9 | 414 | 76055 |
| ss_cold 3 | 0.2461 | 0.2046 | 0.6021 | 0.0689 | 0.2298 | 0.1772 | 1 | 67.4229 | 0.0606 | -0.1236 | 0.2178 | 0.0294 | 19 | 460 | 77585 |
| ss_cold 4 | 0.3388 | 0.2075 | 0.8508 | 0.1341 | 0.1942 | 0.2048 | 1 | 67.4063 | 0.0576 | -0.4445 | 0.1422 | 0.0305 | 24 | 411 | 76716 |
| ss_cold 5 | 0.2003 | 0.1379 | 0.6417 | 0.1082 | 0.2194 | 0.3085 | 2 | 65.4956 | 0.0718 | -0.0622 | 0.1642 | 0.0306 | 20 | 415 | 75670 |
| ff_hot 1 | 0.2702 | 0.2220 | 0.5995 | 0.0850 | 0.2587 | 0.1853 | 2 | 67.3442 | 0.0056 | 0.0275 | 0.4212 | 0.0276 | 12 | 382 | 76810 |
| ff_hot 2 | 0.1707 | 0.1321 | 0.4699 | 0.0001 | 0.0004 | 0.1708 | 0 | 65.4019 | 0.0081 | 0.1840 | 0.2126 | 0.0278 | 23 | 395 | 76469 |
| ff_hot 3 | 0.2869 | 0.1689 | 0.4620 | 0.0001 | 0.0001 | 0.2868 | 0 | 60.9161 | 0.0051 | -0.1123 | 0.0820 | 0.0279 | 22 | 382 | 77188 |
| ff_hot 4 | 0.2869 | 0.0880 | 0.6491 | 0.0003 | 0.0004 | 0.2866 | 0 | 60.9672 | 0.0076 | -0.4809 | 0.3763 | 0.0286 | 14 | 386 | 76511 |
| ff_hot 5 | 0.1963 | 0.1213 | 0.4934 | 0.0001 | 0.0004 | 0.1964 | 0 | 67.3198 | 0.0047 | 0.0179 | 0.1500 | 0.0287 | 11 | 363 | 75458 |

On all 15 runs `inl` (at most 0.3462 LSB), `dnl` (0.222), `model_inl` (0.1341 at ss_cold 4),
`draw_mismatch` (0.0718 uA at ss_cold 5) and the stretch `model_sfdr` (60.92 dBc at least) are
met. `model_curve` is met on 14 and missed at tt sample 2 (0.4037 LSB against 0.3). The
replay check held on all 15.

## Codes that differ

The model's codes differ from the controller's in six runs. In five a unary trim turned at a
compare that lay inside the model's bracket of the trip point, whose width is set by how near
the other cells' compares came to it (ss_cold 2 unary 7, ss_cold 3 unary 13, ss_cold 4
unary 2, ss_cold 5 unary 3 and 6, ff_hot 1 unary 2 and 11; 1.7 to 146 nA from the middle of
brackets 89 to 440 nA wide): each moves the curve by one cell's step, 0.11 to 0.26 LSB.

At tt sample 2 phase A turned. Its third compare (code -2) lay at 0.1941 uA of CALB less CALA
current and gave 1; the unary compares put the trip between 0.1967 uA (unary 6, gave 0) and
0.2056 uA (unary 5, gave 1), so the model's phase A gave 0 there and ended one code lower
(-2). Every unary trim then met a temp source 1 uA lower, and 15 codes differ. The
transistors' own codes are not settled at that die either: three compares (phase A's and
unary 5's and 6's) lie within about 10 nA of the trip, a third of the comparator's noise
(0.028 uA rms, an estimate), and the same deck at reltol 1e-4 ends unary 6 at -1 where the
run of CI's tolerance ends it at 0, while `set xtrtol=2` turns unary 5 instead. The model's
lower temp code and the transistors' unary 6 add up to two steps on that cell, 0.4037 LSB.

Three attempts on tt sample 2, each on the same die:

1. Phase A's trip in the currents that CALB and CALA carried, from all 60 unary compares (the
   bench as it stands): temp code -2 against -1, 0.4037 LSB.
2. Phase A's trip in the bus voltage at the comparator's clock, where the latch decides: the
   unary compares put it between -17.24 and -15.70 mV of CALB less CALA, phase A's compare
   sat at -16.10 mV, and phase A's bus response (its four compares' currents against their
   voltages) carried it to codes it did not visit. The same codes, 0.4037 LSB (an analysis of
   the same run, not in the bench). Compares within about 1 mV of the threshold do not order
   by voltage either: with `set xtrtol=2` a compare at -16.91 mV gave 0 and one at -16.14 mV
   gave 1.
3. The whole bench at reltol 1e-4 (`python3 benches/cal_bench.py --corner tt --seed 2` with
   `.options reltol=1e-4` in its header): the transistors end unary 6 at -1, the model agrees
   on every code, 0.0005 LSB; but the run took 921 s of CPU, over the 420 s that a `cal` run
   may take (doc/notes/cal-run-time.md).

The row stays in `signoff/pending`.
