# Clock feedthrough from a sense-stage latch

A first 22-transistor latch used a sense-amplifier flip-flop: a precharged sense stage whose
outputs (sp, sn) drive the pull-ups of the static output latch directly. Every rising edge
discharged one sense node in all 19 latches, whether or not the data moved, and every falling
edge precharged it again. The pull-up under sp (6 um) couples that 1.8 V swing into an output
that is already high: the switch gates moved by 62 mV, and the IOUTP load current by -40 to
+20 uA at the rising edge and +10 uA at the falling edge, on a held code (step bench, tt,
2026-12-20). The falling edge put the step's settling at 11.4 ns against the 10 ns limit.

Fix: each side of the sense stage discharges only when its output must change (an nfet gated by
the other output in each path), so a held code moves no node at a clock edge. The step bench
then gave glitch_fall_lsb 0.0005 and t_settle_ns 2.7 to 2.9 at tt. With the controller's clock
gate passing an edge only when the data moves, a held code gets no clock edge at all.
