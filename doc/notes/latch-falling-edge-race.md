# Latch race at the falling clock edge

ckb is made one inverter after ck, so at the falling edge it rises 50 to 150 ps after ck falls,
and for that time master and slave are both open. Data launched at CLK's fall is already at the
master input when ck falls (the clock buffer takes 150 to 260 ps). With a fast first master
inverter the new data reached the slave rail only 97 ps after ckb rose (ff, -40 C).
Fix: that inverter is drawn at L = 1, which raises the margin to about 0.5 ns and costs only
setup; the latch bench prints it as hold_margin_ns. A cross-coupled ck/ckb pair was also
tried: it cut the rising skew to 10 ps but not the falling one, cost 6 uA and 50 ps, and was dropped.
