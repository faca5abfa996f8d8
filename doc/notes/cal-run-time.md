# The `cal` run's cost

Since the model's calibration moved into `cal` (one calibration a sample, design review R4-3),
a `cal` run holds what a `cal` run and a `model` run held before: the reads before and after
calibration, the calibration with its compares probed in place, the 127-to-128 step and the
CALDAC tail. The architecture gives it 7 minutes (420 s) alone on one core at ss_cold, and CI
wants about 6 minutes so that its 15 runs leave room in 200 core-minutes. The run of ss_cold
sample 1 took 406 s of ngspice CPU (76,315 Newton iterations, 407.7 s for the whole command,
6 min 47 s wall) on 2026-12-21, with nothing else of this worktree running: within the 420 s,
over the 6 minutes. The first cut's `cal` run took 637 s alone, without the model's part.

On the design with the wake fix, the redrawn array and the kept-code switches (the merge of
2026-12-21), `make cal CORNER=ss SEED=1`, the same bench on signoff's header, took 335 s of
ngspice CPU (76,470 iterations; 342 s for the whole command) with nothing else running on the
machine. The 406 s above shared the machine with other work, which slows each iteration: the
iteration counts agree within 0.2 %. The budget of 7 minutes is met either way.

The sections below keep the record: attempts 1 to 5 on the `cal` run alone (2026-12-19 and
20, against DR9's 4 minutes and R3-12's 6), then the merged run (attempts 6 to 9).

## Attempt 1 (2026-12-19): step limit and clock

The first whole run (10.1 us of the macro with the controller) had not finished after 5
CPU-minutes for its first 1.2 us. ngspice caps the internal step at the print step, so
`tran 0.1n` forced ten points a nanosecond everywhere; and each edge of the PULSE clock is a
breakpoint after which the step restarts near 1 ps. Fixed in the deck: `tran 1n 10.1u 0 5n`
(the step limit set apart from the print step), and a sine clock in `cal` and `wake`, which
sets no breakpoints. The controller and the clock buffer only use its crossing.

## Attempt 2 (2026-12-20): where the time goes, and the solver

Measured with `rusage all` on seed 1 at ss_cold, alone on the machine, before the changes of
2026-12-20: 1111 s,
19,600 accepted and 7,500 rejected time points, 112,000 Newton iterations of about 9.5 ms
each (6.3 ms device evaluation, 2.6 ms sparse factor and solve) for about 1,000
transistors and 6,015 equations.

- The switch latches are 608 of the 1,011 transistors and two thirds of each iteration's
  device evaluation (a 0.56 us run with the latches replaced by resistors: 2.2 against 6.6 ms
  an iteration). The latch bench alone needs 3 iterations a point and rejects 5 %.
- Most time points and nearly all rejections come from the clock buffer's edges: with the
  latches replaced as above, the same 0.56 us takes 617 points without the clock buffer
  against 2,148 with it (the whole deck: 2,424). ngspice lowers TRTOL from
  7 to 1 for a whole circuit that holds any XSPICE `A` device ("Reducing trtol to 1 for
  xspice 'A' devices"), so the options `trtol`, and also `itl4`, `abstol`, `vntol`, `gear`,
  change nothing or cost more.
- `set xtrtol=7` gives TRTOL back: 371 s at reltol 1e-3, but INL moved from 0.4257 to
  0.3808 LSB, DNL from 0.249 to 0.167, and one unary code from 0 to 1 (a marginal decision).
  At reltol 1e-4 with `xtrtol=7` the figures return to four decimals and the run costs as
  much as reltol 1e-3 with TRTOL at 1. Not taken.
- `bypass=1`: 23 % faster, but moved INL by up to 0.034, DNL by up to 0.027 and the
  pre-calibration INL by 0.093 LSB. Not taken.
- KLU in place of Sparse 1.3: factor and solve time down by more than half (15 % of the
  run). With the shorter timeline of attempt 3 it gave the same codes and figures to four
  decimals as Sparse with the old one. Taken in the macro decks (not in `cmp`, whose
  `.noise` KLU breaks).
- reltol 1e-3 against the 1e-4 that the decks used: the same 16 codes on three runs
  (ss_cold seed 1, tt seed 2, ff_hot seed 3) and the same INL, DNL, pre-calibration INL and
  DNL to four decimals, but for one DNL (0.2290 against 0.2291 LSB at ff_hot seed 3), at
  60 % of the time (706 against 1189 s at ss_cold). Taken for `cal` alone; the other decks
  keep 1e-4.

| run (KLU, shorter timeline) | reltol | INL | DNL | INL pre | DNL pre | s |
|---|---|---|---|---|---|---|
| ss_cold seed 1 | 1e-4 | 0.4257 | 0.2489 | 0.6047 | 0.7069 | 1189 |
| ss_cold seed 1 | 1e-3 | 0.4257 | 0.2489 | 0.6047 | 0.7069 | 706 |
| tt seed 2 | 1e-4 | 0.2264 | 0.1676 | 0.4081 | 0.3791 | 1352 * |
| tt seed 2 | 1e-3 | 0.2264 | 0.1676 | 0.4081 | 0.3791 | 804 * |
| ff_hot seed 3 | 1e-4 | 0.3236 | 0.2291 | 0.9604 | 0.5473 | 1375 * |
| ff_hot seed 3 | 1e-3 | 0.3236 | 0.2290 | 0.9604 | 0.5473 | 837 * |

Runs made with scripts/run_deck.py's header on 2026-12-20, each sharing the machine with
other runs (* eight in all).

## Attempt 3 (2026-12-20): the timeline

The latch clock runs whenever the controller is idle, at about 450 time points a 100 ns
against 145 while it calibrates. The timeline had 480 ns of idle clocking: reads from 120 ns
(was 300), calibration 40 ns after the last read window (was 250), post-reads 100 ns after
cal_done (was 350). cal_done comes a fixed 8.452 us after cal_start. With KLU, the same
codes and figures to four decimals as the first measurement; the run ends at 9.62 us.

## Where it stood after attempt 3

Seed 1 at ss_cold, alone on the machine: 1111 s before, 637 s after (KLU, reltol 1e-3, the
shorter timeline; `scripts/run_deck.py benches/cal.sp --corner ss --seed 1`, 2026-12-20),
with the same figures. The two thirds of the remaining time that the latches take would go only
with fewer transistors in them, and the clock-edge points only with a looser time step than
converged figures allow. A budget of 4 minutes asks for about a third of the converged run.

## Attempt 4 (2026-12-20): where the points go, and design levers

### Where the points went

In the first cut's run at ss_cold, seed 1, the latch clock ran at about 480 accepted points a
100 ns (reads) and a 100 ns compare took about 145. Within a compare about 44 points, and 24
rejected ones, came from the sine clock alone: a 1 us deck of the sine through 50 ohm into the
clock buffer's two input gates takes 439 accepted and 240 rejected points at TRTOL 1 (211 and 0
at TRTOL 7, and 210 with no capacitance on the clock). The rest of a compare were the controller's
events, each a cluster of 15 to 40 points: the code change with the equaliser, the equaliser
opening, the comparator clock's rise (its decision) and its fall (its reset). The clock crossing
itself costs no points; an adc_bridge only samples at the analog time points
(doc/notes/cosim-clock-crossing.md).

### Levers taken

- The switch latch of 20 transistors (32 before) on a pulsed latch clock; the latches are 380
  of the macro's transistors (608 before).
- The latch clock gated in the controller, and CLK a logic input of the controller: no analog
  node follows the clock while the latches stop, so a compare lost the sine's 68 points.
- The latch clock passes an edge only when the data moves: a held code costs no points, which
  matters most in `wake`, `step` and `pd`.
- The comparator clock held to the end of the compare slot, so its reset falls on the next code
  change: one event fewer a compare (about 20 points). The `cmp` bench with the clock high from
  80 ns to the slot's end gave the same trip point, noise and decisions at tt, ss_cold and ff_hot
  (0.020586, -0.0012996 and 0.038506 uA; no wrong decision).
- The timeline: pre-reads from 100 ns (was 120), post-reads two periods after calibration
  (was five); the run ends at 9.54 us.

A compare now takes about 100 points: the equaliser opening (about 12), the comparator's
decision (about 40), the code change with the comparator's reset (about 30), and steps at the
5 ns limit between them. A read cycle takes about 100, the trims' park changes about 40 each.

### Levers tried and not taken

| Lever | Run | Iterations | Figures against reltol 1e-4 |
|---|---|---|---|
| Controller lines other than the clocks at 1 ns edges (150 ps) | 2.6 us window, ss_cold seed 1 | -1 % | not run |
| Step limit 10 ns (5 ns) | whole run, reltol 3e-4, TRTOL 7 | -1 % | inl_pre and dnl_pre moved 0.0001 |
| `set xtrtol=7`, reltol 1e-3 | ss_cold seed 1, before the comparator clock change | -39 % | all four moved by 0.002 |
| `set xtrtol=7`, reltol 5e-4 | ss_cold 1, tt 2, ff_hot 3 | -27 % (ss), -22 % (ff) | ff_hot seed 3: unary 7 at -3 (-4), INL 0.4156 (0.3393) |
| `set xtrtol=7`, reltol 3e-4 | ss_cold 1, tt 2, ff_hot 3 | -18 % (ss), -11 % (ff) | ff_hot seed 3: unary 7 at -3 (-4), INL 0.4157 (0.3393) |

TRTOL 7 leaves the truncation error of the comparator's 50 ns integration seven times looser;
at ff_hot seed 3 the last compare of unary 7 lies close enough to the balance that it turns.
The run at reltol 1e-3 and TRTOL 1 gave that cell's code as the reference did.

A shorter compare slot would only save the steps between events (about 12 points a compare),
and DR3 wants 50 ns of open buses before the decision and the equaliser long enough to undo a
railed bus at ss_cold; not tried.

## Attempt 5 (2026-12-20): four compares a trim

Each trim took five compares: the sign at code 0, three magnitude bits, and a last compare at
the result that decided the final step. Every magnitude that the search keeps has left the cell
on its starting side, so that last compare repeats one already made and the final step follows
from the search (up one in phase A when the temp source started low, down one in phase B when
the unary cell started high, saturating at +-7 with the range flag). The controller now takes
four compares a trim: calibration ends 6.851 us after cal_start (8.451 before) and the `cal` run
at 7.94 us (9.54). The `ctrl` bench passes, with its wrong-decision case over the 64 compares,
and both controller faults still fail it.

| Run (ss, seed 1, run_deck.py, extracted array) | Iterations | Accepted | Rejected | CPU s | INL | DNL | INL before | Codes |
|---|---|---|---|---|---|---|---|---|
| five compares (13436ce) | 72,143 | 14,442 | 3,942 | 442 | 0.3447 | 0.1866 | 0.9403 | -2 1 2 1 1 1 1 1 0 0 2 2 1 0 1, 2 |
| four compares | 64,719 | 12,820 | 3,603 | 464 | 0.3447 | 0.1867 | 0.9403 | the same |

Both runs shared the machine with other runs (load average about 5), so their CPU seconds are
not comparable; the iterations fell by 10.3 %. From the accepted points of the four-compare
run: a 20 ns read takes about 100 (65 at the latch clock's rise, 30 at its fall with the next
code), so the 42 read periods are 4,200 points, a third of the run; a compare takes about 120
in four clusters (the decision about 40, the code change with the comparator's reset about 30,
the equaliser opening about 13, and about 12 some 20 ns after the code change), 7,700 in all.
The pre-calibration reads stay: the architecture's `cal` bench prints the INL before
calibration and the model takes those reads.

## Where it stood before the merge

Signoff's deck of ss_cold sample 1 took 469 s alone before attempt 5 (2026-12-20), and the same
deck from CI's run of f9ae12b (four compares a trim, and the cascoded bias of
doc/notes/full-scale-bias.md) 414 s of CPU alone (416 s wall, 65,075 iterations), against
360 s. A compare's events and the reads are
what is left: the 64 compares and 42 reads are fixed by the search and by what the bench must
measure, and each costs its points whatever the slot's length (a slot shortened from 100 to
80 ns would save about 4 points a compare at the 5 ns step limit). The levers left are the
solver's tolerance on the comparator's decision (TRTOL, which turned a marginal code at ff_hot
seed 3 above) and the device evaluation of the 380 latch transistors that stand still through
the calibration (`bypass`, which moved the figures above).

The run of attempt 4, for the record: ss_cold, seed 1, `python3 scripts/run_deck.py
benches/cal.sp --corner ss --seed 1 --out build/cal/ss_seed1 --post benches/cal_post.py`, with
the drawn array's extracted netlist: 71,840 Newton iterations, 14,461 accepted and 3,943
rejected points, 536 s of CPU with other runs on the machine. At 5.9 ms an iteration (a run of
this netlist at a load average of 1.8: 63,114 iterations in 375 s of analysis) and 22 s of
reading and expansion, that is about 450 s alone.

## The merged run (2026-12-21)

The `model` bench ran the `cal` deck a second time with a tail of 105 CALDAC writes: 427 s
alone at ss_cold sample 1 (75,685 iterations, CI's run of 5265c15), and CI simulated 30
whole-macro calibrations. The merged `cal` run is that deck with the 127-to-128 step kept
before the tail. Its points by part, at ss_cold sample 1 (`python3 benches/cal_bench.py
--corner ss --seed 1`, the same die as signoff's sample 1):

| Part | Accepted points | Newton iterations |
|---|---|---|
| reads before calibration (20) | 2,313 | |
| calibration (64 compares) | 8,099 | |
| reads after calibration (20) | 1,920 | |
| 127-to-128 step, din to 240 | 481 | |
| tail (105 writes, four periods each) | 3,519 | |
| whole run | 16,332 (3,772 rejected) | 76,315 |
| the same deck without the tail and probes (`scripts/run_deck.py benches/cal.sp`) | 12,709 (3,463 rejected) | 63,808 |

The tail and its probes cost 12,507 iterations (16 %). A tail write takes about 33 points:
5 where the bench's port lines change, 15 where the CALDAC lines change 10 ns later, and 13 at
the 5 ns step limit in between, which cost about two iterations each against about five in
the clusters.

Attempts on the merged run, each against runs of the same deck at reltol 1e-4 (ss_cold 1,
tt 2 and ff_hot 3, 2026-12-21). The simulator's own spread, reltol 1e-3 against 1e-4 at
ss_cold 1: the same 64 decisions, reads within 0.6 nA, tail weights within 0.52 nA, currents
in place within 2.6 nA, INL before calibration 0.7827 against 0.7826. At tt 2 the two
tolerances end on different codes (unary 6 at 0 against -1): three compares there lie within
about 10 nA of the trip point, where the decision turns on the solver (doc/notes/cal-bench.md).

6. Two periods a write and a 10 ns step limit (ss_cold 1): 73,719 iterations (-3.4 %), the
   same codes and figures within 0.0001 LSB, but tail weights up to 13.6 nA (mean +4.9 nA) from
   the reference, 26 times the spread. A CALDAC change kicks VBNC and VBPC, which every CALDAC
   shares, by up to 1.7 mV, and they come back to within 0.02 mV in about 50 ns. Not taken.
7. One period a write (the `model` bench at tt, samples 1 and 2, before the merge): 12.6 to
   12.9 % more iterations than the `cal` run where four periods took 17.4 to 18.1 % more, but
   weights up to 0.16 uA from those of two periods. Two things were mixed in that: the bias
   lines' settling above, and the trapezoidal rule. With nothing moving, ngspice takes 5 ns
   steps across the 50 ohm and 1 pF load, whose time constant is 50 ps, and the rule then
   alternates the IOUTP current from point to point by up to 0.15 uA either side of its mean
   (ss_cold 1; 0.008 uA at reltol 1e-4) until the next event. The
   port lines' breakpoint at the next write restarts the integration and ends the alternation,
   so every state is read just after that breakpoint. Not taken.
8. `set xtrtol=2` (TRTOL 2 where XSPICE sets 1): 64,253 iterations at ss_cold 1 (-15.8 %),
   65,157 at tt 2, 67,739 at ff_hot 3. At ff_hot 3 unary 5 ended at 0, where reltol 1e-4 and
   reltol 1e-3 with TRTOL 1 both give 1 (INL 0.2962 against 0.2869); at tt 2 unary 5 at 0
   against -1. Not taken: it moves a code that the reference and the run of CI agree on.
9. Fewer saved vectors (from the `model` bench): saving two more comparator nodes left the
   iterations as they were, so the 22 switch currents and the bus voltages cost output only.

## Run record of the merged run

Every run 2026-12-21 on the extracted array, `python3 benches/cal_bench.py --corner C --seed S`
(the same header, netlist and start-up file as signoff's sample S), CPU the two ngspice runs'.

| Run | Corner, seed | Iterations | CPU s | Load |
|---|---|---|---|---|
| the bench as taken | ss 1 | 76,315 | 406 | none (/usr/bin/time: 406.8 s user, 6:47 wall) |
| the same | ss 1 | 76,315 | 393 | one |
| reltol 1e-4 | ss 1, tt 2, ff 3 | 140,674, 138,996, 140,432 | 729, 921, 931 | one |
| two periods a write, step limit 10 ns | ss 1 | 73,719 | 429 | one |
| `set xtrtol=2` | ss 1, tt 2, ff 3 | 64,253, 65,157, 67,739 | 399, 361, 381 | one |
| the bench as taken | tt 2, ff 3 | 74,111, 77,188 | 432, 451 | one |

Load is the count of other runs of this worktree at the same time; runs of other worktrees
shared the machine throughout (load average 1.5 to 10).

## Figures against the reference

The design as it stands (drawn array, extracted), each run against its reference at reltol
1e-4, TRTOL 1 (2026-12-20). The 16 trim codes were the same in every pair.

| Corner, seed | Run | INL | DNL | INL before | DNL before | Codes (unary 0 to 14, temp) |
|---|---|---|---|---|---|---|
| ss_cold 1 | reltol 1e-4 | 0.2453 | 0.1738 | 0.9403 | 0.6769 | -2 1 2 1 1 0 1 1 -1 0 2 2 1 0 2, 2 |
| ss_cold 1 | reltol 1e-3 | 0.2454 | 0.1738 | 0.9403 | 0.6769 | the same |
| tt 2 | reltol 1e-4 | 0.2554 | 0.1372 | 0.4287 | 0.4765 | -1 -1 1 0 -1 -1 0 0 -1 1 -2 0 0 -1 -1, 0 |
| tt 2 | reltol 1e-3 | 0.2553 | 0.1372 | 0.4285 | 0.4765 | the same |
| ff_hot 3 | reltol 1e-4 | 0.3393 | 0.1231 | 0.7334 | 0.7968 | -2 -2 -2 -2 -3 -3 0 -4 -2 -1 -3 -2 -3 -2 -2, -3 |
| ff_hot 3 | reltol 1e-3 | 0.3392 | 0.1231 | 0.7334 | 0.7968 | the same |

The comparator clock change left the reference runs at ss_cold 1 and tt 2 unchanged to four
decimals. On the first array, the new latch and clocking moved the trims of ss_cold seed 1
(six unary codes up by one, INL 0.4257 to 0.3523, both at reltol 1e-4): the buses' difference
at phase A's balance, with the equaliser on, was 22 mV against 12 mV, a change of about 0.25 uA
in the temp source against the reference as the comparator sees it. The cells' reads agreed
within 0.01 uA. Not traced further; the first array is gone.

## Other macro decks

| Bench | Change | Figure | CPU |
|---|---|---|---|
| `step`, ss_cold | 252 ns (472), no clock edge on a held code | t_settle_ns 3.51 to 3.70 at -40, 27, 85 C | 67 to 79 s a run (about 210 s before) |
| `wake`, tt | 1 us of power-down (2 us), no clock edge on a held code | t_wake_ns 142.5 (142.6 with 2 us; 142.6 with the design before these changes) | 117 s (128 s with 2 us; 832 s before) |

The wake figure of 142.6 ns at tt comes with the drawn array and its bias: the same deck on the
controller and latches of before gave 142.6 ns too.

## Run record

CPU is user seconds from /usr/bin/time; every run 2026-12-20, one thread, with other
runs sharing the machine unless stated; `run_deck.py DECK --corner C --seed S`.

| Run | Design | Options | Corner, seed | CPU s | Iterations |
|---|---|---|---|---|---|
| first cut | 32-transistor latch, first array (schematic) | reltol 1e-3 | ss 1 | 845, 885, 911, 739 (load 8 to 1) | 99,867 |
| 22-transistor sense latch | first array | reltol 1e-3 | ss 1 | 674 | 94,491 |
| 20-transistor latch, latch clock from the controller | first array | reltol 1e-3 | ss 1 | 554 | 78,808 |
| the same | first array | reltol 1e-4 | ss 1 | 1073 | |
| CLK a logic input | first array | reltol 1e-3 | ss 1 | 531 | 79,673 |
| the same | first array | reltol 1e-4 | ss 1 | 925 | |
| drawn array merged, extracted | | reltol 1e-3 | ss 1 | 530 | 76,761 |
| the same | | reltol 1e-4 | ss 1 | 934 | |
| the same | | reltol 3e-4, xtrtol 7 | ss 1 | 458; 397 at load 1.8 | 63,114 |
| the same | | reltol 1e-3, xtrtol 7 | ss 1 | 339 | 46,875 |
| comparator clock to the slot's end (the design now) | | reltol 1e-3 | ss 1 | 536 | 71,840 |
| the same | | reltol 1e-4 | ss 1, tt 2, ff 3 | 940, 1044, 1098 | 137,519 (ss) |
| the same | | reltol 1e-3 | ff 3 | 520 | 71,131 |
| the same | | reltol 3e-4, xtrtol 7 | ss 1, tt 2, ff 3 | 452, 452, 472 | 59,223 (ss) |
| the same | | reltol 5e-4, xtrtol 7 | ss 1, tt 2, ff 3 | 357, 405, 381 | 52,256 (ss) |
| the same | | reltol 3e-4, xtrtol 7, step limit 10 ns | ss 1 | 393 | 58,539 |
| the design of 13436ce, five compares | | reltol 1e-3 | ss 1 | 442 (load 5) | 72,143 |
| four compares a trim | | reltol 1e-3 | ss 1 | 464 (load 5) | 64,719 |
| signoff's deck of ss_cold sample 1, CI run of f9ae12b | cascoded bias | reltol 1e-3 | ss 1 | 414 (alone) | 65,075 |
