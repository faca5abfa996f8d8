unit_gmid bench: gm/id of the unit source, a split device and the caldac units at -40, 27 and 85 c
* the model scales each device's mismatch error with its gm/id (design review R3-13). every cell
* on ioutn, the temp cell on cala, cell 0's caldac sinking and sourcing 7 ua at once so that
* both of its units conduct; device names need the schematic (signoff sim ... --schematic)
.options reltol=1e-4
vdd vdd 0 {vdd}
vload vload 0 {vdd}
iref 0 iref 8u
vpd pds 0 0
rpd pds pd 100
rlp vload ioutp 50
rln vload ioutn 50
vcala cala 0 {vdd-0.45}
vcalb calb 0 {vdd-0.45}
von gon 0 {vdd}
voff goff 0 0
vsrb srb 0 0

.include $ROOT/spice/nepdac_array.sp
x1 vdd 0 iref pd ioutp ioutn cala calb
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ goff goff goff goff gon gon gon gon goff goff goff goff
+ gon goff gon icas0 icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc nepdac_array
.include $ROOT/spice/nepdac_caldac.sp
xcal0 vdd 0 icas0 vbnc vbpc gon gon gon srb srb srb nepdac_caldac

.control
set num_threads=1
* run 0 at the corner's own temperature, then -40 and 85 c (a numbered run: ngspice reads an
* if as a number)
foreach run 0 1 2
if $run = 1
option temp=-40
end
if $run = 2
option temp=85
end
op
let gmid_unit = @m.x1.xsu0.xu1.msky130_fd_pr__nfet_01v8[gm] / @m.x1.xsu0.xu1.msky130_fd_pr__nfet_01v8[id]
let gmid_master = @m.x1.xsm.xu1.msky130_fd_pr__nfet_01v8[gm] / @m.x1.xsm.xu1.msky130_fd_pr__nfet_01v8[id]
let gmid_split = @m.x1.xsplit.xs0.msky130_fd_pr__nfet_01v8[gm] / @m.x1.xsplit.xs0.msky130_fd_pr__nfet_01v8[id]
let gmid_sink = @m.xcal0.xn0.msky130_fd_pr__nfet_01v8[gm] / @m.xcal0.xn0.msky130_fd_pr__nfet_01v8[id]
let gmid_source = abs(@m.xcal0.xp0.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xcal0.xp0.msky130_fd_pr__pfet_01v8_lvt[id])
let id_unit_ua = @m.x1.xsu0.xu1.msky130_fd_pr__nfet_01v8[id] * 1e6
if $run = 0
echo "gmid_unit = $&gmid_unit"
echo "gmid_master = $&gmid_master"
echo "gmid_split = $&gmid_split"
echo "gmid_sink = $&gmid_sink"
echo "gmid_source = $&gmid_source"
echo "id_unit_ua = $&id_unit_ua"
end
if $run = 1
echo "gmid_unit_cold = $&gmid_unit"
echo "gmid_split_cold = $&gmid_split"
echo "gmid_sink_cold = $&gmid_sink"
echo "gmid_source_cold = $&gmid_source"
end
if $run = 2
echo "gmid_unit_hot = $&gmid_unit"
echo "gmid_split_hot = $&gmid_split"
echo "gmid_sink_hot = $&gmid_sink"
echo "gmid_source_hot = $&gmid_source"
end
end
.endc
.end
