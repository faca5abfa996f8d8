Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given
only the requirements and the plan. Each finding below is a failing case, worked as a
calculation or a short ngspice run, with the fix carried into the design and the test or run
that would fail without it. Severity is high where a binding row would be
missed, medium where a margin or a measurement would be wrong.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A pfet_01v8 diode on CALA at 64 uA sits 0.22 to 0.43 V above VSS at ss, -40 C,
       1.62 V, below the 0.55 V the cell stack needs, so cells are trimmed in triode.
     - high
     - Low-drop mirror subtraction on pfet_01v8_lvt holding both buses near one level;
       headroom checked on the buses.
     - ``calpath`` row, every corner
   * - DR2
     - Phase B reusing phase A's sense walks a high cell to +7; one final step up in both
       phases gives errors of 0 to 2 uA; a step at -0 wraps; +7 overflows.
     - high
     - Phase table, monotonic code -7..+7 shown as sign and magnitude, final step up in A
       and down in B, saturation with a range flag.
     - ``ctrl`` bench directed cases; planted fault inverting phase B
   * - DR3
     - CALB rails after a large imbalance and takes 170 ns to return at 0.5 uA, longer than
       the 100 ns slot, so later bits follow the previous decision.
     - high
     - Equaliser from CALB to CALA at every code change, opened 50 ns before CMP_CLK.
     - ``cmp`` row ``wrong_decisions``, every corner
   * - DR4
     - With 0.2 uA of comparator noise the end-point INL is 0.54 to 0.68 LSB at 3 sigma.
     - high
     - Noise at most 0.05 uA rms and residual offset 0.05 uA.
     - ``cmp`` row ``noise_ua``; the model's yield (not built yet)
   * - DR5
     - Blocks simulated alone at a seed are not the cells of the ``cal`` deck at that seed.
     - medium
     - The model takes cell currents, CALDAC steps and trip point from the same top-level
       netlist.
     - ``model`` bench (not built yet)
   * - DR6
     - ``wake`` passes with codes held by bench sources, or a pattern summing to zero.
     - high
     - Controller in the deck, codes written at +7 then -7 over the port, PD at its pin,
       figure only if the output fell below 1 LSB.
     - ``wake`` bench; planted fault clearing codes (not built yet)
   * - DR7
     - With din moving in power-down the latch inputs draw about 4.7 uA.
     - high
     - The controller holds data, park and comparator lines still and stops CMP_CLK.
     - ``pd`` bench with din alternating; ``ctrl`` bench checks the lines hold still
   * - DR8
     - PD in phase B leaves the comparator deciding on dead buses, and the remaining trims
       run to the rails and are kept.
     - high
     - Abort with scratch registers committed only at the end, old codes kept, cal_done low
       with an incomplete flag; cal_start refused until PD has been low for 10 cycles.
     - ``ctrl`` bench, PD and cal_start in every state
   * - DR9
     - About 7 ms a time point and CLK edges every 10 ns make one ``cal`` run 8 to 40
       minutes.
     - medium
     - Latch clock stopped in calibration, five compares a trim, one code a 20 ns read,
       only needed nodes saved.
     - the time of a ``cal`` run and of CI, in the README's run record; nearly three times the
       budget after three recorded attempts (doc/notes/cal-run-time.md)
   * - DR10
     - The last exit from the band with no end lets falling-edge feedthrough read as
       settling.
     - medium
     - Band judged over the whole cycle after the edge against a quiet later cycle's mean;
       the falling-edge glitch printed on its own.
     - ``step`` bench
   * - DR11
     - Data launched on the falling edge meets a latch closing on that edge.
     - medium
     - Edge-triggered switch latches on the rising edge, 10 ns of setup and hold.
     - ``step`` figure ``pre_edge_lsb``; the flow (not built yet)
   * - DR12
     - CALDAC range margin is 6 %: about 4 % of seeds put a cell out of range.
     - high
     - One channel length for all sources, temp source at 4x a unary cell's area, offset
       at most 1 uA, systematic error at most 1 uA, range at 3.5 sigma with the low step.
     - ``cells`` row ``ratio_err_ua``; the range flag in ``cal``
   * - DR13
     - 0.1 % must be of current (0.25 mV on VBN), so the wake budget closes at 1.3x.
     - low
     - Recorded in the plan.
     - ``wake`` bench

Not a row: a temperature change after calibration scales each cell's residual error
(calibrated at 85 C and run at -40 C, about 0.2 LSB rms INL, an estimate).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - With one length and one VBN, area follows current. Binary units at 2 % force
       unary cells to 0.5 %, and mid-scale INL then passes with no calibration at all;
       unary cells at 1.6 % give binary units 6.4 %.
     - high
     - Binary, dummy and temp sources are series-parallel strings of same-length
       transistors, so area no longer follows current; unary cells are sized to 1.6 %
       alone.
     - ``cells`` sample spread; ``inl_pre_lsb`` beside ``inl_lsb`` in ``cal``
   * - R2-2
     - With no reset on the code registers, the CALDAC lines are unknown after the first
       rst_n and an Icarus reset test must fail; a test that writes codes first would hide
       random trims of up to 7 uA in silicon.
     - medium
     - rst_n clears every code to zero and cal_done low, and calibration must follow it.
       Only an abort by PD or cal_start keeps the codes.
     - ``ctrl`` bench rst_n case; ``reset`` test (not built yet)
