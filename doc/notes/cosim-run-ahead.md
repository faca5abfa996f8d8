# The controller runs ahead of the circuit

The controller runs in ngspice through d_cosim (Verilator). When ngspice proposes a time step,
d_cosim advances the controller to its next event, a clock edge, with the inputs of that
proposed step. If ngspice then rejects the step and takes an earlier time point, the
controller cannot step back: it logs "XSPICE time is behind vtime" with both times and keeps
what it did at the edge. An input that changed between the accepted time and the edge would
reach the controller late.

## Count per bench

Each macro bench was run once at tt on the design of this note's date (2026-12-21, the array
extracted), and the messages were counted in its log. `cal` prints its own count as
`cosim_behind`.

| Bench | Run | Messages | Edges the controller had run to | Ahead by at most |
|---|---|---|---|---|
| `cal` | `signoff sim ... cal --corner tt,ss_cold,ff_hot --samples 5 -j 2`, tt sample 1 | 13 | 7 comparator clock rises, 5 slot ends (where it takes the comparator's output), 1 other | 3.29 ns |
| `cal`, all 15 runs | the same | 9 to 24 a run, 261 in all | 196 rising edges and 63 falling edges in the calibration, 2 in the reads before it | 3.45 ns |
| `wake` | `signoff sim ... wake --corner tt --at temp=27` | 0 | | |
| `step` | `signoff sim ... step --corner tt --at temp=27` | 0 | | |
| `pd` | `signoff sim ... pd --corner tt` | 5 | rising edges at 130, 150, 190, 230 and 270 ns | 1.4 ns |
| `supply` | `signoff sim ... supply --corner tt` | 0 | | |

The same count in every run of CI's run of c7482ef (2026-12-21), on the design with the wake fix
and the `pd` bench that keeps +7 and then -7 in every code:

| Bench | Runs | Messages |
|---|---|---|
| `cal` | 15 (tt, ss_cold, ff_hot, samples 1 to 5) | 6 to 16 a run, 165 in all |
| `wake` | 9 | 0 |
| `step` | 9 | 0 |
| `pd` | 1 (ff_hot) | 2, at the rising edges of 470 ns and 1.97 us |
| `supply` | 1 (tt) | 0 |

The two in `pd` fall at the rising edge 30 ns after PD rises, while din alternates at the
falling edges, and at a rising edge of the code writes after the first power-down, whose pins
change at the falling edges: every input had held for 10 ns before each edge, and each case's
code read back in power-down was the one written.

## Why they are harmless here

Every input of the controller had settled well before the edge that the controller ran to.

- The comparator's output is taken at the rising edge that ends a compare slot. The
  comparator decides within 4 ns of its clock's rise, 20 ns before that edge: in the
  15 runs its output settled 16.4 ns or more before every such edge, and 16.6 ns or more
  before each of the 82 that the controller ran to, against at most 3.45 ns of running ahead.
  No output change fell inside a window that the controller ran across. At the other edges
  of a slot the controller does not read it, and the falling edges (the equaliser's
  opening) read no input at all.
- The bench's pins (din, the code port, cal_start, rst_n) change at falling clock edges,
  10 ns before the rising edge that takes them, and PD in `wake` and `pd` at falling edges
  too. The `pd` run's five messages fall at rising edges of the din alternation before PD
  rises at 300 ns, when din had held for 8.6 ns or more.
- The `cal` bench replays the decisions read in place through the search; they must give the
  controller's 16 codes, or the bench fails. They did on all 15 runs, so no decision was
  taken late.

Nothing was mended. A bench whose input could change within a few nanoseconds of a clock edge
(PD released asynchronously, for example) would need the same check again.
