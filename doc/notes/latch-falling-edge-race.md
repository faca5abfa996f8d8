# Latch race at the falling clock edge

ckb is made one inverter after ck, so at the falling edge it rises 50 to 150 ps after ck falls,
and for that time master and slave are both open. Data launched at CLK's fall is already at the
master input when ck falls (the clock buffer takes 150 to 260 ps). With a fast first master
inverter the new data reached the slave rail only 97 ps after ckb rose (ff, -40 C).
Fix: that inverter is drawn at L = 1, which raises the margin to about 0.5 ns and costs only
setup; the latch bench prints it as hold_margin_ns. A cross-coupled ck/ckb pair was also
tried: it cut the rising skew to 10 ps but not the falling one, cost 6 uA and 50 ps, and was dropped.

## The same race in the sense-stage latch

The 20-transistor latch samples d in a precharged sense stage. In a version with a full-width
clock (ck high for 10 ns) and a sense stage that discharges only when its output must change, a
latch whose output already matched d left both sense nodes high, so nothing locked the stage: the
data launched at CLK's fall reached d while ck was still high, and the latch took it at the
falling edge (latch bench at tt, 2026-12-20: data_ok 0, the crossings 30 ns late). Fix: the clock
buffer makes ck a pulse of 1.1 to 1.9 ns on each rising edge of the latch clock (latch bench,
every corner and temperature), so the sense stage is precharged again long before the data
moves. The latch bench prints the pulse width and hold_margin_ns, from the pulse's end to the
data's move: 7.9 to 8.7 ns.
