# The model of errors and noise (`make model`)

The model predicts the linearity of the calibrated DAC over many dies at each corner, from what
the block benches print in a run of the specification. Every die is calibrated by the search of
`rtl/nepdac_ctrl.sv` (`model/search.py`, and `model/batch.py` for many dies at once, which gives
the same codes and compares to the last bit), and its end-point INL and DNL are taken before and
after, as in Cong's thesis, section 1.1.

## Equations

Currents are in uA and I_u is the die's LSB. Each cell of U units carries I = I_u U (1 + e):

| Source | Current | Error |
|---|---|---|
| unary cell j | I_j = 16 I_u (1 + s_u + e_j) | e_j ~ N(0, sigma_u) |
| master (the reference) | M = 16 I_u (1 + e_m) | e_m ~ N(0, sigma_u), a unary cell's twin |
| binary cell k, dummy | b_k = M f_k (1 + D_k) / sum(f (1 + D)) | D_k ~ N(0, sigma_s / sqrt(n_k)), n = 1, 2, 4, 8, 1 |
| temp source | T = 16 I_u (1 + s_t + e_t) | e_t ~ N(0, sigma_u) |
| CALDAC bit of u units | w = w_0 (1 + c / sqrt(u)) | c ~ N(0, sigma_unit), sinking and sourcing apart |
| comparator | out = I_CALB - I_CALA > trip + n | trip ~ N(trip_0, sigma_trip), n ~ N(0, noise) a compare |

The binary cells and the dummy are 1, 2, 4, 8 and 1 of the master's 16 split branches, so they
sum to the master exactly, and the master's error is common to every unary trim (design review
R3-14). f_k, s_u and s_t are the nominal ratios and systematic errors at the corner. The
comparator's trip cancels between the two phases and costs only range, while its noise enters
every compare. The output transfer is the sum of the binary cells and of the unary cells with
their CALDAC currents at the codes that the search leaves.

A change of temperature after calibration scales every source's mismatch error by the ratio of
its gm/ID at the new temperature to that at the old one (e_j, e_m and D_k with the unit source's
and the split device's gm/ID), moves the unary cells against the master by the systematic drift
that `cells` prints (`ratio_drift_ua`), and keeps the codes and the CALDAC currents (design
review R3-13). A die is calibrated at -40 C and read at 85 C, and the other way round.

## Where the parameters come from

`make model` reads a run folder that signoff leaves (`RUNS`, by default
`build/signoff/nepdac`, CI's run of the specification). A missing run, figure or values.csv
stops it with the name of what is missing. The output names the run of every parameter.

| Parameter | Bench and figure |
|---|---|
| I_u and its spread | `cal`, `lsb_ua` of samples 1 to 5 at the corner |
| sigma_u | `cells`, `unary_sigma_pct` of the samples, rms over the dies |
| s_u, s_t, f_k | `cells` at the corner, nominal: `ratio_mean_err_ua`, `temp_err_ua`, `ratio_bK_ideal` |
| sigma_s | `cells`, `ratio_bK_ideal` of the samples against the nominal: a group of n branches errs by sigma_s^2 (1/n - 1/16) |
| w_0 and sigma_unit | `calpath`, the 14 steps of its sweep of codes -7 to +7 (bit weights from codes 1, 2, 4 and -1, -2, -4): the mean over the samples and the spread about it, a bit of u units weighted by u |
| trip_0, noise | `cmp` at the corner, nominal: `trip_ua`, `noise_ua` (an estimate from .noise) |
| sigma_trip | `cmp_trip`, `trip_ua` over its samples |
| systematic drift | `cells` at the corner, nominal: `ratio_drift_ua` |
| gm/ID at -40, 27 and 85 C | `make model-gmid` (the `unit_gmid` deck on the schematic, 2026-12-21), typed into `model/params.py` |

`calpath` has rows on samples alone, so it has no nominal run and its samples' mean stands in
for the nominal bit weights. Its `print steps` lists the 14 steps against the transient's time
scale, with blank rows after the 14th, and the model reads the first 14 rows. The bits add up:
no code's current differs from the sum of its bits' weights by more than 0.014 uA.

In CI's run, `cells` and `calpath` run their samples at tt alone and `cmp_trip` its 30 samples
at tt. A spread from tt is then carried to the other corner by Pelgrom's law at that corner's
gm/ID: sigma(dI/I) = gm/ID sigma(dVth), with the gm/ID of the unit source, the split device
or the CALDAC's sinking or sourcing unit. The samples at all three corners (below) check the
law: the unary sigma moves from tt by 1.180 at ss_cold and 0.902 at ff_hot, against gm/ID
ratios of 1.176 and 0.904; the split sigma by 1.206 and 0.902 against 1.154 and 0.910; the
sinking unit by 1.207 and 0.891 against 1.147 and 0.924, the sourcing unit by 1.273 and
0.834 against 1.214 and 0.865. The CALDAC's mean step (through its bias) and the
comparator's trip spread (mirror and latch together) follow no one device's gm/ID, so their
ratios to tt are typed in `model/params.py` from the same samples: the sinking and sourcing
bits 0.9885 and 0.9812 at ss_cold and 1.0178 and 1.007 at ff_hot. The trip spread's were 0.995
and 1.11 on five samples with the stand-in cell, and are 0.993 and 1.039 over 30 samples on the
fixture with the array's own source and cell (doc/notes/cmp-real-cell.md).

The temperature change uses the same gm/ID: from -40 to 85 C the unit source's falls by a
factor 0.746 at tt (0.742 at ss, 0.747 at ff), the split device's by 0.758. `make drift`
measured each unary cell moving by -0.23 to -0.25 times its error before calibration from -40
to 85 C and 0.31 to 0.34 times from 85 to -40 C (doc/notes/drift.md), which is the factor
0.75 to 0.77 and its inverse.

## Results

The runs for the model were made on 2026-12-21 on the extracted array of commit 435cbba with
`signoff sim signoff/nepdac.toml cells calpath cmp cmp_trip --corner tt,ss_cold,ff_hot
--samples 5 --out build/signoff/model_blocks` and `signoff sim signoff/nepdac.toml cal
--corner tt,ss_cold,ff_hot --samples 5 --out build/signoff/model_cal`: every statistic from the
corner's own samples 1 to 5. The `cal` runs gave CI's figures of f9ae12b to the last digit (INL
after calibration 0.1707 to 0.3462 LSB). Then `make model RUNS="build/signoff/model_blocks
build/signoff/model_cal"`, 10,000 dies a corner, 32 s of CPU:

| Corner | INL before, median / p99 | INL after | DNL before | DNL after | Yield INL 0.5 | INL 0.3 | DNL 0.4 | Range flag | SFDR after, median / worst (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.680 / 1.381 | 0.239 / 0.465 | 0.551 / 1.044 | 0.173 / 0.266 | 0.9950 | 0.7724 | 1.0000 | 0.0000 | 66.1 / 53.3 |
| ss_cold | 0.807 / 1.634 | 0.245 / 0.463 | 0.656 / 1.239 | 0.173 / 0.274 | 0.9957 | 0.7497 | 1.0000 | 0.0003 | 66.0 / 54.3 |
| ff_hot | 0.621 / 1.265 | 0.236 / 0.449 | 0.502 / 0.928 | 0.172 / 0.259 | 0.9973 | 0.7895 | 1.0000 | 0.0000 | 66.2 / 54.3 |

INL and DNL are in LSB, the yield is the share of dies within the limit after calibration, and
the range flag is the share of dies with a code at +-7. After calibration 0.3 to 0.5 % of dies
miss the specification's 0.5 LSB of INL, which is the 1 uA step's quantisation of
doc/notes/inl-quantisation.md, and about one die in four misses the stretch 0.3 LSB. No die
misses 0.4 LSB of DNL. 93 to 94 % of dies reach the stretch SFDR of 60 dBc after
calibration.

The transistors agree. The worst of five dies falls near the model's 87th percentile, and the
`cal` bench's worst INL after calibration over samples 1 to 5 (0.346, 0.339 and 0.287 LSB at
tt, ss_cold and ff_hot) sits at the model's 88th, 86th and 74th percentiles. Before
calibration the same five dies sit lower (worst 0.714, 0.851, 0.649 LSB, at the model's 55th
to 56th percentile, a chance of about 1 in 19). Their error common to the unary cells is low
too: 0.53 uA rms over the five against the model's 0.91 uA (the master's and the cells' sigma,
design review R3-14), a chance of about 1 in 9. The five are one set of draws at every corner,
so this is one event, and the temp source against the master (1.33 uA rms against the model's
1.26) shows the master's sigma as drawn.

After a full-range temperature change with the codes kept (10,000 dies, the same run):

| Corner | Calibrated, read | INL median / p99 | INL yield at 0.5 | DNL median / p99 | DNL yield at 0.4 | make drift, worst INL / DNL |
|---|---|---|---|---|---|---|
| tt | -40 C, 85 C | 0.316 / 0.624 | 0.932 | 0.245 / 0.442 | 0.973 | 0.4018 / 0.3596 |
| tt | 85 C, -40 C | 0.315 / 0.621 | 0.934 | 0.243 / 0.443 | 0.972 | 0.3504 / 0.3145 |
| ss_cold | -40 C, 85 C | 0.315 / 0.631 | 0.929 | 0.244 / 0.448 | 0.969 | 0.3392 / 0.3137 |
| ss_cold | 85 C, -40 C | 0.319 / 0.633 | 0.929 | 0.243 / 0.448 | 0.967 | 0.3519 / 0.3371 |
| ff_hot | -40 C, 85 C | 0.315 / 0.628 | 0.932 | 0.245 / 0.442 | 0.973 | not run |
| ff_hot | 85 C, -40 C | 0.317 / 0.643 | 0.931 | 0.244 / 0.446 | 0.968 | not run |

`make drift`'s record (samples 1 to 5, 2026-12-20, on the design before the cascoded bias
mirror, so other dies) is the worst of five dies; the model puts the worst of five near
0.45 LSB of INL and 0.33 LSB of DNL, where the record has 0.34 to 0.40 and 0.31 to 0.36. The
move costs about 0.07 LSB of INL at the median and leaves about 7 % of dies over 0.5 LSB and
3 % over 0.4 LSB of DNL. That is the characterisation of R3-13, not a row: each cell's
mismatch error scales by a quarter while its correction stays.

The same model on a folder laid out as CI's run (the nominal runs at every corner, `cells` and
`calpath` samples 1 to 5 at tt alone, `cmp_trip` on 30 samples at tt from `signoff sim
signoff/nepdac.toml cmp_trip --corner tt --samples 30`, `cal` at every corner), so that the
ss_cold and ff_hot spreads come from Pelgrom's law and the typed ratios, gave yields within
0.002 at 0.5 LSB and 0.012 at 0.3 LSB of those above (INL 0.5: 0.9960, 0.9966, 0.9973; INL 0.3:
0.770, 0.762, 0.786) and medians within 0.002 LSB. There the trip's spread is 0.188 uA at tt
against 0.106 from five samples; the trip cancels between the phases and moves only the range
flag.

## Shared vectors and the controller's bench

`make vectors` (`python3 -m model.vectors`) writes `tests/cases/search_vectors.txt`: 51 dies,
eleven drawn by the model at each corner and six a corner at the range's ends (unary cells
spread over -8 to +8 uA of the trimmed temp source, the temp source 6.6 and 7.6 steps either
side of the reference, bits 0.6 and 1.45 times their weight with uneven ratios). A die with any
compare within 1e-6 uA of its trip is moved by up to 0.01 uA and drawn again, so no rounding
can decide a code. The file holds every code from -7 to +7 and 68 unary and 6 temp range
flags. The Verilator bench `benches/ctrl_tb.sv` gives its stand-in each die's currents, bit
weights and trip, decides CALB - CALA > trip with the model's sums in the model's order, runs a
whole calibration a die and counts every code or flag that differs from the file's. It runs
every vector with no failure, and with each planted fault it still fails: `phase_b_sense` with
3,332 failures (1,462 of them on the vectors) and `pd_clears_codes` with 66.

## On the design of c7482ef

`make model` on CI's run of c7482ef (2026-12-21: the wake fix's bias, the kept-code switches,
the comparator's real-cell fixture, so its noise estimate of 0.039 to 0.047 uA; the run folder
laid out as above), 10,000 dies a corner, 25 s of CPU:

| Corner | INL after, median / p99 | Yield INL 0.5 | INL 0.3 | DNL 0.4 | SFDR after, median / worst (dBc) | After the move both ways: INL yield at 0.5, DNL yield at 0.4 |
|---|---|---|---|---|---|---|
| tt | 0.247 / 0.466 | 0.9968 | 0.7448 | 1.0000 | 66.2 / 53.2 | 0.941 to 0.946, 0.982 to 0.983 |
| ss_cold | 0.251 / 0.473 | 0.9952 | 0.7366 | 1.0000 | 66.3 / 54.6 | 0.941 to 0.953, 0.982 to 0.983 |
| ff_hot | 0.243 / 0.451 | 0.9970 | 0.7665 | 1.0000 | 66.3 / 54.8 | 0.937 to 0.947, 0.981 to 0.982 |

The `cal` bench's worst INL after calibration over samples 1 to 5 (0.377, 0.358 and 0.389 LSB)
lies inside the model's spread, below its 99th percentiles.
