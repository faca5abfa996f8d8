.subckt nepdac_bias vdd vss iref pd vbn vbc vbnc vbpc

* pd complement
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* iref diode and its copies, w/l 0.5 in strong inversion: the pair sets every caldac step
* (1.9 % sigma against 4.3 % at w=2 l=1); lvt cascodes on iref give each the diode's drain voltage
xca iref iref ia vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi ia iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 ad=0.41 as=0.41 pd=3.38 ps=3.38
* four copies into the pmos mirror; with two, pg and pc slewed on 16 ua and the wake took
* 130 ns (wake, ss_cold, 85 c, 2026-12-20)
xcb pc iref ib vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 ib iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 m=4 ad=0.41 as=0.41 pd=3.38 ps=3.38

* pmos mirror in 8 ua units of w=4 l=1, lvt for headroom at 1.62 v
* a low-voltage cascode lands the vbn branch on vbn, so that its mirror device sees the diode's
* vsd at any vbn: xrb's 32 ua drop holds both at about 0.2 v. drawn with vbc on the branch and no
* cascode, it gave 59.4 ua at ss_cold, -40 c and 66.6 ua at ff_hot, 85 c; now 63.6 and 65.0
* (bias op, 2026-12-20)
xmp0 a0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq0 pg pc a0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb pg pc vss sky130_fd_pr__res_high_po w=1 l=20
* cascodes at l=2 with twice the fingers, the mirror's w/l: their drain pull on vsg is the copy's
* error at ff_hot, 85 c, where the mirror devices sit near the edge of saturation. in power-down
* a0 and a1 float between off devices; they are back within the wake (wake bench)
xmp1 a1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1 vbn pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn: 64 ua unary replica under a replica cascode (gm ~0.55 ms for the vbn load). the cascode's
* gate is vbcr, not vbc: vbc lags and dips at wake while the cells' cascodes take their channel
* charge, and a replica starved by it left vbn high and the output 15 to 77 % over its final level
xmrc vbn vbcr nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* replica source: four unit sources as in nepdac_src
xmref1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xmref2 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xmref3 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xmref4 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24

* vbc = vk + i(xmp2) * r, vk a unit diode at vbn's density: the cascode sources (icas) sit near
* 0.3 v. its own branch, uncascoded (vdd - vbc is 0.49 v at ss_cold): its current moves only the
* icas level. eight units (75 to 97 ua, bias op, 2026-12-21) rather than four, with half the
* resistance: the line charges the cascode and split gates at wake and must win back the cells'
* channel charge before vbn is released
xmp2 vbc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr vbc vk vss sky130_fd_pr__res_high_po w=2 l=20
xmk vk vk vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 m=4 ad=0.68 as=0.68 pd=5.24 ps=5.24
* vbcr: a quarter-scale copy of the vbc branch for the replica cascode alone (within 2.1 mV of vbc
* over corners and temperature, bias op); with no cell gate on it, it is up as soon as pg is.
* xrr is 41.2 um long for four times xr's resistance with the heads included
xmp3 vbcr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr vbcr vkr vss sky130_fd_pr__res_high_po w=1 l=41.2
xmkr vkr vkr vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24

* caldac unit biases: diodes of unit fingers, 1 ua each
* vbpc: two iref copies into 16 sourcing units; 16 rather than 8 for the wake (caldac wake bench)
xmi3 fc iref vss vss sky130_fd_pr__nfet_01v8 w=1.435 l=2.8 m=2 ad=0.42 as=0.42 pd=3.45 ps=3.45
xmc3 dpc iref fc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc dpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58

* vbnc: 16 sourcing units into 16 sinking units; the diode's drain sits at its gate, 0.35 to
* 0.45 v above a unit's, where a unit carries 4 % more (drain sweep), so a trim unit adds 4 %
xmpn vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpt vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmnc dnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: each caldac line is clamped to the rail that turns its units on, with its diode
* opened; that draws no current, since nothing else sinks or sources icas in power-down, and the
* line wakes from the side where its diode is strong
xspc dpc pdb vbpc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a pmos beside it: vbpc reaches 1.3 v at ff, 85 c
xspp dpc pd vbpc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc dnc pdb vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn3 vbpc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp2 vbnc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power-down clamps of the array's lines
* vbn stays clamped until vbc is up: the inverter on vbc lets go of xcn1 once the cells' cascodes
* can carry their current, and in power-down vbc is clamped, so vbn is too. the weak pull-down
* (l=8) gives vbc some 10 ns to settle first
xcn1 vbn vbh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp vbh vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn vbh vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 vbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn4 iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends nepdac_bias
