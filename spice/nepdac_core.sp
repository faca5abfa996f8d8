.subckt nepdac_core vdd vss iref ioutp ioutn latch_clk pd d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6
+ d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 park_u0 park_u1 park_u2
+ park_u3 park_u4 park_u5 park_u6 park_u7 park_u8 park_u9 park_u10 park_u11 park_u12
+ park_u13 park_u14 park_r park_rb temp_en sk0 sk1 sk2 sk3 sk4 sk5 sk6 sk7 sk8 sk9 sk10 sk11
+ sk12 sk13 sk14 sk15 sk16 sk17 sk18 sk19 sk20 sk21 sk22 sk23 sk24 sk25 sk26 sk27 sk28 sk29
+ sk30 sk31 sk32 sk33 sk34 sk35 sk36 sk37 sk38 sk39 sk40 sk41 sk42 sk43 sk44 sk45 sk46 sk47
+ srb0 srb1 srb2 srb3 srb4 srb5 srb6 srb7 srb8 srb9 srb10 srb11 srb12 srb13 srb14 srb15
+ srb16 srb17 srb18 srb19 srb20 srb21 srb22 srb23 srb24 srb25 srb26 srb27 srb28 srb29 srb30
+ srb31 srb32 srb33 srb34 srb35 srb36 srb37 srb38 srb39 srb40 srb41 srb42 srb43 srb44 srb45
+ srb46 srb47 cmp_en cmp_enb eq eqb cmp_clk cmp_out

* array: bias and the 21 current cells
xarray vdd vss iref pd ioutp ioutn cala calb gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpu7 gpu8
+ gpu9 gpu10 gpu11 gpu12 gpu13 gpu14 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 gnu7 gnu8 gnu9 gnu10
+ gnu11 gnu12 gnu13 gnu14 park_u0 park_u1 park_u2 park_u3 park_u4 park_u5 park_u6 park_u7
+ park_u8 park_u9 park_u10 park_u11 park_u12 park_u13 park_u14 gpb0 gpb1 gpb2 gpb3 gnb0 gnb1
+ gnb2 gnb3 park_r park_r park_r park_r park_rb park_r temp_en icas0 icas1 icas2 icas3 icas4
+ icas5 icas6 icas7 icas8 icas9 icas10 icas11 icas12 icas13 icas14 icast vbnc vbpc
+ nepdac_array

* latch clock, gated in the controller: stopped in power-down and calibration
xclkbuf vdd vss latch_clk ck nepdac_clkbuf

* switch latches
xlu0 vdd vss d_t0 ck park_u0 gpu0 gnu0 nepdac_latch
xlu1 vdd vss d_t1 ck park_u1 gpu1 gnu1 nepdac_latch
xlu2 vdd vss d_t2 ck park_u2 gpu2 gnu2 nepdac_latch
xlu3 vdd vss d_t3 ck park_u3 gpu3 gnu3 nepdac_latch
xlu4 vdd vss d_t4 ck park_u4 gpu4 gnu4 nepdac_latch
xlu5 vdd vss d_t5 ck park_u5 gpu5 gnu5 nepdac_latch
xlu6 vdd vss d_t6 ck park_u6 gpu6 gnu6 nepdac_latch
xlu7 vdd vss d_t7 ck park_u7 gpu7 gnu7 nepdac_latch
xlu8 vdd vss d_t8 ck park_u8 gpu8 gnu8 nepdac_latch
xlu9 vdd vss d_t9 ck park_u9 gpu9 gnu9 nepdac_latch
xlu10 vdd vss d_t10 ck park_u10 gpu10 gnu10 nepdac_latch
xlu11 vdd vss d_t11 ck park_u11 gpu11 gnu11 nepdac_latch
xlu12 vdd vss d_t12 ck park_u12 gpu12 gnu12 nepdac_latch
xlu13 vdd vss d_t13 ck park_u13 gpu13 gnu13 nepdac_latch
xlu14 vdd vss d_t14 ck park_u14 gpu14 gnu14 nepdac_latch
xlb0 vdd vss d_b0 ck park_r gpb0 gnb0 nepdac_latch
xlb1 vdd vss d_b1 ck park_r gpb1 gnb1 nepdac_latch
xlb2 vdd vss d_b2 ck park_r gpb2 gnb2 nepdac_latch
xlb3 vdd vss d_b3 ck park_r gpb3 gnb3 nepdac_latch

* switch-gate wires: the latch row lies beside the array, so every gate line
* crosses it. The longest run is 225 um: the array's width of at most 155 um, a jog of
* up to 60 um along it and 10 um into the latch row. On metal2 of 0.14 um at 0.28 um
* spacing, with a still neighbour or shield on each side, Magic's extraction with the
* kit's sky130A.tech gives 0.180 fF/um (0.0073 to substrate, 0.086 to each neighbour),
* so 41 fF on every line; its 200 ohm adds about 4 ps and is left out. The switch gate
* itself is in the array. SWC's gate is the park line, driven by the controller.
.param cwire=41f
cwpu0 gpu0 vss {cwire}
cwnu0 gnu0 vss {cwire}
cwcu0 park_u0 vss {cwire}
cwpu1 gpu1 vss {cwire}
cwnu1 gnu1 vss {cwire}
cwcu1 park_u1 vss {cwire}
cwpu2 gpu2 vss {cwire}
cwnu2 gnu2 vss {cwire}
cwcu2 park_u2 vss {cwire}
cwpu3 gpu3 vss {cwire}
cwnu3 gnu3 vss {cwire}
cwcu3 park_u3 vss {cwire}
cwpu4 gpu4 vss {cwire}
cwnu4 gnu4 vss {cwire}
cwcu4 park_u4 vss {cwire}
cwpu5 gpu5 vss {cwire}
cwnu5 gnu5 vss {cwire}
cwcu5 park_u5 vss {cwire}
cwpu6 gpu6 vss {cwire}
cwnu6 gnu6 vss {cwire}
cwcu6 park_u6 vss {cwire}
cwpu7 gpu7 vss {cwire}
cwnu7 gnu7 vss {cwire}
cwcu7 park_u7 vss {cwire}
cwpu8 gpu8 vss {cwire}
cwnu8 gnu8 vss {cwire}
cwcu8 park_u8 vss {cwire}
cwpu9 gpu9 vss {cwire}
cwnu9 gnu9 vss {cwire}
cwcu9 park_u9 vss {cwire}
cwpu10 gpu10 vss {cwire}
cwnu10 gnu10 vss {cwire}
cwcu10 park_u10 vss {cwire}
cwpu11 gpu11 vss {cwire}
cwnu11 gnu11 vss {cwire}
cwcu11 park_u11 vss {cwire}
cwpu12 gpu12 vss {cwire}
cwnu12 gnu12 vss {cwire}
cwcu12 park_u12 vss {cwire}
cwpu13 gpu13 vss {cwire}
cwnu13 gnu13 vss {cwire}
cwcu13 park_u13 vss {cwire}
cwpu14 gpu14 vss {cwire}
cwnu14 gnu14 vss {cwire}
cwcu14 park_u14 vss {cwire}
cwpb0 gpb0 vss {cwire}
cwnb0 gnb0 vss {cwire}
cwpb1 gpb1 vss {cwire}
cwnb1 gnb1 vss {cwire}
cwpb2 gpb2 vss {cwire}
cwnb2 gnb2 vss {cwire}
cwpb3 gpb3 vss {cwire}
cwnb3 gnb3 vss {cwire}
* park_r runs to the four binary cells' and the dummy's calibration switches
cwcb park_r vss {5*cwire}
* the dummy's and the temp source's controller lines
cwnd park_rb vss {cwire}
cwct temp_en vss {cwire}

* caldac wires, until the caldac row is drawn: the row lies under the array, and each icas pin
* leaves the array's bottom edge on metal2 (x from 7 to 96 um). A run is 20 um of metal2 down
* past the bias lines into the row and up to 55 um of metal3 along it, where the row's pitch
* (16 caldacs in the cells' order under 155 um) departs from the cells'. vbnc and vbpc leave the
* array's left edge near its top (metal3 pins at y of about 92 um): 110 um of metal2 down that
* edge and 155 um of metal3 along the row, each between vss shields. Magic's extraction of five parallel 100 um
* lines with the kit's sky130A.tech (nominal), the middle one read: metal2 0.14 um wide at
* 0.28 um spacing 0.180 fF/um, metal3 0.3 um at 0.3 um 0.219 fF/um. So 16 fF on each icas line
* and 54 fF on vbnc and on vbpc, all to vss (the neighbours are still lines or shields)
.param cicas=16f cline=54f
cwi0 icas0 vss {cicas}
cwi1 icas1 vss {cicas}
cwi2 icas2 vss {cicas}
cwi3 icas3 vss {cicas}
cwi4 icas4 vss {cicas}
cwi5 icas5 vss {cicas}
cwi6 icas6 vss {cicas}
cwi7 icas7 vss {cicas}
cwi8 icas8 vss {cicas}
cwi9 icas9 vss {cicas}
cwi10 icas10 vss {cicas}
cwi11 icas11 vss {cicas}
cwi12 icas12 vss {cicas}
cwi13 icas13 vss {cicas}
cwi14 icas14 vss {cicas}
cwit icast vss {cicas}
cwbn vbnc vss {cline}
cwbp vbpc vss {cline}

* calibration dacs, one a unary cell and one on the temp source
xcd0 vdd vss icas0 vbnc vbpc sk0 sk1 sk2 srb0 srb1 srb2 nepdac_caldac
xcd1 vdd vss icas1 vbnc vbpc sk3 sk4 sk5 srb3 srb4 srb5 nepdac_caldac
xcd2 vdd vss icas2 vbnc vbpc sk6 sk7 sk8 srb6 srb7 srb8 nepdac_caldac
xcd3 vdd vss icas3 vbnc vbpc sk9 sk10 sk11 srb9 srb10 srb11 nepdac_caldac
xcd4 vdd vss icas4 vbnc vbpc sk12 sk13 sk14 srb12 srb13 srb14 nepdac_caldac
xcd5 vdd vss icas5 vbnc vbpc sk15 sk16 sk17 srb15 srb16 srb17 nepdac_caldac
xcd6 vdd vss icas6 vbnc vbpc sk18 sk19 sk20 srb18 srb19 srb20 nepdac_caldac
xcd7 vdd vss icas7 vbnc vbpc sk21 sk22 sk23 srb21 srb22 srb23 nepdac_caldac
xcd8 vdd vss icas8 vbnc vbpc sk24 sk25 sk26 srb24 srb25 srb26 nepdac_caldac
xcd9 vdd vss icas9 vbnc vbpc sk27 sk28 sk29 srb27 srb28 srb29 nepdac_caldac
xcd10 vdd vss icas10 vbnc vbpc sk30 sk31 sk32 srb30 srb31 srb32 nepdac_caldac
xcd11 vdd vss icas11 vbnc vbpc sk33 sk34 sk35 srb33 srb34 srb35 nepdac_caldac
xcd12 vdd vss icas12 vbnc vbpc sk36 sk37 sk38 srb36 srb37 srb38 nepdac_caldac
xcd13 vdd vss icas13 vbnc vbpc sk39 sk40 sk41 srb39 srb40 srb41 nepdac_caldac
xcd14 vdd vss icas14 vbnc vbpc sk42 sk43 sk44 srb42 srb43 srb44 nepdac_caldac
xcd15 vdd vss icast vbnc vbpc sk45 sk46 sk47 srb45 srb46 srb47 nepdac_caldac

* self-test comparator
xcmp vdd vss cala calb cmp_en cmp_enb eq eqb cmp_clk cmp_out nepdac_cmp
.ends nepdac_core
