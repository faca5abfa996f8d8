# CALDAC bias branches disturb VBC at wake

With the cascoded CALDAC bias branches, VBN's wake at ss_cold (unary current within 0.1 % of its
final value after PD falls) went from 53 to 78 ns, and a unary cell with its CALDAC at +7 settled
in 167 ns at tt against 56 ns before. The branches' cascodes hang on VBC and leave triode while
VBPC and VBNC slew from their clamps on 8 uA each, so their channel charge returns into VBC after
VBN has settled (VBC 0.45 mV high at 65 ns). With the cascode gates on a separate source the wake
was 52.7 ns again. Not fixed: the cascode gates need their own VBC copy, or faster feed branches.
