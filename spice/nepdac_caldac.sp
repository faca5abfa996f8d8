.subckt nepdac_caldac vdd vss icas vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2

* a bit of two or four units is one device with m and mult: the kit divides its mismatch by the
* square root of mult, as two or four drawn units average theirs; m alone would copy one draw
* sinking units of 1 ua, w=1 l=2 as the vbnc diode's fingers, saturated at the 0.27 v that icas leaves
xn0 n0 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 n1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n2 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn0 icas sk0 n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsn1 icas sk1 n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsn2 icas sk2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourcing units of 1 ua, w=0.5 l=2 as the vbpc diode's fingers
xp0 p0 vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp1 p1 vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=2 mult=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp2 p2 vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=4 mult=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* l=0.35: in power-down with a sinking code icas sits at vss and these stand across the whole
* supply, where a pfet_01v8 of l=0.15 leaks 48 na/um at ff_hot against 0.002 at l=0.35. the
* sinking switches, across the supply with a sourcing code, leak 0.06 na/um and keep l=0.15
xsp0 icas srb0 p0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsp1 icas srb1 p1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsp2 icas srb2 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nepdac_caldac
