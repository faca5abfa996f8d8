# Master split devices at 2.6 by 2.6 um ran the reference high

With the master's 16 split devices at W = L = 2.6 um, the `cells` bench (tt, 2026-12-20) gave
the reference 0.664 uA above a unary cell, with 0.578 uA at -40 C and 0.763 uA at 85 C. The long
split devices have a lower threshold than the unary cells' L = 0.5 cascode, so at the same
current per square their gate-source voltage is lower and ICASM sits about 38 mV above a unary
ICAS. The four unit sources of a cell have about 17 uS of output conductance at 64 uA, which
turns that into the 0.66 uA.

A DC sweep of the split width at L = 1, 1.5, 2, 2.3, 2.6, 2.9 and 3.5 um (master against one
unary cell, tt, ss_cold and ff_hot at -40, 27 and 85 C) gave the width of zero error at each
length. At L = 2.6 it is 1.72 to 1.76 um over all nine conditions. At L = 3.5 it moves from 2.10
to 2.31 um and at L = 1 from 0.82 to 1.01 um, so the drift grows on either side. The split
devices are now W = 1.75, L = 2.6 um. The `cells` bench then gave `ratio_err_ua` of 0.009 to
0.046 uA over tt, ss_cold and ff_hot at -40, 27 and 85 C, and `ratio_drift_ua` of 0.022 (tt),
0.009 (ss_cold) and 0.030 uA (ff_hot) (2026-12-20, with b1's wider switches).

The narrower device costs matching. Over samples 1 to 5 at tt, b0 and the dummy spread by 1.4 and
2.1 % against a sixteenth of the reference, b1, b2 and b3 by 0.9, 0.7 and 0.4 % against their
shares, about 1.6 % a branch. Its saturation voltage is also higher than the cascode's (0.166 V
against 0.120 V at ss_cold), which sets the least headroom margin of the array (`headroom`,
0.076 V with the binary cells on CALB at 0.65 V, ss_cold).
