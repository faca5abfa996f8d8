latch bench
* reltol 1e-4: the supply figure is an average of switching currents, the crossing a level
* read to a few mV
.options reltol=1e-4
vdd vdd 0 {vdd}

* the latch clock as the controller gates it: rising at 5 ns + k 20 ns, stopped after
* 185 ns; d and park move with its falling edge, with no clock-to-output delay
vclk clksrc 0 pwl(0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0 25n 0 25.15n {vdd} 35n {vdd} 35.15n 0 45n 0 45.15n {vdd} 55n {vdd} 55.15n 0 65n 0 65.15n {vdd} 75n {vdd} 75.15n 0 85n 0 85.15n {vdd} 95n {vdd} 95.15n 0 105n 0 105.15n {vdd} 115n {vdd} 115.15n 0 125n 0 125.15n {vdd} 135n {vdd} 135.15n 0 145n 0 145.15n {vdd} 155n {vdd} 155.15n 0 165n 0 165.15n {vdd} 175n {vdd} 175.15n 0 185n 0 185.15n {vdd} 195n {vdd} 195.15n 0)
rclk clksrc clk 500
vd dsrc 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vpark parksrc 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 355n 0 355.1n {vdd} 365n {vdd} 365.1n 0)

* loads as in nepdac_core: each switch-gate line carries the wire estimate and its
* switch (the unary cell's, the largest), whose channel sits near the cell's tail node;
* the calibration switch's gate is the park line itself
.param cwire=41f
vsw vsw 0 {0.45*vdd}

xbuf vdd 0 clk ck nepdac_clkbuf
rd1 dsrc d1 1k
rpark1 parksrc park1 1k
xl1 vdd 0 d1 ck park1 gp1 gn1 nepdac_latch
cgp1 gp1 0 {cwire}
xswp1 vsw gp1 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn1 gn1 0 {cwire}
xswn1 vsw gn1 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc1 park1 0 {cwire}
xswc1 vsw park1 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd2 dsrc d2 1k
rpark2 parksrc park2 1k
xl2 vdd 0 d2 ck park2 gp2 gn2 nepdac_latch
cgp2 gp2 0 {cwire}
xswp2 vsw gp2 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn2 gn2 0 {cwire}
xswn2 vsw gn2 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc2 park2 0 {cwire}
xswc2 vsw park2 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd3 dsrc d3 1k
rpark3 parksrc park3 1k
xl3 vdd 0 d3 ck park3 gp3 gn3 nepdac_latch
cgp3 gp3 0 {cwire}
xswp3 vsw gp3 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn3 gn3 0 {cwire}
xswn3 vsw gn3 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc3 park3 0 {cwire}
xswc3 vsw park3 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd4 dsrc d4 1k
rpark4 parksrc park4 1k
xl4 vdd 0 d4 ck park4 gp4 gn4 nepdac_latch
cgp4 gp4 0 {cwire}
xswp4 vsw gp4 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn4 gn4 0 {cwire}
xswn4 vsw gn4 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc4 park4 0 {cwire}
xswc4 vsw park4 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd5 dsrc d5 1k
rpark5 parksrc park5 1k
xl5 vdd 0 d5 ck park5 gp5 gn5 nepdac_latch
cgp5 gp5 0 {cwire}
xswp5 vsw gp5 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn5 gn5 0 {cwire}
xswn5 vsw gn5 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc5 park5 0 {cwire}
xswc5 vsw park5 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd6 dsrc d6 1k
rpark6 parksrc park6 1k
xl6 vdd 0 d6 ck park6 gp6 gn6 nepdac_latch
cgp6 gp6 0 {cwire}
xswp6 vsw gp6 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn6 gn6 0 {cwire}
xswn6 vsw gn6 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc6 park6 0 {cwire}
xswc6 vsw park6 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd7 dsrc d7 1k
rpark7 parksrc park7 1k
xl7 vdd 0 d7 ck park7 gp7 gn7 nepdac_latch
cgp7 gp7 0 {cwire}
xswp7 vsw gp7 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn7 gn7 0 {cwire}
xswn7 vsw gn7 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc7 park7 0 {cwire}
xswc7 vsw park7 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd8 dsrc d8 1k
rpark8 parksrc park8 1k
xl8 vdd 0 d8 ck park8 gp8 gn8 nepdac_latch
cgp8 gp8 0 {cwire}
xswp8 vsw gp8 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn8 gn8 0 {cwire}
xswn8 vsw gn8 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc8 park8 0 {cwire}
xswc8 vsw park8 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd9 dsrc d9 1k
rpark9 parksrc park9 1k
xl9 vdd 0 d9 ck park9 gp9 gn9 nepdac_latch
cgp9 gp9 0 {cwire}
xswp9 vsw gp9 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn9 gn9 0 {cwire}
xswn9 vsw gn9 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc9 park9 0 {cwire}
xswc9 vsw park9 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd10 dsrc d10 1k
rpark10 parksrc park10 1k
xl10 vdd 0 d10 ck park10 gp10 gn10 nepdac_latch
cgp10 gp10 0 {cwire}
xswp10 vsw gp10 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn10 gn10 0 {cwire}
xswn10 vsw gn10 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc10 park10 0 {cwire}
xswc10 vsw park10 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd11 dsrc d11 1k
rpark11 parksrc park11 1k
xl11 vdd 0 d11 ck park11 gp11 gn11 nepdac_latch
cgp11 gp11 0 {cwire}
xswp11 vsw gp11 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn11 gn11 0 {cwire}
xswn11 vsw gn11 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc11 park11 0 {cwire}
xswc11 vsw park11 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd12 dsrc d12 1k
rpark12 parksrc park12 1k
xl12 vdd 0 d12 ck park12 gp12 gn12 nepdac_latch
cgp12 gp12 0 {cwire}
xswp12 vsw gp12 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn12 gn12 0 {cwire}
xswn12 vsw gn12 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc12 park12 0 {cwire}
xswc12 vsw park12 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd13 dsrc d13 1k
rpark13 parksrc park13 1k
xl13 vdd 0 d13 ck park13 gp13 gn13 nepdac_latch
cgp13 gp13 0 {cwire}
xswp13 vsw gp13 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn13 gn13 0 {cwire}
xswn13 vsw gn13 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc13 park13 0 {cwire}
xswc13 vsw park13 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd14 dsrc d14 1k
rpark14 parksrc park14 1k
xl14 vdd 0 d14 ck park14 gp14 gn14 nepdac_latch
cgp14 gp14 0 {cwire}
xswp14 vsw gp14 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn14 gn14 0 {cwire}
xswn14 vsw gn14 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc14 park14 0 {cwire}
xswc14 vsw park14 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd15 dsrc d15 1k
rpark15 parksrc park15 1k
xl15 vdd 0 d15 ck park15 gp15 gn15 nepdac_latch
cgp15 gp15 0 {cwire}
xswp15 vsw gp15 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn15 gn15 0 {cwire}
xswn15 vsw gn15 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc15 park15 0 {cwire}
xswc15 vsw park15 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd16 dsrc d16 1k
rpark16 parksrc park16 1k
xl16 vdd 0 d16 ck park16 gp16 gn16 nepdac_latch
cgp16 gp16 0 {cwire}
xswp16 vsw gp16 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn16 gn16 0 {cwire}
xswn16 vsw gn16 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc16 park16 0 {cwire}
xswc16 vsw park16 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd17 dsrc d17 1k
rpark17 parksrc park17 1k
xl17 vdd 0 d17 ck park17 gp17 gn17 nepdac_latch
cgp17 gp17 0 {cwire}
xswp17 vsw gp17 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn17 gn17 0 {cwire}
xswn17 vsw gn17 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc17 park17 0 {cwire}
xswc17 vsw park17 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd18 dsrc d18 1k
rpark18 parksrc park18 1k
xl18 vdd 0 d18 ck park18 gp18 gn18 nepdac_latch
cgp18 gp18 0 {cwire}
xswp18 vsw gp18 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn18 gn18 0 {cwire}
xswn18 vsw gn18 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc18 park18 0 {cwire}
xswc18 vsw park18 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rd19 dsrc d19 1k
rpark19 parksrc park19 1k
xl19 vdd 0 d19 ck park19 gp19 gn19 nepdac_latch
cgp19 gp19 0 {cwire}
xswp19 vsw gp19 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgn19 gn19 0 {cwire}
xswn19 vsw gn19 vsw 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cgc19 park19 0 {cwire}
xswc19 vsw park19 vsw 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
save v(clk) v(vdd) v(ck) v(d1) v(gp1) v(gn1) v(gp19) v(gn19) i(vdd)
tran 50p 385n
let vhalf = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let dif1 = v(gp1) - v(gn1)
let dif19 = v(gp19) - v(gn19)

* rising clk at 65, 85, 105, 125 ns takes d = 1, 0, 1, 0
meas tran tk1 when v(clk)=$&vhalf rise=4
meas tran tk2 when v(clk)=$&vhalf rise=5
meas tran tk3 when v(clk)=$&vhalf rise=6
meas tran tk4 when v(clk)=$&vhalf rise=7
meas tran ta1 when dif1=0 rise=1 td=60n
meas tran ta2 when dif1=0 fall=1 td=80n
meas tran ta3 when dif1=0 rise=1 td=100n
meas tran ta4 when dif1=0 fall=1 td=120n
meas tran tb1 when dif19=0 rise=1 td=60n
meas tran tb2 when dif19=0 fall=1 td=80n
meas tran va1 find v(gp1) when dif1=0 rise=1 td=60n
meas tran va2 find v(gp1) when dif1=0 fall=1 td=80n
meas tran va3 find v(gp1) when dif1=0 rise=1 td=100n
meas tran va4 find v(gp1) when dif1=0 fall=1 td=120n
meas tran vb1 find v(gp19) when dif19=0 rise=1 td=60n
meas tran vb2 find v(gp19) when dif19=0 fall=1 td=80n
let tcross = vector(6)
let tcross[0] = ta1 - tk1
let tcross[1] = ta2 - tk2
let tcross[2] = ta3 - tk3
let tcross[3] = ta4 - tk4
let tcross[4] = tb1 - tk1
let tcross[5] = tb2 - tk2
let vcross = vector(6)
let vcross[0] = va1
let vcross[1] = va2
let vcross[2] = va3
let vcross[3] = va4
let vcross[4] = vb1
let vcross[5] = vb2
let t_cross_ns = vecmax(tcross) * 1e9
let v_cross = vecmin(vcross)

* each state held through the falling edge that launches the next d
meas tran dp1 find dif1 at=84.5n
meas tran dp2 find dif1 at=104.5n
meas tran dp3 find dif1 at=124.5n
meas tran dp4 find dif1 at=144.5n
let data_ok = (dp1 gt vhalf) and (dp2 lt -vhalf) and (dp3 gt vhalf) and (dp4 lt -vhalf)

* the sense stage samples d only while ck is high; the data launched at the
* falling edge must come after that pulse
meas tran tckr when v(ck)=$&vhalf rise=4
meas tran tckf when v(ck)=$&vhalf fall=4
meas tran tmove when v(d1)=$&vhalf fall=1 td=70n
let hold_margin_ns = (tmove - tckf) * 1e9
let pulse_ns = (tckf - tckr) * 1e9

* four cycles with every latch toggling, then the clock stopped and d still
meas tran iavg avg i(vdd) from=60n to=140n
meas tran ileak avg i(vdd) from=250n to=350n
let i_avg_ua = -iavg * 1e6
let i_leak_na = -ileak * 1e9

* park with the clock running (30 ns) and stopped (363 ns); released with the
* clock stopped, a latch settles to gn high (380 ns)
meas tran gpa find v(gp1) at=30n
meas tran gna find v(gn1) at=30n
meas tran gpb find v(gp1) at=363n
meas tran gnb find v(gn1) at=363n
meas tran gpc find v(gp1) at=380n
meas tran gnc find v(gn1) at=380n
let park_ok = (gpa lt low) and (gna lt low) and (gpb lt low) and (gnb lt low) and (gpc lt low) and (gnc gt high)

echo "t_cross_ns = $&t_cross_ns"
echo "v_cross = $&v_cross"
echo "data_ok = $&data_ok"
echo "hold_margin_ns = $&hold_margin_ns"
echo "pulse_ns = $&pulse_ns"
echo "i_avg_ua = $&i_avg_ua"
echo "i_leak_na = $&i_leak_na"
echo "park_ok = $&park_ok"
.endc
.end
