bias bench: the vbn branch current and the line levels, bias alone on an ideal iref
vdd vdd 0 {vdd}
iref 0 iref 8u
vpd pd 0 0
.include $ROOT/spice/nepdac_bias.sp
xb vdd 0 iref pd vbn vbc vbnc vbpc nepdac_bias

.control
set num_threads=1
op

* the vbn branch (four unary units under the replica cascode) and the vbc feed
let i_vbn_ua = 1e6*@m.xb.xmq1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_vbc_ua = 1e6*@m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let lsb_error_pct = 100*(i_vbn_ua/64 - 1)
let vsd_diode_v = v(vdd) - v(xb.a0)
let vsd_mirror_v = v(vdd) - v(xb.a1)
let v_bn_v = v(vbn)
let v_bc_v = v(vbc)
let i_vdd_ua = -1e6*i(vdd)
echo "i_vbn_ua = $&i_vbn_ua"
echo "lsb_error_pct = $&lsb_error_pct"
echo "i_vbc_ua = $&i_vbc_ua"
echo "vsd_diode_v = $&vsd_diode_v"
echo "vsd_mirror_v = $&vsd_mirror_v"
echo "v_bn_v = $&v_bn_v"
echo "v_bc_v = $&v_bc_v"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
