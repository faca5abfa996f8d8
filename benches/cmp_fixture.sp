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

* bench bias: the bias block's vbn and vbc branches, each on an ideal current; the
* vbc branch carries 37 to 48 ua in the bias block
ibn vdd vbn 64u
xbc1 vbn vbc rs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbn rs vbn 0 nepdac_src
ibc vdd vbc 42u
xbr vbc vk 0 sky130_fd_pr__res_high_po w=1 l=20
xbk vk vk 0 0 sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 m=2 ad=0.68 as=0.68 pd=5.24 ps=5.24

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

* bus loads, with ammeters: the temp cell on cala, a unary cell parked on calb
vma cala ta 0
xsa ia vbn 0 nepdac_src
xca 0 vdd vdd ta 0 0 sw ia vbc nepdac_cell
vmb calb tb 0
xsb ib vbn 0 nepdac_src
xcb 0 vdd vdd tb 0 0 sw ib vbc nepdac_cell
* estimate: drains of the other 19 SWC switches and the bus wire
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
