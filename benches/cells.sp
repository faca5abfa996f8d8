cells bench: each cell's current into the ioutp load, one cell a slot
* reltol 1e-4: the figures are fractions of a percent of a cell's current
.options reltol=1e-4
vdd vdd 0 {vdd}
vload vload 0 {vdd}
iref 0 iref 8u
vpd pds 0 0
rpd pds pd 100

* loads, 50 ohm and 1 pf each, current read by 0 v sources
vmp vload lp 0
rlp lp ioutp 50
clp ioutp vload 1p
vmn vload ln 0
rln ln ioutn 50
cln ioutn vload 1p

* calibration buses held near their balance level
vcala cala 0 {vdd-0.45}

* the kit's mismatch switch, read by the control section
vmismatch mismatch 0 {mc_mm_switch}
vcalb calb 0 {vdd-0.45}

* gate lines, 200 ps edges through 100 ohm
vgpu0 gpu0s 0 pwl(0n 0 40n 0 40.2n {vdd} 60.2n {vdd} 60.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu0 gpu0s gpu0 100
vgnu0 gnu0s 0 pwl(0n {vdd} 40.2n {vdd} 40.4n 0 60n 0 60.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu0 gnu0s gnu0 100
vgcu0 gcu0 0 0
vgpu1 gpu1s 0 pwl(0n 0 60n 0 60.2n {vdd} 80.2n {vdd} 80.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu1 gpu1s gpu1 100
vgnu1 gnu1s 0 pwl(0n {vdd} 60.2n {vdd} 60.4n 0 80n 0 80.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu1 gnu1s gnu1 100
vgcu1 gcu1 0 0
vgpu2 gpu2s 0 pwl(0n 0 80n 0 80.2n {vdd} 100.2n {vdd} 100.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu2 gpu2s gpu2 100
vgnu2 gnu2s 0 pwl(0n {vdd} 80.2n {vdd} 80.4n 0 100n 0 100.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu2 gnu2s gnu2 100
vgcu2 gcu2 0 0
vgpu3 gpu3s 0 pwl(0n 0 100n 0 100.2n {vdd} 120.2n {vdd} 120.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu3 gpu3s gpu3 100
vgnu3 gnu3s 0 pwl(0n {vdd} 100.2n {vdd} 100.4n 0 120n 0 120.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu3 gnu3s gnu3 100
vgcu3 gcu3 0 0
vgpu4 gpu4s 0 pwl(0n 0 120n 0 120.2n {vdd} 140.2n {vdd} 140.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu4 gpu4s gpu4 100
vgnu4 gnu4s 0 pwl(0n {vdd} 120.2n {vdd} 120.4n 0 140n 0 140.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu4 gnu4s gnu4 100
vgcu4 gcu4 0 0
vgpu5 gpu5s 0 pwl(0n 0 140n 0 140.2n {vdd} 160.2n {vdd} 160.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu5 gpu5s gpu5 100
vgnu5 gnu5s 0 pwl(0n {vdd} 140.2n {vdd} 140.4n 0 160n 0 160.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu5 gnu5s gnu5 100
vgcu5 gcu5 0 0
vgpu6 gpu6s 0 pwl(0n 0 160n 0 160.2n {vdd} 180.2n {vdd} 180.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu6 gpu6s gpu6 100
vgnu6 gnu6s 0 pwl(0n {vdd} 160.2n {vdd} 160.4n 0 180n 0 180.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu6 gnu6s gnu6 100
vgcu6 gcu6 0 0
vgpu7 gpu7s 0 pwl(0n 0 180n 0 180.2n {vdd} 200.2n {vdd} 200.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu7 gpu7s gpu7 100
vgnu7 gnu7s 0 pwl(0n {vdd} 180.2n {vdd} 180.4n 0 200n 0 200.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu7 gnu7s gnu7 100
vgcu7 gcu7 0 0
vgpu8 gpu8s 0 pwl(0n 0 200n 0 200.2n {vdd} 220.2n {vdd} 220.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu8 gpu8s gpu8 100
vgnu8 gnu8s 0 pwl(0n {vdd} 200.2n {vdd} 200.4n 0 220n 0 220.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu8 gnu8s gnu8 100
vgcu8 gcu8 0 0
vgpu9 gpu9s 0 pwl(0n 0 220n 0 220.2n {vdd} 240.2n {vdd} 240.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu9 gpu9s gpu9 100
vgnu9 gnu9s 0 pwl(0n {vdd} 220.2n {vdd} 220.4n 0 240n 0 240.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu9 gnu9s gnu9 100
vgcu9 gcu9 0 0
vgpu10 gpu10s 0 pwl(0n 0 240n 0 240.2n {vdd} 260.2n {vdd} 260.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu10 gpu10s gpu10 100
vgnu10 gnu10s 0 pwl(0n {vdd} 240.2n {vdd} 240.4n 0 260n 0 260.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu10 gnu10s gnu10 100
vgcu10 gcu10 0 0
vgpu11 gpu11s 0 pwl(0n 0 260n 0 260.2n {vdd} 280.2n {vdd} 280.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu11 gpu11s gpu11 100
vgnu11 gnu11s 0 pwl(0n {vdd} 260.2n {vdd} 260.4n 0 280n 0 280.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu11 gnu11s gnu11 100
vgcu11 gcu11 0 0
vgpu12 gpu12s 0 pwl(0n 0 280n 0 280.2n {vdd} 300.2n {vdd} 300.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu12 gpu12s gpu12 100
vgnu12 gnu12s 0 pwl(0n {vdd} 280.2n {vdd} 280.4n 0 300n 0 300.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu12 gnu12s gnu12 100
vgcu12 gcu12 0 0
vgpu13 gpu13s 0 pwl(0n 0 300n 0 300.2n {vdd} 320.2n {vdd} 320.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu13 gpu13s gpu13 100
vgnu13 gnu13s 0 pwl(0n {vdd} 300.2n {vdd} 300.4n 0 320n 0 320.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu13 gnu13s gnu13 100
vgcu13 gcu13 0 0
vgpu14 gpu14s 0 pwl(0n 0 320n 0 320.2n {vdd} 340.2n {vdd} 340.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpu14 gpu14s gpu14 100
vgnu14 gnu14s 0 pwl(0n {vdd} 320.2n {vdd} 320.4n 0 340n 0 340.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnu14 gnu14s gnu14 100
vgcu14 gcu14 0 0
vgpb0 gpb0s 0 pwl(0n 0 340n 0 340.2n {vdd} 360.2n {vdd} 360.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpb0 gpb0s gpb0 100
vgnb0 gnb0s 0 pwl(0n {vdd} 340.2n {vdd} 340.4n 0 360n 0 360.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnb0 gnb0s gnb0 100
vgcb0 gcb0 0 0
vgpb1 gpb1s 0 pwl(0n 0 360n 0 360.2n {vdd} 380.2n {vdd} 380.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpb1 gpb1s gpb1 100
vgnb1 gnb1s 0 pwl(0n {vdd} 360.2n {vdd} 360.4n 0 380n 0 380.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnb1 gnb1s gnb1 100
vgcb1 gcb1 0 0
vgpb2 gpb2s 0 pwl(0n 0 380n 0 380.2n {vdd} 400.2n {vdd} 400.4n 0 420n 0 420.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpb2 gpb2s gpb2 100
vgnb2 gnb2s 0 pwl(0n {vdd} 380.2n {vdd} 380.4n 0 400n 0 400.2n {vdd} 420.2n {vdd} 420.4n 0 440n 0 440.2n {vdd})
rgnb2 gnb2s gnb2 100
vgcb2 gcb2 0 0
vgpb3 gpb3s 0 pwl(0n 0 400n 0 400.2n {vdd} 440.2n {vdd} 440.4n 0)
rgpb3 gpb3s gpb3 100
vgnb3 gnb3s 0 pwl(0n {vdd} 400.2n {vdd} 400.4n 0 440n 0 440.2n {vdd})
rgnb3 gnb3s gnb3 100
vgcb3 gcb3 0 0
vgnd1 gnd1s 0 {vdd}
rgnd1 gnd1s gnd1 100
vgcd1 gcd1 0 0
vgct gcts 0 {vdd}
rgct gcts gct 100

.include $ROOT/spice/nepdac_array.sp
x1 vdd 0 iref pd ioutp ioutn cala calb
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14
+ gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 gnu7 gnu8 gnu9 gnu10 gnu11 gnu12 gnu13 gnu14
+ gcu0 gcu1 gcu2 gcu3 gcu4 gcu5 gcu6 gcu7 gcu8 gcu9 gcu10 gcu11 gcu12 gcu13 gcu14
+ gpb0 gpb1 gpb2 gpb3 gnb0 gnb1 gnb2 gnb3 gcb0 gcb1 gcb2 gcb3
+ gnd1 gcd1 gct icas0 icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc nepdac_array

.control
set num_threads=1
save i(vmp) i(vmn) i(vdd) i(vcala) v(mismatch)

* three runs: the corner's own temperature, then both ends of the range for the drift; a
* mismatch sample (the kit's mc_mm_switch at 1) stops after the first, since its figures
* are the corner's own
set temp_cold = -40
set temp_hot = 85
set nominal = 1
foreach run 0 1 2
if $run = 1
option temp=$temp_cold
end
if $run = 2
option temp=$temp_hot
end
if $run = 0 or $nominal = 1
* a 1 ns step limit: the same figures to 0.00001 ua as 100 ps, at an eighth of the time
tran 100p 440n 0 1n
if v(mismatch)[0] gt 0.5
set nominal = 0
end

* one cell a 20 ns slot into ioutp: unary 0 to 14, then b0 to b3
let cell_ua = vector(19)
let k = 0
while k lt 19
let t_from = 55e-9 + 20e-9*k
let t_to = t_from + 5e-9
meas tran i_window avg i(vmp) from=$&t_from to=$&t_to
let cell_ua[k] = i_window*1e6
let k = k + 1
end
meas tran i_dummy avg i(vmn) from=435n to=440n
meas tran i_zero avg i(vmp) from=35n to=40n
meas tran i_bias avg i(vdd) from=35n to=40n
meas tran i_temp avg i(vcala) from=35n to=40n
let iu = cell_ua[0,14]
let ib = cell_ua[15,18]
let i_d1_ua = i_dummy*1e6
let i_ref_ua = ib[0] + ib[1] + ib[2] + ib[3] + i_d1_ua
let err = iu - i_ref_ua
set plot_run$run = $curplot
end
end

* figures at the corner's own temperature
setplot $plot_run0
let abs_err = abs(err)
let ratio_err_ua = vecmax(abs_err)
let ratio_mean_err_ua = mean(err)
let iu_min = vecmin(iu)
let iu_max = vecmax(iu)
echo "i_ref_ua = $&i_ref_ua"
echo "ratio_err_ua = $&ratio_err_ua"
echo "ratio_mean_err_ua = $&ratio_mean_err_ua"
* the part common to every unary cell: on a die, the master's and the cells' mismatch
let ratio_common_err_ua = abs(ratio_mean_err_ua)
echo "ratio_common_err_ua = $&ratio_common_err_ua"
echo "i_unary_min_ua = $&iu_min"
echo "i_unary_max_ua = $&iu_max"

* spread of the 15 unary cells of one sample: a within-chip estimate of their sigma
let iu_dev = iu - mean(iu)
let iu_sigma = sqrt(mean(iu_dev * iu_dev) * 15 / 14)
let unary_sigma_pct = 100 * iu_sigma / mean(iu)
echo "unary_sigma_pct = $&unary_sigma_pct"

* binary cells against b0 and against 2^k of the reference/16
let i_lsb_ua = i_ref_ua/16
let i_b0_ua = ib[0]
let i_b1_ua = ib[1]
let i_b2_ua = ib[2]
let i_b3_ua = ib[3]
let ratio_b1_b0 = ib[1]/ib[0]
let ratio_b2_b0 = ib[2]/ib[0]
let ratio_b3_b0 = ib[3]/ib[0]
let ratio_d1_b0 = i_d1_ua/ib[0]
let ratio_b0_ideal = ib[0]/i_lsb_ua
let ratio_b1_ideal = ib[1]/(2*i_lsb_ua)
let ratio_b2_ideal = ib[2]/(4*i_lsb_ua)
let ratio_b3_ideal = ib[3]/(8*i_lsb_ua)
let ratio_d1_ideal = i_d1_ua/i_lsb_ua
echo "i_b0_ua = $&i_b0_ua"
echo "i_b1_ua = $&i_b1_ua"
echo "i_b2_ua = $&i_b2_ua"
echo "i_b3_ua = $&i_b3_ua"
echo "i_d1_ua = $&i_d1_ua"
echo "ratio_b1_b0 = $&ratio_b1_b0"
echo "ratio_b2_b0 = $&ratio_b2_b0"
echo "ratio_b3_b0 = $&ratio_b3_b0"
echo "ratio_d1_b0 = $&ratio_d1_b0"
echo "ratio_b0_ideal = $&ratio_b0_ideal"
echo "ratio_b1_ideal = $&ratio_b1_ideal"
echo "ratio_b2_ideal = $&ratio_b2_ideal"
echo "ratio_b3_ideal = $&ratio_b3_ideal"
echo "ratio_d1_ideal = $&ratio_d1_ideal"

* calibration range: a unary code corrects u - ref plus q_a (one step), the temp code
* temp - ref plus q_a; the comparator offset is the cmp bench's
let i_temp_ua = -i_temp*1e6
let temp_err_ua = i_temp_ua - i_ref_ua
let range_unary_ua = ratio_err_ua + 1
let range_temp_ua = abs(temp_err_ua) + 1
let range_need_ua = max(range_unary_ua, range_temp_ua)
echo "i_temp_ua = $&i_temp_ua"
echo "temp_err_ua = $&temp_err_ua"
echo "range_unary_ua = $&range_unary_ua"
echo "range_temp_ua = $&range_temp_ua"
echo "range_need_ua = $&range_need_ua"

let i_off_ua = i_zero*1e6
let i_bias_ua = -i_bias*1e6
echo "i_off_ua = $&i_off_ua"
echo "i_bias_vdd_ua = $&i_bias_ua"
let i_u0_ua = iu[0]
echo "i_u0_ua = $&i_u0_ua"
let i_u1_ua = iu[1]
echo "i_u1_ua = $&i_u1_ua"
let i_u2_ua = iu[2]
echo "i_u2_ua = $&i_u2_ua"
let i_u3_ua = iu[3]
echo "i_u3_ua = $&i_u3_ua"
let i_u4_ua = iu[4]
echo "i_u4_ua = $&i_u4_ua"
let i_u5_ua = iu[5]
echo "i_u5_ua = $&i_u5_ua"
let i_u6_ua = iu[6]
echo "i_u6_ua = $&i_u6_ua"
let i_u7_ua = iu[7]
echo "i_u7_ua = $&i_u7_ua"
let i_u8_ua = iu[8]
echo "i_u8_ua = $&i_u8_ua"
let i_u9_ua = iu[9]
echo "i_u9_ua = $&i_u9_ua"
let i_u10_ua = iu[10]
echo "i_u10_ua = $&i_u10_ua"
let i_u11_ua = iu[11]
echo "i_u11_ua = $&i_u11_ua"
let i_u12_ua = iu[12]
echo "i_u12_ua = $&i_u12_ua"
let i_u13_ua = iu[13]
echo "i_u13_ua = $&i_u13_ua"
let i_u14_ua = iu[14]
echo "i_u14_ua = $&i_u14_ua"

* drift of each unary cell's error from cold to hot, and the largest error at the three
* temperatures (nominal runs only)
if $nominal = 1
let drift = {$plot_run2}.err - {$plot_run1}.err
let abs_drift = abs(drift)
let ratio_drift_ua = vecmax(abs_drift)
let ratio_err_cold_ua = vecmax(abs({$plot_run1}.err))
let ratio_err_hot_ua = vecmax(abs({$plot_run2}.err))
let ratio_err_range_ua = max(ratio_err_ua, max(ratio_err_cold_ua, ratio_err_hot_ua))
echo "ratio_err_cold_ua = $&ratio_err_cold_ua"
echo "ratio_err_hot_ua = $&ratio_err_hot_ua"
echo "ratio_err_range_ua = $&ratio_err_range_ua"
echo "ratio_drift_ua = $&ratio_drift_ua"
end
.endc
.end
