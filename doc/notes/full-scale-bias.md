# Full scale low at ss_cold: the bias mirror's drain voltage

The `cal` bench of CI's run of b6f784f gave an LSB (the binary cells and the dummy after
calibration, over 16) of 3.45 to 3.68 uA at ss_cold, 3.73 to 3.96 uA at tt and 3.95 to 4.17 uA
at ff_hot on samples 1 to 5, against 4 uA. The CALDAC step is 1 uA absolute, so a low LSB makes
the calibration's residual larger in LSB, and ss_cold sample 5 missed `inl` with 0.5645 LSB at
3.635 uA (doc/notes/inl-quantisation.md).

## Cause

VBN's 64 uA branch was a PMOS mirror (`xmp1`, eight w=4 l=1 units of `xmp0`'s 8 uA diode)
driving VBC, with the VBC-to-VBN resistor and the replica below it. Its drain sat at VBC, so its
source-drain voltage was VDD - VBC while the diode's was its own VSG. An operating point of the
bias alone on an ideal 8 uA IREF (the deck of the `bias` bench reading `xmp1`, on the block as in
b6f784f, 2026-12-20) gave:

| Corner | -40 C | 27 C | 85 C | VDD - VBC | diode VSG |
|---|---|---|---|---|---|
| tt | 62.59 | 63.45 | 64.10 uA | 0.64 V | 0.81 to 0.64 V |
| ss_cold | 59.37 | 60.23 | 60.68 uA | 0.42 V | 0.89 to 0.72 V |
| ff_hot | 65.18 | 65.91 | 66.65 uA | 0.87 V | 0.73 to 0.57 V |

At l = 1 the drain-voltage difference alone moves the copy by -7.2 to +4.1 %. The samples add
their own: on the bias alone (schematic, where an `m` device takes one draw) the branch spread
with a sigma of 2.2 uA at tt and 2.5 uA at ss_cold.

## Fix

The branch now lands on VBN, and VBC has a branch of its own (`spice/nepdac_bias.sp`):

- A low-voltage cascode on the PMOS mirror. The diode side is `xmp0` under `xmq0` with the
  mirror gates at the top of `xrb` (w=1 l=20) and the cascode gates at its foot, so that
  IREF's copy through `xrb` holds both mirror devices at one source-drain voltage of about 0.2 V.
  `xmq1` puts the 64 uA on VBN, where VDD - VBN is 0.78 V at ss_cold. The cascodes are at l=2:
  at l=0.5 their drain-voltage pull on VSG left the two mirror devices 25 mV apart at ff_hot and
  the copy 2.2 % high.
- IREF reaches the PMOS side through four copies (32 uA) in place of one. With one copy the
  cascode gates (about 1.2 pF) slewed on 8 uA and a model of the wake (the bias with lumped gate
  loads) took 180 to 200 ns; with two copies the `wake` bench took 107.7 to 129.7 ns at ss_cold.
  In the drawn array the four copies are four devices with their own draws, which average;
  the schematic's `m=4` takes one draw for all four.
- VBC = VK + I R, with `xmp2` (four units of the mirror, 37 to 48 uA) into `xr` (w=1 l=20) and
  `xmk`, two unit sources as a diode at VBN's density. The branch is uncascoded (VDD - VBC is
  0.49 V at ss_cold), so its current follows its drain voltage, which moves only the ICAS level.
  VBC is 1.13 V at ss_cold, -40 C against 1.20 V before, which gives the split devices more room.
- Every source is still the unit on VBN and the replica four units (R3-9). The new nodes clamp
  through the old ones in power-down: PG is held at VDD, so PC follows it through `xrb`, and VK
  follows VBC to VSS through `xr`.

The bias draws 166 to 179 uA from VDD (`bias`, 172 uA at tt) against 100 to 108 uA before.
Both exceed the architecture's 100 uA block budget; the macro's supply row keeps its margin. The array grew from 128.19 x 85.35 um to 142.06 x
93.97 um (13,350 um2 as signoff measures it): the mirror sits in a well of its own over the n
group, and the two resistors lie in two rows beside the CALDAC bias.

## Figures

The `bias` bench (2026-12-20), VBN's branch in uA:

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 64.01 | 64.15 | 64.36 |
| ss_cold | 63.62 | 63.69 | 63.80 |
| ff_hot | 64.39 | 64.61 | 64.96 |

That is -0.6 to +1.5 %. What is left sits at ff_hot, 85 C, where the diode's VSG is 0.57 V:
the mirror device and the diode's cascode share it, so the mirror devices run at the edge of
saturation and the 4 mV between the two cascodes' sources moves the copy. Over samples 1 to 5 on the schematic the branch spread with a sigma of
0.93 uA at tt and 1.45 uA at ss_cold (2.2 and 2.5 uA before).

Runs on the drawn array (extracted, 2026-12-20; the other blocks on the schematic):

| Run | Before (CI, b6f784f) | After |
|---|---|---|
| `cells`, reference over 16 (nominal) | not run | 4.013, 3.975, 4.070 uA at tt, ss_cold, ff_hot |
| `headroom`, least margin | 0.0764 V at ss_cold | 0.106 V at ss_cold, 0.0857 V at ff_hot (the least) |
| `wake`, ss_cold and ff_hot at -40, 27, 85 C | 77.5 to 89.8 ns (every corner) | 97.6 to 115.1 ns |
| `pd`, ff_hot | 0.3456 uA | 0.3299 uA |
| `supply`, tt | 0.336 mA | 0.403 mA |
| `cells` `ratio_err`, `ratio_drift` | 0.061, 0.017 uA | 0.078, 0.026 uA |
| `cells` `unary_sigma` (tt), `trim_range` | 1.442 %, 4.72 uA | 1.406 %, 3.75 uA |
| `calpath` CALDAC steps, smallest and largest | 0.829, 1.132 uA | 0.774, 1.154 uA |
| `calpath` CALDAC reach | 6.784 uA | 6.689 uA |

The reference over 16 is still 1.7 % high at ff_hot, so the 1 % aim holds at tt and ss_cold
only. A change in the number or order of devices changes every later device's mismatch draw,
so samples 1 to 5 are new dies: the sample rows above (`unary_sigma`, `trim_range` and the
CALDAC steps) compare different draws, and the CALDAC and its bias themselves are unchanged.
The smallest CALDAC step (0.774 uA at tt sample 1) was already short of 0.9 uA.

## INL design attempt 1

With ideal binary cells and every unary cell left uniformly within one 1 uA CALDAC step, the
end-point INL over 20,000 draws (numpy default_rng(1), model/linearity.py, the command of
doc/notes/inl-quantisation.md) exceeds 0.5 LSB on 1.33 % of draws at 3.635 uA, 0.38 % at 4.0 uA
and 0.81 % at 3.80 uA, the lowest LSB of the `cal` runs below (mean 0.281 LSB, 7.3 % of draws
over 0.4 LSB).

The `cal` bench at ss_cold on samples 1 to 5 (extracted array, 2026-12-20; new dies, as said
above):

| Sample | inl_lsb | dnl_lsb | lsb_ua | INL before calibration |
|---|---|---|---|---|
| 1 | 0.2092 | 0.1235 | 3.8018 | 0.7829 |
| 2 | 0.1804 | 0.1300 | 4.0243 | 0.6040 |
| 3 | 0.2463 | 0.2047 | 3.9592 | 0.6019 |
| 4 | 0.3388 | 0.2076 | 3.9227 | 0.8509 |
| 5 | 0.2004 | 0.1378 | 3.8888 | 0.6417 |

Every trim stayed in range (range_flag 0) and calibration took 8.45 us (these runs had the
controller of five compares a trim; CI's run of f9ae12b, with four, gave the same five figures). The LSB now spreads
3.80 to 4.02 uA against 3.45 to 3.68 uA in CI's run of b6f784f; what is left is the master's
and the replica's own mismatch, which the bias cannot remove. The quantisation figure above
says that about one die in 120 still misses 0.5 LSB at the lowest of these LSBs, against one in
75 before, so `inl` stays a yield figure of the 1 uA step: this attempt narrows the tail and
does not close it.
