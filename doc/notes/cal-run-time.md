# The `cal` run takes nearly three times its time budget

DR9 gives a `cal` run at most 4 minutes on one core at ss_cold. After three recorded
attempts the best converged run takes about 11 minutes there (637 s, seed 1, alone on the
machine; 706 s with other runs beside it). The budget stays missed; this note says why, and
what was tried.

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

## Where it stands

Seed 1 at ss_cold, alone on the machine: 1111 s before, 637 s after (KLU, reltol 1e-3, the
shorter timeline; `scripts/run_deck.py benches/cal.sp --corner ss --seed 1`, 2026-12-20),
with the same figures. The two thirds of the remaining time that the latches take would go only
with fewer transistors in them, and the clock-edge points only with a looser time step than
converged figures allow. A budget of 4 minutes asks for about a third of the converged run.
