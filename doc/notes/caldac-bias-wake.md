# CALDAC bias branches disturb VBC at wake

With the cascoded CALDAC bias branches, VBN's wake at ss_cold (unary current within 0.1 % of its
final value after PD falls) went from 53 to 78 ns, and a unary cell with its CALDAC at +7 settled
in 167 ns at tt against 56 ns before. The branches' cascodes hang on VBC and leave triode while
VBPC and VBNC slew from their clamps on 8 uA each, so their channel charge returns into VBC after
VBN has settled (VBC 0.45 mV high at 65 ns). With the cascode gates on a separate source the wake
was 52.7 ns again.

With the sources at L = 0.7 the +7 and -7 cases took 153 to 182 ns (0.1 % of one cell, block
benches wakep7 and wakem7, tt, ss_cold, ff_hot): VBPC, about 1.2 pF of unit gates on an 8-unit
diode, slews 0.6 to 1.3 V on 8 uA and then settles with a 22 ns time constant. Fixed in the bias
block by a wake boost: for about 35 ns after PD falls a second feed of about three times each
CALDAC bias branch, with its own diode, works beside it, then switches off (no static current).
The same benches now give 105 to 130 ns at 0.1 % of a cell, 92 to 113 ns at 0.18 % (0.5 LSB of
full scale); wake0 (codes at 0) 57 to 79 ns before, 64 to 81 ns now.
