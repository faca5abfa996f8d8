# No gating check on latch_clk

latch_clk is clk & clk_en, made by one and gate in the controller and sent to the switch
latches' clock buffer in the core. OpenSTA infers a clock gating check at such a gate only
where the gated clock reaches a register, and this one reaches none inside the controller, so
the timer reports nothing at the gate's enable input, in the flow and in flow/sta.tcl alike.
A kit netlist with a register after the same gate gets both checks (an OpenSTA run on a
three-cell netlist, 2026-12-21).

What keeps latch_clk free of runt pulses is the RTL: clk_en comes from a falling-edge
register, so it moves while clk is low at the gate. The SDC times latch_clk as a generated
clock on its port, with d_t and d_b against its rising edge, and holds clk_en to the core
lines' output delay, 5 ns before the next rising edge. On the routed design of the `flow` bench
(2026-12-21), read with the slow and fast Liberty one at a time, clk reaches the gate 0.70 ns
(slow) and 0.26 ns (fast) after its edge at the port, while clk_en reaches the gate at the
earliest 1.97 ns and 0.71 ns after the falling edge, and at the latest 2.28 ns after it (slow):
about 0.45 ns of margin against a change while clk is still high, and 8.4 ns before the next
rising edge. These figures are read from the reports and are no row; a flow that moved the gate
to the end of a long clock branch could lose the first margin without a failing check.

# Run time

Two `flow` bench runs took 9.8 and 11.1 minutes of wall time on three cores of a machine that
other runs kept busy (2026-12-21); detailed routing was 4 to 7 minutes of each. The first
routing pass leaves about 700 violations (711 at 40 % core utilization, 691 at 25 %) that four
more passes clear, so a lower utilization bought little and the flow keeps 40 %.
