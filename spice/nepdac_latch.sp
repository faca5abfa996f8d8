.subckt nepdac_latch vdd vss d ck ckb park parkb gp gn gc

* junctions: 0.29 um of diffusion beside each gate
* every pfet at L >= 0.18: 0.17 nA/um off at ff_hot against 31.6 nA/um at L = 0.15
* (pfet_01v8 ff_hot L=0.18 ioff, L=0.15 ioff)

* master, open while ck is low; m3 = d, m4 = not d
* minimum gates at the input: d has 10 ns to settle
xm1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* m2 is driven at L = 1 on purpose. ckb rises up to 150 ps after ck falls, and
* for that time both halves are open; the slow stage brings new data to the
* slave rails 0.5 ns after ckb has risen even when d is there early (latch bench,
* hold_margin_ns). It costs setup, which has 10 ns.
xm2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2/1 drives a rail of about 20 fF through the slave gate (switch table: 1.26/0.84 into 30 fF, 241/121 ps at ss_cold)
xm3p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4p m4 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4n m4 m3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5n m3 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5p m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while ck is high, written from both rails; x = not d, y = d
* 1 um gates: ck to x in 145 ps at ss, 1.62 V, 85 C (latch bench)
xs1n m4 ck x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p m4 ckb x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n m3 ck y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p m3 ckb y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper, W/L an eighth of the slave gates' so that they overwrite it
xk1p x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk1n x y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2p y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2n y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gp = not (x and gn or park), gn = not (y and gp or park)
* An output falls only through a gate held by the other output, so it starts to
* fall once the other has risen past an nfet threshold: gp and gn cross near
* 0.9 VDD and one switch always conducts.
* pull-up 8 and 6 in series act as 3.4 um: 47 fF (40 load, 7 own) to 50 % in
* 220 ps at ss, 85 C (switch table: 1.26 into 30 fF, 241 ps at ss_cold)
* pull-down two of 1 um in series, weak on purpose: the falling side lags and the crossing stays high
* park pull-down 0.5 um: park is static, 47 fF empties in about 1 ns
xp1p pp park vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2p gp x pp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3p gp gn pp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1n gp gn pm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2n pm x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3n gp park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xn1p np park vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2p gn y np vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3p gn gp np vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1n gn gp nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2n nm y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3n gn park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* calibration switch, gc = park
* 1.5/0.75 into 40 fF in about 300 ps (switch table: 1.26/0.84 into 30 fF, 241/121 ps at ss_cold)
xc1p gc parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc1n gc parkb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
.ends
