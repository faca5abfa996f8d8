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
   |  clkbuf -> 19 edge-triggered latches -> switch gates              |
   |  array: bias (IREF, PD clamps) + 15 unary + 4 binary + dummy      |
   |         + temp source, each a cascoded NMOS cell with 3 switches |
   |  16 CALDACs (sign and 3 bits, 1 uA steps) at the cascode sources |
   |  comparator: low-drop PMOS mirror CALA -> CALB, StrongARM, SR     |
   +-----------+---------------+-------------------------------------+
             IOUTP           IOUTN         VDD  VSS  IREF  CLK  PD
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make cal CORNER=ss SEED=7` | The whole macro in ngspice with the controller through d_cosim and Verilator: power-up, each cell's current, calibration, each cell's current again, then 127 to 128. Prints INL and DNL before and after and the 16 trims, and draws the waveform and INL to `build/cal/`. CORNER is tt, ss or ff (the conditions of tt, ss_cold and ff_hot); the defaults are tt and seed 1. |
| `make test` | The tests (pytest), then `signoff run signoff/nepdac.toml`. CI (`.ci/run`) installs what it uses and calls this. |

Other targets: `make tables` (gm/ID, ID/W, fT, intrinsic gain and switch-delay tables of
nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the three conditions, into `build/tables/`),
`make ctrl-bench` and `make reset-test` (the controller's Verilator and Icarus benches).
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
| `docs/notes/` | One note per design failure, with its cause and fix |
| `doc/design_review.rst`, `docs/review.md` | The design review and what covers each finding |
