.subckt nepdac_cmp vdd vss cala calb en enb eq eqb clk out

* low-drop mirror: cala diode onto calb
* W=400 from gm/id 18 at L=0.5 (pfet_01v8_lvt ss_cold table); L=1 halves the pair's vth
* mismatch at the same drain junction on calb, for about 80 mV less bus (cmp_trip, 30 samples)
* each device in its own well tied to its source, so no body effect
* degeneration 4.2 kohm: gm*R about 5 at ss_cold; w*l = 768 a resistor keeps the pair's
* mismatch near 0.1 % of 64 uA
xr1 vdd sa vss sky130_fd_pr__res_high_po w=8 l=96
xr2 vdd sb vss sky130_fd_pr__res_high_po w=8 l=96
xm1 cala cala sa sa sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=116 as=116 pd=423 ps=423
xm2 calb cala sb sb sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=116 as=116 pd=423 ps=423
* wire estimate, mirror to bus taps
c_cala cala vss 20f
c_calb calb vss 20f

* equaliser, on while eq is high
* nfet carries it at ss_cold (bus 0.65 V), pfet at ff_hot (bus 1.44 V); small, so its
* charge (about 0.2 fC) is 2 % of the 12 fC that 0.25 uA gives in 50 ns
xeqn calb eq cala vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeqp calb eqb cala vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable: buses to vdd, so the mirror carries nothing
* about 3 kohm into the 6 pF of mirror gates: 20 ns, against the 1 us of a power-down
xpua cala en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpub calb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock inverter, into the tail and four resets (about 20 fF)
xcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strongarm, pmos input
* lvt input pair: its vsg is the mirror's vsg plus I*R, so it tracks the bus level at
* every corner; L=1 because its offset, integrated on calb for 50 ns, was a third of the
* trip spread at L=0.5 (cmp_trip at ff_hot)
* tail and enable switches in series drop about 50 mV at the 100 uA of an evaluation
xten ten enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail clkb ten vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xina xa cala tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinb xb calb tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* latch and resets at near-minimum size: decision in under 2 ns at every corner (cmp bench)
xlpa oa ob xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb ob oa xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlna oa ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb ob oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xroa oa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrob ob clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor sr latch: ob high sets q (calb lower, calb current larger)
* L=0.35 in the latch and buffer: at ff_hot an off pfet_01v8 of L=0.15 leaks 50 nA/um,
* the largest part of the disabled current
xs1p1 s1 oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 q qb s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n1 q oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p1 s2 ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p2 qb q s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n1 qb ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer, and a matching load on qb
xb1p nq q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n nq q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p out nq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n out nq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p nqb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n nqb qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
