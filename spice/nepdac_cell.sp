* unary and temp cell: cascode and switch triple
.subckt nepdac_cell vss ioutp ioutn cal gp gn gc icas vbc
* cascode l=0.5, 8 ua/um at 64 ua: vdsat 0.12 v at ss_cold, about 3.6 mohm over the source (cascode sweep, tt)
xcas x vbc icas vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsw vss ioutp ioutn cal gp gn gc x nepdac_switch wsw=3 wswc=4
.ends nepdac_cell

* switch triple of one cell or branch group, sized with its current
.subckt nepdac_switch vss ioutp ioutn cal gp gn gc x wsw=3 wswc=4
xswp ioutp gp x vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xswn ioutn gn x vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
* triode on the bus: wider for a small drop at 0.65 v
xswc cal gc x vss sky130_fd_pr__nfet_01v8 w={wswc} l=0.15 ad={0.29*wswc} as={0.29*wswc} pd={2*wswc+0.58} ps={2*wswc+0.58}
.ends nepdac_switch

* master split: 16 equal devices on vbc divide the master's 64 ua, each the cascode of its branch
* groups of 1, 2, 4, 8 branches for b0 to b3 and 1 for the dummy, drains joined in a group
.subckt nepdac_split icasm vbc vss xb0 xb1 xb2 xb3 xd
* w=1.75 l=2.6 puts icasm on a unary cell's icas: their longer channel has the lower vth, so
* w/l is below the cascode's; at l=2.6 the width of zero error moves least over corner and
* temperature (1.72 to 1.76 um, dc sweep at tt, ss_cold, ff_hot, -40 to 85 c)
xs0 xb0 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs1 xb1 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs2 xb1 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs3 xb2 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs4 xb2 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs5 xb2 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs6 xb2 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs7 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs8 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs9 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs10 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs11 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs12 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs13 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs14 xb3 vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
xs15 xd vbc icasm vss sky130_fd_pr__nfet_01v8 w=1.75 l=2.6 ad=0.51 as=0.51 pd=4.08 ps=4.08
.ends nepdac_split
