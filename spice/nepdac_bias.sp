.subckt nepdac_bias vdd vss iref pd vbn vbc vbnc vbpc

* pd complement
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* iref diode, l=1 for a smaller drain-voltage error in the copy (vds 0.8 against ~1.1 v)
xmi iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 pg iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror in 8 ua units of w=4 l=1, lvt for headroom at 1.62 v
* 1.7 ua/um at vsg 0.7, gm/id 7.9 (gm/id sweep, pfet_01v8_lvt tt l=1)
xmp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 vbc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn: 64 ua unary replica under a replica cascode (gm ~0.55 ms for the vbn load)
* vbc = vbn + 64 ua * r puts the cascode sources (icas) near 0.3 v
xr vbc vbn vss sky130_fd_pr__res_high_po w=1 l=16
xmrc vbn vbc nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* replica source: four unit sources as in nepdac_src
xmref1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xmref2 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xmref3 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24
xmref4 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=0.7 ad=0.68 as=0.68 pd=5.24 ps=5.24

* caldac unit biases: each reference device has its drain at the icas level, as its units do
* iref copy under a cell-density cascode (w=1 at 8 ua, as w=8 at 64 ua); at a 0.3 v drain
* it carries 0.935 of the diode's current at tt, ss_cold and ff_hot (drain sweep, w=2 l=1), so w=2/0.935
xmi3 fc iref vss vss sky130_fd_pr__nfet_01v8 w=2.14 l=1 ad=0.62 as=0.62 pd=4.86 ps=4.86
xmc3 vbpc vbc fc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbpc diode of 8 sourcing units, fed straight from the iref copy
xmpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 8 sourcing units feed the vbnc diode; 0.7 v of drain against 0.7 to 1 v behind a caldac's
* p switch keeps them within 2.2 % of the vbpc diode (op at tt, ss_cold, ff_hot)
xmpn vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* vbnc: low-voltage cascoded diode of 8 sinking units
xmcn vbnc vbc nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc nd vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wake boost: for ~35 ns after pd falls (tb high) a second feed, about 3x each caldac bias
* branch, slews vbpc and vbnc; off after that, so no static current
* it ends while vbn still slews: its switching kicks iref, which the pg mirror carries into vbc x8
* timer: dly precharged in power-down, run down by a 2 ua iref copy (0.13 pf to half vdd ~35 ns)
xtp dly pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn dly iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xct dly vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* tbb = nand(pdb, dly), tb its complement
xg1 tbb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2 tbb dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg3 tbb pdb g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg4 g1 dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg5 tb tbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg6 tb tbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vbpc boost: iref copy without cascode (a cascode switched on vbc steps vbn by mV); its drain at
* vbpc lifts it with the corner, so w=6.5 in place of 3 x 2.14 (vbpc at hand-over, wakem7 bench)
xbi1 bf1 iref vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.89 as=1.89 pd=13.6 ps=13.6
xbs1 bf1 tb vbpc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost diode: w/l of 24 units (24 x 0.5/2) on a ninth of their gate area, which the line keeps
xbp1 bt vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=1 ad=2.67 as=2.67 pd=19 ps=19
xbs2 bt tb vbpc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbnc boost: the same 24-unit source into a diode of w/l 24 x 0.5/1
xbp2 bu vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=1 ad=2.67 as=2.67 pd=19 ps=19
xbs3 bu tbb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 bnd vbnc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=13.2 ps=13.2
xbs4 bnd tb vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xcn1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 vbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn3 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn4 iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcp2 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends nepdac_bias
