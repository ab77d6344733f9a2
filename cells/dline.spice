.subckt dline in out c0 c1 c2 c3 c4 c5 c6 load vdd vss

* input stage, the same as a coarse stage so tap 0 has the edges of the others
xstage0 in mid0 tap0 vdd vss dline_stage

* coarse section
xstage1 tap0 mid1 tap1 vdd vss dline_stage
xstage2 tap1 mid2 tap2 vdd vss dline_stage
xstage3 tap2 mid3 tap3 vdd vss dline_stage
xstage4 tap3 mid4 tap4 vdd vss dline_stage
xstage5 tap4 mid5 tap5 vdd vss dline_stage
xstage6 tap5 mid6 tap6 vdd vss dline_stage
xstage7 tap6 mid7 tap7 vdd vss dline_stage
xstage8 tap7 mid8 tap8 vdd vss dline_stage
xstage9 tap8 mid9 tap9 vdd vss dline_stage
xstage10 tap9 mid10 tap10 vdd vss dline_stage
xstage11 tap10 mid11 tap11 vdd vss dline_stage
xstage12 tap11 mid12 tap12 vdd vss dline_stage
xstage13 tap12 mid13 tap13 vdd vss dline_stage
xstage14 tap13 mid14 tap14 vdd vss dline_stage
xstage15 tap14 mid15 tap15 vdd vss dline_stage
* spare stage gives the last tap its load and the clock of its flip-flop
xstage16 tap15 mid16 tap16 vdd vss dline_stage

* tap select, one tri-state per tap into four group nodes and one per group into the mux, so every
* tap sees the same path
xsel0 tb1 vdd sel_b0 vdd vss dline_nand2
xseli0 sel_b0 sel0 vdd vss dline_inv
xtri0 tap0 sel0 sel_b0 group0 vdd vss dline_tap
xsel1 tb2 p1 sel_b1 vdd vss dline_nand2
xseli1 sel_b1 sel1 vdd vss dline_inv
xtri1 tap1 sel1 sel_b1 group0 vdd vss dline_tap
xsel2 tb3 p2 sel_b2 vdd vss dline_nand2
xseli2 sel_b2 sel2 vdd vss dline_inv
xtri2 tap2 sel2 sel_b2 group0 vdd vss dline_tap
xsel3 tb4 p3 sel_b3 vdd vss dline_nand2
xseli3 sel_b3 sel3 vdd vss dline_inv
xtri3 tap3 sel3 sel_b3 group0 vdd vss dline_tap
xsel4 tb5 p4 sel_b4 vdd vss dline_nand2
xseli4 sel_b4 sel4 vdd vss dline_inv
xtri4 tap4 sel4 sel_b4 group1 vdd vss dline_tap
xsel5 tb6 p5 sel_b5 vdd vss dline_nand2
xseli5 sel_b5 sel5 vdd vss dline_inv
xtri5 tap5 sel5 sel_b5 group1 vdd vss dline_tap
xsel6 tb7 p6 sel_b6 vdd vss dline_nand2
xseli6 sel_b6 sel6 vdd vss dline_inv
xtri6 tap6 sel6 sel_b6 group1 vdd vss dline_tap
xsel7 tb8 p7 sel_b7 vdd vss dline_nand2
xseli7 sel_b7 sel7 vdd vss dline_inv
xtri7 tap7 sel7 sel_b7 group1 vdd vss dline_tap
xsel8 tb9 p8 sel_b8 vdd vss dline_nand2
xseli8 sel_b8 sel8 vdd vss dline_inv
xtri8 tap8 sel8 sel_b8 group2 vdd vss dline_tap
xsel9 tb10 p9 sel_b9 vdd vss dline_nand2
xseli9 sel_b9 sel9 vdd vss dline_inv
xtri9 tap9 sel9 sel_b9 group2 vdd vss dline_tap
xsel10 tb11 p10 sel_b10 vdd vss dline_nand2
xseli10 sel_b10 sel10 vdd vss dline_inv
xtri10 tap10 sel10 sel_b10 group2 vdd vss dline_tap
xsel11 tb12 p11 sel_b11 vdd vss dline_nand2
xseli11 sel_b11 sel11 vdd vss dline_inv
xtri11 tap11 sel11 sel_b11 group2 vdd vss dline_tap
xsel12 tb13 p12 sel_b12 vdd vss dline_nand2
xseli12 sel_b12 sel12 vdd vss dline_inv
xtri12 tap12 sel12 sel_b12 group3 vdd vss dline_tap
xsel13 tb14 p13 sel_b13 vdd vss dline_nand2
xseli13 sel_b13 sel13 vdd vss dline_inv
xtri13 tap13 sel13 sel_b13 group3 vdd vss dline_tap
xsel14 tb15 p14 sel_b14 vdd vss dline_nand2
xseli14 sel_b14 sel14 vdd vss dline_inv
xtri14 tap14 sel14 sel_b14 group3 vdd vss dline_tap
xsel15 vdd p15 sel_b15 vdd vss dline_nand2
xseli15 sel_b15 sel15 vdd vss dline_inv
xtri15 tap15 sel15 sel_b15 group3 vdd vss dline_tap
xgsel0 vdd pb4 gsel_b0 vdd vss dline_nand2
xgseli0 gsel_b0 gsel0 vdd vss dline_inv
xgtri0 group0 gsel0 gsel_b0 mux_x vdd vss dline_group
xghold0 group0 gsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an idle group at its low-phase level
xgsel1 p4 pb8 gsel_b1 vdd vss dline_nand2
xgseli1 gsel_b1 gsel1 vdd vss dline_inv
xgtri1 group1 gsel1 gsel_b1 mux_x vdd vss dline_group
xghold1 group1 gsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an idle group at its low-phase level
xgsel2 p8 pb12 gsel_b2 vdd vss dline_nand2
xgseli2 gsel_b2 gsel2 vdd vss dline_inv
xgtri2 group2 gsel2 gsel_b2 mux_x vdd vss dline_group
xghold2 group2 gsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an idle group at its low-phase level
xgsel3 p12 vdd gsel_b3 vdd vss dline_nand2
xgseli3 gsel_b3 gsel3 vdd vss dline_inv
xgtri3 group3 gsel3 gsel_b3 mux_x vdd vss dline_group
xghold3 group3 gsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an idle group at its low-phase level

* mux driver
xmx1n mux_b mux_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of three
xmx1p mux_b mux_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ equal rise and fall
xmx2n mux mux_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first fine stage and the latch gate
xmx2p mux mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ equal rise and fall

* fine section, one trim unit on each node per code step so both edges move alike
xfan fine_a mux vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ sets the fine step with the trim units
xfap fine_a mux vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ equal rise and fall
xfbn fine_b fine_a vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ sets the fine step with the trim units
xfbp fine_b fine_a vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ equal rise and fall
xtrim_a0 fine_a f0 vss dline_trim units=1
xtrim_b0 fine_b f0 vss dline_trim units=1
xtrim_a1 fine_a f1 vss dline_trim units=2
xtrim_b1 fine_b f1 vss dline_trim units=2
xtrim_a2 fine_a f2 vss dline_trim units=4
xtrim_b2 fine_b f2 vss dline_trim units=4

* output driver
xout1n out_b fine_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of three
xout1p out_b fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ equal rise and fall
xout2n out out_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock split, synchroniser and route
xout2p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ equal rise and fall

* load synchroniser
* a load low for one strobe period clears the enable until both stages have seen it high again
xsync1 load out vdd sync1 vdd vss dff
xsync2 sync1 out vdd update vdd vss dff
xen_n1 enable_b update en_x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack
xen_n2 en_x1 sync1 en_x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack
xen_n3 en_x2 load vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack
xen_p1 enable_b update vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteen gates and the route
xen_p2 enable_b sync1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteen gates and the route
xen_p3 enable_b load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteen gates and the route

* the fine code latches open on the low phase of the tap mux output
xgn1 gate mux vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three pass gates
xgn2 gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three pass gates
xgp1 gate enable_b gate_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair
xgp2 gate_x mux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, mux input nearest the rail
xgbn gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three pass gates
xgbp gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal rise and fall

* fine code latches
xlf0 c0 gate gate_b f0 fb0 vdd vss dline_latch
xlf1 c1 gate gate_b f1 fb1 vdd vss dline_latch
xlf2 c2 gate gate_b f2 fb2 vdd vss dline_latch

* thermometer bit k moves the selection between taps k-1 and k. It is a flip-flop clocked by mid k,
* half a stage ahead of the fall of tap k, so with its select logic the switch lands while both taps
* are low at every corner. A single synchronised enable would land at a corner-dependent phase.
xenn enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thirty pass gates and the route
xenp enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ equal rise and fall
xmidb1 mid1 mid_b1 vdd vss dline_inv
xbit1 d1_b enable enable_b mid_b1 mid1 tb1 vdd vss dline_bit
xmidb2 mid2 mid_b2 vdd vss dline_inv
xbit2 d2_b enable enable_b mid_b2 mid2 tb2 vdd vss dline_bit
xmidb3 mid3 mid_b3 vdd vss dline_inv
xbit3 d3_b enable enable_b mid_b3 mid3 tb3 vdd vss dline_bit
xmidb4 mid4 mid_b4 vdd vss dline_inv
xbit4 d4_b enable enable_b mid_b4 mid4 tb4 vdd vss dline_bit
xmidb5 mid5 mid_b5 vdd vss dline_inv
xbit5 d5_b enable enable_b mid_b5 mid5 tb5 vdd vss dline_bit
xmidb6 mid6 mid_b6 vdd vss dline_inv
xbit6 d6_b enable enable_b mid_b6 mid6 tb6 vdd vss dline_bit
xmidb7 mid7 mid_b7 vdd vss dline_inv
xbit7 d7_b enable enable_b mid_b7 mid7 tb7 vdd vss dline_bit
xmidb8 mid8 mid_b8 vdd vss dline_inv
xbit8 d8_b enable enable_b mid_b8 mid8 tb8 vdd vss dline_bit
xmidb9 mid9 mid_b9 vdd vss dline_inv
xbit9 d9_b enable enable_b mid_b9 mid9 tb9 vdd vss dline_bit
xmidb10 mid10 mid_b10 vdd vss dline_inv
xbit10 d10_b enable enable_b mid_b10 mid10 tb10 vdd vss dline_bit
xmidb11 mid11 mid_b11 vdd vss dline_inv
xbit11 d11_b enable enable_b mid_b11 mid11 tb11 vdd vss dline_bit
xmidb12 mid12 mid_b12 vdd vss dline_inv
xbit12 d12_b enable enable_b mid_b12 mid12 tb12 vdd vss dline_bit
xmidb13 mid13 mid_b13 vdd vss dline_inv
xbit13 d13_b enable enable_b mid_b13 mid13 tb13 vdd vss dline_bit
xmidb14 mid14 mid_b14 vdd vss dline_inv
xbit14 d14_b enable enable_b mid_b14 mid14 tb14 vdd vss dline_bit
xmidb15 mid15 mid_b15 vdd vss dline_inv
xbit15 d15_b enable enable_b mid_b15 mid15 tb15 vdd vss dline_bit

* first zero of the thermometer picks the tap, so a garbled code still selects one tap
xp1 vss tb1 p1 vdd vss dline_nor2
xpb1 p1 pb1 vdd vss dline_inv
xp2 pb1 tb2 p2 vdd vss dline_nor2
xpb2 p2 pb2 vdd vss dline_inv
xp3 pb2 tb3 p3 vdd vss dline_nor2
xpb3 p3 pb3 vdd vss dline_inv
xp4 pb3 tb4 p4 vdd vss dline_nor2
xpb4 p4 pb4 vdd vss dline_inv
xp5 pb4 tb5 p5 vdd vss dline_nor2
xpb5 p5 pb5 vdd vss dline_inv
xp6 pb5 tb6 p6 vdd vss dline_nor2
xpb6 p6 pb6 vdd vss dline_inv
xp7 pb6 tb7 p7 vdd vss dline_nor2
xpb7 p7 pb7 vdd vss dline_inv
xp8 pb7 tb8 p8 vdd vss dline_nor2
xpb8 p8 pb8 vdd vss dline_inv
xp9 pb8 tb9 p9 vdd vss dline_nor2
xpb9 p9 pb9 vdd vss dline_inv
xp10 pb9 tb10 p10 vdd vss dline_nor2
xpb10 p10 pb10 vdd vss dline_inv
xp11 pb10 tb11 p11 vdd vss dline_nor2
xpb11 p11 pb11 vdd vss dline_inv
xp12 pb11 tb12 p12 vdd vss dline_nor2
xpb12 p12 pb12 vdd vss dline_inv
xp13 pb12 tb13 p13 vdd vss dline_nor2
xpb13 p13 pb13 vdd vss dline_inv
xp14 pb13 tb14 p14 vdd vss dline_nor2
xpb14 p14 pb14 vdd vss dline_inv
xp15 pb14 tb15 p15 vdd vss dline_nor2
xpb15 p15 pb15 vdd vss dline_inv

* coarse code to thermometer, complement, decoded ahead of the flip-flops
xv1_n c3 c4 v1_b vdd vss dline_nor2
xv1_i v1_b v1 vdd vss dline_inv
xv3_n c3 c4 v3_b vdd vss dline_nand2
xv3_i v3_b v3 vdd vss dline_inv
xu1_n c5 v1 u1_b vdd vss dline_nor2
xu1_i u1_b u1 vdd vss dline_inv
xu2_n c5 c4 u2_b vdd vss dline_nor2
xu2_i u2_b u2 vdd vss dline_inv
xu3_n c5 v3 u3_b vdd vss dline_nor2
xu3_i u3_b u3 vdd vss dline_inv
xu5_n c5 v1 u5_b vdd vss dline_nand2
xu5_i u5_b u5 vdd vss dline_inv
xu6_n c5 c4 u6_b vdd vss dline_nand2
xu6_i u6_b u6 vdd vss dline_inv
xu7_n c5 v3 u7_b vdd vss dline_nand2
xu7_i u7_b u7 vdd vss dline_inv
xd1 c6 u1 d1_b vdd vss dline_nor2
xd2 c6 u2 d2_b vdd vss dline_nor2
xd3 c6 u3 d3_b vdd vss dline_nor2
xd4 c6 c5 d4_b vdd vss dline_nor2
xd5 c6 u5 d5_b vdd vss dline_nor2
xd6 c6 u6 d6_b vdd vss dline_nor2
xd7 c6 u7 d7_b vdd vss dline_nor2
xd9 c6 u1 d9_b vdd vss dline_nand2
xd10 c6 u2 d10_b vdd vss dline_nand2
xd11 c6 u3 d11_b vdd vss dline_nand2
xd12 c6 c5 d12_b vdd vss dline_nand2
xd13 c6 u5 d13_b vdd vss dline_nand2
xd14 c6 u6 d14_b vdd vss dline_nand2
xd15 c6 u7 d15_b vdd vss dline_nand2
xd8 c6 d8_b vdd vss dline_inv

* wiring
cw_fine_a fine_a vss 2f $ 10 um
cw_fine_b fine_b vss 2f $ 10 um
cw_mux mux vss 2f $ 10 um
cw_mux_b mux_b vss 1f $ 5 um
cw_out out vss 6f $ 30 um to the clock split and synchroniser
cw_gate gate vss 3f $ 15 um to the fine latches
cw_gate_b gate_b vss 3f $ 15 um to the fine latches
cw_enable enable vss 16f $ 80 um along the code flip-flops
cw_enable_b enable_b vss 16f $ 80 um along the code flip-flops
cw_group0 group0 vss 3f $ 15 um across four taps
cw_group1 group1 vss 3f $ 15 um across four taps
cw_group2 group2 vss 3f $ 15 um across four taps
cw_group3 group3 vss 3f $ 15 um across four taps
cw_mux_x mux_x vss 6f $ 30 um across the groups
cw_f0 f0 vss 2f $ 10 um to the trim switches
cw_f1 f1 vss 4f $ 20 um to the trim switches
cw_f2 f2 vss 8f $ 40 um to the trim switches
.ends dline

.subckt dline_stage a mid y vdd vss
xm1n mid a vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ sets the coarse step with the load
xm1p mid a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal rise and fall
xm2n y mid vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ sets the coarse step with the load
xm2p y mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal rise and fall
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 mult=3 $ same cap as the trim units, so coarse and fine track
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 mult=3 $ same cap as the trim units, so coarse and fine track
cw_mid mid vss 1f $ 5 um
cw_y y vss 2f $ 10 um to the next stage and its tap gate
.ends dline_stage

* a gate beside the MIM makes the switched load mostly device capacitance, as a coarse stage's is, so the
* fine step follows the coarse step across the device and capacitor corners
.subckt dline_trim node en vss units=1
xc node bottom sky130_fd_pr__cap_mim_m3_1 w=1.4 l=2 m={units} mult={units} $ half a fine step each, with the gate
xg bottom node bottom vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.6 m={units} mult={units} ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gate load, source and drain on the switched plate
xs bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low resistance against the cap
.ends dline_trim

.subckt dline_tap a en en_b y vdd vss
xn1 xn a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, light load on the tap
xn2 y en xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable at the output, so idle taps add drain only
xp1 xp a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ equal rise and fall
xp2 y en_b xp vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ enable at the output, so idle taps add drain only
.ends dline_tap

.subckt dline_group a en en_b y vdd vss
xn1 xn a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, drives the mux node
xn2 y en xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable at the output
xp1 xp a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ equal rise and fall
xp2 y en_b xp vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ enable at the output
.ends dline_group

.subckt dline_nand2 a b y vdd vss
xn1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal rise and fall
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal rise and fall
.ends dline_nand2

.subckt dline_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal rise and fall
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal rise and fall
xp1 y a x vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair
xp2 x b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pair
.ends dline_nor2

.subckt dline_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal rise and fall
.ends dline_inv

.subckt dline_bit d_b en en_b clk clk_b tb vdd vss
* new code while enabled, else the bit recirculates
xdn x en d_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xdp x en_b d_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xhn x en_b tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xhp x en tb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
* master open while clk is high, slave while it is low. The master is dynamic, since it holds for
* half a strobe period only
xmn xm clk x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmp xm clk_b x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmin t xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmip t xm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal rise and fall
xslave t clk_b clk tb vdd vss dline_hold
cw_x x vss 0.5f $ compact
cw_xm xm vss 0.3f $ compact
.ends dline_bit

.subckt dline_hold d g gb qb vdd vss
xtn m g d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xtp m gb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xin qb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates and the keeper
xip qb m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal rise and fall
xkn1 m gb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkn2 kn qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkp1 m g kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkp2 kp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
cw_m m vss 0.3f $ compact
cw_qb qb vss 2f $ 10 um
.ends dline_hold

.subckt dline_latch d g gb q qb vdd vss
xtn m g d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xtp m gb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xin qb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates and the keeper
xip qb m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal rise and fall
xon q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight trim switches
xop q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal rise and fall
xkn1 m gb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkn2 kn qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkp1 m g kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
xkp2 kp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked keeper, minimum
cw_m m vss 0.3f $ compact
cw_q q vss 2f $ 10 um
.ends dline_latch
