* a cut-down extracted netlist for tests/test_headroom_command.py: two stack devices, a switch,
* a dummy on vss and a device in another subcircuit
.subckt other a b vss
X0 a vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7
.ends
.subckt nepdac_array vdd vss iref pd ioutp ioutn cala calb
X0 icas0 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.6757 pd=5.24 as=0.6757 ps=5.24 w=2.33 l=0.7
X1 ioutp gpu0 xcu0_x vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X2 xcu0_x vbc icas0 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.6 as=2.32 ps=16.6 w=8 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6757 pd=5.24 as=0.6757 ps=5.24 w=2.33 l=0.7
C0 vbn vss 1f
.ends
