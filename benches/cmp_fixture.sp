vdd vdd 0 {vdd}
* comparator on its own supply, so i_off is its current alone
vddc vddc 0 {vdd}

* logic drivers, sized like a standard-cell inv_2, from edges of 0.2 ns
.subckt drv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* cascoded 64 uA sink with its calibration switch, a stand-in for the temp and unary cells
* gm/id 8 at L=2, nfet_01v8 tt table: 3.8 uA/um, 64 uA -> W=17, taken 16; cascode and
* switch at the source's width and half of it
.subckt sink bus vbn vbc sw vss
xsrc s vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xcas c vbc s vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xswc bus sw c vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends

* bench bias: 64 uA into a full-size replica of the sink stack
ibn vdd vbn 64u
xbc1 vbn vbc rs 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xbn rs vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
ibc vdd vbc 16u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control lines: dc values give the .noise state (en high, eq open, clock low);
* slot k starts at k*100 ns: eq high to +30 ns, clk high +80 to +90 ns, ten slots
ven eni 0 dc {vdd} pwl(0 {vdd} 1020n {vdd} 1020.2n 0)
venb enbi 0 dc 0 pwl(0 0 1020n 0 1020.2n {vdd})
veq eqi 0 dc 0 pulse({vdd} 0 30n 0.2n 0.2n 69.8n 100n 10)
veqb eqbi 0 dc {vdd} pulse(0 {vdd} 30n 0.2n 0.2n 69.8n 100n 10)
vclk clki 0 dc 0 pulse(0 {vdd} 80n 0.2n 0.2n 10n 100n 10)
vsw swi 0 dc {vdd} pwl(0 {vdd} 1020n {vdd} 1020.2n 0)
xd1 eni en vdd 0 drv
xd2 enbi enb vdd 0 drv
xd3 eqi eq vdd 0 drv
xd4 eqbi eqb vdd 0 drv
xd5 clki clk vdd 0 drv
xd6 swi sw vdd 0 drv

* bus loads, with ammeters
vma cala ta 0
xta ta vbn vbc sw 0 sink
vmb calb tb 0
xtb tb vbn vbc sw 0 sink
* estimate: drains of 20 SWC switches and the bus wire
cbus calb 0 0.15p

* imbalance: ibal is the trim found below, istep the slot sequence (slot 0 for the
* trip search, -7 uA in slot 1 to set out, then +7, -0.25, -7, +0.25, +7, +0.25, -7, -0.25 uA)
ibal calb 0 dc 0 ac 1
istep calb 0 dc 0 pwl(0 0 100n 0 101n -7u 200n -7u 201n 7u 300n 7u 301n -0.25u
+ 400n -0.25u 401n -7u 500n -7u 501n 0.25u 600n 0.25u 601n 7u 700n 7u 701n 0.25u
+ 800n 0.25u 801n -7u 900n -7u 901n -0.25u 1000n -0.25u 1001n 0)

xdut vddc 0 cala calb en enb eq eqb clk out nepdac_cmp

* controller input
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xln outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cout out 0 5f
