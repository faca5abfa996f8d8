# The `model` bench: the model's calibration against the transistors' on one die

The `model` command bench (`benches/model_bench.py`, row `model_inl`, stretch row `model_sfdr`)
builds the model's die from one run of the `cal` bench's own netlist, calibrates it with
`model/search.py` and sets its INL after calibration against the transistors' INL of the same
run. Its figures at tt, ss_cold and ff_hot on samples 1 to 5 are at the end of this note.

## The deck

The command writes one deck: the `cal` deck's title, `$SIGNOFF_HEADER`, then `benches/cal.sp`
with `$ROOT` filled in and its include of the array's schematic replaced by `$SIGNOFF_NETLIST`
(all five leaf cells, the array extracted). The circuit is the `cal` deck's line for line, so
ngspice makes the same mismatch draws in the same order (design review, DR5). Three lines
differ, and each must be found exactly once or the command fails: the array's include, the
timeline's file and the clock's file. The timeline is `plan.model_timeline()`, written into the
run folder: the `cal` timeline without its 127-to-128 step, then the tail below. The clock file
is the same clock, long enough for the tail. The `.control` block saves the IOUTP load current,
`cal_done`, `range_any`, the comparator's output, its clock, the equaliser and the drain current
of each park switch of the array.

The draws were checked against `signoff sim signoff/nepdac.toml cal --corner tt --samples 2`
and the same at ss_cold (2026-12-21). At tt and ss_cold, samples 1 and 2, the pre-calibration
reads of every cell were equal to the `cal` run's to the last digit printed (0.00 nA), and so
were the 16 codes. The post-calibration reads were equal too, except unary 14, which comes from
the last read (code 240): 2.3 and 3.0 nA below the `cal` run's at tt, 5.9 and 6.6 nA at
ss_cold. In the `cal` deck the next code, 127, reaches the latch inputs at the falling edge 2 ns
before that read's window opens, and the `model` deck launches no next code. The
post-calibration INL moved by at most 0.0008 LSB.

## In place, during the calibration

The park switches are found in the netlist by their gate nets, as `benches/headroom.py` finds
its devices: every transistor of `nepdac_array` on `gcu0` to `gcu14`, `gcb0` to `gcb3` and
`gcd1` (onto CALB) and on `gct` (the temp source onto CALA). Extraction may name either end of
a switch its drain, so each current is signed from the end that meets the bus. The CALB current
is the sum of all 20 switches, so the leakage of the parked-off cells is counted as the
comparator sees it.

The controller's compare is found from its own lines: each of the 64 rising edges of the
comparator clock, the last opening of the equaliser before it, and the next fall of the clock,
at which the controller takes the output. The buses integrate from the opening to the clock's
rise (50 ns), so the mean of each switch's current over that window is its current in that
compare, and the comparator's output 1 ns before the clock falls is its decision. The
decisions are then replayed through the model's own search (`search._trim`); they must give
the controller's 16 codes from its trim log, or the command fails.

From the compares:

- The temp source at each code of phase A is its CALA current at that compare, and at its
  trimmed code the mean CALA current over phase B, which every unary trim meets. The temp
  source's CALDAC is taken at those codes as measured; at any other code its bit weights
  come from the codes visited (the sign searched), or from the unary CALDACs' mean weights
  (the other sign).
- The reference is the CALB current at phase A's compare nearest balance. Far from balance
  CALB integrates the whole imbalance and moves: at ss_cold sample 2 a cell's current in its
  first compare (the uncalibrated imbalance, up to 1.9 uA) fell by up to 0.30 uA below its
  read, more the larger the imbalance, while CALA, the mirror's diode, stays put.
- The trip point is bracketed by the decisions: the largest CALB - CALA difference that gave
  0 and the least that gave 1. A unary cell's trip comes from the other unary cells' compares
  (leave one out), so the model never predicts a cell from its own decisions; the figure
  `trip_bracket_ua` is the widest of those 15 brackets. Phase A's compares are left out of
  them: with the reference on CALB the comparator tripped a few nA apart (tt sample 2: 1 at
  0.1941 uA in phase A, 0 at 0.1967 uA in phase B).
- Phase A is taken in place: the temp trim's trip comes from its own four decisions, so the
  model's phase A ends on the controller's temp code. Every unary code follows from the
  trimmed temp source (design review, R3-11), and at tt sample 2 a leave-one-out trip for
  phase A put one phase A compare, 7 nA from the trip, on the other side: the model's temp
  code went one step down and 15 of the 16 codes with it. `calibrate()` takes one trip for
  both phases, so each unary cell's search holds phase A at its own trip by moving the
  reference, which only phase A compares, by the difference.

A finer trip point from the StrongARM's decision time (the time from the comparator clock to
half a supply between its latch nodes, which should grow as the log of the imbalance) was
tried on tt sample 1: on the side that decided 0 the times scattered by about 0.1 ns with no
trend near balance, so it was not taken.

## The tail

After the last read din stays at 240, so every unary cell stays on IOUTP and no latch clock
runs. Each unary CALDAC in turn is written 0, +1, -1, +2, -2, +4, -4 over the code port; a
write is taken at the rising edge 10 ns after the bench sets it and its state is read in the
last 7 ns before the next write's edge. Each sinking weight is the state at +1, +2 or +4 less
the state at 0, each sourcing weight the state at 0 less the state at -1, -2 or -4.

A CALDAC settles for some 50 ns after a code change. With one period a write the weights of
tt sample 2 missed those of a run with two periods by up to 0.16 uA (bit 4 sourcing, 0.08 to
0.10 uA on average for bit 4), and the model's current of a cell at its compare nearest balance
missed the in-place one by 0.08 uA (0.014 uA with two). Four periods a write were therefore
taken: on one tt die a run with eight periods gave the same 90 weights within 1.8 nA (the
largest, a sourcing bit 4; two runs of 2026-12-21 outside signoff on the same header and
netlist, which without signoff's `.spiceinit` drew another die than sample 1). The tail then
lasts 8.4 us of simulated time, but its cost is its 105 writes, not its length
(doc/notes/model-bench-time.md).

## The comparator's noise

A second deck runs the `cmp` bench's fixture (`benches/cmp_fixture.sp`) on the same header and
netlist, the `.control` of `benches/cmp.sp` up to its `.noise` at the dc balance, and prints the
input-referred noise integrated from 10 kHz to 10 MHz. It uses no KLU. `cmp_noise_ua` is an
estimate (ngspice has no periodic noise analysis). The search for `inl_err_lsb` is noise-free.

## The model's die and its figures

The model takes the cells before calibration from the pre-calibration reads, the unary
CALDACs' bit weights from the tail, the reference, the temp source and the trip points as
above, and runs `calibrate()`. Its transfer after calibration is each pre-calibration read plus
that cell's CALDAC current at the model's code; its INL (end-point, `model/linearity.py`) is
set against the transistors' from the post-calibration reads.

| Figure | Meaning |
|---|---|
| `inl_err_lsb` | the model's INL after calibration less the transistors', both the end-point figure (the largest magnitude over codes), as a magnitude |
| `inl_curve_err_lsb` | the largest difference over codes between the two INL curves |
| `inl_model_lsb`, `inl_lsb`, `inl_pre_lsb` | the model's INL after calibration, the transistors', and the transistors' before |
| `codes_differ` | codes of the 16 on which the model's search and the controller's differ |
| `sfdr_dbc` | `model/spectrum.py` through the model's calibrated transfer |
| `draw_mismatch_ua` | the largest difference between a unary cell as the model takes it (its read, plus its CALDAC at the code) and its current on CALB, at its trim's compare nearest balance |
| `trip_ua`, `trip_bracket_ua` | the trip point from all of phase B's compares, and the widest leave-one-out bracket |
| `cmp_noise_ua` | the comparator's input-referred noise, an estimate from `.noise` |
| `sim_cpu_s`, `sim_iterations` | CPU seconds of the two ngspice runs, and the `model` deck's Newton iterations |

`inl_err_lsb` compares the figures, because the specification's INL is throughout the
end-point figure (its INL rows and the row "INL after calibration within 0.5 LSB") and the
model's yield over seeds is a statement about that figure. The curve difference is printed
beside it: it shows whether the model put the same cells on the same codes. A unary code one
step off moves the curve by up to 0.25 LSB from that cell's segment on, while the figure moves
only where the largest INL lies.

`draw_mismatch_ua` is read at the compare nearest balance, not at the first compare of each
trim, because the first compare integrates the cell's whole uncalibrated imbalance and CALB
moves with it (above): at ss_cold sample 2 the first compare gave 0.30 uA, the compare nearest
balance 0.045 uA.

## Results

`signoff sim signoff/nepdac.toml model --corner tt,ss_cold,ff_hot --samples 5 -j 3`
(2026-12-21, the extracted array, every run sharing the machine with other runs): `model_inl`
met on all 15 runs, the largest 0.1161 LSB at ss_cold sample 4; `model_sfdr` (stretch) met on
all 15, the least 60.92 dBc at ff_hot sample 3.

| Corner, sample | inl_err_lsb | inl_curve_err_lsb | inl_model_lsb | inl_lsb | inl_pre_lsb | codes_differ | sfdr_dbc | draw_mismatch_ua | trip_ua | trip_bracket_ua | cmp_noise_ua | CPU s | Iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 0.0009 | 0.0011 | 0.2658 | 0.2649 | 0.6616 | 0 | 63.4262 | 0.0155 | 0.0331 | 0.3513 | 0.0279 | 617 | 72757 |
| tt 2 | 0.0345 | 0.1391 | 0.2749 | 0.2404 | 0.5221 | 1 | 65.2688 | 0.0130 | 0.2012 | 0.1097 | 0.0282 | 636 | 72102 |
| tt 3 | 0.0007 | 0.0011 | 0.3465 | 0.3458 | 0.5024 | 0 | 61.6898 | 0.0107 | -0.1103 | 0.0776 | 0.0283 | 622 | 73407 |
| tt 4 | 0.0007 | 0.0013 | 0.2379 | 0.2372 | 0.7137 | 0 | 63.5731 | 0.0174 | -0.5582 | 0.4578 | 0.0291 | 611 | 73842 |
| tt 5 | 0.0002 | 0.0009 | 0.2644 | 0.2646 | 0.5456 | 0 | 60.9635 | 0.0126 | -0.0225 | 0.1027 | 0.0292 | 600 | 72501 |
| ss_cold 1 | 0.0013 | 0.0023 | 0.2085 | 0.2098 | 0.7827 | 0 | 67.4245 | 0.0734 | -0.0594 | 0.2370 | 0.0289 | 638 | 74242 |
| ss_cold 2 | 0.0011 | 0.0022 | 0.1800 | 0.1811 | 0.6039 | 0 | 67.3929 | 0.0452 | 0.2135 | 0.4091 | 0.0293 | 636 | 73913 |
| ss_cold 3 | 0.0427 | 0.2649 | 0.2902 | 0.2475 | 0.6021 | 1 | 65.3616 | 0.0767 | -0.1236 | 0.2002 | 0.0294 | 608 | 75368 |
| ss_cold 4 | 0.1161 | 0.2128 | 0.2222 | 0.3383 | 0.8508 | 2 | 65.5108 | 0.1200 | -0.4445 | 0.1332 | 0.0305 | 617 | 74609 |
| ss_cold 5 | 0.1073 | 0.2187 | 0.3085 | 0.2012 | 0.6417 | 2 | 65.4956 | 0.0718 | -0.0622 | 0.1505 | 0.0306 | 577 | 73457 |
| ff_hot 1 | 0.0849 | 0.2587 | 0.1853 | 0.2702 | 0.5995 | 2 | 67.3442 | 0.0056 | 0.0275 | 0.4176 | 0.0276 | 565 | 74740 |
| ff_hot 2 | 0.0002 | 0.0004 | 0.1708 | 0.1709 | 0.4699 | 0 | 65.4018 | 0.0081 | 0.1840 | 0.2136 | 0.0278 | 541 | 74294 |
| ff_hot 3 | 0.0002 | 0.0004 | 0.2868 | 0.2870 | 0.4620 | 0 | 60.9161 | 0.0051 | -0.1123 | 0.0846 | 0.0279 | 590 | 75122 |
| ff_hot 4 | 0.0002 | 0.0004 | 0.2866 | 0.2868 | 0.6491 | 0 | 60.9672 | 0.0095 | -0.4809 | 0.3742 | 0.0286 | 583 | 74520 |
| ff_hot 5 | 0.0000 | 0.0003 | 0.1964 | 0.1964 | 0.4934 | 0 | 67.3198 | 0.0060 | 0.0179 | 0.1431 | 0.0287 | 565 | 73434 |

Eight codes differed, in five runs. Six of them turned at a compare whose in-place difference
lay inside its cell's leave-one-out bracket, on the other side of the bracket's middle: exact
cell currents would have turned them too, since only the trip point decides them and the other
cells' compares bracket it no closer (tt 2 unary 6; ss_cold 3 unary 0, 1.6 nA from the middle;
ss_cold 5 unary 3 and 6; ff_hot 1 unary 2 and 11). The other two
(ss_cold 4, unary 5 and 14) turned on the model's currents: there the model took the cell
0.030 and 0.038 uA above what CALB carried, at compares 21 and 27 nA from the trip. At ss_cold
a cell on CALB near balance carries 0.02 to 0.04 uA less than its read on IOUTP (the largest
`draw_mismatch_ua` of each ss_cold run is 0.045 to 0.120 uA, of tt and ff_hot runs at most
0.017 uA), which the `calpath` row, a dc run, does not show (at most 0.0105 uA in CI's run of
f9ae12b).

With the curve difference as the figure, four of the 15 runs would miss 0.15 LSB (ss_cold 3,
4 and 5 and ff_hot 1, 0.21 to 0.26 LSB), each on a code one step off.

## Run times

The 15 runs took 50.4 minutes at three at a time, each sharing the machine with six to eight
other ngspice runs: 541 to 638 s of CPU a run, 72,102 to 75,368 Newton iterations. A `model`
run takes 16 to 18 % more iterations than the `cal` run of the same sample (ss_cold samples 1
and 2: 74,242 and 73,913 against 63,808 and 63,461), about 480 s alone at ss_cold against the
420 s budget (doc/notes/model-bench-time.md). The comparator's `.noise` run takes about 3 s.
