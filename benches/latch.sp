latch bench
* reltol 1e-4: the supply figure is an average of switching currents, the crossing a level
* read to a few mV
.options reltol=1e-4
vdd vdd 0 {vdd}

* clk rises at 5 ns + k 20 ns; d, en and park move with its falling edge, with no clock-to-output delay
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 {vdd} 195n {vdd} 195.1n 0)
ren ensrc en 1k
vd dsrc 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vpark parksrc 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 355n 0 355.1n {vdd})
rpark parksrc park 1k
vparkb parkbsrc 0 pwl(0 0 35n 0 35.1n {vdd} 355n {vdd} 355.1n 0)
rparkb parkbsrc parkb 1k

xbuf vdd 0 clk en ck ckb nepdac_clkbuf
rd1 dsrc d1 1k
xl1 vdd 0 d1 ck ckb park parkb gp1 gn1 gc1 nepdac_latch
cgp1 gp1 0 40f
cgn1 gn1 0 40f
cgc1 gc1 0 40f
rd2 dsrc d2 1k
xl2 vdd 0 d2 ck ckb park parkb gp2 gn2 gc2 nepdac_latch
cgp2 gp2 0 40f
cgn2 gn2 0 40f
cgc2 gc2 0 40f
rd3 dsrc d3 1k
xl3 vdd 0 d3 ck ckb park parkb gp3 gn3 gc3 nepdac_latch
cgp3 gp3 0 40f
cgn3 gn3 0 40f
cgc3 gc3 0 40f
rd4 dsrc d4 1k
xl4 vdd 0 d4 ck ckb park parkb gp4 gn4 gc4 nepdac_latch
cgp4 gp4 0 40f
cgn4 gn4 0 40f
cgc4 gc4 0 40f
rd5 dsrc d5 1k
xl5 vdd 0 d5 ck ckb park parkb gp5 gn5 gc5 nepdac_latch
cgp5 gp5 0 40f
cgn5 gn5 0 40f
cgc5 gc5 0 40f
rd6 dsrc d6 1k
xl6 vdd 0 d6 ck ckb park parkb gp6 gn6 gc6 nepdac_latch
cgp6 gp6 0 40f
cgn6 gn6 0 40f
cgc6 gc6 0 40f
rd7 dsrc d7 1k
xl7 vdd 0 d7 ck ckb park parkb gp7 gn7 gc7 nepdac_latch
cgp7 gp7 0 40f
cgn7 gn7 0 40f
cgc7 gc7 0 40f
rd8 dsrc d8 1k
xl8 vdd 0 d8 ck ckb park parkb gp8 gn8 gc8 nepdac_latch
cgp8 gp8 0 40f
cgn8 gn8 0 40f
cgc8 gc8 0 40f
rd9 dsrc d9 1k
xl9 vdd 0 d9 ck ckb park parkb gp9 gn9 gc9 nepdac_latch
cgp9 gp9 0 40f
cgn9 gn9 0 40f
cgc9 gc9 0 40f
rd10 dsrc d10 1k
xl10 vdd 0 d10 ck ckb park parkb gp10 gn10 gc10 nepdac_latch
cgp10 gp10 0 40f
cgn10 gn10 0 40f
cgc10 gc10 0 40f
rd11 dsrc d11 1k
xl11 vdd 0 d11 ck ckb park parkb gp11 gn11 gc11 nepdac_latch
cgp11 gp11 0 40f
cgn11 gn11 0 40f
cgc11 gc11 0 40f
rd12 dsrc d12 1k
xl12 vdd 0 d12 ck ckb park parkb gp12 gn12 gc12 nepdac_latch
cgp12 gp12 0 40f
cgn12 gn12 0 40f
cgc12 gc12 0 40f
rd13 dsrc d13 1k
xl13 vdd 0 d13 ck ckb park parkb gp13 gn13 gc13 nepdac_latch
cgp13 gp13 0 40f
cgn13 gn13 0 40f
cgc13 gc13 0 40f
rd14 dsrc d14 1k
xl14 vdd 0 d14 ck ckb park parkb gp14 gn14 gc14 nepdac_latch
cgp14 gp14 0 40f
cgn14 gn14 0 40f
cgc14 gc14 0 40f
rd15 dsrc d15 1k
xl15 vdd 0 d15 ck ckb park parkb gp15 gn15 gc15 nepdac_latch
cgp15 gp15 0 40f
cgn15 gn15 0 40f
cgc15 gc15 0 40f
rd16 dsrc d16 1k
xl16 vdd 0 d16 ck ckb park parkb gp16 gn16 gc16 nepdac_latch
cgp16 gp16 0 40f
cgn16 gn16 0 40f
cgc16 gc16 0 40f
rd17 dsrc d17 1k
xl17 vdd 0 d17 ck ckb park parkb gp17 gn17 gc17 nepdac_latch
cgp17 gp17 0 40f
cgn17 gn17 0 40f
cgc17 gc17 0 40f
rd18 dsrc d18 1k
xl18 vdd 0 d18 ck ckb park parkb gp18 gn18 gc18 nepdac_latch
cgp18 gp18 0 40f
cgn18 gn18 0 40f
cgc18 gc18 0 40f
rd19 dsrc d19 1k
xl19 vdd 0 d19 ck ckb park parkb gp19 gn19 gc19 nepdac_latch
cgp19 gp19 0 40f
cgn19 gn19 0 40f
cgc19 gc19 0 40f
.control
set num_threads=1
save v(clk) v(vdd) v(ckb) v(xl1.m3) v(gp1) v(gn1) v(gc1) v(gp19) v(gn19) i(vdd)
tran 50p 385n
let vhalf = v(vdd)[0] / 2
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

* both halves are open from ck's fall until ckb has risen; data launched at that
* edge must reach the slave rail only after it
meas tran tckbr when v(ckb)=$&vhalf rise=4
meas tran tm3 when v(xl1.m3)=$&vhalf cross=1 td=75n
let hold_margin_ns = (tm3 - tckbr) * 1e9

* four cycles with every latch toggling, then the clock stopped and d still
meas tran iavg avg i(vdd) from=60n to=140n
meas tran ileak avg i(vdd) from=250n to=350n
let i_avg_ua = -iavg * 1e6
let i_leak_na = -ileak * 1e9

* park with the clock running (30 ns) and stopped (380 ns); gc low between (100 ns)
meas tran gpa find v(gp1) at=30n
meas tran gna find v(gn1) at=30n
meas tran gca find v(gc1) at=30n
meas tran gcr find v(gc1) at=100n
meas tran gpb find v(gp1) at=380n
meas tran gnb find v(gn1) at=380n
meas tran gcb find v(gc1) at=380n
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let park_ok = (gpa lt low) and (gna lt low) and (gca gt high) and (gcr lt low) and (gpb lt low) and (gnb lt low) and (gcb gt high)

echo "t_cross_ns = $&t_cross_ns"
echo "v_cross = $&v_cross"
echo "data_ok = $&data_ok"
echo "hold_margin_ns = $&hold_margin_ns"
echo "i_avg_ua = $&i_avg_ua"
echo "i_leak_na = $&i_leak_na"
echo "park_ok = $&park_ok"
.endc
.end
