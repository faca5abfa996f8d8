* a cut-down extracted netlist for tests/test_headroom_command.py: three stack devices (a unit
* source, a cascode, the bias cascode on vbcr), a switch, a dummy on vss, the inverter that senses
* vbc (its n device named with the output as source) and a device in another subcircuit
.subckt other a b vss
X0 a vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7
.ends
.subckt nepdac_array vdd vss iref pd ioutp ioutn cala calb
X0 icas0 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.6757 pd=5.24 as=0.6757 ps=5.24 w=2.33 l=0.7
X1 ioutp gpu0 xcu0_x vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X2 xcu0_x vbc icas0 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.6 as=2.32 ps=16.6 w=8 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6757 pd=5.24 as=0.6757 ps=5.24 w=2.33 l=0.7
X4 vbn xbias_vbcr xbias_nref vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.6 as=2.32 ps=16.6 w=8 l=0.5
X5 xbias_vbh vbc vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X6 vss vbc xbias_vbh vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
C0 vbn vss 1f
.ends
