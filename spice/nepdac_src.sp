* current sources, one channel length (0.7) for every device
* unary: one device of the whole area, w=9.33 at vbn ~0.8 v gives 64 ua
* l=0.7 w=8 gave 1.67 % over 75 cells (cells bench, 5 samples) against 1.6 %: l and w
* both up by 7/6 keep w/l and vdsat and bring sigma to about 1.4 %
.subckt nepdac_src1 icas vbn vss w=9.33
xm icas vbn vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nepdac_src1

* two in series: the temp source, 16 lsb on 4x a unary area (w=18.7 each)
.subckt nepdac_src2 icas vbn vss w=18.7
xm1 icas vbn n1 vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nepdac_src2

* four in series: binary and dummy cells, so area no longer follows current
* 1 lsb at w=2.33 each holds one unary area (6.5 um2)
.subckt nepdac_src4 icas vbn vss w=2.33
xm1 icas vbn n1 vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2 n1 vbn n2 vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3 n2 vbn n3 vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.7 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nepdac_src4
