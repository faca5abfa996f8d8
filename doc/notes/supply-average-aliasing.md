# Supply current read low: the mean sampled the clock spikes on a grid

`benches/waves.py` took a window's mean as the average of 401 points interpolated on an even
grid. The supply current of the `supply` bench is a train of sub-nanosecond spikes at the clock
and latch edges on a small DC level, and a grid of 2 ns (800 ns window) or 0.8 ns (320 ns)
lands on the spikes as it happens: the same waveform gave 0.2251 mA from the grid, where its
exact mean over the same window is 0.3329 mA.

Run: the `supply` deck of the working tree of 2026-12-20 at tt (34 fF gate wires, 1.5 us), alone
on one core, 387 s; figures from `python3 benches/macro_post.py supply` on its waveform before
and after the fix. The README's earlier supply figures (0.2943 mA, CI run of e6c10c9, and
0.2975 before it) came from the grid and were low by about that much.

Fix: `mean_over` integrates the piecewise-linear waveform exactly (trapezoids over the
simulator's own points, the window's ends interpolated in). The step's read windows, the
`pd` current and the `cal` bench's cell reads use the same function; their windows are quiet,
so the change there is small, and the next CI run gives their figures.

The same run shortened to 0.9 us (20 toggling cycles, the last 16 averaged: eight periods of
the alternating pattern) gave 0.3329 mA as well, in 190 s alone; `benches/plan.py` and
`benches/supply.sp` now run that timeline. The specification's limit is 0.6 mA at tt.
