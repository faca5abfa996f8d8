# `wake` read clock feedthrough as wake time

The first `wake` run gave 280 ns at tt, -40 C, while the output was back within 0.1 uA of its
level before power-down by 60 ns (+7) and 110 ns (-7). At full scale every falling clock
edge puts a 2.8 uA spike on the output load current, before power-down as well as after, so
the last exit from the 2 uA band was always the last edge before the window closed.

Fixed in the measurement: the last four clock periods before power-down are folded onto one
period, and the output after release is compared with that waveform at the same clock phase.
A repeating disturbance cancels; anything that settles does not (test with a spike at a fixed
phase in tests/test_macro_post.py).
