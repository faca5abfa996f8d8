# Power-down current with the codes a die keeps

The `pd` bench reset the controller, so every calibration code was 0 in power-down, which no
calibrated die holds. It now writes +7 into all 16 codes over the code port and holds
power-down, wakes, writes -7 and holds power-down again (the port takes no write in
power-down). Each case's figure is the mean of the VDD pin and both outputs over 0.8 us that
starts 0.6 us into its power-down, and the code of cell 0 is read back on the port in each
window. `i_pd_pos_ua` and `i_pd_neg_ua` are printed, and `i_pd_ua`, which the row reads, is the
larger.

## Cause

In power-down VBNC is clamped to VDD and VBPC to VSS, so every CALDAC unit is on. With a
sinking code the sinking switches hold ICAS at VSS, and the sourcing switches, off, stand across
the whole supply between their units (at VDD) and ICAS. They were pfet_01v8 of l=0.15, which
leak far more than the kit's other short devices at ff_hot. A deck of one device of w=2 um
with the gate on its source and 1.98 V across it (ff_hot, 2026-12-21) gave, in nA:

| Length (um) | pfet_01v8 | pfet_01v8_hvt | nfet_01v8 |
|---|---|---|---|
| 0.15 | 95.3 | 0.025 | 0.112 |
| 0.25 | 0.0038 | 0.0027 | 0.0115 |
| 0.35 | 0.0029 | 0.0024 | 0.0120 |
| 0.5 | 0.0043 | 0.0024 | 0.0103 |

With a sourcing code ICAS sits at VDD and the sinking switches (nfet_01v8, l=0.15) take the
supply, at about a thousandth of that leakage.

## Fix

The three sourcing switches of each CALDAC are l=0.35 (spice/nepdac_caldac.sp), with the same
widths. They conduct 1 to 4 uA with their gate at VSS, so the longer channel costs nothing in
the CALDAC's step (`calpath` at ss_cold, samples 1 to 5, gave the same figures to five digits
with l=0.15 and l=0.35), and each CALDAC keeps its 12 devices.

## Figures

The `pd` bench at ff_hot (2026-12-21), in uA:

| Array | CALDAC switches | +7 | -7 |
|---|---|---|---|
| drawn, extracted | l=0.15 (before) | 1.199 | 0.210 |
| drawn, extracted | l=0.35 | 0.190 | 0.190 |
| schematic, with the bias of doc/notes/wake-overshoot.md | l=0.35 | 0.226 | 0.227 |

The limit is 2 uA and the architecture's budget 1 uA with any codes kept. At ss_cold the same
bench gives 0.0083 and 0.0084 uA (schematic). The CALDAC and ICAS wires of nepdac_core were in
place in every run.

The current falls slowly through power-down as floating nodes settle. In one 6.84 us run at
ff_hot (schematic, the first version of the timeline below) with 3 us of power-down a case, the
mean over 0.8 us from 0.6 us was 0.226 (+7) and 0.227 uA (-7), and over the last 1 us of each
power-down 0.218 and 0.219 uA, so the windows read the higher figure.

## Cost

din alternates 0 and 255 only while power-down is high and rests at 255 while the codes are
written and the macro wakes, since a toggling din there only adds latch edges. One run alone at
ss_cold takes 72.8 s of CPU (schematic, 17,117 iterations), against 184 s for the 3.3 us run
with codes 0 and 235 s for a first version of this timeline with din toggling throughout.

The controller's d_cosim instance prints "XSPICE time is behind vtime" twice in that run (19
times in the first version). The code read back in each window shows that every write landed.
