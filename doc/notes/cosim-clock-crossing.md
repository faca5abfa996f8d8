# The controller's clock edges moved with the analog time step

In the macro decks the controller ran from CLK through an adc_bridge. The bridge compares its
input with the threshold at the analog time points only, so an edge is seen at the first time
point after the crossing. While the clock buffer's gates loaded CLK, the sine clock's truncation
error kept the steps near the crossings short; once the latch clock came from the controller and
CLK drove no capacitance, the steps grew to the 5 ns limit and the controller's outputs moved by
up to 4 ns from edge to edge (cmp_clk at 1075.5, 1172.5, 1273.2, 1376.0 ns where every edge is
due 1 ns after a clock edge; cal at ss_cold, seed 1, 2026-12-20).

Fix: the benches give the controller its clock as a logic signal (a d_source written by
benches/plan.py, falling at k 20 ns), and the link takes it without a bridge. The core sees
the clock only as the controller's gated latch clock, which a dac_bridge drives with real edges
through the controller's 500 ohm, and whose breakpoints place the analog points on its edges.
With the fix, `cal` at ss_cold, seed 1, left the same 16 codes and figures within 0.001 LSB.
