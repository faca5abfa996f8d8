# The `cal` run takes twice its time budget

The first whole `cal` run (10.1 us of the macro with the controller) had not finished after
5 CPU-minutes for its first 1.2 us. Two causes. ngspice caps the internal step at the print
step, so `tran 0.1n` forced ten points a nanosecond everywhere; and each edge of the PULSE
clock is a breakpoint after which the step restarts near 1 ps, about 50 points a cycle even
with the latch clock stopped.

Fixed in the deck: `tran 1n 10.1u 0 5n` (the step limit set apart from the print step), and
a sine clock in `cal` and `wake`, which sets no breakpoints (18 points a cycle with the latch
clock stopped). The controller and the clock buffer only use its crossing. `step`, `pd` and
`supply` keep the sharp clock.

Still over budget: a run took 7.7 minutes at tt and 8.0 at ss_cold on one core (seed 1,
`make cal`), against DR9's 4 minutes. 19,600 time points cost 11 to 20 ms each for about
880 transistors; 12,000 of them fall in the 80 compare slots, mostly while the calibration
buses slew after each code change. reltol 1e-3 gave the same INL and no shorter run.
