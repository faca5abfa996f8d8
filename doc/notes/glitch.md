# Glitch impulse of the 127-to-128 step

The `step` bench prints `glitch_pvs`, the glitch impulse of the major carry into the 50 ohm load.
It is the area of the IOUTP load current outside the band between its level before the step
(the mean from 23 to 21 ns before the clock edge) and its final level (the mean from 57 to 59 ns
after it), integrated from the clock edge over one period, times 50 ohm. An overshoot beyond
the final level and an undershoot beyond the level before the step both count, and the ramp
between the two levels does not. The integral is exact for the piecewise-linear waveform
(`benches/macro_post.py`). The specification sets no limit, so the own row `glitch` reports the
figure at every corner and temperature and gates nothing.

`signoff sim signoff/nepdac.toml step --at temp=-40,27,85 -j 2`, extracted array with the other
blocks as schematics, 2026-12-21:

| Corner | -40 C (pV s) | 27 C (pV s) | 85 C (pV s) |
|---|---|---|---|
| tt | 0.686 | 0.687 | 0.687 |
| ss_cold | 0.742 | 0.723 | 0.713 |
| ff_hot | 0.644 | 0.654 | 0.661 |

The impulse comes 1 to 5 ns after the clock edge and has two lobes. The output first dips
below its level before the step, by 38 to 57 uA at its deepest, and stays more than half an
LSB below it for 0.23 to 0.47 ns (0.39 to 0.45 pV s). It then rises above its final level by
10 to 20 uA (0.26 to 0.29 pV s). The dip is most of the binary cells' 60 uA, as if they leave
the output before unary cell 7 arrives. The clock's falling edge 10 ns after the step adds at
most 0.0002 pV s.
