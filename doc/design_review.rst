Design review
=============

One row per finding of the design review: DR1 to DR13 on the plan, R2-1 and R2-2 from its
second read, R3-1 to R3-14 from the review of the first cut and of the revised plan. The
severity of DR1 to DR12 is the one this table has always given them (high where a binding
row would be missed, medium where a margin or a measurement would be wrong); the review
itself marks only DR13 as lower. Rows, faults and benches are those of
``signoff/nepdac.toml`` and ``signoff/nepdac_array.toml``; a row listed in
``signoff/pending`` is unmet or not built. A state is given only where a run, a note or the
pending list records it. The README's results table is CI's run of f9ae12b (2026-12-20).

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
     - The ``model`` command bench (``benches/model_bench.py``) runs the ``cal`` deck's own
       top-level netlist on the run's netlist, with only its timeline and ``.control``
       changed, so its draws are the ``cal`` sample's: its pre-calibration reads and 16 codes
       equalled the ``cal`` run's at tt samples 1 and 2 (doc/notes/model-bench.md). The
       model's cells come from those reads, its trip point from the same deck's decisions;
       its search is noise-free.
     - Row ``model_inl`` (met at tt, ss_cold and ff_hot on samples 1 to 5, ``signoff sim``
       of 2026-12-21, doc/notes/model-bench.md); ``draw_mismatch_ua`` printed beside it;
       ``tests/test_model_bench.py``. ``inl_err_lsb`` sets the two end-point INL figures
       against each other; the largest difference of the two INL curves over codes,
       printed as ``inl_curve_err_lsb``, reached 0.265 LSB at ss_cold, and no row gates it.
       The yield over seeds: ``make model`` (doc/notes/model.md).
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
     - Row ``wake``: 97.6 to 115.1 ns against 150 on the extracted array (``wake`` bench,
       tt, ss_cold, ff_hot at -40, 27, 85 C, CI run of f9ae12b, 2026-12-20); 77.5 to 89.8 ns
       before the cascoded bias mirror (doc/notes/full-scale-bias.md).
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
       takes an array side of at most 145 um (the drawn array is 142.06 um wide; it was
       34 fF on 120 um before the array was drawn and 36 fF on 130 um before the cascoded
       bias mirror).
   * - R3-4 The latches are the cost
     - high (measured)
     - Switch latch of 20 transistors on a pulsed latch clock gated in the controller
       (``nepdac_latch``, ``nepdac_clkbuf``; 9baa135).
     - Rows ``latch_cross``, ``latch_level``; ``latch_supply`` is unmet and in
       ``signoff/pending`` (doc/notes/latch-supply-current.md); the ``cal`` run time is
       unmet (``cal_run_time``).
   * - R3-5 The proof outgrows CI
     - high (measured)
     - The levers of doc/notes/cal-run-time.md: fewer latch transistors, the latch clock
       only when data moves, CLK a logic input of the controller, the comparator clock to
       the slot's end, shorter timelines (``supply`` 0.9 us), KLU, reltol 1e-3 in ``cal``.
     - The README's run record (CI's run of f9ae12b: 2186 s on 8 cores, against the
       architecture's 40 minutes; ``wake`` 114 s and ``step`` 86 s alone at ss_cold). Unmet:
       ``cal_run_time`` (414 s alone) and ``ci_time`` (the 30-minute aim) in
       ``signoff/pending``.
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
     - The ``model`` deck saves the park switches' currents onto CALA and CALB and the
       comparator's output at each of the 64 compares: the reference, the temp source at each
       code of phase A and through phase B, and the trip point bracketed by the decisions
       (each unary cell's from the other unary cells'). Phase A is taken in place. A tail
       writes each unary CALDAC's six bit weights over the code port, four clock periods a
       write.
     - Row ``model_inl``; ``codes_differ``, ``trip_bracket_ua`` printed by ``model``;
       ``tests/test_model_bench.py``. The run's cost is over R3-12's 7 minutes
       (doc/notes/model-bench-time.md).
   * - R3-12 The cost budgets do not close
     - high
     - Budgets of the architecture's "Cost of proof"; the levers as R3-5.
     - The README's run record: ``wake`` 114 s and ``step`` 86 s alone at ss_cold (met), CI
       2186 s on 8 cores (within 40 minutes, before the ``model`` bench), 4146 s with the
       ``model`` and ``flow`` benches and five faults (CI run of 5265c15). Unmet:
       ``cal_run_time`` (414 s alone against 360), ``model_run_time`` (427 s alone against
       420) and ``ci_time`` in ``signoff/pending``; doc/notes/cal-run-time.md,
       doc/notes/model-bench-time.md. Faults aimed at short rows: ``latch_cross_low`` at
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
