# The `model` run is over its time budget

The architecture gives a `model` run at most 7 minutes (420 s) alone on one core at ss_cold,
and CI at most 55 minutes on 8 cores with the 15 `model` runs in it (design review, R3-12). A
`model` run is a whole `cal` run (its reads before and after and its 64 compares, all of which
the model takes) with a tail of 105 CALDAC writes, so it cannot cost less than a `cal` run,
which takes 414 s alone there (doc/notes/cal-run-time.md). The budget leaves the tail 6 s; it
costs about 70 s, and a `model` run about 480 s alone at ss_cold, about 60 s (15 %) over.

## What a run costs

Every run below shared the machine with six to eight other ngspice runs, so its CPU seconds
are not those of a run alone. Newton iterations do not depend on the load and are the measure
used here. A run alone costs about 6.36 ms an iteration at ss_cold (signoff's `cal` deck of
ss_cold sample 1 from CI's run of f9ae12b: 414 s, 65,075 iterations).

| Run (`signoff sim`, 2026-12-21) | Tail | Iterations | More than `cal` |
|---|---|---|---|
| `cal`, tt samples 1, 2 | none | 61,958, 61,057 | |
| `cal`, ss_cold samples 1, 2 | none | 63,808, 63,461 | |
| `model`, tt samples 1, 2 | one period a write | 69,736, 68,942 | 12.6 %, 12.9 % |
| `model`, tt samples 1, 2 | two periods a write | 70,824, 70,182 | 14.3 %, 14.9 % |
| `model`, tt samples 1, 2 | four periods a write | 72,757, 72,102 | 17.4 %, 18.1 % |
| `model`, ss_cold samples 1, 2 | four periods a write | 74,242, 73,913 | 16.4 %, 16.5 % |
| `model`, all 15 (doc/notes/model-bench.md) | four periods a write | 72,102 to 75,368 | |

At ss_cold a `model` run takes 1.165 times the iterations of the `cal` run of the same sample:
1.165 x 414 s is 482 s alone, with about 3 s for the comparator's `.noise`.

## Attempts

1. One period a write, the tail's first form: about 470 s alone at ss_cold. Its weights had not
   settled (up to 0.16 uA from those of two periods, doc/notes/model-bench.md), and with them
   the model's cell currents missed the in-place ones by up to 0.14 uA and put a code one step
   off at tt sample 1.
2. Two periods a write: 1.6 to 1.8 % more iterations than one, and the weights still moved.
3. Four periods a write, taken: 4.3 to 4.6 % more than one. Eight periods (5.1 % more than
   four, on one tt die) gave the same weights within 1.8 nA.
4. Fewer saved vectors: saving two more comparator nodes changed no iteration count (69,736
   with and without at tt sample 1), so the 21 switch currents and three controller lines cost
   output, not time points.

A write costs about 75 iterations at one period and about 100 at four: the bench's port lines
at the falling edge and the CALDAC lines at the rising edge each start a cluster of time
points and the CALDAC nodes settle after it; between events ngspice steps at its 5 ns limit,
so each further period adds about four points. 105 writes are the fewest that give six weights of 15
CALDACs, since each cell needs its state at code 0 besides the six others and a cell's code
after calibration can be any of them. What is left is the `cal` run inside the `model` run:
until `cal` meets its own 360 s, 420 s leaves no room for a tail, and with `cal` at 360 s a
`model` run would take about 420 s.

## CI

CI's run of f9ae12b took 2186 s on 8 cores, with 15 `cal` runs of at most 630 s each (8722 s
of ngspice time). Fifteen `model` runs at about 1.2 times a `cal` run each add about 10,500 s
of ngspice time, some 22 minutes on 8 cores if they share the machine as the `cal` runs do:
about 58 minutes in all against the architecture's 55, and the specification's aim of 30. This
is an estimate; CI has not run with the `model` bench. The 15 `model` runs took 50.4 minutes
here at three at a time.

## Measured alone

signoff's `model` deck of ss_cold sample 1 from CI's run of 5265c15, run again with
`/usr/bin/time ngspice -b model.sp` alone on the machine (2026-12-21): 427 s of CPU, 405.8 s of
analysis and 75,685 iterations; the comparator's `.noise` deck adds about 3 s. That is about
10 s over the 420 s budget, less than the 482 s estimated above from iterations. In CI's run
the 15 `model` runs took 653 to 783 s of ngspice CPU each with eight runs sharing the machine,
and `make test` took 4146 s (69.1 minutes) on 8 cores, against the architecture's 55.

