caldac bench: the 16 caldacs on their cells, every code from -7 to +7, each caldac's 14 steps
* reltol 1e-4: a step is a fraction of a percent of a cell's current
.options reltol=1e-4
vdd vdd 0 {vdd}
vload vload 0 {vdd}
iref 0 iref 8u
vpd pds 0 0
rpd pds pd 100
rlp vload ioutp 50
clp ioutp vload 1p
rln vload ioutn 50
cln ioutn vload 1p

* comparator enabled with its equaliser on: both buses at the balance level of the temp cell
xcmp vdd 0 cala calb cen cenb ceq ceqb cclk cout nepdac_cmp
vcen cen 0 {vdd}
vcenb cenb 0 0
vceq ceq 0 {vdd}
vceqb ceqb 0 0
vcclk cclk 0 0

* every cell on ioutn, the temp cell on cala
vhigh high 0 {vdd}
rhigh high gon 100
vlow low 0 0
rlow low goff 100

* one code for every caldac, swept from -7 to +7; the lines in sign and magnitude as the
* controller drives them (sk high and srb low turn a bit on)
vcode code 0 0
bsk0 sk0s 0 v={vdd}*(floor((abs(v(code))+0.1)/1) - 2*floor((abs(v(code))+0.1)/2))*u(v(code)-0.5)
rsk0 sk0s sk0 100
bsrb0 srb0s 0 v={vdd}*(1 - (floor((abs(v(code))+0.1)/1) - 2*floor((abs(v(code))+0.1)/2))*u(-v(code)-0.5))
rsrb0 srb0s srb0 100
bsk1 sk1s 0 v={vdd}*(floor((abs(v(code))+0.1)/2) - 2*floor((abs(v(code))+0.1)/4))*u(v(code)-0.5)
rsk1 sk1s sk1 100
bsrb1 srb1s 0 v={vdd}*(1 - (floor((abs(v(code))+0.1)/2) - 2*floor((abs(v(code))+0.1)/4))*u(-v(code)-0.5))
rsrb1 srb1s srb1 100
bsk2 sk2s 0 v={vdd}*(floor((abs(v(code))+0.1)/4) - 2*floor((abs(v(code))+0.1)/8))*u(v(code)-0.5)
rsk2 sk2s sk2 100
bsrb2 srb2s 0 v={vdd}*(1 - (floor((abs(v(code))+0.1)/4) - 2*floor((abs(v(code))+0.1)/8))*u(-v(code)-0.5))
rsrb2 srb2s srb2 100

.include $ROOT/spice/nepdac_array.sp
.include $ROOT/spice/nepdac_cmp.sp
.include $ROOT/spice/nepdac_caldac.sp
x1 vdd 0 iref pd ioutp ioutn cala calb
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ gon gon gon gon gon gon gon gon gon gon gon gon gon gon gon
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ goff goff goff goff gon gon gon gon goff goff goff goff
+ gon goff gon icas0 icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc nepdac_array

* meters between each cell and its caldac, positive when the caldac sinks
vm0 icas0 c0 0
xcd0 vdd 0 c0 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm1 icas1 c1 0
xcd1 vdd 0 c1 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm2 icas2 c2 0
xcd2 vdd 0 c2 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm3 icas3 c3 0
xcd3 vdd 0 c3 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm4 icas4 c4 0
xcd4 vdd 0 c4 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm5 icas5 c5 0
xcd5 vdd 0 c5 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm6 icas6 c6 0
xcd6 vdd 0 c6 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm7 icas7 c7 0
xcd7 vdd 0 c7 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm8 icas8 c8 0
xcd8 vdd 0 c8 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm9 icas9 c9 0
xcd9 vdd 0 c9 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm10 icas10 c10 0
xcd10 vdd 0 c10 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm11 icas11 c11 0
xcd11 vdd 0 c11 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm12 icas12 c12 0
xcd12 vdd 0 c12 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm13 icas13 c13 0
xcd13 vdd 0 c13 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vm14 icas14 c14 0
xcd14 vdd 0 c14 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
vmt icast ct 0
xcdt vdd 0 ct vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac

.control
set num_threads=1
dc vcode -7 7 1
let caldac_step_min_ua = 10
let caldac_step_max_ua = -10
let sink_ua = 0
let source_ua = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 t
  let i = i(vm$n)*1e6
  let steps = i[1,14] - i[0,13]
  if vecmin(steps) < caldac_step_min_ua
    let caldac_step_min_ua = vecmin(steps)
  end
  if vecmax(steps) > caldac_step_max_ua
    let caldac_step_max_ua = vecmax(steps)
  end
  let sink_ua = sink_ua + (i[14] - i[7])/16
  let source_ua = source_ua + (i[7] - i[0])/16
end
* full range of each side, averaged over the caldacs: 7 steps
let caldac_sink_step_ua = sink_ua/7
let caldac_source_step_ua = source_ua/7
echo "caldac_step_min_ua = $&caldac_step_min_ua"
echo "caldac_step_max_ua = $&caldac_step_max_ua"
echo "caldac_sink_step_ua = $&caldac_sink_step_ua"
echo "caldac_source_step_ua = $&caldac_source_step_ua"
.endc
.end
