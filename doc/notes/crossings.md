# Crossed corners

Each block's shortest bench was run once, outside CI, at five conditions that the
specification's ranges allow beyond the three locked corners, with `signoff sim` on a scratch
configuration (build/crossings.toml: `include = "signoff/nepdac.toml"` and five [[corner]]
entries). The locked corners stay as they are.

| Name | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_rlow | ss | 1.62 V | -40 C | low (the locked ss_cold has them high) |
| ff_hot_rhigh | ff | 1.98 V | 85 C | high (the locked ff_hot has them low) |

Rows with `at = {temp = ...}` (latch) run at -40, 27 and 85 C at each of these as at every
corner. All runs 2026-12-20, on the drawn array as extracted wherever the bench holds it.

## Results

| Bench | Rows | Worst at the crossings | Where | Outcome |
|---|---|---|---|---|
| `cmp` | cmp_noise (0.05 uA), cmp_decisions (0) | 0.0321 uA; 0 wrong decisions | ff_cold; all five | met |
| `cmp_trip`, 30 samples | cmp_offset (3 sigma, 1 uA) | 0.696 uA | ff_cold | met |
| `cells` | ratio_err (0.3 uA), ratio_drift (0.25 uA) | 0.144 uA; 0.020 uA | ff_hot_low | met |
| `cells`, samples 1 to 5 | trim_range (6.3 uA) | 5.48 uA | ff_cold sample 5 | met |
| `cells`, samples 1 to 5 | ratio_err_samples (0.3 uA) | 2.07 uA | ff_cold sample 5 | missed, as at the locked corners (signoff/pending) |
| `cells`, samples 1 to 5 | unary_sigma (1.6 %, a typical-corner row) | 1.70 % mean | ff_cold | above the typical corner's budget; the row is the typical corner's alone |
| `headroom` | headroom (0.05 V) | 0.0500 V | ss_hot_low, a split device in phase A | met with no margin left |
| `latch` | latch_cross (1 ns), latch_level (1.3 V) | 0.728 ns; 1.339 V | ss_hot_low -40 C; ff_hot_low -40 C | met |
| `latch` | latch_supply (60 uA) | 130.6 uA | ff_hot_rhigh | missed, as at the locked corners (signoff/pending) |
| `calpath`, samples 1 to 5 | calpath, calpath_ref (0.1 uA) | 0.0164 uA; 0.0325 uA | ss_cold_rlow sample 4; ss_hot_low sample 1 | met |
| `calpath`, samples 1 to 5 | caldac_step_low (0.9 uA), caldac_step_high (1.1 uA) | 0.751 uA; 1.154 uA | ss_cold_rlow sample 3; ff_hot_rhigh sample 2 | missed, as at the locked corners (signoff/pending) |
| `calpath`, samples 1 to 5 | caldac_reach (6.3 uA) | 6.547 uA | ss_cold_rlow sample 1 | met |

Runs: `signoff sim build/crossings.toml BENCH --corner ss_hot_low,ff_cold,ff_hot_low,ss_cold_rlow,ff_hot_rhigh`
(with `--samples 5` for `calpath`; `cmp_trip` and the `cells` rows with samples take them from
the row). `cmp` and `cmp_trip` were run on the comparator as it stands (its last change,
doc/notes/cmp-offset-ff-hot.md, came before these runs); `cells`, `headroom`, `latch` and
`calpath` on the merged design of 2026-12-20 (split master, CALDAC attempt 2 of
doc/notes/caldac-mismatch.md, 20-transistor latch). The `latch` runs had the gate-wire estimate
of 34 fF; it is 36 fF since (doc/notes/switch-gate-wires.md), which moved the locked corners' worst
`latch_cross` from 0.728 to 0.740 ns and `latch_level` from 1.3757 to 1.3780 V (both at ss_cold,
-40 C); the crossings were not run again with it.

## What failed, and what was done

- Nothing that is met at the locked corners failed at a crossing.
- The rows that miss at the locked corners miss at the crossings too, by about as much:
  `latch_supply`, `caldac_step_low` and `caldac_step_high`, and `ratio_err_samples`; each is
  listed in signoff/pending with its analysis.
- `headroom` at ss_hot_low has no margin left: 0.0500 V against 0.05, on the split devices of
  the binary cells in phase A, with CALB at the comparator's balance level of 0.860 V and VBC
  raised by the high resistor. The figure holds at the locked corners with 0.076 V (ss_cold).
  Before this run the headroom bench held both buses at a fixed 0.65 V at 1.62 V, which gave
  -0.009 V at ss_hot_low; the comparator's own balance level is 0.86 V there, so the bench now
  takes the level from the comparator's schematic as `calpath` does.
- Design review R3-7's near-misses (`calpath` 0.0996 uA at ff_hot_low, the smallest CALDAC step
  0.920 uA at ss_cold_rlow) came from the first cut: `calpath` now holds by a wide margin at
  every crossing, and the CALDAC steps miss on mismatch samples at every condition.

## Again, after the cascoded bias mirror

The cascoded bias mirror (doc/notes/full-scale-bias.md) moved VBN, VBC and the ICAS levels, and
the array it widened took the gate-wire estimate to 39 fF, so the benches that see them were run
again at the five crossings on the design of CI's run of f9ae12b (2026-12-20, `signoff sim
build/crossings.toml bias wake cells headroom latch` and `calpath --samples 5`, the same
corners). `cmp` and `cmp_trip` were not run again: the comparator is unchanged.

| Bench | Rows | Worst at the crossings | Where | Outcome (before) |
|---|---|---|---|---|
| `bias` | fullscale (within 2 %) | +1.54 % | ff_hot_rhigh, 85 C | met (a new row) |
| `wake` | wake (150 ns) | 115.1 ns | ss_hot_low, 85 C | met |
| `cells` | ratio_err (0.3 uA), ratio_drift (0.25 uA) | 0.145 uA; 0.026 uA | ff_hot_low; ff_cold | met (0.144; 0.020) |
| `cells`, samples 1 to 5 | trim_range (6.3 uA) | 3.86 uA | ff_cold sample 5 | met (5.48) |
| `cells`, samples 1 to 5 | ratio_err_samples (0.3 uA) | 1.01 uA | ff_cold sample 2 | missed, as at the locked corners (2.07) |
| `cells`, samples 1 to 5 | unary_sigma (1.6 %, a typical-corner row) | 1.70 % mean | ff_cold | above the typical corner's budget, as before (1.70) |
| `headroom` | headroom (0.05 V) | 0.0697 V | ff_hot_low | met, with margin now (0.0500 at ss_hot_low) |
| `latch` | latch_cross (1 ns), latch_level (1.3 V) | 0.767 ns; 1.348 V | ss_hot_low -40 C; ff_hot_low -40 C | met (0.728; 1.339) |
| `latch` | latch_supply (60 uA) | 140.2 uA | ff_hot_rhigh | missed, as at the locked corners (130.6) |
| `calpath`, samples 1 to 5 | calpath, calpath_ref (0.1 uA) | 0.0257 uA; 0.0098 uA | ss_cold_rlow sample 3; ss_hot_low sample 2 | met (0.0164; 0.0325) |
| `calpath`, samples 1 to 5 | caldac_step_low (0.9 uA), caldac_step_high (1.1 uA) | 0.681 uA; 1.187 uA | ss_cold_rlow sample 1; ff_cold sample 4 | missed, as at the locked corners (0.751; 1.154) |
| `calpath`, samples 1 to 5 | caldac_reach (6.3 uA) | 6.453 uA | ss_cold_rlow sample 2 | met (6.547) |

The samples of `cells` and `calpath` are new dies since the bias change (its devices come
before the array's in the netlist, so every later mismatch draw moved), so the sample rows
compare other draws than before. Nothing that is met at the locked corners failed at a
crossing. The least headroom at any crossing is now 0.0697 V (ff_hot_low), and ss_hot_low, which
had 0.0500 V, has 0.077 V: VBC is set by its own branch now and sits lower at the slow corner
(1.13 against 1.20 V at ss_cold, -40 C, doc/notes/full-scale-bias.md).


## The comparator on the real cell

Once the comparator's fixture held the array's own source and cell (doc/notes/cmp-real-cell.md),
`cmp` and `cmp_trip` were run again at the five crossings (2026-12-21, `signoff sim
build/crossings.toml cmp cmp_trip`, the same corners, on the comparator schematic of commit
6678eba).

| Bench | Rows | Worst at the crossings | Where | Outcome (stand-in cell) |
|---|---|---|---|---|
| `cmp` | cmp_noise (0.05 uA), cmp_decisions (0) | 0.0457 uA (0.0382 to 0.0457); 0 wrong decisions | ff_cold; all five | met (0.0321) |
| `cmp_trip`, 30 samples | cmp_offset (3 sigma, 1 uA) | 0.644 uA (-0.494 to 0.644 over the five) | ss_cold_rlow | met (0.696) |

The real cell's flicker noise takes the noise estimate to within 9 % of its limit at ff_cold, as
at the locked ss_cold (0.0472 uA).

## Again, after the wake fix

The wake fix (doc/notes/wake-overshoot.md) added devices to the bias and redrew the array
(155.10 x 98.17 um), the CALDACs' sourcing switches grew to l=0.35 (doc/notes/pd-kept-codes.md),
and the wire estimates grew with the array (doc/notes/caldac-wires.md), so every bench that
holds them was run again at the five crossings on the merge of 2026-12-21 (`signoff sim
build/crossings.toml bias wake cells headroom latch pd` and `calpath --samples 5`, the same
corners; the drawn array as extracted wherever the bench holds it).

| Bench | Rows | Worst at the crossings | Where | Outcome (before) |
|---|---|---|---|---|
| `bias` | fullscale (within 2 %) | +1.54 % | ff_hot_rhigh, 85 C | met (+1.54 %) |
| `wake` | wake (150 ns), wake_overshoot (20 uA, a new row) | 121.4 ns; 2.58 uA | ss_cold_rlow 85 C; ss_hot_low -40 C | met (115.1 ns) |
| `pd` | pd_current (2 uA), with +7 and -7 kept | 0.2297 uA | ff_hot_rhigh | met (a new case) |
| `cells` | ratio_err, ratio_drift | 0.145 uA; 0.026 uA | ff_hot_low; ff_cold | met (0.145; 0.026) |
| `cells`, samples 1 to 5 | trim_range (6.3 uA) | 4.61 uA | ff_cold sample 5 | met (3.86) |
| `cells`, samples 1 to 5 | ratio_err_samples (0.3 uA) | 1.16 uA | ff_cold sample 5 | missed, as at the locked corners (1.01) |
| `cells`, samples 1 to 5 | unary_sigma (1.6 %, a typical-corner row) | 1.53 % mean | ff_cold | within the typical corner's budget (1.70) |
| `headroom` | headroom (0.05 V) | 0.0698 V | ff_hot_low | met (0.0697) |
| `latch` | latch_cross (1 ns), latch_level (1.3 V) | 0.780 ns; 1.343 V | ss_hot_low -40 C; ff_hot_low -40 C | met (0.767; 1.348) |
| `latch` | latch_supply (60 uA) | 143.9 uA | ff_hot_rhigh | missed, as at the locked corners (140.2) |
| `calpath`, samples 1 to 5 | calpath, calpath_ref (0.1 uA) | 0.0211 uA; 0.0102 uA | ss_cold_rlow sample 4; ss_hot_low sample 2 | met |
| `calpath`, samples 1 to 5 | caldac_step_low (0.9 uA), caldac_step_high (1.1 uA) | 0.731 uA; 1.169 uA | ss_cold_rlow sample 4; ff_cold sample 1 | missed, as at the locked corners (signoff/pending) |
| `calpath`, samples 1 to 5 | caldac_reach (6.3 uA) | 6.397 uA | ss_cold_rlow sample 1 | met, with 1.5 % to spare (6.547 before) |

The new bias devices come ahead of the array's in the netlist, so every later mismatch draw
changed: samples 1 to 5 are other dies than in the runs before, which moves the sampled figures
(trim_range, ratio_err_samples, calpath, the CALDAC steps and reach). Nothing met at the locked
corners failed at a crossing.
