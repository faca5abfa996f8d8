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

The table is signoff's `spec/table.md` from CI's `signoff run signoff/nepdac.toml` in a clean
clone of commit e6c10c9 on 2026-12-20 (8 cores, 57.9 minutes for `make test`, SIGNOFF
OPEN). Every figure is from the schematic, transistors with junction geometry and estimated wire loads: the core is
not drawn yet. The controller acts through d_cosim in `cal`, `step`, `wake`, `pd` and
`supply`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL after calibration: end-point, from each cell's DC current with the codes that the calibration leaves | at most 0.5 | 0.4208 | LSB | tt sample 5 | 0.1427 | 0.4208 | met on the schematic |
| DNL after calibration, the binary-to-unary carries included | at most 0.4 | 0.3021 | LSB | ss_cold sample 5 | 0.1184 | 0.3021 | met on the schematic |
| Wake-up: power-down release to within 0.5 LSB of full scale, calibration codes retained | at most 150 | 117.2 | ns | tt temp=85 | 73.06 | 117.2 | met on the schematic |
| Power-down current of the analog blocks, reference gated off | at most 2 | 0.3523 | uA | ff_hot | 0.3523 | 0.3523 | met on the schematic |
| Settling to 0.5 LSB after the 127-to-128 step, from the update clock edge | at most 10 | 0.8858 | ns | ss_cold temp=85 | 0.493 | 0.8858 | met on the schematic |
| Supply current at 50 MS/s, the output current excluded | at most 0.6 | 0.2943 | mA | tt | 0.2943 | 0.2943 | met on the schematic |
| The model's post-calibration INL against the transistors' on the same seed | at most 0.15 |  | LSB |  |  |  | not measured |
| Controller: failures of its self-checking Verilator bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: failures of its Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller on sky130_fd_sc_hd: worst setup slack of the OpenROAD run, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| Controller on sky130_fd_sc_hd: worst hold slack of the OpenROAD run | at least 0 |  | ns |  |  |  | not measured |
| Controller on sky130_fd_sc_hd: routing DRC and antenna violations of the OpenROAD run | at most 0 |  |  |  |  |  | not measured |
| Stretch: INL after calibration on the transistors | at most 0.3 | 0.4208 | LSB | tt sample 5 | 0.1427 | 0.4208 | missed on the schematic (stretch) |
| Stretch: the model's SFDR for a tone near fs/10, with the seed's calibrated cells | at least 60 |  | dBc |  |  |  | not measured (stretch) |
| Reported: leakage of the calibration-code retention registers, from the cell library | no limit |  | nW |  |  |  | not measured (stretch) |
| INL after calibration at the typical corner, on the mismatch samples | at most 0.5 | 0.4208 | LSB | tt sample 5 | 0.2358 | 0.4208 | met on the schematic |
| Systematic error of a unary cell against the reference (binary cells plus dummy) | at most 1 | 0.95194 | uA | ff_hot | 0.18486 | 0.95194 | met on the schematic |
| Unary cell mismatch, sigma over mean of the 15 cells of a sample, averaged over the samples | at most 1.6 | 1.4051 | % | tt, mean of 5 samples | 1.4051 | 1.4051 | met on the schematic |
| A unary cell's current on CALB at balance against its current into the load | at most 0.1 | 0.01704 | uA | ss_cold | 0.01151 | 0.01704 | met on the schematic |
| Comparator input-referred noise current, an estimate from .noise | at most 0.05 | 0.02982 | uA | ss_cold | 0.027852 | 0.02982 | met on the schematic |
| Wrong comparator decisions at +-0.25 uA after +-7 uA | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CALDAC step, the smallest of the 14 steps from -7 to +7 on a unary cell | at least 0.9 | 0.95884 | uA | ss_cold | 0.95884 | 0.97873 | met on the schematic |
| CALDAC step, the largest of the 14 steps from -7 to +7 on a unary cell | at most 1.1 | 1.0292 | uA | ff_hot | 0.98797 | 1.0292 | met on the schematic |
| Update clock edge to the switch-gate crossing, 19 latches and the clock buffer | at most 1 | 0.79113 | ns | ss_cold temp=-40 | 0.3613 | 0.79113 | met on the schematic |
| Lowest switch-gate crossing level (the switch turns on near 1.3 V at 1.62 V) | at least 1.3 | 1.4198 | V | ss_cold temp=-40 | 1.4198 | 1.7183 | met on the schematic |
| Average supply current of 19 latches and the clock buffer at 50 MS/s, every latch toggling | at most 60 | 191.76 | uA | ff_hot | 146.19 | 191.76 | missed on the schematic |

Before and after calibration, from the same `cal` runs (end-point, LSB, samples 1 to 5):

| Corner | INL before | INL after | DNL before | DNL after |
|---|---|---|---|---|
| tt | 0.47 to 1.33 | 0.24 to 0.42 | 0.29 to 0.53 | 0.12 to 0.19 |
| ss_cold | 0.62 to 1.78 | 0.25 to 0.36 | 0.60 to 0.96 | 0.16 to 0.30 |
| ff_hot | 0.57 to 1.19 | 0.14 to 0.33 | 0.44 to 0.59 | 0.13 to 0.25 |

No trim hit its range in these runs (range flag 0), and calibration took 8.45 us in each.
Against the CI run of 252c2a2 (2026-12-19) every `cal` figure is the same but the least of
the tt samples (INL 0.2157 then, 0.2358 now; DNL 0.1149 then, 0.1184 now): one tt sample
moved, between the simulator settings and the shorter timeline of doc/notes/cal-run-time.md;
the three runs compared in that note gave the same figures under both settings. The other
macro decks now use KLU, and `pd` runs 3 us of power-down in place of 5: `pd` moved from
0.3422 to 0.3523 uA (0.3525 with KLU and 5 us, CI run of e94e262), `supply` from 0.2975 to
0.2943 mA, `settle` and `wake` by under 0.03 ns; not studied further.
The plot below is `scripts/plot_cal.py` drawn from the run folder of tt sample 1 of the same
run: the IOUTP load current through the reads, the calibration and the reads again, and the
INL before and after.

![cal at tt, sample 1](doc/plots/cal_tt_sample1.png)

Not met: the block budget of the latches' supply current (`latch_supply`, listed in
`signoff/pending` with its reason), DR9's 4-minute budget for one `cal` run (`cal_run_time`,
listed there too), and the stretch row `inl_stretch` (0.3 LSB), which gates nothing. The
model, the controller's OpenROAD run, the drawn core and the datasheet are not built yet.

Stability and start-up: the macro has no feedback amplifier and no self-biased block. Every
bias line is a mirror of IREF (`nepdac_bias`), and the comparator is a mirror into a latch,
so there is no loop to show stable and no second operating point to start from; the `wake`
bench shows the lines coming back from their power-down clamps.

### Run record

| Run | Time |
|---|---|
| One `cal` run at ss_cold, seed 1, alone on one core, before the changes of 2026-12-20 (`make cal`) | 1111 s |
| The same run after them (KLU, reltol 1e-3 in `cal`, shorter timeline) | 637 s alone (706 s with other runs beside it), the same figures; DR9's budget is 240 s (`cal_run_time` in `signoff/pending`, doc/notes/cal-run-time.md) |
| One `cal` run in the CI run above, eight runs sharing the machine | about 13.5 minutes |
| `make test` in the CI run above (pytest and `signoff run`), 8 cores | 57.9 minutes (3473 s), against the 60-minute aim |

## Use

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make cal CORNER=ss SEED=7` | The whole macro in ngspice with the controller through d_cosim and Verilator: power-up, each cell's current, calibration, each cell's current again, then 127 to 128. Prints INL and DNL before and after and the 16 trims, and draws the waveform and INL to `build/cal/`. CORNER is tt, ss or ff (the conditions of tt, ss_cold and ff_hot); the defaults are tt and seed 1. Its seed N is not signoff's sample N: the two decks list the devices in another order, so the mismatch draws differ. |
| `make test` | The tests (pytest), then `signoff run signoff/nepdac.toml`. CI (`.ci/run`) installs what it uses and calls this. |

Other targets: `make tables` (gm/ID, ID/W, fT, intrinsic gain and switch-delay tables of
nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the three conditions, into `build/tables/`),
`make ctrl-bench` and `make reset-test` (the controller's Verilator and Icarus benches).
`make drift CORNER=tt` (not in CI) runs the `cal` deck calibrating at -40 C, then the same
deck and seed at 85 C with those codes written over the code port in place of the
calibration, and the reverse, for seeds 1 to 5 (`SEEDS`), three runs at a time; its record is
doc/notes/drift.md.
`make layout pex` and `make model datasheet` are not built yet and fail.

The project needs these tools on PATH: ngspice 45 with its XSPICE code models and
`vlnggen`, Verilator, Icarus Verilog, Python 3.11 with the packages of `requirements.txt`,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff's
last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block: `nepdac_bias`, `nepdac_src` (current sources), `nepdac_cell` (cascode and switches), `nepdac_caldac`, `nepdac_latch`, `nepdac_clkbuf`, `nepdac_cmp`; the levels `nepdac_array` and `nepdac_core` |
| `rtl/` | The controller `nepdac_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks of every row, their timelines (`plan.py`) and post scripts; the controller's Verilator and Icarus benches |
| `model/` | Static linearity from cell currents |
| `scripts/` | Tables, the d_cosim link generator, the `make cal` runner and plot |
| `signoff/` | The locked limits, the project's configuration and the pending list |
| `doc/notes/` | One note per design failure, with its cause and fix |
| `doc/design_review.rst` | The design review: each finding, its fix and the test or run that covers it |
