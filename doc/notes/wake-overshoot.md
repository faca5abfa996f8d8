# Wake overshoot: VBN set by a replica without its cascode gate

The `wake` bench measured only the time to within 0.5 LSB, and the waveforms behind it showed
the output rising far above its final level at every power-down release: 15 to 52 % with +7 in
every unary code and 28 to 77 % with -7 over the nine corner and temperature points (CI's run of
6d1e0a1). The laser takes that at the start of every burst. The row `wake_overshoot` now holds
the peak above the level before power-down to 20 uA (5 LSB) in both code cases.

## Cause

The `wake` deck with the bias lines saved (extracted array, commit 8c4844c, 2026-12-21) gave, in
mA of IOUTP:

| Point | +7: final, peak | -7: final, peak |
|---|---|---|
| ss_cold, -40 C | 1.115, 1.696 at 72 ns (+52 %) | 0.911, 1.611 at 74 ns (+77 %) |
| ff_hot, 85 C | 1.141, 1.315 at 65 ns (+15 %) | 0.931, 1.197 at 67 ns (+29 %) |
| tt, 27 C (block bench below) | 1.126, 1.463 (+30 %) | 0.920, 1.352 (+47 %) |

At ss_cold nothing moves for 45 ns after PD falls, while IREF's 8 uA charges its diode and
copies (about 0.3 pF) from the clamp. Then PG falls, and VBN (64 uA into about 1.1 pF) and VBC
(about 40 uA into 1.3 pF) rise together. VBN's replica carries its current through a cascode
whose gate is VBC, so while VBC is low the replica's sources sit in triode and VBN climbs to
1.02 V against its final 0.845 V. The cells see the same VBN; when VBC arrives (0.84 of 1.13 V
at 65 ns) they carry that stale VBN's current, and the output peaks at 70 ns. VBN comes back
only as fast as the replica discharges it. The same sequence holds at tt and ff_hot.

With -7 the sourcing CALDACs hold every ICAS at VDD through power-down (VBPC is clamped to VSS,
which turns their units on). When the sources start, ICAS falls by 1.4 to 1.8 V and the cells'
cascodes draw their channel charge from VBC, which holds VBC back (a dip of 0.28 V at ss_cold
once VBN waited for VBC, attempt 1 below): the replica starves longer, which is why -7 peaks
higher. The same fall pulls VBPC down, which lowers the output. With +7, ICAS rises from VSS
and lifts VBNC by 20 mV through the sinking units, which raises it.

A cell's current moves about 1 % for 1 mV on VBN, and 0.03 % for 1 mV on its cascode gate (a
cell against the replica's cascode gate offset by -50 to +500 mV, bias op at tt, ss_cold,
ff_hot). So 20 uA on about 1.1 mA allows VBN about 2 mV above its final value.

## Attempts

A block bench served the attempts: the array with the 16 CALDACs, the switch and code lines
held at full scale with +7 or -7, the loads of `wake`, 1 us of power-down, at ss_cold, ff_hot
and tt (15 s a run). It ran on the schematic and on the drawn array's extraction with each
attempt's devices added to the netlist by hand. On the unchanged extraction it gives the `wake`
deck's waveform within 5 uA of the peak (1.691 against 1.696 mA at ss_cold).

| Attempt | Schematic, peak over final | Extraction with the change, peak over final | Block wake |
|---|---|---|---|
| 1. VBN held at VSS until VBC passes an inverter's threshold | 98 (+7), 334 uA (-7) at ss_cold | not run | 67 to 79 ns |
| 2. Attempt 1 and 0.2 to 1.2 pF from VBN to VBC | 0 uA at 0.8 pF | 0 to 32 uA at 0.8 pF (ff_hot, -7) | 97 to 136 ns at 0.8 pF |
| 3. The replica's cascode on a line of its own, VBCR | 0 to 1.1 uA | 3.6 to 51 uA (ss_cold, +7) | 76 to 108 ns |
| 4. Attempts 1 and 3, VBC's branch doubled | 0 to 0.006 uA | 0.04 to 5.8 uA | 78 to 108 ns |

Attempt 1 failed because VBC dips by 0.13 to 0.28 V when the cells' cascodes take their
channel charge, and the replica starves again. Attempt 2 gives VBC that charge as VBN rises,
but with -7 the demand comes about 8 ns later (ICAS must first fall from VDD), so the kick and
the dip miss each other, and VBC held low by the capacitor during its own rise cost 30 to 40 ns.
Attempt 3 keeps the replica fed whatever VBC does, but on the drawn array VBC rose 20 ns after
VBN: ICAS then rose with VBC while the sources were in triode, and their gate-drain capacitance
(about half the gate's there, 7 fF a unit) pushed VBN up. Attempt 4 is the design. VBC's branch
at 1.5 times in place of 2 gave up to 7.3 uA and 120 ns, and a slow release of the hold without
the doubled branch 5.4 uA and 130 to 138 ns.

## Fix

In spice/nepdac_bias.sp:

| Device | Change |
|---|---|
| `xmrc` | gate on VBCR in place of VBC |
| `xmp3`, `xrr`, `xmkr` | new: VBCR, a quarter-scale copy of the new VBC branch (two mirror units, w=1 l=41.2 high-resistance poly, one unit diode), within 2.1 mV of VBC at every corner and temperature |
| `xmp2`, `xr`, `xmk` | eight mirror units (was four), w=2 (was 1), four unit diodes (was two): twice the current, VBC's level within 2.2 mV of before at tt, ss_cold and ff_hot |
| `xhp`, `xhn` | new: an inverter on VBC (w=0.42, l=4 and l=8) |
| `xcn1` | gate on the inverter's output in place of PD |

VBN is now clamped until VBC is up, and in power-down VBC is clamped, so VBN is too. VBCR
carries no cell gate, so it is up as soon as PG is, and the replica never sees VBC's dips. The
weak pull-down of the inverter gives VBC about 10 ns to settle before VBN rises, and the doubled
branch wins back the cascodes' channel charge within the wake.

The bias draws 222 to 251 uA (bias bench, nine points) against 166 to 179 uA before: VBC's
branch 75 to 97 uA (was 37 to 48) and VBCR's about 20 uA. That is 2.2 to 2.5 times the
architecture's 100 uA block budget. The `fullscale` row is unchanged (-0.59 to +1.50 %), since
it reads the PMOS mirror's VBN branch.

## Figures

`wake` on the array's schematic (`signoff sim ... --schematic --at temp=-40,27,85`, the CALDAC
and ICAS wires of nepdac_core in place, 2026-12-21):

| Corner | t_wake_ns at -40, 27, 85 C | overshoot_ua, the larger of +7 and -7 |
|---|---|---|
| tt | 82.27, 88.59, 93.58 | 0.0005, 0.0013, 0.0006 |
| ss_cold | 83.97, 90.04, 95.18 | 0.0010, 0.0011, 0.0004 |
| ff_hot | 81.27, 87.87, 93.44 | 0.0017, 0.0004, 0.0008 |

The output comes from below in both cases; what is left is the simulator's settling. The wake
took 97.6 to 115.1 ns before.

The drawn array does not carry the new devices yet (layout/nepdac_array.py draws the old
bias), so the benches that hold it still see the old bias, and its LVS no longer matches the
schematic. Two scratch runs (build/, nothing committed) say what the drawn array will give:

- The drawn array's extraction with the new devices added to its netlist by hand, and 50, 30
  and 20 fF on VBCR, its diode node and the inverter's output, in a copy of the `wake` deck.
- A copy of layout/nepdac_array.py with the new rows: in BIAS, `xmrc` gated by `vbcr`, `xcn1`
  by `vbh`, `xmk` with four fingers, and `xmkr` (n, w=2.33 l=0.7), `xhn` (n, w=0.42 l=8) and
  `xhp` (p, w=0.42 l=4); in MIRROR, `xmp2` with eight fingers and `xmp3` (plvt, w=4 l=1, two);
  in RESISTORS, a second vbc to vk row (w=1 l=20; netgen merges the two into w=2) and vbcr to vkr
  (w=1 l=41.2); `vkr`, `vbcr` and `vbh` in the n channel, `vbcr` and `vbh` in the shared nets,
  `vbcr` in the mirror's nets and links. KLayout's deck and Magic's DRC find nothing in it,
  netgen matches it uniquely, and it measures 155.10 x 98.17 um (the bias n row sets the width),
  with 349 device instances against 336.

| Corner | Extraction with devices added: t_wake_ns, overshoot_ua at -40, 27, 85 C | Redrawn copy, extracted: t_wake_ns, overshoot_ua |
|---|---|---|
| tt | 104.2, 100.3, 104.7 ns; 8.07, 2.74, 1.50 uA | 107.0, 114.3, 119.2 ns; 1.66, 0.0002, 0.0001 uA |
| ss_cold | 108.3, 109.3, 106.1 ns; 8.43, 2.65, 1.67 uA | 108.0, 114.7, 119.6 ns; 2.35, 0.0002, 0.0002 uA |
| ff_hot | 93.9, 100.2, 105.5 ns; 5.16, 1.33, 1.01 uA | 106.8, 114.8, 120.6 ns; 0.0005, 0.0002, 0.0002 uA |

The larger of the two code cases is shown; +7 is the larger wherever the figure is above 0.1 uA.

The other rows on the bias, on the schematic with the new bias (2026-12-21):

| Bench | Figure | Before (CI, extracted) |
|---|---|---|
| `bias`, nine points | `lsb_error_pct` -0.59 to +1.50 %, 222 to 251 uA from VDD | -0.59 to +1.50 %, 166 to 179 uA |
| `headroom` (the schematic deck), tt, ss_cold, ff_hot | least margin 0.0965, 0.1077, 0.0859 V | 0.0857 V at ff_hot |
| `cells` | `ratio_err` 0.079 uA, `ratio_drift` 0.026 uA, `unary_sigma` 1.40 %, `trim_range` 4.35 uA | 0.078, 0.026 uA, 1.41 %, 3.37 uA |
| `calpath`, samples 1 to 5, tt, ss_cold, ff_hot | `calpath` at most 0.045 uA, `calpath_ref` at most 0.016 uA, `caldac_reach` at least 6.397 uA (ss_cold sample 2; 6.511 at tt) | 0.0105, 0.0018, 6.689 uA at tt |
| `supply`, tt | 0.4663 mA | 0.4085 mA |
| `cal` deck, sample 1 (scripts/run_deck.py), tt and ss_cold | INL 0.160 and 0.152 LSB, DNL 0.103 and 0.099 LSB (0.966, 1.138 and 0.610, 0.728 before calibration), no trim at its range | INL 0.24 to 0.35, DNL 0.10 to 0.21 LSB at tt, samples 1 to 5 |

The supply row keeps 22 % margin with the bias's extra current. A change in the number or order
of the bias devices changes every later mismatch draw of the schematic, so samples 1 to 5 on the
schematic are other dies than before, which is what moves `trim_range` and the `calpath`
samples (at ss_cold the CALDAC gave the same `calpath` figures to five digits on samples 1 to
5 with its switches of doc/notes/pd-kept-codes.md and without them).

## Cost

One `wake` run alone at ss_cold, 85 C takes 72.5 s of CPU on the schematic (13,886 iterations),
against 114 s for a run on the drawn array before. On the redrawn copy above the nine runs took
64.5 to 76.0 s each, two at a time (67.9 s at ss_cold, 85 C).

## The array redrawn

layout/nepdac_array.py now draws the new devices (the rows of the redrawn copy above, with the
second VBC resistor as a row of its own): 155.10 x 98.17 um, KLayout's and Magic's DRC clean,
LVS matched (`signoff run signoff/nepdac_array.toml`, 2026-12-21). With it, the wire estimates
of the wider array (41 fF a switch-gate line, 16 fF an ICAS line, 54 fF on VBNC and VBPC;
doc/notes/caldac-wires.md) and `signoff sim signoff/nepdac.toml wake --at temp=-40,27,85` on
the merge of 2026-12-21: `wake` 106.8 to 120.7 ns, `wake_overshoot` at most 2.58 uA (ss_cold,
-40 C), both met at all nine points. `pd` at ff_hot 0.2297 uA and `headroom` 0.0859 V in the same
session.
