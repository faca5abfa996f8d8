# Review findings and what covers them

Each finding of the design review (doc/design_review.rst) has a test or a run that fails
without its fix. The state says whether that test runs in CI now.

| Finding | Covered by | State |
|---|---|---|
| DR1 calibration buses starve the cell stack | `calpath` row (`calpath_err_ua` at most 0.1 uA, every corner); `cmp` prints the bus level at balance | runs in CI |
| DR2 search direction, final step, code ends | `ctrl` bench: unary 3 uA high, balance at +-6.5 and +-7.5 steps in both phases, stuck-high and stuck-low comparator, one wrong decision near balance, random cells, offsets and steps; planted fault `phase_b_sense` | runs in CI |
| DR3 memory on CALB | `cmp` row `wrong_decisions` (+-0.25 uA after +-7 uA, every corner) | runs in CI |
| DR4 noise and residual offset | `cmp` row `noise_ua` (an estimate from .noise); the model's yield over seeds | `cmp` runs in CI; the model is not built yet |
| DR5 the model row compares another chip | `model` bench with `draw_mismatch_ua` | not built yet (pending) |
| DR6 `wake` cannot fail when codes are lost | `wake` bench: controller in the deck, codes +7 then -7 over the port, PD at the controller's pin, read back, no figure unless the output fell below 1 LSB; post-script tests refuse lost codes and a live power-down | bench runs in CI; the planted fault that clears codes is not built yet (pending) |
| DR7 `pd` misses the worst state | `pd` bench with the controller and din alternating 0 and 255; `ctrl` bench checks that no line moves in power-down with din moving | runs in CI |
| DR8 PD, rst_n or cal_start mid-run | `ctrl` bench: PD and cal_start in every state of a whole run, rst_n mid-run, cal_start refused within 10 cycles of PD's fall | runs in CI |
| DR9 `cal` overruns CI | each `cal` run's time, from its log (`rusage`); the README's run record; three attempts in doc/notes/cal-run-time.md | measured; missed: 637 s alone at ss_cold against 240 s, listed in `signoff/pending` (`cal_run_time`) |
| DR10 `settle` window | `step` bench: band judged over the whole cycle against a later quiet cycle; `glitch_fall_lsb` printed; post-script tests with a falling-edge glitch | runs in CI |
| DR11 data handoff at the falling edge | `step` figure `pre_edge_lsb`; the latch bench's `hold_margin_ns`; the flow's timing of the launch | `step` and `latch` run in CI; the flow is not built yet |
| DR12 CALDAC range margin | `cells` row `ratio_err_ua`; rows `caldac_step_low`, `caldac_step_high`; the range flag printed by `cal` | runs in CI |
| DR13 wake-up margin | `wake` row | runs in CI |
| R2-1 one length makes sizing impossible | series strings for binary, dummy and temp sources; `inl_pre_lsb` printed beside `inl_lsb` by `cal` | runs in CI |
| R2-2 rst_n and unknown outputs | rst_n clears the codes; `reset` (Icarus) fails on any unknown output; `ctrl` bench's rst_n case | runs in CI |
