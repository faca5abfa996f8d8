headroom bench: saturation margins of every source, cascode and split device
* reltol 1e-4 as the other block benches; the margins are tens of mV
.options reltol=1e-4
vdd vdd 0 {vdd}
iref 0 iref 8u
vpd pd 0 0

* loads, 50 ohm each, the meters for the full-scale check
vmp vdd lp 0
rlp lp ioutp 50
vmn vdd ln 0
rln ln ioutn 50

* the comparator on its buses, enabled, equaliser open, clock low: the temp cell's current in
* its cala diode sets the balance level, which the control section copies to vcalb (as calpath)
.include $ROOT/spice/nepdac_cmp.sp
xcmp vdd 0 cala calb cen cenb ceq ceqb cclk cout nepdac_cmp
vcen cen 0 {vdd}
vcenb cenb 0 0
vceq ceq 0 0
vceqb ceqb 0 {vdd}
vcclk cclk 0 0
vcalb calb 0 0.6

* gate lines in groups: unary 0, the other unary cells, the binary cells, dummy, temp
* first state: full scale, every unary and binary cell on ioutp, dummy on ioutn, temp off
vgp0 gp0 0 {vdd}
vgn0 gn0 0 0
vgc0 gc0 0 0
vgpr gpr 0 {vdd}
vgnr gnr 0 0
vgcr gcr 0 0
vgpb gpb 0 {vdd}
vgnb gnb 0 0
vgcb gcb 0 0
vgnd gndummy 0 {vdd}
vgcd gcdummy 0 0
vgct gct 0 0

.include $ROOT/spice/nepdac_array.sp
x1 vdd 0 iref pd ioutp ioutn cala calb
+ gp0 gpr gpr gpr gpr gpr gpr gpr gpr gpr gpr gpr gpr gpr gpr
+ gn0 gnr gnr gnr gnr gnr gnr gnr gnr gnr gnr gnr gnr gnr gnr
+ gc0 gcr gcr gcr gcr gcr gcr gcr gcr gcr gcr gcr gcr gcr gcr
+ gpb gpb gpb gpb gnb gnb gnb gnb gcb gcb gcb gcb
+ gndummy gcdummy gct icas0 icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc nepdac_array

.control
set num_threads=1

* balance level: the temp cell on cala alone
op
let vsup = v(vdd)
alter vgct = $&vsup
op
let v_bus_v = v(cala)
echo "v_bus_v = $&v_bus_v"
alter vcalb = $&v_bus_v
alter vgct = 0

* three states; the margins vds - vdsat are read from the devices after each operating point
foreach state 1 2 3

* phase b: unary 0 on calb, the other unary and binary cells on ioutn, temp on cala
if $state = 2
alter vgp0 = 0
alter vgc0 = $&vsup
alter vgpr = 0
alter vgnr = $&vsup
alter vgpb = 0
alter vgnb = $&vsup
alter vgct = $&vsup
end

* phase a: binary cells and dummy on calb, unary cells on ioutn, temp on cala
if $state = 3
alter vgc0 = 0
alter vgn0 = $&vsup
alter vgnb = 0
alter vgcb = $&vsup
alter vgnd = 0
alter vgcd = $&vsup
end

op
let vsup = v(vdd)
let unary_source = 10
let unary_cascode = 10
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
foreach k 1 2 3 4
let m = @m.x1.xsu{$i}.xu{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xsu{$i}.xu{$k}.msky130_fd_pr__nfet_01v8[vdsat]
let unary_source = min(unary_source, m)
end
let m = @m.x1.xcu{$i}.xcas.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xcu{$i}.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let unary_cascode = min(unary_cascode, m)
end
let temp_source = 10
let master_source = 10
let bias_source = 10
foreach k 1 2 3 4
let m = @m.x1.xst.xu{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xst.xu{$k}.msky130_fd_pr__nfet_01v8[vdsat]
let temp_source = min(temp_source, m)
let m = @m.x1.xsm.xu{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xsm.xu{$k}.msky130_fd_pr__nfet_01v8[vdsat]
let master_source = min(master_source, m)
let m = @m.x1.xbias.xmref{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xbias.xmref{$k}.msky130_fd_pr__nfet_01v8[vdsat]
let bias_source = min(bias_source, m)
end
let temp_cascode = @m.x1.xct.xcas.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xct.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let bias_cascode = @m.x1.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
let split = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let m = @m.x1.xsplit.xs{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xsplit.xs{$k}.msky130_fd_pr__nfet_01v8[vdsat]
let split = min(split, m)
end
let least = min(min(min(unary_source, unary_cascode), min(master_source, split)), min(bias_source, bias_cascode))
echo "margin_state{$state}_v = $&least"

if $state = 1
let i_full_scale_ua = (i(vmp) + i(vmn))*1e6
echo "i_full_scale_ua = $&i_full_scale_ua"
set plot_state1 = $curplot
end
if $state = 2
let v_icas0_v = v(icas0)
let v_x0_v = v(x1.xcu0.x)
let v_icasm_v = v(x1.icasm)
echo "v_icas0_v = $&v_icas0_v"
echo "v_x0_calb_v = $&v_x0_v"
echo "v_icasm_v = $&v_icasm_v"
set plot_state2 = $curplot
end
end

* the least of each group over the states; the temp cell is off at full scale, so its
* margins count in the calibration states only
let margin_unary_source_v = min(unary_source, min({$plot_state1}.unary_source, {$plot_state2}.unary_source))
let margin_unary_cascode_v = min(unary_cascode, min({$plot_state1}.unary_cascode, {$plot_state2}.unary_cascode))
let margin_master_source_v = min(master_source, min({$plot_state1}.master_source, {$plot_state2}.master_source))
let margin_split_v = min(split, min({$plot_state1}.split, {$plot_state2}.split))
let margin_bias_v = min(min(bias_source, bias_cascode), min(min({$plot_state1}.bias_source, {$plot_state1}.bias_cascode), min({$plot_state2}.bias_source, {$plot_state2}.bias_cascode)))
let margin_temp_source_v = min(temp_source, {$plot_state2}.temp_source)
let margin_temp_cascode_v = min(temp_cascode, {$plot_state2}.temp_cascode)
let headroom_margin_v = min(min(min(margin_unary_source_v, margin_unary_cascode_v), min(margin_master_source_v, margin_split_v)), min(margin_bias_v, min(margin_temp_source_v, margin_temp_cascode_v)))
echo "margin_unary_source_v = $&margin_unary_source_v"
echo "margin_unary_cascode_v = $&margin_unary_cascode_v"
echo "margin_master_source_v = $&margin_master_source_v"
echo "margin_split_v = $&margin_split_v"
echo "margin_temp_source_v = $&margin_temp_source_v"
echo "margin_temp_cascode_v = $&margin_temp_cascode_v"
echo "margin_bias_v = $&margin_bias_v"
echo "headroom_margin_v = $&headroom_margin_v"
.endc
.end
