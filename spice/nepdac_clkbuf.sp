.subckt nepdac_clkbuf vdd vss latch_clk ck

* junctions: 0.29 um of diffusion beside each gate
* pfets at L >= 0.18: 0.17 nA/um off at ff_hot against 31.6 nA/um at L = 0.15 (pfet_01v8 ff_hot ioff)

* ck is a pulse on each rising edge of latch_clk, as long as the three inverters
* below take; the controller holds latch_clk low in power-down and calibration,
* and ck falls back whatever latch_clk does, so the latches' sense stages stay precharged
xi1p inb latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n inb latch_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long channels set the width
xi2p mid inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n mid inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p late mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3n late mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nand: two 2 um nfets in series pull x (the driver's gates, about 15 fF) down
xa1p x latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa2p x late vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa1n x latch_clk a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2n a late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver: ck carries about 80 fF (wire, 19 tails and 38 precharge gates)
xc1p ck x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1n ck x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimate, the run along the latch row
cwck ck vss 28f
.ends
