# Block benches paid for a print step they did not need

`calpath` (`tran 20p 420n`) and `cells` (`tran 100p 440n`) gave no step limit, so ngspice held
every step to the print step: 21,000 and 4,400 points a run for figures that are all means of
settled currents over windows of 5 ns or more. CI runs `calpath` five times for its rows and
five more for the `caldac_polarity` fault, and `cells` eleven times in the two configurations.

Both decks now set the step limit apart from the print step (0.5 ns and 1 ns). Runs on
2026-12-21 with `signoff sim` on a scratch configuration holding both versions of each deck,
two runs at a time on a shared machine:

| Bench | Runs | CPU before | CPU after | Largest change of a figure |
|---|---|---|---|---|
| `calpath` | tt samples 1 and 2 | 145 s | 17 s | calpath_ref_err_ua 0.00177 to 0.00181, calpath_err_ua 0.00883 to 0.00884, the CALDAC steps by 0.00002 uA |
| `calpath` at reltol 1e-5 | the same | 162 s | 19 s | the same two figures as at reltol 1e-4 within 0.00002 uA |
| `cells` | tt, ss_cold, ff_hot with their samples | 359 s | 45 s | ratio_err_ua 0.040285 to 0.040291 at ss_cold; ratios and cell currents unchanged to five digits |

The changes are at most 0.04 nA on currents of 64 uA, far inside what reltol 1e-4 allows a
current of that size (6 nA).

The `latch` bench (`tran 50p 385n`) was tried the same way and left as it is: with a 0.2 ns
limit the switch-gate crossing level moved by up to 5.7 mV (1.3962 to 1.3905 V at ss_cold,
85 C) where the same deck at reltol 1e-5 differs from reltol 1e-4 by at most 4 mV, and a
0.1 ns limit saved only a third of the time.
