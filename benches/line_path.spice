* the delay line's edge path at code 64 (coarse tap 8, fine code 0) with load held high, for decks that need
* the strobe's duty through the line but not its code changes. it keeps every device that the edge passes and
* every gate that the taps, the stage middles, the mux and the fine nodes drive, as dline's own cells. the code
* decoder, the tap priority chain, the load synchroniser's enable and the select gates are left out, and their
* outputs are held at the levels that code 64 settles to. the output stage and the synchroniser stay with the
* deck, which loads the line's output
.subckt line_path in fine_b vdd vss

* coarse stages to the selected tap and its next stage, then two more so that group 2 sees its four taps switch
xstage0 in mid0 tap0 vdd vss dline_stage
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

* thermometer flip-flops clocked by the stage middles on the path, each holding its bit of code 64
xmidb1 mid1 mid_b1 vdd vss dline_inv
xbit1 vss vdd vss mid_b1 mid1 tb1 vdd vss dline_bit
xmidb2 mid2 mid_b2 vdd vss dline_inv
xbit2 vss vdd vss mid_b2 mid2 tb2 vdd vss dline_bit
xmidb3 mid3 mid_b3 vdd vss dline_inv
xbit3 vss vdd vss mid_b3 mid3 tb3 vdd vss dline_bit
xmidb4 mid4 mid_b4 vdd vss dline_inv
xbit4 vss vdd vss mid_b4 mid4 tb4 vdd vss dline_bit
xmidb5 mid5 mid_b5 vdd vss dline_inv
xbit5 vss vdd vss mid_b5 mid5 tb5 vdd vss dline_bit
xmidb6 mid6 mid_b6 vdd vss dline_inv
xbit6 vss vdd vss mid_b6 mid6 tb6 vdd vss dline_bit
xmidb7 mid7 mid_b7 vdd vss dline_inv
xbit7 vss vdd vss mid_b7 mid7 tb7 vdd vss dline_bit
xmidb8 mid8 mid_b8 vdd vss dline_inv
xbit8 vss vdd vss mid_b8 mid8 tb8 vdd vss dline_bit

* tap tri-states, tap 8 selected
xtri0 tap0 vss vdd group0 vdd vss dline_tap
xtri1 tap1 vss vdd group0 vdd vss dline_tap
xtri2 tap2 vss vdd group0 vdd vss dline_tap
xtri3 tap3 vss vdd group0 vdd vss dline_tap
xtri4 tap4 vss vdd group1 vdd vss dline_tap
xtri5 tap5 vss vdd group1 vdd vss dline_tap
xtri6 tap6 vss vdd group1 vdd vss dline_tap
xtri7 tap7 vss vdd group1 vdd vss dline_tap
xtri8 tap8 vdd vss group2 vdd vss dline_tap
xtri9 tap9 vss vdd group2 vdd vss dline_tap
xtri10 tap10 vss vdd group2 vdd vss dline_tap
xtri11 tap11 vss vdd group2 vdd vss dline_tap

* group tri-states, group 2 selected and the idle groups held high (group 3 by its idle taps, left out)
xgtri0 group0 vss vdd mux_x vdd vss dline_group
xghold0 group0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtri1 group1 vss vdd mux_x vdd vss dline_group
xghold1 group1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtri2 group2 vdd vss mux_x vdd vss dline_group
xghold2 group2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtri3 vdd vss vdd mux_x vdd vss dline_group

* mux driver
xmx1n mux_b mux_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx1p mux_b mux_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmx2n mux mux_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx2p mux mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98

* fine section, every trim unit off
xfan fine_a mux vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfap fine_a mux vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xfbn fine_b fine_a vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfbp fine_b fine_a vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xtrim_a0 fine_a f0 vss dline_trim units=1
xtrim_b0 fine_b f0 vss dline_trim units=1
xtrim_a1 fine_a f1 vss dline_trim units=2
xtrim_b1 fine_b f1 vss dline_trim units=2
xtrim_a2 fine_a f2 vss dline_trim units=4
xtrim_b2 fine_b f2 vss dline_trim units=4

* fine code latches, open on the mux's low phase with the enable raised
xgn1 gate mux vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gate vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1 gate vss gate_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp2 gate_x mux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbn gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbp gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf0 vss gate gate_b f0 fb0 vdd vss dline_latch
xlf1 vss gate gate_b f1 fb1 vdd vss dline_latch
xlf2 vss gate gate_b f2 fb2 vdd vss dline_latch

* wires as dline's
cw_fine_a fine_a vss 2f
cw_fine_b fine_b vss 2f
cw_mux mux vss 2f
cw_mux_b mux_b vss 1f
cw_gate gate vss 3f
cw_gate_b gate_b vss 3f
cw_group0 group0 vss 3f
cw_group1 group1 vss 3f
cw_group2 group2 vss 3f
cw_mux_x mux_x vss 6f
cw_f0 f0 vss 2f
cw_f1 f1 vss 4f
cw_f2 f2 vss 8f
.ends line_path
