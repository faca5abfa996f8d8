* the hard macro in a bench: the controller through d_cosim, the core in transistors
.subckt nepdac_macro vdd vss iref ioutp ioutn clk pd rst_n cal_start din0 din1 din2 din3
+ din4 din5 din6 din7 we addr0 addr1 addr2 addr3 wdata0 wdata1 wdata2 wdata3 cal_done
+ cal_busy cal_incomplete range_any rrange rdata0 rdata1 rdata2 rdata3
xctrl vdd vss clk rst_n pd cal_start din0 din1 din2 din3 din4 din5 din6 din7 cmp_out we
+ addr0 addr1 addr2 addr3 wdata0 wdata1 wdata2 wdata3 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6
+ d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 park_u0 park_u1 park_u2
+ park_u3 park_u4 park_u5 park_u6 park_u7 park_u8 park_u9 park_u10 park_u11 park_u12
+ park_u13 park_u14 park_r park_rb temp_en sk0 sk1 sk2 sk3 sk4 sk5 sk6 sk7 sk8 sk9 sk10 sk11
+ sk12 sk13 sk14 sk15 sk16 sk17 sk18 sk19 sk20 sk21 sk22 sk23 sk24 sk25 sk26 sk27 sk28 sk29
+ sk30 sk31 sk32 sk33 sk34 sk35 sk36 sk37 sk38 sk39 sk40 sk41 sk42 sk43 sk44 sk45 sk46 sk47
+ srb0 srb1 srb2 srb3 srb4 srb5 srb6 srb7 srb8 srb9 srb10 srb11 srb12 srb13 srb14 srb15
+ srb16 srb17 srb18 srb19 srb20 srb21 srb22 srb23 srb24 srb25 srb26 srb27 srb28 srb29 srb30
+ srb31 srb32 srb33 srb34 srb35 srb36 srb37 srb38 srb39 srb40 srb41 srb42 srb43 srb44 srb45
+ srb46 srb47 cmp_en cmp_enb eq eqb cmp_clk latch_clk pd_core range_any cal_incomplete
+ cal_busy cal_done rrange rdata0 rdata1 rdata2 rdata3 nepdac_ctrl_link
xcore vdd vss iref ioutp ioutn latch_clk pd_core d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7
+ d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 park_u0 park_u1 park_u2
+ park_u3 park_u4 park_u5 park_u6 park_u7 park_u8 park_u9 park_u10 park_u11 park_u12
+ park_u13 park_u14 park_r park_rb temp_en sk0 sk1 sk2 sk3 sk4 sk5 sk6 sk7 sk8 sk9 sk10 sk11
+ sk12 sk13 sk14 sk15 sk16 sk17 sk18 sk19 sk20 sk21 sk22 sk23 sk24 sk25 sk26 sk27 sk28 sk29
+ sk30 sk31 sk32 sk33 sk34 sk35 sk36 sk37 sk38 sk39 sk40 sk41 sk42 sk43 sk44 sk45 sk46 sk47
+ srb0 srb1 srb2 srb3 srb4 srb5 srb6 srb7 srb8 srb9 srb10 srb11 srb12 srb13 srb14 srb15
+ srb16 srb17 srb18 srb19 srb20 srb21 srb22 srb23 srb24 srb25 srb26 srb27 srb28 srb29 srb30
+ srb31 srb32 srb33 srb34 srb35 srb36 srb37 srb38 srb39 srb40 srb41 srb42 srb43 srb44 srb45
+ srb46 srb47 cmp_en cmp_enb eq eqb cmp_clk cmp_out nepdac_core
.ends nepdac_macro

* bench pins: logic levels with real edges through a source impedance
.subckt bench_pins rst_n_d cal_start_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d
+ din7_d we_d addr0_d addr1_d addr2_d addr3_d wdata0_d wdata1_d wdata2_d wdata3_d rst_n
+ cal_start din0 din1 din2 din3 din4 din5 din6 din7 we addr0 addr1 addr2 addr3 wdata0
+ wdata1 wdata2 wdata3
abridge [ rst_n_d cal_start_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d
+ we_d addr0_d addr1_d addr2_d addr3_d wdata0_d wdata1_d wdata2_d wdata3_d ] [ rst_n_a
+ cal_start_a din0_a din1_a din2_a din3_a din4_a din5_a din6_a din7_a we_a addr0_a addr1_a
+ addr2_a addr3_a wdata0_a wdata1_a wdata2_a wdata3_a ] pins_dac
r_rst_n rst_n_a rst_n 200
r_cal_start cal_start_a cal_start 200
r_din0 din0_a din0 200
r_din1 din1_a din1 200
r_din2 din2_a din2 200
r_din3 din3_a din3 200
r_din4 din4_a din4 200
r_din5 din5_a din5 200
r_din6 din6_a din6 200
r_din7 din7_a din7 200
r_we we_a we 200
r_addr0 addr0_a addr0 200
r_addr1 addr1_a addr1 200
r_addr2 addr2_a addr2 200
r_addr3 addr3_a addr3 200
r_wdata0 wdata0_a wdata0 200
r_wdata1 wdata1_a wdata1 200
r_wdata2 wdata2_a wdata2 200
r_wdata3 wdata3_a wdata3 200
.model pins_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)
.ends bench_pins
