# `supply` ran out of time in CI

Seen in the CI run of e94e262 (2026-12-20): "at tt, ngspice had not finished after 10
minutes". Cause: the bench's time-out (`minutes = 10`) was set from a run with the machine
to itself; the run takes about 8 minutes alone at tt (1.5 us with a pulse clock, every
CALDAC sourcing), and more with eight runs sharing the machine, which signoff does at the end
of a whole run. Fix: `minutes = 20` for `supply`. The next CI run (e6c10c9) finished it:
0.2943 mA at tt. In the same step `pd` was cut from 5 to 3 us of power-down, after the
settling shown in benches/plan.py, so that the two long runs at the end of CI end sooner.
