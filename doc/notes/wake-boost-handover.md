# Wake boost hand-over steps VBN

The first wake boost for VBPC and VBNC used cascoded copies (gates on VBC) switched off after
75 ns: at the hand-over VBC fell 18 mV and VBN 4 mV (16 times the 0.1 % band), and the +7 wake
grew to 171 ns at tt. Without the cascodes VBN still stepped: the boost sink's drain falls by
VBPC when it opens and its gate-drain capacitance takes about 1.4 fC from IREF, which the pg
mirror carries into VBC eight times over. Fixed by ending the boost at about 35 ns, while VBN is
still slewing and absorbs the step; the boost copies have no cascode.
