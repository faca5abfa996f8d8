# Latch supply current over its 60 uA budget

With every latch toggling at 50 MS/s the latch bench draws 167 uA from VDD at tt (192 uA at
ff_hot) against a 60 uA budget for 19 latches and the clock buffer. The budget can't be met
with these loads: one of gp and gn rises each cycle into 40 fF, which alone is
19 x 40 fF x 1.8 V x 50 MHz = 68 uA, and the 2 x 100 fF of clock wire adds 18 uA. The rest is
the outputs' own junctions and the cross-coupled gates (about 7 fF), the slave rails
(about 20 fF) and the master nodes. Not fixed: a reduced-swing gate drive (gp and gn low
at about 0.5 V) is the one change that would cut the load part, and it needs a
low-level supply of its own. The supply row (0.6 mA for the macro) keeps room for it.
