calpath bench: a unary cell and the reference on calb at the comparator's balance level, and the caldac steps
* reltol 1e-4: the figures are fractions of a percent of a cell's current
.options reltol=1e-4
vdd vdd 0 {vdd}
vload vload 0 {vdd}
iref 0 iref 8u
vpd pds 0 0
rpd pds pd 100

* loads, 50 ohm and 1 pf each
vmp vload lp 0
rlp lp ioutp 50
clp ioutp vload 1p
vmn vload ln 0
rln ln ioutn 50
cln ioutn vload 1p

* the comparator on its buses, enabled, equaliser open, clock low: the temp cell's 64 ua in its
* cala diode sets the balance level, which the control section copies to vcalb
xcmp vdd 0 cala calbf cen cenb ceq ceqb cclk cout nepdac_cmp
vcen cen 0 {vdd}
vcenb cenb 0 0
vceq ceq 0 0
vceqb ceqb 0 {vdd}
vcclk cclk 0 0

* calb forced at the balance level, then 0.3 v above it from 400 ns (every device well clear
* of its knee) for the reference's own current; vmcalb meters what the array sinks from calb
vcalb calbs 0 0.6
vlift calbf calbs pwl(0 0 400n 0 400.2n 0.3)
vmcalb calbf calb 0

* gate lines, 200 ps edges through 100 ohm
vgpu0 gpu0s 0 pwl(0n {vdd} 60n {vdd} 60.2n 0 80n 0 80.2n {vdd})
rgpu0 gpu0s gpu0 100
vgnu0 gnu0 0 0
vgcu0 gcu0s 0 pwl(0n 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0)
rgcu0 gcu0s gcu0 100
vgpu1 gpu1 0 0
vgnu1 gnu1s 0 {vdd}
rgnu1 gnu1s gnu1 100
vgcu1 gcu1 0 0
vgpu2 gpu2 0 0
vgnu2 gnu2s 0 {vdd}
rgnu2 gnu2s gnu2 100
vgcu2 gcu2 0 0
vgpu3 gpu3 0 0
vgnu3 gnu3s 0 {vdd}
rgnu3 gnu3s gnu3 100
vgcu3 gcu3 0 0
vgpu4 gpu4 0 0
vgnu4 gnu4s 0 {vdd}
rgnu4 gnu4s gnu4 100
vgcu4 gcu4 0 0
vgpu5 gpu5 0 0
vgnu5 gnu5s 0 {vdd}
rgnu5 gnu5s gnu5 100
vgcu5 gcu5 0 0
vgpu6 gpu6 0 0
vgnu6 gnu6s 0 {vdd}
rgnu6 gnu6s gnu6 100
vgcu6 gcu6 0 0
vgpu7 gpu7 0 0
vgnu7 gnu7s 0 {vdd}
rgnu7 gnu7s gnu7 100
vgcu7 gcu7 0 0
vgpu8 gpu8 0 0
vgnu8 gnu8s 0 {vdd}
rgnu8 gnu8s gnu8 100
vgcu8 gcu8 0 0
vgpu9 gpu9 0 0
vgnu9 gnu9s 0 {vdd}
rgnu9 gnu9s gnu9 100
vgcu9 gcu9 0 0
vgpu10 gpu10 0 0
vgnu10 gnu10s 0 {vdd}
rgnu10 gnu10s gnu10 100
vgcu10 gcu10 0 0
vgpu11 gpu11 0 0
vgnu11 gnu11s 0 {vdd}
rgnu11 gnu11s gnu11 100
vgcu11 gcu11 0 0
vgpu12 gpu12 0 0
vgnu12 gnu12s 0 {vdd}
rgnu12 gnu12s gnu12 100
vgcu12 gcu12 0 0
vgpu13 gpu13 0 0
vgnu13 gnu13s 0 {vdd}
rgnu13 gnu13s gnu13 100
vgcu13 gcu13 0 0
vgpu14 gpu14 0 0
vgnu14 gnu14s 0 {vdd}
rgnu14 gnu14s gnu14 100
vgcu14 gcu14 0 0
vgpb0 gpb0 0 0
vgnb0 gnb0s 0 pwl(0 {vdd} 380n {vdd} 380.2n 0)
rgnb0 gnb0s gnb0 100
vgcb0 gcb0s 0 pwl(0 0 380n 0 380.2n {vdd})
rgcb0 gcb0s gcb0 100
vgpb1 gpb1 0 0
vgnb1 gnb1s 0 pwl(0 {vdd} 380n {vdd} 380.2n 0)
rgnb1 gnb1s gnb1 100
vgcb1 gcb1s 0 pwl(0 0 380n 0 380.2n {vdd})
rgcb1 gcb1s gcb1 100
vgpb2 gpb2 0 0
vgnb2 gnb2s 0 pwl(0 {vdd} 380n {vdd} 380.2n 0)
rgnb2 gnb2s gnb2 100
vgcb2 gcb2s 0 pwl(0 0 380n 0 380.2n {vdd})
rgcb2 gcb2s gcb2 100
vgpb3 gpb3 0 0
vgnb3 gnb3s 0 pwl(0 {vdd} 380n {vdd} 380.2n 0)
rgnb3 gnb3s gnb3 100
vgcb3 gcb3s 0 pwl(0 0 380n 0 380.2n {vdd})
rgcb3 gcb3s gcb3 100
vgnd1 gnd1s 0 pwl(0 {vdd} 380n {vdd} 380.2n 0)
rgnd1 gnd1s gnd1 100
vgcd1 gcd1s 0 pwl(0 0 380n 0 380.2n {vdd})
rgcd1 gcd1s gcd1 100
vgct gcts 0 {vdd}
rgct gcts gct 100

vsk0 sk0s 0 pwl(0n 0 240n 0 240.2n {vdd} 260n {vdd} 260.2n 0 280n 0 280.2n {vdd} 300n {vdd} 300.2n 0 320n 0 320.2n {vdd} 340n {vdd} 340.2n 0 360n 0 360.2n {vdd})
rsk0 sk0s sk0 100
vsrb0 srb0s 0 pwl(0n {vdd} 80n {vdd} 80.2n 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0 140n 0 140.2n {vdd} 160n {vdd} 160.2n 0 180n 0 180.2n {vdd} 200n {vdd} 200.2n 0 220n 0 220.2n {vdd})
rsrb0 srb0s srb0 100
vsk1 sk1s 0 pwl(0n 0 260n 0 260.2n {vdd} 300n {vdd} 300.2n 0 340n 0 340.2n {vdd})
rsk1 sk1s sk1 100
vsrb1 srb1s 0 pwl(0n {vdd} 80n {vdd} 80.2n 0 120n 0 120.2n {vdd} 160n {vdd} 160.2n 0 200n 0 200.2n {vdd})
rsrb1 srb1s srb1 100
vsk2 sk2s 0 pwl(0n 0 300n 0 300.2n {vdd})
rsk2 sk2s sk2 100
vsrb2 srb2s 0 pwl(0n {vdd} 80n {vdd} 80.2n 0 160n 0 160.2n {vdd})
rsrb2 srb2s srb2 100
.include $ROOT/spice/nepdac_array.sp
.include $ROOT/spice/nepdac_cmp.sp
x1 vdd 0 iref pd ioutp ioutn cala calb
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14
+ gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 gnu7 gnu8 gnu9 gnu10 gnu11 gnu12 gnu13 gnu14
+ gcu0 gcu1 gcu2 gcu3 gcu4 gcu5 gcu6 gcu7 gcu8 gcu9 gcu10 gcu11 gcu12 gcu13 gcu14
+ gpb0 gpb1 gpb2 gpb3 gnb0 gnb1 gnb2 gnb3 gcb0 gcb1 gcb2 gcb3
+ gnd1 gcd1 gct icas0 icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc nepdac_array
xcal0 vdd 0 icas0 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac

.control
set num_threads=1

* balance level from the operating point, with cell 0 in the load and the temp cell on cala
op
let v_bus_v = v(cala)
echo "v_bus_v = $&v_bus_v"
alter vcalb dc = $&v_bus_v
save i(vmp) i(vmcalb) calb
* the step limit, not the print step, sets the points: every figure is a mean of settled
* currents, the same to 0.04 na with 0.5 ns as with 20 ps, at an eighth of the time
tran 20p 420n 0 0.5n
meas tran m_load avg i(vmp) from=55n to=60n
meas tran m_bus avg i(vmcalb) from=75n to=80n
meas tran m_ref_bal avg i(vmcalb) from=395n to=400n
meas tran m_ref_high avg i(vmcalb) from=415n to=420n
meas tran m_c0 avg i(vmp) from=95n to=100n
meas tran m_c1 avg i(vmp) from=115n to=120n
meas tran m_c2 avg i(vmp) from=135n to=140n
meas tran m_c3 avg i(vmp) from=155n to=160n
meas tran m_c4 avg i(vmp) from=175n to=180n
meas tran m_c5 avg i(vmp) from=195n to=200n
meas tran m_c6 avg i(vmp) from=215n to=220n
meas tran m_c7 avg i(vmp) from=235n to=240n
meas tran m_c8 avg i(vmp) from=255n to=260n
meas tran m_c9 avg i(vmp) from=275n to=280n
meas tran m_c10 avg i(vmp) from=295n to=300n
meas tran m_c11 avg i(vmp) from=315n to=320n
meas tran m_c12 avg i(vmp) from=335n to=340n
meas tran m_c13 avg i(vmp) from=355n to=360n
meas tran m_c14 avg i(vmp) from=375n to=380n
let i_load_ua = m_load*1e6
let i_bus_ua = m_bus*1e6
let calpath_err_ua = abs(i_bus_ua - i_load_ua)
* phase a: the binary cells and the dummy on calb at balance against 0.3 v higher
let i_ref_bus_ua = m_ref_bal*1e6
let i_ref_high_ua = m_ref_high*1e6
let calpath_ref_err_ua = abs(i_ref_bus_ua - i_ref_high_ua)
let ic = vector(15)
let ic[0] = m_c0*1e6
let ic[1] = m_c1*1e6
let ic[2] = m_c2*1e6
let ic[3] = m_c3*1e6
let ic[4] = m_c4*1e6
let ic[5] = m_c5*1e6
let ic[6] = m_c6*1e6
let ic[7] = m_c7*1e6
let ic[8] = m_c8*1e6
let ic[9] = m_c9*1e6
let ic[10] = m_c10*1e6
let ic[11] = m_c11*1e6
let ic[12] = m_c12*1e6
let ic[13] = m_c13*1e6
let ic[14] = m_c14*1e6
let steps = ic[1,14] - ic[0,13]
let caldac_step_min_ua = vecmin(steps)
let caldac_step_max_ua = vecmax(steps)
let caldac_step_ua = (ic[14] - ic[0])/14
* the reach of a trim from code 0, the smaller of its two directions
let caldac_reach_ua = min(ic[14] - ic[7], ic[7] - ic[0])
meas tran v_calb_v avg v(calb) from=75n to=80n
echo "v_calb_v = $&v_calb_v"
echo "i_ref_bus_ua = $&i_ref_bus_ua"
echo "i_ref_high_ua = $&i_ref_high_ua"
echo "calpath_ref_err_ua = $&calpath_ref_err_ua"
echo "i_load_ua = $&i_load_ua"
echo "i_bus_ua = $&i_bus_ua"
echo "calpath_err_ua = $&calpath_err_ua"
echo "caldac_step_ua = $&caldac_step_ua"
echo "caldac_step_min_ua = $&caldac_step_min_ua"
echo "caldac_step_max_ua = $&caldac_step_max_ua"
echo "caldac_reach_ua = $&caldac_reach_ua"
* the levels at codes -7 to +7, for the model's trim residual (benches/calpath_post.py)
echo "caldac_levels_ua: $&ic"
print steps
.endc
.end
