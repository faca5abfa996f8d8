* wc, wsw scale with the cell's current so every cell runs at the unary densities
.subckt nepdac_cell vss ioutp ioutn cal gp gn gc icas vbc wc=8 wsw=3 wswc=4
* cascode l=0.5, 8 ua/um at 64 ua: vdsat 0.12 v at ss_cold, about 3.6 mohm over the source (cascode sweep, tt)
xcas x vbc icas vss sky130_fd_pr__nfet_01v8 w={wc} l=0.5 ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58}
xswp ioutp gp x vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xswn ioutn gn x vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
* triode on the bus: wider for a small drop at 0.65 v
xswc cal gc x vss sky130_fd_pr__nfet_01v8 w={wswc} l=0.15 ad={0.29*wswc} as={0.29*wswc} pd={2*wswc+0.58} ps={2*wswc+0.58}
.ends nepdac_cell
