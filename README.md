# nepdac

nepdac is an 8-bit self-calibrating current-steering DAC hard macro on SKY130 that sets the
laser modulation current of a burst-mode PON transmitter. Its full scale is 1.024 mA
(4 uA LSB) into 50 ohm and 1 pF on each output, from a 1.62 to 1.98 V supply at -40 to 85 C
and 50 MS/s. It is segmented 4-4: 15 unary cells of 16 LSB sized only for 6-bit matching,
four binary cells and a dummy LSB. A two-phase, offset-cancelling calibration trims every
unary cell once against the binary cells through a temporary source that never leaves one
comparator input, so the comparator's offset and mirror error cancel. Between bursts the
macro powers down, keeps its calibration codes in the controller's registers and wakes in
under 150 ns.

```
        din[7:0]  clk  rst_n  pd  cal_start   code port (we, addr, wdata, rdata, flags)
           |       |     |     |     |          |
   +-------v-------v-----v-----v-----v----------v----------------------+
   | nepdac_ctrl (SystemVerilog)                                        |
   |  din register -> 4-to-15 decoder -> d_t[14:0], d_b[3:0]            |
   |  two-phase calibration search, retention registers (16 x 4 bits)   |
   +--+----------+-------------+---------------+-----------+-------^---+
      | d_t d_b  | park_u      | sk, srb       | temp_en   | cmp_clk, eq
      |          | park_r      | (16 x 6)      | cmp_en    |  cmp_out
   +--v----------v-------------v---------------v-----------v-------+---+
   | nepdac_core (transistors)                                        |
   |  gated latch clock -> 19 switch latches -> switch gates           |
   |  nepdac_array (drawn): bias on one line VBN, 15 unary cells and  |
   |    the temp source of four unit devices each, a master of four   |
   |    units split by 16 devices into binary 1/2/4/8 and dummy 1     |
   |  16 CALDACs (sign and 3 bits, 1 uA steps) at the cascode sources |
   |  comparator: low-drop PMOS mirror CALA -> CALB, StrongARM, SR     |
   +-----------+---------------+-------------------------------------+
             IOUTP           IOUTN         VDD  VSS  IREF  CLK  PD
```

## Results

The table is signoff's `spec/table.md` from CI's `signoff run signoff/nepdac.toml` (`.ci/run`,
an empty HOME) in a clean clone of commit 5265c15 on 2026-12-21: 8 cores, 4146 s for
`make test`, SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn array. The array
(bias, sources, split master, cascodes and switches) is the extracted layout, with Magic's
capacitance, in every bench that holds it: `cal`, `model`, `step`, `wake`, `pd`, `supply`,
`cells`, `calpath` and `headroom`. The latches, clock buffer, CALDACs and comparator are
schematics with junction geometry and the floorplan's wire estimates, so signoff marks a row on
a bench that holds them "on the schematic". The controller acts through d_cosim in `cal`,
`model`, `step`, `wake`, `pd` and `supply`. The datasheet, doc/datasheet.md, is `make model
datasheet` run on the same clone after CI: every row with its least, typical and greatest
figure and what was simulated, the model's yield and the plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL after calibration: end-point, from each cell's DC current with the codes that the calibration leaves | at most 0.5 | 0.3462 | LSB | tt sample 3 | 0.1707 | 0.3462 | met on the schematic |
| DNL after calibration, the binary-to-unary carries included | at most 0.4 | 0.222 | LSB | ff_hot sample 1 | 0.088 | 0.222 | met on the schematic |
| Wake-up: power-down release to within 0.5 LSB of full scale, calibration codes retained | at most 150 | 115.1 | ns | ss_cold temp=85 | 97.64 | 115.1 | met on the schematic |
| Power-down current of the analog blocks, reference gated off | at most 2 | 0.3299 | uA | ff_hot | 0.3299 | 0.3299 | met on the schematic |
| Settling to 0.5 LSB after the 127-to-128 step, from the update clock edge | at most 10 | 3.729 | ns | ss_cold temp=85 | 2.35 | 3.729 | met on the schematic |
| Supply current at 50 MS/s, the output current excluded | at most 0.6 | 0.4085 | mA | tt | 0.4085 | 0.4085 | met on the schematic |
| The model's post-calibration INL against the transistors' on the same seed | at most 0.15 | 0.1161 | LSB | ss_cold sample 4 | 0 | 0.1161 | met on the schematic |
| Controller: failures of its self-checking Verilator bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: failures of its Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller on sky130_fd_sc_hd: worst setup slack of the OpenROAD run, slow and fast libraries | at least 0 | 3.2699 | ns | tt | 3.2699 | 3.2699 | met |
| Controller on sky130_fd_sc_hd: worst hold slack of the OpenROAD run | at least 0 | 0.1486 | ns | tt | 0.1486 | 0.1486 | met |
| Controller on sky130_fd_sc_hd: routing DRC and antenna violations of the OpenROAD run | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stretch: INL after calibration on the transistors | at most 0.3 | 0.3462 | LSB | tt sample 3 | 0.1707 | 0.3462 | missed on the schematic (stretch) |
| Stretch: the model's SFDR for a tone near fs/10, with the seed's calibrated cells | at least 60 | 60.916 | dBc | ff_hot sample 3 | 60.916 | 67.424 | met on the schematic (stretch) |
| Reported: leakage of the calibration-code retention registers, from the cell library | no limit | 0.9322 | nW | tt | 0.9322 | 0.9322 | measured (stretch) |
| INL after calibration at the typical corner, on the mismatch samples | at most 0.5 | 0.3462 | LSB | tt sample 3 | 0.2376 | 0.3462 | met on the schematic |
| Error of the VBN branch current that sets the LSB (64 uA for 4 uA) at -40, 27 and 85 C, the bias schematic alone on an ideal 8 uA IREF | at least -2, at most 2 | 1.4967 | % | ff_hot temp=85 | -0.58832 | 1.4967 | met |
| Systematic error of a unary cell against the reference (binary cells plus dummy), the largest at -40, 27 and 85 C | at most 0.3 | 0.078285 | uA | ff_hot | 0.040285 | 0.078285 | met |
| Unary-to-reference error common to the 15 unary cells of a die (the mean of their errors), on the mismatch samples | at most 0.3 | 0.8579 | uA | tt sample 2 | 0.10746 | 0.8579 | missed |
| Largest trim that a unary or the temp code must make, its own and the master's mismatch and one step of q_A | at most 6.3 | 3.3745 | uA | tt sample 5 | 2.7866 | 3.3745 | met |
| Change of the systematic unary-to-reference error from -40 to 85 C | at most 0.25 | 0.025906 | uA | ff_hot | 0.015966 | 0.025906 | met |
| Unary cell mismatch, sigma over mean of the 15 cells of a sample, averaged over the samples | at most 1.6 | 1.4057 | % | tt, mean of 5 samples | 1.4057 | 1.4057 | met |
| A unary cell's current on CALB at the comparator's balance level against its current into the load | at most 0.1 | 0.01046 | uA | tt sample 3 | 0.00578 | 0.01046 | met on the schematic |
| The reference (binary cells and dummy) on CALB at the comparator's balance level against 0.3 V higher | at most 0.1 | 0.00177 | uA | tt sample 2 | 0.00054 | 0.00177 | met on the schematic |
| Least saturation margin (VDS - VDSAT) of every source, cascode and split device, at full scale and on the buses at balance | at least 0.05 | 0.08568 | V | ff_hot | 0.08568 | 0.106 | met |
| Comparator input-referred noise current, an estimate from .noise | at most 0.05 | 0.02993 | uA | ss_cold | 0.028262 | 0.02993 | met on the schematic |
| Comparator trip point, three sigma over 30 mismatch samples | at most 1 | 0.59617 | uA | tt, 3sigma of 30 samples | -0.52905 | 0.59617 | met on the schematic |
| Wrong comparator decisions at +-0.25 uA after +-7 uA | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CALDAC step, the smallest of the 14 steps from -7 to +7 on a unary cell | at least 0.9 | 0.77405 | uA | tt sample 1 | 0.77405 | 0.95871 | missed on the schematic |
| CALDAC step, the largest of the 14 steps from -7 to +7 on a unary cell | at most 1.1 | 1.154 | uA | tt sample 4 | 1.0178 | 1.154 | missed on the schematic |
| CALDAC reach from code 0 to +7 and to -7, the smaller, against the trim range that trim_range allows | at least 6.3 | 6.6891 | uA | tt sample 2 | 6.6891 | 7.1665 | met on the schematic |
| Update clock edge to the switch-gate crossing, 19 latches and the clock buffer | at most 1 | 0.7669 | ns | ss_cold temp=-40 | 0.35135 | 0.7669 | met on the schematic |
| Lowest switch-gate crossing level (the switch turns on near 1.3 V at 1.62 V) | at least 1.3 | 1.3767 | V | ss_cold temp=-40 | 1.3767 | 1.638 | met on the schematic |
| Average supply current of 19 latches and the clock buffer at 50 MS/s, every latch toggling | at most 60 | 140.23 | uA | ff_hot | 110.44 | 140.23 | missed on the schematic |

`signoff run signoff/nepdac_array.toml` in the same run: KLayout's and Magic's DRC clean, netgen's
LVS match, extraction, the array's own row `array_ratio_err` and the layout fault
`split_branch_group` caught by LVS. The array is 142.06 x 93.97 um (13,350 um2 as signoff
measures it). The `fullscale` row is the bias alone: the cascoded PMOS mirror of
doc/notes/full-scale-bias.md holds the 64 uA that sets the LSB within -0.6 to +1.5 % at every
corner and temperature, where the uncascoded mirror gave -7.2 to +4.1 %.

Before and after calibration, from the same `cal` runs (end-point, LSB, samples 1 to 5):

| Corner | INL before | INL after | DNL before | DNL after | LSB (uA) |
|---|---|---|---|---|---|
| tt | 0.50 to 0.71 | 0.24 to 0.35 | 0.41 to 0.60 | 0.10 to 0.21 | 3.87 to 4.08 |
| ss_cold | 0.60 to 0.85 | 0.18 to 0.34 | 0.49 to 0.70 | 0.12 to 0.21 | 3.80 to 4.02 |
| ff_hot | 0.46 to 0.65 | 0.17 to 0.29 | 0.38 to 0.54 | 0.09 to 0.22 | 3.94 to 4.12 |

No trim hit its range (range flag 0), and calibration took 6.85 us in each run (four compares
a trim). The cascoded bias mirror added devices ahead of the array's, so every mismatch draw
after them changed: samples 1 to 5 are other dies than in the runs before it. The 1 uA CALDAC
step alone leaves about one die in 120 over 0.5 LSB of INL at the lowest of these LSBs
(doc/notes/inl-quantisation.md).

The model (`make model` on the block benches of the same CI run, 10,000 dies a corner with the
comparator's noise on every compare, an estimate from .noise; doc/notes/model.md):

| Corner | INL within 0.5 LSB, before / after | within 0.3 LSB after | DNL within 0.4 LSB after | INL after, median / 99th percentile | SFDR after, median / worst |
|---|---|---|---|---|---|
| tt | 17.8 % / 99.6 % | 77.0 % | 100 % | 0.241 / 0.465 LSB | 66.0 / 53.1 dBc |
| ss_cold | 8.2 % / 99.7 % | 76.2 % | 100 % | 0.243 / 0.462 LSB | 66.0 / 54.1 dBc |
| ff_hot | 26.2 % / 99.7 % | 78.6 % | 100 % | 0.235 / 0.449 LSB | 66.2 / 54.1 dBc |

After a full-range temperature change with the codes kept, with each source's mismatch error
scaled by its gm/ID at the other end (design review R3-13), the model keeps 93 % of dies
within 0.5 LSB of INL and 97 % within 0.4 LSB of DNL, both ways; `make drift`'s record of
samples 1 to 5 (worst INL 0.34 to 0.40 LSB) lies inside the model's spread.

The `model` bench (benches/model_bench.py, doc/notes/model-bench.md) runs each `cal` sample's
own netlist, reads its 64 compares in place on the array's park switches and, after the
calibration, each unary CALDAC's six bit weights over the code port; the model's search on
those measurements agrees, in the same run, with the transistors' end-point INL within 0.0345 LSB at tt, 0.1161 at
ss_cold and 0.0849 at ff_hot (`model_inl`, 0.15 allowed), with 0 to 2 of the 16 codes
different from the controller's. The two INL curves differ by up to 0.139, 0.265 and 0.259 LSB
at some code (`inl_curve_err_lsb`, printed, no row). The trip point is bracketed by the other
cells' decisions (brackets 0.08 to 0.46 uA wide), and phase A is taken as measured. The model's
SFDR on each sample's calibrated cells is 60.9 to 67.4 dBc (`model_sfdr`, stretch, met).

In the same run, the controller through the stock OpenROAD flow (`flow` bench, `make flow`): 3.27 ns of setup
slack and 0.149 ns of hold slack at the slow and fast Liberty with a 5 % derate, no routing or
antenna violation, and 0.93 nW of leakage in the 80 retention flip-flops (typical Liberty).

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy, all caught in
the same run: `phase_b_sense` and `pd_clears_codes` in the controller's RTL (`ctrl_bench`: 3332
and 66 failures), `split_branch_group` in the layout (`lvs`), `latch_cross_low` in a circuit
(the switch latch's pull-downs as wide as its pull-ups; `latch_level` 1.14 to 1.29 V against
1.3 at all nine points) and `caldac_polarity` in a circuit (a CALDAC's sourcing 4 uA switch on
the sinking line; `caldac_reach` 2.93 to 3.13 uA against 6.3). The second moves a figure of the
model: `calpath`'s post runs the model's search with the measured CALDAC on every cell, and the
largest error it leaves on a trimmed cell went from 0.25 to 0.29 LSB to 0.86 to 0.95 LSB
(`model_trim_residual_lsb`, tt samples 1 to 5).

Not met, each listed in `signoff/pending` with its reason and best figure:

- The CALDAC step rows (0.77 to 1.15 uA at tt), after three attempts
  (doc/notes/caldac-mismatch.md). Every step is positive and the reach is 6.69 uA or more.
- The error common to a die's unary cells on the mismatch samples (up to 0.86 uA against
  0.3), which is the master's own mismatch and which the calibration trims (`trim_range` met),
  after three attempts (doc/notes/ratio-err-samples.md).
- The latches' block budget (`latch_supply`, 110 to 140 uA against 60), after three attempts;
  the macro's supply row is met.
- The run time of one `cal` run (414 s alone against 360) and of one `model` run (427 s of
  CPU alone at ss_cold against 420), each after its recorded attempts (doc/notes/cal-run-time.md,
  doc/notes/model-bench-time.md).
- CI's time: 4146 s (69 minutes) on 8 cores, against the architecture's 55 minutes with the
  model and the specification's aim of 30; within CI's 120-minute limit.

The bias draws 166 to 179 uA from VDD (`bias` bench), over the architecture's block budget of
100 uA: the cascoded mirror's four IREF copies and VBC's own branch buy the full scale and its
wake (doc/notes/full-scale-bias.md). The macro's supply row has the room (0.4085 mA of 0.6 at tt in the same run).

Records made outside CI: the crossed corners (doc/notes/crossings.md), the drift of a
calibration from -40 to 85 C and back (`make drift`, doc/notes/drift.md: at tt and ss on
samples 1 to 5 the worst INL after the move is 0.40 LSB and the worst DNL 0.36 LSB), and the
`wake` bench under the power-down fault (doc/notes/wake-fault.md). The crossings and the drift
record were made on the design before the cascoded bias mirror and four compares a trim; they
have not been run again since.

The plot below is `scripts/plot_cal.py` drawn from the run folder of tt sample 1 of CI's run of
f9ae12b: the IOUTP load current through the reads, the calibration and the reads again, and
the INL before and after.

![cal at tt, sample 1](doc/plots/cal_tt_sample1.png)

The drawn array (`scripts/plot_layout.py` from `make layout`, with the cascoded bias mirror of
doc/notes/full-scale-bias.md, 142.06 x 93.97 um): the source grid with its ring of dummy units,
the switch and cascode rows, the split devices' interdigitated row with a dummy at each end, and
the bias (its n group beside the grid, the cascoded PMOS mirror in a well of its own over the n
group, the CALDAC bias devices in one well over the top channel, the two resistors beside them);
supply and bias trunks on the left.

![nepdac_array](doc/plots/nepdac_array.png)

Stability and start-up: the macro has no feedback amplifier and no self-biased block. Every
bias line is a mirror of IREF (`nepdac_bias`), and the comparator is a mirror into a latch,
so there is no loop to show stable and no second operating point to start from; the `wake`
bench shows the lines coming back from their power-down clamps.

### Run record

| Run | Time |
|---|---|
| One `cal` run, signoff's deck of ss_cold sample 1 from CI's run of f9ae12b, alone on one core (2026-12-20) | 414 s CPU (416 s wall, 65,075 iterations); budget 360 s (`cal_run_time` in `signoff/pending`, doc/notes/cal-run-time.md); 469 s with five compares a trim, 637 s for the first cut |
| One `wake` run, ss_cold at 85 C, the same run's deck, alone | 114 s CPU; budget 240 s |
| One `step` run, ss_cold at 85 C, the same run's deck, alone | 86 s CPU; budget 120 s |
| One `supply` run at tt, alone (b6f784f) | 190 s CPU with the 0.9 us timeline (387 s with the 1.5 us one, the same figure; doc/notes/supply-average-aliasing.md) |
| `make test` in CI's run of 5265c15 (pytest, layout, both `signoff run`s, with the `model` and `flow` benches and five faults), 8 cores (2026-12-21) | 4146 s (69.1 minutes), against the architecture's 55 with the model (`ci_time` in `signoff/pending`); signoff's spec checks 3481 s and its faults 446 s |
| In CI's run of 5265c15, eight runs sharing the machine (each run folder's first to last file) | `model` 15 runs, at most 789 s each (10,978 s in all; ngspice's own CPU time 653 to 783 s, 72,102 to 75,368 iterations); `cal` 15, at most 656 s (8843 s); `flow` one run, 1063 s; `latch` 12, at most 134 s; `wake` 9, at most 158 s; `step` 9, at most 105 s; `calpath` 5, at most 193 s; `supply` 264 s; `pd` 184 s |
| One `model` run, signoff's deck of ss_cold sample 1 from CI's run of 5265c15, alone on one core (2026-12-21) | 427 s CPU (429 s wall, 75,685 iterations), and about 3 s for its comparator `.noise` deck; budget 420 s (`model_run_time` in `signoff/pending`, doc/notes/model-bench-time.md) |
| `make model datasheet` after that run, in the same clone | 29 s |
| In CI's run of f9ae12b, eight runs sharing the machine (ngspice's own elapsed time) | `cal` 15 runs, at most 630 s each (8722 s in all); `wake` 9, at most 153 s; `step` 9, at most 113 s; `pd` 181 s; `supply` 258 s |
| `make test` in CI's run of f9ae12b (pytest, layout, both `signoff run`s), 8 cores | 2186 s (36.4 minutes), against the architecture's 40 and the specification's aim of 30 |
| The same on a0a83da (the layout script's rows drawn by one function with the same extraction, notes and this README), the same machine | 2050 s (34.2 minutes), the same table to the last digit |
| The same on 0d6ba78 (review: a row's wording, comments, notes and pending figures), the same machine | 2330 s (38.8 minutes), the same figures; only the fullscale row's wording changed |
| The same on b6f784f (five compares a trim, the uncascoded bias), the same machine | 1885 s (31.4 minutes); its `cal` runs took at most 588 s each (8074 s in all) |
| The same on 6994ad8 (this README and the pending list's wording changed), the same machine | 2340 s (39.0 minutes), the same table to the last digit; its `cal` runs took up to 713 s each (10,080 s in all), so the machine ran about a quarter slower |
| The same on aad30e9 (latch comments, the headroom command's check and tests), the same machine | 2372 s (39.5 minutes), the same table |

## Use

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make cal CORNER=ss SEED=7` | The whole macro in ngspice with the controller through d_cosim and Verilator: power-up, each cell's current, calibration, each cell's current again, then 127 to 128. Prints INL and DNL before and after and the 16 trims, and draws the waveform and INL to `build/cal/`. CORNER is tt, ss or ff (the conditions of tt, ss_cold and ff_hot); the defaults are tt and seed 1. The array is the extracted one once `make pex` has run, else its schematic. Its seed N is not signoff's sample N: the two decks list the devices in another order, so the mismatch draws differ. |
| `make test` | The tests (pytest), the layout, then `signoff run signoff/nepdac.toml` and `signoff run signoff/nepdac_array.toml`. CI (`.ci/run`) installs what it uses and calls this. |
| `make model datasheet` | After `make test`: the model's yield over 10,000 dies a corner from that run's block benches, then `doc/datasheet.md` and its plots from the same run, the model's results and the drawn array. |

Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws `nepdac_array` with `layout/nepdac_array.py` (gdstk) into `build/layout/`, and its plot |
| `make pex` | Magic's extraction (capacitance) of the drawn array and netgen's match against its schematic, through `signoff extract`; writes `build/extracted/nepdac_array.spice` |
| `make headroom CORNER=ss` | The array's saturation margins on its schematic, by group of devices (the row `headroom` reads them from the extracted array) |
| `make drift CORNER=tt` | Not in CI: the `cal` deck calibrating at -40 C, then the same deck and seed at 85 C with those codes written over the code port in place of the calibration, and the reverse, for seeds 1 to 5 (`SEEDS`), three runs at a time (`JOBS`); its record is doc/notes/drift.md |
| `make tables` | gm/ID, ID/W, fT, intrinsic gain and switch-delay tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the three conditions, into `build/tables/` |
| `make model` | The model's yield over 10,000 dies a corner (`DIES`), from the block benches' runs in `RUNS` (default `build/signoff/nepdac`, CI's run of the specification); writes `build/model/model.txt` and `model.npz` |
| `make vectors` | Writes `tests/cases/search_vectors.txt`, the search's shared vectors, from the model's draws |
| `make model-gmid` | The gm/ID of the unit source, a split device and the CALDAC units at -40, 27 and 85 C (the `unit_gmid` deck on the schematic), which `model/params.py` holds as typed figures |
| `make ctrl-bench`, `make reset-test` | The controller's Verilator and Icarus benches; `ctrl-bench` also runs every shared vector |
| `make flow` | The controller through the stock OpenROAD flow into `build/flow/`, then timed at the slow and fast corners; `NUM_CORES` (default: `nproc`) |

`make datasheet` writes `doc/datasheet.md` and the plots `doc/plots/ds_*.png` and
`doc/plots/nepdac_array.png` with `scripts/datasheet.py` and `scripts/plot_layout.py`: pins,
operating conditions, every row with its least, typical (the median at tt) and greatest figure
and what was simulated (the extracted array, a schematic, the model, the logic or the flow),
INL and DNL before and after calibration, the 16 trims of one calibration from the `model`
bench's run, the model's yield and INL histogram, the 127-to-128 step, the wake and the layout.
It reads `build/signoff/nepdac` (the run of `make test`) and `build/model`, stops when either
is missing, and refuses a run whose input files differ from the clone's (signoff's
`report.json` holds their hashes). The committed datasheet names the run that made it.

`make model` draws each corner's dies from what the block benches printed in a run of the
specification: the unary cells' spread and the binary cells' ratios from `cells`, the CALDAC
bit weights from `calpath`'s sweep, the comparator's trip from `cmp` and `cmp_trip` and its
noise from `.noise` (an estimate), and the LSB from `cal`. A spread that a bench printed at tt
alone is carried to the other corners by Pelgrom's law at each corner's gm/ID. Each die is
calibrated by the controller's own search, with the comparator's noise on every compare, and
its end-point INL and DNL are judged before and after, then again after a change from one end
of -40 to 85 C to the other with the codes kept (each source's mismatch error scaled by its
gm/ID, design review R3-13). The equations, the parameters' runs and the results are in
doc/notes/model.md. The same search, on dies from the model, makes the shared vectors that
the controller's Verilator bench must reproduce code for code.

`make flow` runs the controller through OpenROAD-flow-scripts on sky130_fd_sc_hd at a 20 ns
clock (`flow/config.mk`, constraints in `flow/nepdac_ctrl.sdc`), afresh each time, and leaves
the final odb, GDS, netlist and reports in `build/flow/`. The routed layout is then timed in
OpenSTA one corner at a time, ss_100C_1v60 with the kit's largest RC and ff_n40C_1v95 with its
smallest, with a 5 % derate (`flow/sta.tcl`). It prints the figures of the `flow` bench: the
worst setup and hold slacks, the routing and antenna violations, and the leakage of the 80
retention flip-flops (the 64 code bits and 16 range bits) from the tt_025C_1v80 library. The
`flow` bench on 2026-12-21 gave 3.27 ns of setup slack, 0.149 ns of hold slack, no violation
and 0.932 nW, in 9.8 and 11.1 minutes of wall time (two runs, the same figures) on three
cores of a shared machine.

The project needs these tools on PATH: ngspice 45 with its XSPICE code models and
`vlnggen`, Verilator, Icarus Verilog, Magic, netgen, KLayout, Python 3.11 with the packages of
`requirements.txt`, the SKY130 kit under `$PDK_ROOT`, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off
command. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every item that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block: `nepdac_bias`, `nepdac_src` (four unit sources in parallel: every source of the array), `nepdac_cell` (cascode and switches, with `nepdac_switch` and `nepdac_split`, the master's 16 split devices), `nepdac_caldac`, `nepdac_latch`, `nepdac_clkbuf`, `nepdac_cmp`; the levels `nepdac_array` (the drawn cell, whose instances the layout draws) and `nepdac_core` |
| `layout/` | `nepdac_array.py`, the gdstk script that draws the array |
| `rtl/` | The controller `nepdac_ctrl` and its d_cosim wrapper |
| `flow/` | The controller's flow configuration, its constraints, the hook after the clock tree, the one-corner timing script and `run.py`, which runs them and prints the `flow` figures |
| `benches/` | ngspice decks of every row, the `headroom` command, their timelines (`plan.py`) and post scripts; the controller's Verilator and Icarus benches |
| `model/` | The model of errors and noise: parameters from the benches' runs (`params.py`), dies (`die.py`), the search one die at a time (`search.py`) and many at once (`batch.py`), INL and DNL (`linearity.py`), SFDR (`spectrum.py`), `make model` (`run.py`) and the shared vectors (`vectors.py`) |
| `scripts/` | Tables, the d_cosim link generator, the `make cal` and `make drift` runners, plots |
| `signoff/` | The locked limits, the project's configurations (`nepdac.toml`, the macro; `nepdac_array.toml`, the drawn array) and the pending list |
| `tests/` | pytest of the scripts, benches and layout; `tests/cases/` inputs written here; `tests/faults/` the planted faults' patches |
| `doc/datasheet.md` | The datasheet, generated by `make datasheet` |
| `doc/notes/` | One note per design failure, with its cause and fix, and the records of runs outside CI (crossings, drift, the wake fault) |
| `doc/design_review.rst` | The design review: each finding, its fix and the test or run that covers it |
| `doc/plots/` | The plots in this README and the datasheet, each with its generator in `scripts/` |
