# CALDAC step under 0.9 uA at ss_cold

The `calpath` bench gave steps of 0.96 to 0.98 uA at tt and 1.02 to 1.05 uA at ff_hot, but 0.84
(sourcing) to 0.90 uA (sinking) at ss_cold. The units work at ICAS (about 0.3 V) while the VBNC
diode sat at 0.77 V of drain, and the 8 uA feed came through the pg mirror (pfet_01v8_lvt, l=1),
whose copy error was -0.5 % at ss_cold, +3.8 % at tt and +7.6 % at ff_hot. The two errors
cancelled at tt and ff_hot only. Lowering the diode drains through 56 k resistors made ss_cold
worse (0.73 uA).

Fixed in the bias block. An NMOS copy of IREF under a cell-density cascode (gate VBC, so its drain
sits at the ICAS level) feeds the VBPC diode directly, and eight sourcing units on VBPC feed a
low-voltage cascoded VBNC diode whose unit drains also sit at the ICAS level. `calpath` now gives
0.979 to 0.996 uA at tt, 0.959 to 0.988 uA at ss_cold and 0.964 to 0.990 uA at ff_hot.
