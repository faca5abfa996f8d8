nepdac wake: codes +7 then -7 over the port, each through 1 us of power-down at full scale
* reltol 1e-4: the figures are fractions of an LSB of the full-scale current;
* KLU: 15 % faster than Sparse 1.3 in the cal bench, with the same figures there
.options reltol=1e-4 klu
.include $ROOT/spice/nepdac_array.sp
.include $ROOT/spice/nepdac_core.sp
.include $ROOT/build/cosim/nepdac_ctrl_link.sp
.include $ROOT/benches/macro.sp

* supplies: the macro's own, and the loads' on their own source
vdd vdd 0 {vdd}
vload vload 0 {vdd}
* CLK is a logic input of the controller: it reaches the analog core only as the
* controller's gated latch clock, with real edges through the controller's drive, so
* the bench gives it as a logic signal with exact edges (falling at k 20 ns)
aclock [clk] clock
.model clock d_source(input_file="$ROOT/build/stim/clock.txt")
* power-down at the controller's pin; the reference is gated off with it
vpd pd_src 0 pwl(0 0 600n 0 600.2n {vdd} 1600n {vdd} 1600.2n 0 2500n 0 2500.2n {vdd} 3500n {vdd} 3500.2n 0)
rpd pd_src pd 200
iref 0 iref pwl(0 8u 600n 8u 600.2n 0 1600n 0 1600.2n 8u 2500n 8u 2500.2n 0 3500n 0 3500.2n 8u)
* the reference's own capacitance on IREF, its output and its line: 0.1 pF, the most that the
* datasheet's operating conditions allow. IREF is clamped to VSS in power-down, so at each
* release the 8 uA charge this with the mirror's gates before any bias line moves
ciref iref 0 0.1p

* loads: 50 ohm to the supply and 1 pF on each output
vmp vload lp 0
rlp lp ioutp 50
clp ioutp 0 1p
vmn vload ln 0
rln ln ioutn 50
cln ioutn 0 1p

* logic pins from the bench's timeline
astim [rst_n_d cal_start_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d we_d
+ addr0_d addr1_d addr2_d addr3_d wdata0_d wdata1_d wdata2_d wdata3_d] timeline
.model timeline d_source(input_file="$ROOT/build/stim/wake.txt")
xpins rst_n_d cal_start_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d we_d
+ addr0_d addr1_d addr2_d addr3_d wdata0_d wdata1_d wdata2_d wdata3_d
+ rst_n cal_start din0 din1 din2 din3 din4 din5 din6 din7 we
+ addr0 addr1 addr2 addr3 wdata0 wdata1 wdata2 wdata3 bench_pins

xdut vdd 0 iref ioutp ioutn clk pd rst_n cal_start din0 din1 din2 din3 din4 din5 din6 din7
+ we addr0 addr1 addr2 addr3 wdata0 wdata1 wdata2 wdata3
+ cal_done cal_busy cal_incomplete range_any rrange rdata0 rdata1 rdata2 rdata3 nepdac_macro

.control
set num_threads=1
save i(vmp) v(pd) v(rdata0) v(rdata1) v(rdata2) v(rdata3)
tran 1n 3.9u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt i(vmp) v(pd) v(rdata0) v(rdata1) v(rdata2) v(rdata3)
rusage all
.endc
.end
