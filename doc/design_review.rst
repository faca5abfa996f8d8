Design review
=============

One row per finding of the design review: DR1 to DR13 on the plan, R2-1 and R2-2 from its
second read, R3-1 to R3-14 from the review of the first cut and of the revised plan, R4-1 to
R4-10 from the review of the built specification, R4-11 from a later reading of the
``supply`` bench, R4-12 from a reading of the wake's documents. The
severity of DR1 to DR12 is the one this table has always given them (high where a binding
row would be missed, medium where a margin or a measurement would be wrong); the review
itself marks only DR13 as lower. Rows, faults and benches are those of
``signoff/nepdac.toml`` and ``signoff/nepdac_array.toml``; a row listed in
``signoff/pending`` is unmet or not built. A state is given only where a run, a note or the
pending list records it. The README's results table is CI's run of e0fed9b (2026-12-22).

.. list-table::
   :header-rows: 1
   :widths: 16 8 36 40

   * - Finding
     - Severity
     - Fix
     - Test or run
   * - DR1 Calibration buses starve the cell stack
     - high
     - ``nepdac_cmp``: low-drop mirror subtraction on pfet_01v8_lvt (W=400, L=1) with
       4.2 kohm res_high_po degeneration, holding CALA and CALB near one level at balance
       (doc/notes/cmp-mirror-offset.md, doc/notes/cmp-offset-ff-hot.md).
     - Rows ``calpath`` and ``calpath_ref`` (at most 0.1 uA, samples 1 to 5, the three
       corners), at the comparator's own bus level. Row ``headroom`` (at least 0.05 V, the
       three corners): ``benches/headroom.py`` reads every device on VBN and VBC from the
       extracted array and holds CALB at the comparator's own balance level (it had left
       CI in b1b54a6 and is back); ``make headroom`` gives the schematic's margins by group;
       ``tests/test_headroom.py``. Crossings in doc/notes/crossings.md and
       doc/notes/calpath-bus-level-crossings.md.
   * - DR2 Search direction, final step and code ends
     - high
     - ``rtl/nepdac_ctrl.sv``: phase table (``cell_low``), monotonic code -7..+7 driven as
       sign and magnitude, final step up in phase A and down in phase B, saturation at +-7
       with a range flag.
     - ``ctrl`` bench (row ``ctrl_bench``): unary 3 uA high, balance at +-6.5 and +-7.5
       steps in both phases, stuck-high and stuck-low comparator, one wrong decision near
       balance, random cells, offsets and steps. Fault ``phase_b_sense`` fails
       ``ctrl_bench``.
   * - DR3 Memory on CALB
     - high
     - Equaliser ``eq`` in ``nepdac_cmp``; the controller shorts the buses at every code
       change and opens them 50 ns before ``cmp_clk`` (720af75).
     - Row ``cmp_decisions`` (``cmp`` bench, no wrong decision at +-0.25 uA after +-7 uA,
       the three corners, nominal). The ``ctrl`` bench fails a decision less than 50 ns after
       the buses open and a code change with the buses open.
   * - DR4 INL and DNL budget off by 2x
     - high
     - Comparator sized for noise at most 0.05 uA rms and trip point at most 1 uA at
       3 sigma: mirror and input pair at L=1 (doc/notes/cmp-offset-ff-hot.md).
     - Rows ``cmp_noise`` (an estimate from .noise) and ``cmp_offset`` (``cmp_trip``,
       3 sigma over 30 samples). Partly covered: the residual offset of 0.05 uA has no row.
       ``make model`` (doc/notes/model.md): with the comparator's noise on every compare, 99.5
       to 99.7 % of 10,000 dies a corner within 0.5 LSB of INL and all within 0.4 LSB of DNL
       after calibration (run folders named in the note).
   * - DR5 The model row compares another chip
     - medium
     - The model calibrates the very die that the transistors calibrate: the ``cal``
       command bench (``benches/cal_bench.py``) runs one deck a sample on the run's netlist
       and the model takes its cells from that run's reads, its CALDACs from its tail and its
       trip points from its decisions (doc/notes/cal-bench.md); its search is noise-free.
     - Rows ``model_inl`` and ``model_curve`` (the whole INL curve, R4-4) and
       ``draw_mismatch`` (R4-6), at tt, ss_cold and ff_hot on samples 1 to 5;
       ``tests/test_cal_bench.py``. The yield over seeds: ``make model``
       (doc/notes/model.md).
   * - DR6 ``wake`` cannot fail when codes are lost
     - high
     - ``benches/wake.sp`` with the controller; ``benches/plan.py`` writes +7, then -7,
       to the 15 unary codes over the code port, PD at the controller's pin;
       ``benches/macro_post.py`` gives no figure unless IOUTP fell below 1 LSB in
       power-down, and fails if unary 7's code read back after wake differs.
     - Row ``wake``; ``tests/test_macro_post.py``
       (``test_wake_refuses_lost_codes_and_a_live_power_down``). Fault ``pd_clears_codes``
       (codes cleared in power-down) fails ``ctrl_bench``, whose power-down aborts read
       back all 16 codes; ``wake`` was run once on a copy with its patch and failed at tt,
       -40, 27 and 85 C (doc/notes/wake-fault.md). Only one code is read back in ``wake``.
   * - DR7 ``pd`` misses the worst state
     - high
     - ``rtl/nepdac_ctrl.sv`` holds data, park and comparator lines, ``cmp_clk`` and the
       latch clock still in power-down.
     - Row ``pd_current`` (``pd`` bench at ff_hot, controller in the deck, din alternating
       0 and 255). The ``ctrl`` bench fails if any of those lines moves in power-down with
       din moving.
   * - DR8 PD, rst_n or cal_start mid-calibration
     - high
     - ``rtl/nepdac_ctrl.sv``: abort to idle, scratch registers committed only at the end,
       old codes kept, ``cal_done`` low with ``cal_incomplete``; cal_start refused until PD
       has been low for 10 cycles; a new cal_start restarts at phase A.
     - ``ctrl`` bench: PD and cal_start at steps through a whole run (every 4 cycles for
       the first 90, then every 23 or 37), the 10-cycle refusal, rst_n once mid-run; row
       ``ctrl_reset`` (Icarus, rst_n once mid-calibration). Not every state for rst_n.
   * - DR9 The ``cal`` run overruns CI
     - medium
     - Latch clock stopped in calibration (controller's gated ``latch_clk``), four compares
       a trim, one code a 20 ns read (``benches/plan.py``), three nodes saved
       (``benches/cal.sp``); the levers of doc/notes/cal-run-time.md.
     - Unmet: ``cal_run_time`` in ``signoff/pending``, five attempts in
       doc/notes/cal-run-time.md. The ``ctrl`` bench fails a latch clock edge in
       calibration.
   * - DR10 ``settle`` window
     - medium
     - ``benches/macro_post.py``: band judged over the whole cycle after the edge against a
       later quiet cycle's mean; ``glitch_fall_lsb`` printed.
     - Row ``settle``; ``tests/test_macro_post.py``
       (``test_a_falling_edge_glitch_counts_as_settling``).
   * - DR11 Data handoff at the falling edge
     - medium
     - Data launched on CLK's falling edge (``rtl/nepdac_ctrl.sv``), taken by the switch
       latches on a short clock pulse at the rising edge (``nepdac_latch``,
       ``nepdac_clkbuf``; doc/notes/latch-falling-edge-race.md).
     - ``step`` prints ``pre_edge_lsb`` and the ``latch`` bench ``hold_margin_ns``, no row
       gates either; the ``ctrl`` bench checks the launch edge. The ``flow`` bench times the
       launch against ``latch_clk``'s rising edge (``flow/nepdac_ctrl.sdc``): rows
       ``flow_setup`` and ``flow_hold`` at the slow and fast Liberty with a 5 % derate.
   * - DR12 CALDAC range margin
     - high
     - Every source the same unit device (``nepdac_src``), systematic error at most 0.3 uA
       and the temp source a unary cell's twin (R3-14 in place of DR12's 1 uA and 4x area),
       comparator offset at most 1 uA.
     - Rows ``ratio_err``, ``trim_range``, ``cmp_offset``, ``caldac_reach`` (a CALDAC's
       reach from code 0 each way, at least 6.3 uA, samples 1 to 5). ``cal`` prints
       ``range_flag``; no row gates it. Rows ``caldac_step_low`` and ``caldac_step_high`` are unmet and in
       ``signoff/pending`` (doc/notes/caldac-mismatch.md).
   * - DR13 Wake-up margin
     - low
     - Recorded in the plan: 0.1 % of current on each bias line in 100 ns.
     - Row ``wake``: 119.8 to 134.1 ns against 150 on the extracted array with 0.1 pF on
       IREF (R4-12; ``wake`` bench, tt, ss_cold, ff_hot at -40, 27, 85 C, CI run of e0fed9b,
       2026-12-22); on an ideal reference, 97.6 to 115.1 ns before R4-1's fix and 77.5 to
       89.8 ns before the cascoded bias mirror (doc/notes/full-scale-bias.md).
   * - R2-1 One length makes sizing impossible
     - high
     - First series strings for the binary, dummy and temp sources; since 98ea28e the unary
       cells are four unit devices sized alone for 6-bit matching, and the binary cells and
       dummy are branches of the split master (R3-1, R3-2).
     - Row ``unary_sigma`` (tt, mean of samples 1 to 5; doc/notes/unary-sigma.md);
       ``cal`` prints ``inl_pre_lsb`` beside ``inl_lsb``. The branches' matching is recorded
       once in doc/notes/split-device-size.md; no row.
   * - R2-2 rst_n and unknown outputs
     - medium
     - rst_n clears every code and ``cal_done``; only an abort by PD or cal_start keeps the
       codes (``rtl/nepdac_ctrl.sv``).
     - Row ``ctrl_reset`` (Icarus ``reset`` test, no unknown output after reset or a reset
       in calibration); ``ctrl`` bench rst_n case.
   * - R3-1 Calibration does not hold over temperature
     - high (measured)
     - Every source four unit devices on VBN (``nepdac_src``); the reference a master of
       four units divided by 16 split devices (``nepdac_split``), sized so that the master's
       ICAS follows a unary cell's (doc/notes/split-device-size.md).
     - Rows ``ratio_err`` (largest at -40, 27 and 85 C) and ``ratio_drift``, each corner;
       ``array_ratio_err`` on the drawn array alone; ``tests/test_cells_drift.py``;
       ``make drift``, doc/notes/drift.md.
   * - R3-2 Tuned string widths leave a systematic binary error
     - high (measured)
     - Binary cells and dummy as 1, 2, 4, 8 and 1 branches of the split master
       (``nepdac_split``), drawn as one interdigitated row.
     - ``cells`` prints each binary cell's ratio at the corner's own temperature and at
       -40 and 85 C; no row gates them. Fault ``split_branch_group`` fails ``lvs``;
       ``tests/test_layout.py``. ``make model`` draws the binary cells as branches of the
       split master with the spread that ``cells`` shows, and gives the yield over 10,000 dies a
       corner (doc/notes/model.md).
   * - R3-3 Switch-gate lines carry no wire
     - medium (read)
     - 39 fF on every gate line in ``nepdac_core``; the ``latch`` bench carries the same
       wire and a unary switch on each output (doc/notes/switch-gate-wires.md).
     - Rows ``settle``, ``supply`` and the ``latch`` rows run with that load. The estimate
       takes an array side of at most 155 um (the drawn array is 155.10 um wide since the
       wake fix of R4-1, 41 fF; it was 34 fF on 120 um before the array was drawn, 36 fF on
       130 um before the cascoded bias mirror and 39 fF on 145 um before the wake fix).
   * - R3-4 The latches are the cost
     - high (measured)
     - Switch latch of 20 transistors on a pulsed latch clock gated in the controller
       (``nepdac_latch``, ``nepdac_clkbuf``; 9baa135).
     - Rows ``latch_cross``, ``latch_level``; ``latch_supply`` is unmet and in
       ``signoff/pending`` (doc/notes/latch-supply-current.md). The ``cal`` run's cost is
       within its 7 minutes (R4-3).
   * - R3-5 The proof outgrows CI
     - high (measured)
     - The levers of doc/notes/cal-run-time.md: fewer latch transistors, the latch clock
       only when data moves, CLK a logic input of the controller, the comparator clock to
       the slot's end, shorter timelines (``supply`` 0.9 us), KLU, reltol 1e-3 in ``cal``.
     - The README's run record (CI's run of c7482ef, with one calibration a sample since
       R4-3: the wall time on 8 cores and the core-minutes against the architecture's 40
       minutes and 200 core-minutes, and each bench's share).
   * - R3-6 Block rows ignore mismatch
     - medium (read)
     - The rows over mismatch samples (1fe82b8, a823c14).
     - Rows ``calpath``, ``calpath_ref``, ``caldac_step_low``, ``caldac_step_high`` over
       samples 1 to 5; ``cmp_offset`` over 30. The two step rows are unmet and in
       ``signoff/pending``.
   * - R3-7 Near-misses at the crossings
     - medium (measured)
     - Margins kept through the changes; b1's switches widened
       (doc/notes/b1-switch-headroom.md).
     - Each block's shortest bench at the crossings, outside CI: doc/notes/crossings.md;
       earlier runs in doc/notes/calpath-bus-level-crossings.md and
       doc/notes/b1-switch-headroom.md.
   * - R3-8 Two review tables
     - low (read)
     - This table; the second table and its folder removed, and the README points to
       doc/ only.
     - No test: a grep of the repository at this commit finds no path into the removed
       folder.
   * - R3-9 A replica per kind of source puts mirror mismatch on every unary cell
     - high
     - One VBN for every source (``nepdac_bias``); the reference the split master of unary
       units (``nepdac_array``). The 64 uA replica branch fed by a cascoded PMOS mirror, so
       the LSB holds at 4 uA over corners (doc/notes/full-scale-bias.md).
     - Row ``trim_range`` (samples 1 to 5); ``cal`` prints ``range_flag``, no row gates it.
       ``ratio_err`` is judged on the nominal netlist; over samples the row
       ``ratio_err_samples`` judges the error common to a die's 15 unary cells against
       0.3 uA and misses (in ``signoff/pending``: the master's mismatch, R3-14; three
       attempts in doc/notes/ratio-err-samples.md). Row ``fullscale`` (the bias schematic,
       every corner at -40, 27, 85 C).
   * - R3-10 A second bias line misses the wake budget
     - high
     - No second source line: VBN alone (``nepdac_bias``).
     - Row ``wake`` (as DR13).
   * - R3-11 The model cannot rebuild phase A
     - high
     - The ``cal`` bench saves the park switches' currents onto CALA and CALB and the
       comparator's output at each of the 64 compares: the reference, the temp source at each
       code of phase A and through phase B, and the trip points bracketed by the decisions.
       A tail writes each unary CALDAC's six bit weights over the code port, four clock
       periods a write. Since R4-4 the model searches phase A itself from these.
     - Rows ``model_inl`` and ``model_curve``; ``codes_differ`` and ``trip_bracket_ua``
       printed by ``cal``; ``tests/test_cal_bench.py``.
   * - R3-12 The cost budgets do not close
     - high
     - Budgets of the architecture's "Cost of proof"; the levers as R3-5.
     - The README's run record: one ``cal`` run 335 s of CPU alone at ss_cold (7 minutes
       allowed), ``wake`` 86 s (4), ``step`` 59 s (2); CI within 40 minutes on 8 cores
       and 200 core-minutes (R4-3 below); doc/notes/cal-run-time.md,
       doc/notes/block-bench-steps.md. Faults aimed at short rows: ``latch_cross_low`` at
       ``latch_level`` (the ``latch`` bench), ``caldac_polarity`` at ``caldac_reach``
       (``calpath``).
   * - R3-13 A full-range drift row cannot pass
     - medium
     - The systematic part gated (``ratio_drift``, at most 0.25 uA); the full-range result
       recorded as a characterisation.
     - Row ``ratio_drift``; ``make drift``, doc/notes/drift.md; ``make model`` predicts INL
       and DNL after a full-range change with each source's error scaled by its gm/ID, set
       beside ``make drift``'s record (doc/notes/model.md).
   * - R3-14 The master's mismatch is common to every unary trim
     - medium
     - Systematic error at most 0.3 uA; temp source a unary cell's twin (``xst`` in
       ``nepdac_array``); range budgeted at 3 sigma with q_A.
     - Rows ``ratio_err``, ``ratio_drift``, ``trim_range`` (its own and the master's
       mismatch and one step of q_A, samples 1 to 5; the comparator's offset is left to
       ``cmp_offset``); ``cal`` prints ``range_flag``. ``make model`` prints the share of
       dies with a code at its range end (none of 10,000 a corner, doc/notes/model.md).
   * - R4-1 The wake overshoots into the laser
     - high
     - The bias lines wake in order (doc/notes/wake-overshoot.md): VBN is held at VSS by an
       inverter on VBC until VBC is up, the replica's cascode has a line of its own (VBCR, a
       quarter-scale copy of VBC's branch that carries no cell gate), and VBC's branch is
       doubled to win back the cascodes' channel charge. The array is redrawn with them
       (155.10 x 98.17 um). Four recorded attempts.
     - Row ``wake_overshoot`` (at most 20 uA, +7 and -7 in every code, every corner at -40,
       27 and 85 C), ``wake`` printing ``overshoot_pos_ua`` and ``overshoot_neg_ua``;
       ``tests/test_macro_post.py``. Row ``wake`` still within 150 ns. The output peaked 15
       to 77 % above its level before; at most 4.394 uA now, with 0.1 pF on IREF (R4-12;
       CI run of e0fed9b).
   * - R4-2 Power-down is judged with codes that no calibrated die holds
     - high
     - The CALDAC's sourcing switches, which stand across the supply in power-down with a
       sinking code, at l=0.35 (doc/notes/pd-kept-codes.md). ``pd`` writes +7 into all 16
       codes and powers down, then -7 and powers down again, each code read back.
     - Row ``pd_current`` on the larger of ``i_pd_pos_ua`` and ``i_pd_neg_ua``: 0.2297 uA at
       ff_hot (1.199 uA with +7 before the change); ``calpath``, ``wake`` and ``cal`` rerun
       and met; ``tests/test_macro_post.py``, ``tests/test_plan.py``.
   * - R4-3 Each sample is calibrated twice
     - high
     - ``cal`` is one command bench (``benches/cal_bench.py``) that calibrates each sample
       once and prints the transistors' figures and the model's from the same run; the
       ``model`` bench is gone (doc/notes/cal-bench.md). ``calpath`` and ``cells`` take a
       step limit apart from their print step (doc/notes/block-bench-steps.md).
     - CI's wall time and core-minutes, and each bench's share, in the README's run record
       (``.ci/run`` prints both; ``scripts/run_cost.py``). One ``cal`` run: 335 s of CPU alone
       at ss_cold (doc/notes/cal-run-time.md).
   * - R4-4 The model takes phase A from the transistors
     - medium
     - The model searches phase A itself from the reference and temp currents taken in place
       and the temp source's CALDAC as measured, with its trip point bracketed by the unary
       compares (doc/notes/cal-bench.md).
     - Row ``model_curve`` (the largest difference of the two INL curves, at most 0.3 LSB,
       samples 1 to 5 at every corner); ``codes_differ`` printed;
       ``tests/test_cal_bench.py``.
   * - R4-5 The comparator rows run on a stand-in cell
     - medium
     - The fixture of ``cmp`` and ``cmp_trip`` holds the array's own ``nepdac_src`` and
       ``nepdac_cell`` on each bus (doc/notes/cmp-real-cell.md). The real source's flicker
       noise raised the estimate from 0.030 to 0.047 uA at ss_cold.
     - Rows ``cmp_noise``, ``cmp_offset`` and ``cmp_decisions`` on that fixture; the same at
       the five crossings (doc/notes/crossings.md). The ``cal`` bench's noise estimate is
       the same deck's.
   * - R4-6 The calibration path during real compares has no row
     - medium
     - The gap was in the measurement: the cell was read at the compare nearest equal
       currents, where CALB falls because the comparator balances at its trip point; it is
       read at the compare of its trim where CALB moved least (doc/notes/draw-mismatch.md).
       No decision depends on it.
     - Row ``draw_mismatch`` (at most 0.1 uA, samples 1 to 5 at every corner).
   * - R4-7 The lines to the undrawn CALDACs carry no wire
     - low
     - Estimates in ``nepdac_core``: 16 fF on each ICAS line and 54 fF on VBNC and on VBPC,
       from the drawn array's pins to a CALDAC row beneath it (doc/notes/caldac-wires.md).
     - ``wake``, ``pd``, ``cal`` and ``supply`` run with them.
   * - R4-8 The latch clock's gate has no timing check
     - low
     - The latch clock comes from the kit's clock gate, ``sky130_fd_sc_hd__dlclkp_1``,
       simulated from the kit's functional model in the ``ctrl`` bench, the d_cosim build
       and the reset test (doc/notes/flow.md). The gate's latch has no reset, so the reset
       test checks ``latch_clk`` from the first low phase of CLK in reset, and every other
       output 1 ns after reset as before.
     - The flow times ``clk_en`` at the gate (``gate_setup_slack_ns``, ``gate_hold_slack_ns``
       printed by ``flow``); rows ``flow_setup``, ``flow_hold``, ``flow_violations``,
       ``ctrl_bench``, ``ctrl_reset``.
   * - R4-9 The datasheet has no glitch figure
     - low
     - ``step`` prints ``glitch_pvs``, the area of the output current outside the band
       between its levels before and after the step, times 50 ohm (doc/notes/glitch.md).
     - Reported row ``glitch`` at every corner at -40, 27 and 85 C; the datasheet;
       ``tests/test_macro_post.py``.
   * - R4-10 The co-simulation runs ahead of the circuit unreported
     - low
     - The messages counted per bench, and why each is harmless where it falls
       (doc/notes/cosim-run-ahead.md); ``cal`` prints its count as ``cosim_behind``.
     - The replay check in ``cal``: the decisions read in place must give the controller's
       16 codes, or the bench fails.
   * - R4-11 The supply figure left out the controller, every register clocked
     - high
     - Clock gates on registers that hold, small clock buffers, no port delay cells
       (doc/notes/controller-supply.md).
     - ``supply`` adds the controller's OpenSTA power: 0.6888 mA, pending.
   * - R4-12 The wake assumed an ideal reference; its from-below claim covered every code
     - medium
     - ``wake`` adds 0.1 pF on IREF, the operating conditions' limit; the claim names +7 and
       -7.
     - Row ``wake``: 119.8 to 134.1 ns; codes near 0 pending.
