.subckt nepdac_clkbuf vdd vss clk en ck ckb

* junctions: 0.29 um of diffusion beside each gate
* pfets at L = 0.18: 0.17 nA/um off at ff_hot against 31.6 nA/um at L = 0.15 (pfet_01v8 ff_hot ioff)

* en low holds ck low and ckb high
* nand: two 4 um nfets in series pull x (about 35 fF of gates) down on clk's rising edge
xa1p x clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2p x en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n x clk a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2n a en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xb1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1n xb x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drivers: each line carries about 180 fF (100 wire, 19 latches of 4 fF);
* 12/6 is ten times the table inverter, which drives 10 fF in 103/62 ps at ss_cold (switch table)
xc1p ck x vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1n ck x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd1p ckb xb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd1n ckb xb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimate, the run to 19 latches
cwck ck vss 100f
cwckb ckb vss 100f
.ends
