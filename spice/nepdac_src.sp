* unit source u: every source of the array is four of them on vbn, so all ratios hold by construction
* four separate instances, each with its own mismatch draw (m copies would share one)
* w=2.33 l=0.7: 16 ua each at vbn, the w/l density of a w=9.33 unary device; l=0.7 for 6-bit matching
.subckt nepdac_src icas vbn vss
xu1 icas vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xu2 icas vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xu3 icas vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xu4 icas vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
.ends nepdac_src
