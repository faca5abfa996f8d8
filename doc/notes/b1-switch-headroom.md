# b1's narrow switches left its split devices near triode

With b1's switches at W = 0.42, 0.42 and 0.5 um, b1's two split devices had the least margin
of the array at full scale: 92 mV at ss_cold and 31 mV at ss, 1.62 V, 85 C (`headroom`, crossing
run of 2026-12-20), against the 50 mV of DR1. b1 carries 8 uA through switches as narrow as
b0's, at twice b0's current per width and with the higher threshold of a narrow device whose
source sits near 0.57 V, so its switch node was about 42 mV below the other groups'. The
`cells` bench showed it too: b1 at 0.986 of its share of the reference at ss, 1.62 V, 85 C.

b1's switches are now 0.84 um each, b0's current per width. The margin at full scale is 134 mV
at ss_cold and 68 mV at the crossing, and b1 is within 0.84 % of its share over the three
corners at -40, 27 and 85 C (`cells`, 2026-12-20).
