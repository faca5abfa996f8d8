# The wake bench under the power-down fault

The fault `pd_clears_codes` (tests/faults/pd_clears_codes.patch, design review DR6) makes
power-down clear the calibration registers as rst_n does. Its [[fault]] entry names
`spec:ctrl_bench`, the shortest row that fails under it (70 failed checks in the controller's
Verilator bench). Since that row is not `wake`, the `wake` bench was run once on a copy with the
patch applied:

    git clone nepdac copy && cd copy && git apply tests/faults/pd_clears_codes.patch
    make all build/layout/nepdac_array.gds
    signoff sim signoff/nepdac.toml wake --corner tt

Run of c417bf0 with the patch, 2026-12-20, tt at -40, 27 and 85 C, 390 s wall, 452 s CPU: all
three runs failed. The bench writes +7 into every unary code over the port, powers down for 1 us
and reads unary 7's code back two periods after the wake; the post script stopped each run with
"code read back after wake is 0000, not 0111", so the row `wake` was not measured (3 of 3 runs
gave no value) and fails. The same bench on c417bf0 without the patch gave t_wake_ns 77.5 to 89.8
at tt, ss_cold and ff_hot, -40 to 85 C (limit 150).

The read-back compares one code, unary 7's; the wake transient itself is taken against the
output level before power-down, which all 15 unary codes set (code_swing_ua about 208 uA
between +7 and -7 on every cell).
