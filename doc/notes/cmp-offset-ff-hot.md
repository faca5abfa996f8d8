# Comparator trip spread over its budget at ff_hot

The `cmp_trip` bench finds the comparator's trip point on each of 30 mismatch samples. With the
first cut's mirror (pfet_01v8_lvt W=400 L=0.5, 4.2 kohm degeneration of w=4 l=48) and
StrongARM input pair (W=8 L=0.5), the mean plus three sigma reached 1.03 uA at ff_hot against the
1 uA offset budget (0.88 uA at tt, 0.83 uA at ss_cold; sigma 0.33 uA at ff_hot, 2026-12-20).

The StrongARM's own offset, read as V(CALB) - V(CALA) at the clock edge of the trip-point compare,
had a sigma of 6.5 mV and explained about 0.18 uA of the spread: at the trip, the current
difference that CALB integrates for the 50 ns after the equaliser opens must make up that
voltage. The rest came from the mirror pair and its resistors. A mirror of twice the width
(W=800) reduced the mirror term but doubled the drain junction on CALB and left the spread at
0.28 uA.

Fix: the mirror at L=1 (twice the gate area, the same drain on CALB), resistors of w=8 l=96 (the
same 4.2 kohm on four times the area), and the input pair at L=1. `cmp_trip` then gives a sigma of
0.20 uA and a mean plus three sigma of 0.60 uA at tt, 0.54 uA at ss_cold and 0.66 uA at ff_hot.
The mirror's larger VSG lowers the bus at balance from 0.73 to 0.645 V at ss_cold (`cmp` bench),
the level that `calpath` already assumes; noise (0.028 to 0.030 uA), decisions (none wrong) and
decision time (2.1 to 2.4 ns) stay within their rows.
