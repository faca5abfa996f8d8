.subckt nepdac_latch vdd vss d ck park gp gn

* junctions: 0.29 um of diffusion beside each gate
* every pfet at L >= 0.18: 0.17 nA/um off at ff_hot against 31.6 nA/um at L = 0.15
* (pfet_01v8 ff_hot L=0.18 ioff, L=0.15 ioff)

* data and its complement
* complement: minimum, it drives one 1 um input gate
xi1p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense stage, precharged while ck is low; ck is a short pulse after each rising
* edge of the latch clock, so d must hold only for that pulse (clkbuf)
* sp falls on d = 1 only while gn is high, and sn on d = 0 only while gp is high:
* a held code moves no node at the clock edge and puts no clock feedthrough on the
* switch gates. The two paths never conduct together, and the one that does opens
* its own gate as the output turns.
* tail twice an input's width, so the pair's series path discharges sp or sn within the pulse
xtail t ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xina a d t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinb b db t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwha sp gn a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwhb sn gp b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge at minimum width: sp and sn carry two gates each and have the clock's low phase
xpra sp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprb sn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch: gp = not (park or sp and gn), gn = not (park or sn and gp)
* With sp and sn both high it holds; the clock can stop. An output falls only
* through a gate held by the other output, so gp and gn cross high and one
* switch always conducts. Park breaks the shared pull-up and grounds both.
* shared pull-up wider than each branch, so its drop stays small while a line charges
xpark q park vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 um into a line of 41 fF wire and a switch gate: the gates cross 0.78 ns after the clock at
* ss_cold, -40 C (latch bench, 2026-12-21; latch_cross allows 1 ns)
xupp gp sp q vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xupn gn sn q vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* keepers: gn's is the stronger, so a latch released from park with the clock
* stopped settles to gn high (the cell on ioutn) and never sits midway
xkpp gp gn q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkpn gn gp q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-downs two of 1 um in series, weak on purpose: the falling side lags
xdp1 gp gn cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 cp sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 gn gp cn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 cn sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* park pull-downs: park is static, the line empties in about 1 ns
xgpp gp park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpn gn park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
