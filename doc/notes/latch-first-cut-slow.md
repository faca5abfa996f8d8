# Latch first cut missed the crossing-time budget

The first latch and clock buffer put the gp/gn crossing 1.12 ns (rise) and 1.26 ns (fall) after
CLK at ss, 1.62 V, 85 C, over the 1 ns budget. Cause: the clock buffer's NAND (1 um) drove
13 fF and its 6/3 drivers about 170 fF, so ck alone took 413 ps; the slave was written from one
rail and needed one more inverter before the output stage. Fix: NAND nfets 4 um, drivers 12/6,
a slave written from both master nodes, and output pull-ups of 8 and 6 um; the latch bench then
gives 0.74 ns at ss, 85 C and 0.79 ns at ss_cold.
