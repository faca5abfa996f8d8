# nepdac

nepdac is an 8-bit self-calibrating current-steering DAC hard macro on SKY130 that sets the
laser modulation current of a burst-mode PON transmitter. Its full scale is 1.024 mA
(4 uA LSB) into 50 ohm and 1 pF on each output, from a 1.62 to 1.98 V supply at -40 to 85 C
and 50 MS/s. It is segmented 4-4: 15 unary cells of 16 LSB sized only for 6-bit matching,
four binary cells and a dummy LSB. A two-phase, offset-cancelling calibration trims every
unary cell once against the binary cells through a temporary source that never leaves one
comparator input, so the comparator's offset and mirror error cancel. Between bursts the
macro powers down, keeps its calibration codes in the controller's registers and wakes in
under 150 ns with up to 0.1 pF from the reference on IREF. With +7 or -7 in every code it
approaches its level from below; with codes near 0 the output overshoots its level during the
wake.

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
an empty HOME) in a clean clone of commit e0fed9b on 2026-12-22: 8 cores, 3003 s for
`make test` and 273.1 core-minutes of CPU, SIGNOFF OPEN for the macro and SIGNOFF PASS for the
drawn array. The array (bias, sources, split master, cascodes and switches) is the extracted
layout, with Magic's capacitance, in every bench that holds it: `cal`, `step`, `wake`, `pd`,
`supply`, `cells`, `calpath` and `headroom`. The latches, clock buffer, CALDACs and comparator
are schematics with junction geometry and the floorplan's wire estimates, so signoff marks a
row on a bench that holds them "on the schematic". The controller acts through d_cosim in
`cal`, `step`, `wake`, `pd` and `supply`, and draws no current there; `supply` adds its own
current from its cells (the flow to its clock tree, then OpenSTA's power at the typical
Liberty with each net's activity from a gate-level simulation of the bench's timeline;
doc/notes/controller-supply.md). The datasheet, doc/datasheet.md, is `make model
datasheet` run on the same clone after CI: every row with its least, typical and greatest
figure and what was simulated, the model's yield and the plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL after calibration: end-point, from each cell's DC current with the codes that the calibration leaves | at most 0.5 | 0.3891 | LSB | ff_hot sample 2 | 0.1628 | 0.3891 | met on the schematic |
| DNL after calibration, the binary-to-unary carries included | at most 0.4 | 0.2515 | LSB | ff_hot sample 1 | 0.1163 | 0.2515 | met on the schematic |
| Wake-up: power-down release to within 0.5 LSB of full scale, calibration codes retained | at most 150 | 134.1 | ns | ff_hot temp=85 | 119.8 | 134.1 | met on the schematic |
| Power-down current of the analog blocks, reference gated off | at most 2 | 0.2297 | uA | ff_hot | 0.2297 | 0.2297 | met on the schematic |
| Settling to 0.5 LSB after the 127-to-128 step, from the update clock edge | at most 10 | 3.75 | ns | ss_cold temp=85 | 2.366 | 3.75 | met on the schematic |
| Supply current at 50 MS/s, the output current excluded | at most 0.6 | 0.6888 | mA | tt | 0.6888 | 0.6888 | missed on the schematic |
| The model's post-calibration INL against the transistors' on the same seed | at most 0.15 | 0.101 | LSB | ss_cold sample 1 | 0 | 0.101 | met on the schematic |
| Controller: failures of its self-checking Verilator bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: failures of its Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller on sky130_fd_sc_hd: worst setup slack of the OpenROAD run, slow and fast libraries | at least 0 | 3.1174 | ns | tt | 3.1174 | 3.1174 | met |
| Controller on sky130_fd_sc_hd: worst hold slack of the OpenROAD run | at least 0 | 0.1263 | ns | tt | 0.1263 | 0.1263 | met |
| Controller on sky130_fd_sc_hd: routing DRC and antenna violations of the OpenROAD run | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stretch: INL after calibration on the transistors | at most 0.3 | 0.3891 | LSB | ff_hot sample 2 | 0.1628 | 0.3891 | missed on the schematic (stretch) |
| Stretch: the model's SFDR for a tone near fs/10, with the seed's calibrated cells | at least 60 | 58.492 | dBc | ff_hot sample 2 | 58.492 | 67.505 | missed on the schematic (stretch) |
| Reported: leakage of the calibration-code retention registers, from the cell library | no limit | 0.9322 | nW | tt | 0.9322 | 0.9322 | measured (stretch) |
| INL after calibration at the typical corner, on the mismatch samples | at most 0.5 | 0.3772 | LSB | tt sample 1 | 0.1936 | 0.3772 | met on the schematic |
| Error of the VBN branch current that sets the LSB (64 uA for 4 uA) at -40, 27 and 85 C, the bias schematic alone on an ideal 8 uA IREF | at least -2, at most 2 | 1.4967 | % | ff_hot temp=85 | -0.58832 | 1.4967 | met |
| Wake-up overshoot: the output's peak above its level before power-down, from the release on, with +7 and with -7 in every unary code | at most 20 | 4.394 | uA | ss_cold temp=-40 | 0.0001167 | 4.394 | met on the schematic |
| Systematic error of a unary cell against the reference (binary cells plus dummy), the largest at -40, 27 and 85 C | at most 0.3 | 0.078274 | uA | ff_hot | 0.040289 | 0.078274 | met |
| Unary-to-reference error common to the 15 unary cells of a die (the mean of their errors), on the mismatch samples | at most 0.3 | 0.91575 | uA | tt sample 5 | 0.12939 | 0.91575 | missed |
| Largest trim that a unary or the temp code must make, its own and the master's mismatch and one step of q_A | at most 6.3 | 3.9466 | uA | tt sample 5 | 2.3211 | 3.9466 | met |
| Change of the systematic unary-to-reference error from -40 to 85 C | at most 0.25 | 0.02589 | uA | ff_hot | 0.015918 | 0.02589 | met |
| Unary cell mismatch, sigma over mean of the 15 cells of a sample, averaged over the samples | at most 1.6 | 1.2669 | % | tt, mean of 5 samples | 1.2669 | 1.2669 | met |
| The model's post-calibration INL curve against the transistors', the largest difference over the codes, on the same seed | at most 0.3 | 0.2504 | LSB | tt sample 2 | 0.0002 | 0.2504 | met on the schematic |
| A unary cell's current on CALB at the compare of its trim where CALB moved least, against its read into the load and its CALDAC at that code | at most 0.1 | 0.068 | uA | ss_cold sample 3 | 0.0049 | 0.068 | met on the schematic |
| A unary cell's current on CALB at the comparator's balance level against its current into the load | at most 0.1 | 0.00884 | uA | tt sample 4 | 0.00171 | 0.00884 | met on the schematic |
| The reference (binary cells and dummy) on CALB at the comparator's balance level against 0.3 V higher | at most 0.1 | 0.00273 | uA | tt sample 2 | 0.00218 | 0.00273 | met on the schematic |
| Least saturation margin (VDS - VDSAT) of every source, cascode and split device, at full scale and on the buses at balance | at least 0.05 | 0.0859 | V | ff_hot | 0.0859 | 0.106 | met |
| Comparator input-referred noise current, an estimate from .noise | at most 0.05 | 0.047246 | uA | ss_cold | 0.038602 | 0.047246 | met on the schematic |
| Comparator trip point, three sigma over 30 mismatch samples | at most 1 | 0.56413 | uA | tt, 3sigma of 30 samples | -0.41156 | 0.56413 | met on the schematic |
| Wrong comparator decisions at +-0.25 uA after +-7 uA | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CALDAC step, the smallest of the 14 steps from -7 to +7 on a unary cell | at least 0.9 | 0.82001 | uA | tt sample 4 | 0.82001 | 0.94177 | missed on the schematic |
| CALDAC step, the largest of the 14 steps from -7 to +7 on a unary cell | at most 1.1 | 1.1374 | uA | tt sample 1 | 1.0432 | 1.1374 | missed on the schematic |
| CALDAC reach from code 0 to +7 and to -7, the smaller, against the trim range that trim_range allows | at least 6.3 | 6.7564 | uA | tt sample 4 | 6.7564 | 6.8379 | met on the schematic |
| Update clock edge to the switch-gate crossing, 19 latches and the clock buffer | at most 1 | 0.7797 | ns | ss_cold temp=-40 | 0.35681 | 0.7797 | met on the schematic |
| Lowest switch-gate crossing level (the switch turns on near 1.3 V at 1.62 V) | at least 1.3 | 1.3765 | V | ss_cold temp=-40 | 1.3765 | 1.6361 | met on the schematic |
| Average supply current of 19 latches and the clock buffer at 50 MS/s, every latch toggling | at most 60 | 143.87 | uA | ff_hot | 113.49 | 143.87 | missed on the schematic |
| Reported: glitch impulse of the 127-to-128 step into the 50 ohm load, the output current's area outside the band between its levels before and after the step | no limit | 0.7055 | pV s | tt temp=-40 | 0.6627 | 0.7665 | measured on the schematic (stretch) |

`signoff run signoff/nepdac_array.toml` in the same run: KLayout's and Magic's DRC clean,
netgen's LVS match, extraction, the array's own row `array_ratio_err` and the layout fault
`split_branch_group` caught by LVS. The array is 155.10 x 98.17 um (15,227 um2 as signoff
measures it). The `fullscale` row is the bias alone: the cascoded PMOS mirror of
doc/notes/full-scale-bias.md holds the 64 uA that sets the LSB within -0.6 to +1.5 % at every
corner and temperature.

Before and after calibration, from the same `cal` runs (end-point, LSB, samples 1 to 5):

| Corner | INL before | INL after | DNL before | DNL after | LSB (uA) |
|---|---|---|---|---|---|
| tt | 0.63 to 0.77 | 0.19 to 0.38 | 0.33 to 0.72 | 0.17 to 0.21 | 3.93 to 4.04 |
| ss_cold | 0.75 to 0.90 | 0.18 to 0.36 | 0.39 to 0.85 | 0.15 to 0.23 | 3.90 to 4.01 |
| ff_hot | 0.58 to 0.69 | 0.16 to 0.39 | 0.29 to 0.66 | 0.12 to 0.25 | 3.99 to 4.13 |

No trim hit its range (range flag 0), and calibration took 6.851 us in each run (four compares
a trim). The wake fix added bias devices ahead of the array's in the netlist, so every mismatch
draw after them changed: samples 1 to 5 are other dies than in the runs before it. The 1 uA
CALDAC step alone leaves about one die in 120 over 0.5 LSB of INL at the lowest of these LSBs
(doc/notes/inl-quantisation.md).

### One calibration a sample: the transistors and the model

`cal` is one command bench (benches/cal_bench.py, doc/notes/cal-bench.md). Each run powers the
macro up, reads every cell, calibrates with the 64 compares probed in place on the array's park
switches, reads every cell again, steps from 127 to 128, and ends with a tail that writes each
unary CALDAC's six bit weights over the code port. From the same run the model calibrates the
same die: its cells from the reads, its CALDACs from the tail, the reference and the temp source
as the park switches carried them, and its trip points bracketed by the decisions. It searches
both phases itself, phase A included. Its end-point INL after calibration agrees with the
transistors' within 0.101 LSB (`model_inl`, 0.15 allowed) and its whole INL curve within
0.2504 LSB at every code (`model_curve`, 0.3 allowed). In 7 of the 15 runs the model's 16 codes
are the controller's, in 5 one or two codes differ, and in 3 the model's phase A ends one code
from the controller's, which moves every unary code by one (doc/notes/cal-bench.md). The cells' currents on CALB
during their compares agree with their reads into the load within 0.068 uA (`draw_mismatch`,
0.1 allowed; doc/notes/draw-mismatch.md). The model's SFDR on each sample's calibrated cells
is 61.6 to 67.5 dBc on 14 runs and 58.5 dBc at ff_hot sample 2, the run with the largest INL
(`model_sfdr`, a stretch row). Every run replays its decisions through the search and fails
unless they give the controller's codes; the controller's d_cosim ran ahead of ngspice 6 to 16
times a `cal` run and twice in `pd`, each time with its inputs settled
(doc/notes/cosim-run-ahead.md).

The model's yield (`make model` on the block benches of the same CI run, 10,000 dies a corner
with the comparator's noise on every compare, an estimate from .noise; doc/notes/model.md):

| Corner | INL within 0.5 LSB, before / after | within 0.3 LSB after | DNL within 0.4 LSB after | INL after, median / 99th percentile | SFDR after, median / worst |
|---|---|---|---|---|---|
| tt | 24.8 % / 99.7 % | 74.5 % | 100 % | 0.247 / 0.466 LSB | 66.2 / 53.2 dBc |
| ss_cold | 12.1 % / 99.5 % | 73.7 % | 100 % | 0.251 / 0.473 LSB | 66.3 / 54.6 dBc |
| ff_hot | 34.4 % / 99.7 % | 76.7 % | 100 % | 0.243 / 0.451 LSB | 66.3 / 54.8 dBc |

After a full-range temperature change with the codes kept, with each source's mismatch error
scaled by its gm/ID at the other end (design review R3-13), the model keeps 93.7 to 95.3 % of
dies within 0.5 LSB of INL and 98.1 to 98.3 % within 0.4 LSB of DNL, both ways; `make drift`'s
record of samples 1 to 5 (worst INL 0.34 to 0.40 LSB, 2026-12-20) lies inside the model's
spread.

### Wake, power-down and the step

The bias lines come out of power-down in order (doc/notes/wake-overshoot.md): VBN is held at VSS
until VBC is up, the replica's cascode has a line of its own (VBCR) that no cell gate loads, and
VBC's branch is doubled. The `wake` bench drives IREF from an ideal 8 uA source with 0.1 pF
beside it, the most that the datasheet's operating conditions allow from the reference and its
line. IREF is clamped to VSS in power-down, so at each release the reference charges that first:
the wake takes 119.8 to 134.1 ns (CI run of e0fed9b), 13 to 14 ns more than on the ideal source alone (106.8 to 120.7 ns, CI run of
c7482ef). With +7 or -7 in every code, the two cases that the bench runs, the output approaches
its level from below: at most 4.394 uA above it (`wake_overshoot`, 20 uA allowed), where it
peaked 15 to 77 % above it before. With codes near 0, the middle of the range over which a
calibrated die's codes spread, the output overshoots its level during the wake; no bench
measures that case. In the wake plot of the datasheet the output first steps to about 0.17 mA at
63 to 72 ns while VBN is still held, then rises to its level at 100 to 115 ns.
The power-down current is judged with +7 and then -7 kept in every code: 0.2297 uA at ff_hot,
where the CALDAC's sourcing switches at their old length leaked 1.2 uA with +7
(doc/notes/pd-kept-codes.md). The 127-to-128 step settles within 3.75 ns with a glitch impulse
of 0.66 to 0.77 pV s into 50 ohm (the reported row `glitch`, doc/notes/glitch.md).

### The comparator, the controller and the faults

The comparator's rows run on a fixture that holds the array's own source and cell on each bus
(doc/notes/cmp-real-cell.md): the real source's flicker noise takes the noise estimate to 0.039
to 0.047 uA (0.05 allowed), the trip point's three sigma over 30 samples is 0.564 uA, and no
decision is wrong. The latch clock and every register group that holds outside a calibration
or a code-port write (the sequencer and scratch registers, the codes, the comparator strobes,
the power-down count) take their clocks from the kit's clock gate (`sky130_fd_sc_hd__dlclkp_1`),
so only 33 of the controller's 243 flip-flops see every edge of CLK; the flow times each gate's
enable (doc/notes/flow.md, doc/notes/controller-supply.md). In the same run, the controller
through the stock OpenROAD flow (`flow` bench, `make flow`): 3.1174 ns of setup slack and
0.1263 ns of hold slack at the slow and fast Liberty with a 5 % derate, at least 7.114 ns of
setup and 0.609 ns of hold slack on the five gates' enables, no routing or antenna violation,
and 0.93 nW of leakage in the 80 retention flip-flops (typical Liberty).

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy, all caught in
the same run: `phase_b_sense` and `pd_clears_codes` in the controller's RTL (`ctrl_bench`: 3332
and 32 failures), `split_branch_group` in the layout (`lvs`), `latch_cross_low` in a circuit
(the switch latch's pull-downs as wide as its pull-ups; `latch_level` 1.14 to 1.29 V against
1.3 at all nine points) and `caldac_polarity` in a circuit (a CALDAC's sourcing 4 uA switch on
the sinking line; `caldac_reach` 2.82 to 3.03 uA against 6.3). The second moves a figure of the
model: `calpath`'s post runs the model's search with the measured CALDAC on every cell, and the
largest error it leaves on a trimmed cell went from 0.25 to 0.28 LSB to 0.87 to 0.94 LSB
(`model_trim_residual_lsb`, tt samples 1 to 5).

### Not met

Each is listed in `signoff/pending` with its reason and best figure:

- The CALDAC step rows (0.82 to 1.14 uA at tt), after three attempts
  (doc/notes/caldac-mismatch.md). Every step is positive and the reach is 6.76 uA or more.
- The error common to a die's unary cells on the mismatch samples (up to 0.92 uA against
  0.3), which is the master's own mismatch and which the calibration trims (`trim_range` met),
  after three attempts (doc/notes/ratio-err-samples.md).
- The supply current with the controller counted (`supply`), after three attempts on the
  controller (doc/notes/controller-supply.md): 0.6888 mA at tt against 0.6, the core's VDD pin
  0.4739 mA and the controller 0.2149 mA, most of it the data path at 50 MS/s.
- The latches' block budget (`latch_supply`, 113 to 144 uA against 60), after three attempts.
- The wake's overshoot with codes near 0 (`wake_overshoot_mid_codes`): no bench measures it.
- The two stretch rows, `inl_stretch` (4 of 15 runs over 0.3 LSB) and `model_sfdr` (1 of 15
  under 60 dBc).
- CI's time against the specification's aim of 30 minutes and the architecture's 40 minutes
  and 200 core-minutes (50.1 minutes and 273.1 core-minutes in this run, on the same iteration
  counts as the run of c7482ef).

The bias draws 222 to 251 uA from VDD (`bias` bench), over the architecture's block budget of
100 uA: the cascoded mirror's four IREF copies, VBC's doubled branch and VBCR buy the full scale
and a wake from below with +7 or -7 in every code (doc/notes/full-scale-bias.md,
doc/notes/wake-overshoot.md;
`bias_supply_budget` in `signoff/pending`). With the latches, it is most of the core's
0.4739 mA at tt, which leaves the controller less than the data path takes at 50 MS/s.

Records made outside CI: the crossed corners (doc/notes/crossings.md, run again on 2026-12-21
for every bench that the wake fix, the kept-code power-down and the comparator's new fixture
changed; nothing met at the locked corners failed there; the `wake` deck there had no
capacitance on IREF beside its source, and has not been run at the crossings with 0.1 pF), the
drift of a calibration from -40 to 85 C and back (`make drift`, doc/notes/drift.md: at tt and ss
on samples 1 to 5 the worst INL after the move was 0.40 LSB and the worst DNL 0.36 LSB), and
the `wake` bench under the
power-down fault (doc/notes/wake-fault.md). The drift record was made on 2026-12-20, before the
cascoded bias mirror, four compares a trim and the wake fix, and has not been run again since.

The plot below is `scripts/plot_cal.py` drawn from the run folder of tt sample 1 of CI's run of
c7482ef: the IOUTP load current through the reads, the calibration, the reads again and the
step, and the INL before and after.

![cal at tt, sample 1](doc/plots/cal_tt_sample1.png)

The drawn array (`scripts/plot_layout.py` from `make layout`, 155.10 x 98.17 um): the source
grid with its ring of dummy units, the switch and cascode rows, the split devices'
interdigitated row with a dummy at each end, and the bias (its n group beside the grid, the
cascoded PMOS mirror and the VBC and VBCR feeds in a well of their own over the n group, the
CALDAC bias devices in one well over the top channel, the four resistor rows beside them);
supply and bias trunks on the left.

![nepdac_array](doc/plots/nepdac_array.png)

Stability and start-up: the macro has no feedback amplifier and no self-biased block. Every
bias line is a mirror of IREF (`nepdac_bias`), the inverter on VBC only releases VBN's clamp,
and the comparator is a mirror into a latch, so there is no loop to show stable and no second
operating point to start from; the `wake` bench shows the lines coming back from their
power-down clamps.

### Run record

| Run | Time |
|---|---|
| `make test` in CI's run of e0fed9b (pytest, layout, both `signoff run`s with the `flow` bench and five faults; the `wake` deck with 0.1 pF on IREF), 8 cores (2026-12-22) | 3003 s (50.1 minutes) of wall time and 273.1 core-minutes of CPU (16,264.3 s user, 123.2 s system, `/usr/bin/time` around `make test`), against the architecture's 40 minutes and 200 core-minutes and the specification's aim of 30 minutes (`ci_time` in `signoff/pending`); signoff's spec checks 2505 s |
| Each bench's share in that run (each run folder's first to last file, runs sharing the 8 cores; `scripts/run_cost.py`, which CI prints) | `cal` 15 runs, 9662 s in all, at most 726 s a run; `wake` 9, 1266 s, at most 163 s a run; `latch` 12, 1188 s; `flow` 1, 1062 s of wall time on several threads; `step` 9, 847 s; fault `latch_cross_low` 9 runs, 696 s; `cmp_trip` 30, 446 s; `supply` 306 s with the controller's run; `cells` 8, 156 s; `pd` 141 s; `cmp` 3, 116 s; `calpath` 5, 93 s; fault `caldac_polarity` 5 runs, 81 s; `headroom` 3, 25 s; `bias` 9, 6 s; the controller's benches and faults under 1 s each; 16,091 s in all |
| `make test` in CI's run of ddc4ed3 (docs and pending after e0fed9b), 8 cores (2026-12-22) | 3367 s (56.1 minutes) and 314.1 core-minutes; the same table as the run of e0fed9b; `cal` 15 runs, 11,363 s in all, at most 821 s a run, on the same 76,470 iterations at ss_cold sample 1 (768 s there); `wake` 9, 1385 s, at most 183 s a run; 18,555 s in all |
| `make test` in CI's run of 96076b3, 8 cores (2026-12-22) | 2849 s (47.5 minutes) and 265.2 core-minutes; `cal` 15 runs, 9747 s in all, at most 743 s a run; `wake` 9, 1208 s; 15,630 s in all. Each `cal` run took the Newton iterations of the run of c7482ef (76,470 at ss_cold sample 1) in more CPU (597 s there) |
| `make test` in CI's run of 9e43ca3 (the check of the controller's outputs in `flow/power.py`), 8 cores (2026-12-22) | 2991 s (49.9 minutes) and 270.9 core-minutes; the same table as the run of 96076b3; `cal` 15 runs, 9706 s in all, at most 696 s a run; `supply` 281 s; `flow` 1031 s |
| `make test` in CI's run of c7482ef, 8 cores (2026-12-21) | 1986 s (33.1 minutes) and 183.7 core-minutes; the 15 `cal` runs 7000 s in all, at most 522 s a run; `supply` 148 s, the core alone |
| One `cal` run alone, ss_cold seed 1 (`make cal CORNER=ss SEED=1`, the same bench on signoff's header), the netlists of c7482ef on an idle machine (2026-12-21) | 335 s of ngspice CPU (76,470 iterations; 342 s for the command); budget 420 s (doc/notes/cal-run-time.md) |
| One `wake` run and one `step` run alone, ss_cold at 85 C, c7482ef's netlists | 86 s and 59 s of CPU; budgets 240 s and 120 s |
| One `step` run alone, ss_cold at 85 C, 96076b3's netlists on an idle machine (2026-12-22) | 57.7 s of ngspice |
| One `wake` run alone, ss_cold at 85 C, with 0.1 pF on IREF, 9bf233c's netlists on an idle machine (2026-12-22) | 92.9 s of ngspice (3985 accepted time points); budget 240 s |
| One `supply` run alone at tt, the netlists and RTL of 96076b3 (2026-12-21) | 162 s of ngspice and about 80 s for the controller's flow to its clock tree, simulation and power |
| `make model datasheet` after CI, in the same clone | 19 s wall |
| CI's run of 6c346d6 (the same netlists; `model_curve` still in the pending list though met, and the `caldac_polarity` patch written for the old switch length), 8 cores | SIGNOFF FAIL on those two; 1587 s and 146.6 core-minutes up to the end of its faults; mended in c7482ef |
| `make test` in CI's run of 5265c15, with a `model` bench that calibrated each sample a second time (2026-12-21) | 4146 s (69.1 minutes) on 8 cores; its 15 `model` runs took 10,978 s and its 15 `cal` runs 8843 s |
| `make test` in CI's run of f9ae12b, before the `model` bench (2026-12-20) | 2186 s (36.4 minutes) on 8 cores |

## Use

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make cal CORNER=ss SEED=7` | The `cal` bench: the whole macro in ngspice with the controller through d_cosim and Verilator: power-up, each cell's current, calibration, each cell's current again, then 127 to 128, and the CALDAC tail; then the model's calibration of the same die. Prints INL and DNL before and after, the 16 trims, the controller's and the model's codes and the model's figures, and draws the waveform and INL to `build/cal/`. CORNER is tt, ss or ff (the conditions of tt, ss_cold and ff_hot); the defaults are tt and seed 1. The array is the extracted one (it runs `make pex` first). Seed N is signoff's sample N: the same deck on the same header and ngspice start-up file (ss seed 1 gave CI's ss_cold sample 1 to the last digit). |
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
| `make ctrl-power` | The controller's supply current under the `supply` bench's timeline (`flow/power.py`): the flow to its clock tree, a gate-level Icarus run and OpenSTA's power at the typical Liberty, into `build/ctrl_power/` |

`make datasheet` writes `doc/datasheet.md` and the plots `doc/plots/ds_*.png` and
`doc/plots/nepdac_array.png` with `scripts/datasheet.py` and `scripts/plot_layout.py`: pins,
operating conditions, every row with its least, typical (the median at tt) and greatest figure
and what was simulated (the extracted array, a schematic, the model, the logic or the flow),
INL and DNL before and after calibration, the 16 trims of one calibration from the `cal`
bench's run, the model's yield and INL histogram, the 127-to-128 step with its glitch, the wake
with its overshoot, and the layout.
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
worst setup and hold slacks, the worst setup and hold slacks of the five clock gates' enables
and the number of gates, the routing and antenna violations, and the leakage of the 80 retention flip-flops (the 64 code bits and 16
range bits) from the tt_025C_1v80 library. In CI's run of 96076b3 it took 947 s of wall time on
8 cores shared with the other runs; with `NUM_CORES=2` beside other runs it took 10.1 minutes
and 16.3 minutes of CPU, 6.8 minutes of them in detailed routing (2026-12-21).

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
| `flow/` | The controller's flow configuration, its constraints, the hook after the clock tree, the one-corner timing script and `run.py`, which runs them and prints the `flow` figures; `power.py` with its two scripts, the controller's supply current that `supply` adds |
| `benches/` | ngspice decks of every row, the `cal` command (the whole macro and the model's calibration of the same die) and the `headroom` command, their timelines (`plan.py`) and post scripts; the controller's Verilator and Icarus benches |
| `model/` | The model of errors and noise: parameters from the benches' runs (`params.py`), dies (`die.py`), the search one die at a time (`search.py`) and many at once (`batch.py`), INL and DNL (`linearity.py`), SFDR (`spectrum.py`), `make model` (`run.py`) and the shared vectors (`vectors.py`) |
| `scripts/` | Tables, the d_cosim link generator, the deck runner of `make cal`, `make drift` and `make headroom`, plots, the datasheet, and `run_cost.py`, which sums each bench's time in signoff's run folders |
| `signoff/` | The locked limits, the project's configurations (`nepdac.toml`, the macro; `nepdac_array.toml`, the drawn array) and the pending list |
| `tests/` | pytest of the scripts, benches and layout; `tests/cases/` inputs written here; `tests/faults/` the planted faults' patches |
| `doc/datasheet.md` | The datasheet, generated by `make datasheet` |
| `doc/notes/` | One note per design failure, with its cause and fix, and the records of runs outside CI (crossings, drift, the wake fault) |
| `doc/design_review.rst` | The design review: each finding, its fix and the test or run that covers it |
| `doc/plots/` | The plots in this README and the datasheet, each with its generator in `scripts/` |
