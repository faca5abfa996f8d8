.subckt nepdac_array vdd vss iref pd ioutp ioutn cala calb
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8 gpu9 gpu10 gpu11 gpu12 gpu13 gpu14
+ gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 gnu7 gnu8 gnu9 gnu10 gnu11 gnu12 gnu13 gnu14
+ gcu0 gcu1 gcu2 gcu3 gcu4 gcu5 gcu6 gcu7 gcu8 gcu9 gcu10 gcu11 gcu12 gcu13 gcu14
+ gpb0 gpb1 gpb2 gpb3 gnb0 gnb1 gnb2 gnb3 gcb0 gcb1 gcb2 gcb3
+ gnd1 gcd1 gct icas0 icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc

xbias vdd vss iref pd vbn vbc vbnc vbpc nepdac_bias

* unary cells, 16 lsb, four unit sources each
xsu0 icas0 vbn vss nepdac_src
xcu0 vss ioutp ioutn calb gpu0 gnu0 gcu0 icas0 vbc nepdac_cell
xsu1 icas1 vbn vss nepdac_src
xcu1 vss ioutp ioutn calb gpu1 gnu1 gcu1 icas1 vbc nepdac_cell
xsu2 icas2 vbn vss nepdac_src
xcu2 vss ioutp ioutn calb gpu2 gnu2 gcu2 icas2 vbc nepdac_cell
xsu3 icas3 vbn vss nepdac_src
xcu3 vss ioutp ioutn calb gpu3 gnu3 gcu3 icas3 vbc nepdac_cell
xsu4 icas4 vbn vss nepdac_src
xcu4 vss ioutp ioutn calb gpu4 gnu4 gcu4 icas4 vbc nepdac_cell
xsu5 icas5 vbn vss nepdac_src
xcu5 vss ioutp ioutn calb gpu5 gnu5 gcu5 icas5 vbc nepdac_cell
xsu6 icas6 vbn vss nepdac_src
xcu6 vss ioutp ioutn calb gpu6 gnu6 gcu6 icas6 vbc nepdac_cell
xsu7 icas7 vbn vss nepdac_src
xcu7 vss ioutp ioutn calb gpu7 gnu7 gcu7 icas7 vbc nepdac_cell
xsu8 icas8 vbn vss nepdac_src
xcu8 vss ioutp ioutn calb gpu8 gnu8 gcu8 icas8 vbc nepdac_cell
xsu9 icas9 vbn vss nepdac_src
xcu9 vss ioutp ioutn calb gpu9 gnu9 gcu9 icas9 vbc nepdac_cell
xsu10 icas10 vbn vss nepdac_src
xcu10 vss ioutp ioutn calb gpu10 gnu10 gcu10 icas10 vbc nepdac_cell
xsu11 icas11 vbn vss nepdac_src
xcu11 vss ioutp ioutn calb gpu11 gnu11 gcu11 icas11 vbc nepdac_cell
xsu12 icas12 vbn vss nepdac_src
xcu12 vss ioutp ioutn calb gpu12 gnu12 gcu12 icas12 vbc nepdac_cell
xsu13 icas13 vbn vss nepdac_src
xcu13 vss ioutp ioutn calb gpu13 gnu13 gcu13 icas13 vbc nepdac_cell
xsu14 icas14 vbn vss nepdac_src
xcu14 vss ioutp ioutn calb gpu14 gnu14 gcu14 icas14 vbc nepdac_cell

* temp 16 lsb, a unary cell's twin; it steers to cala only
xst icast vbn vss nepdac_src
xct vss vdd vdd cala vss vss gct icast vbc nepdac_cell

* reference: master of four unit sources, split 1, 2, 4, 8 and 1 ways
xsm icasm vbn vss nepdac_src
xsplit icasm vbc vss xb0 xb1 xb2 xb3 xd1 nepdac_split
xwb0 vss ioutp ioutn calb gpb0 gnb0 gcb0 xb0 nepdac_switch wsw=0.42 wswc=0.42
* b1 at b0's current per width: at 0.42 um its split devices came within 31 mV of triode at
* ss, 1.62 v, 85 c (headroom bench)
xwb1 vss ioutp ioutn calb gpb1 gnb1 gcb1 xb1 nepdac_switch wsw=0.84 wswc=0.84
xwb2 vss ioutp ioutn calb gpb2 gnb2 gcb2 xb2 nepdac_switch wsw=0.75 wswc=1
xwb3 vss ioutp ioutn calb gpb3 gnb3 gcb3 xb3 nepdac_switch wsw=1.5 wswc=2
* dummy: its swp is tied off, so no path to ioutp
xwd1 vss vdd ioutn calb vss gnd1 gcd1 xd1 nepdac_switch wsw=0.42 wswc=0.42

.ends nepdac_array
