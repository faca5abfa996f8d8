# Bias mirror ratio off by 16 %

The first bias cut copied its 8 uA PMOS diode (pfet_01v8_lvt, w=2, l=0.5) into one w=16 device
for the 64 uA VBN branch. The `cells` bench at tt gave 55.4 uA unary cells in place of 64 uA
(mirror ratio 6.7 against 8), and at ff_hot the short length's drain-voltage error took the
cells to 74.8 uA and the bias to 104 uA from VDD. The mirror now uses equal w=4, l=1 units
(m=8 for the branch), and the IREF copy runs at l=1: 64.9 uA at tt, 69.6 uA and 97.6 uA at ff_hot.
