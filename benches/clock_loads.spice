* clock pin loads of the deserialisers, for decks that need their clocks but not their words
* each flip-flop keeps its clock inverters and the gates of its eight pass devices, whose channels are held at
* the levels of a flip-flop holding a zero (low = vss, high = vdd) or a one (the reverse). the reset and data
* devices are left out, so rb and the data pins carry no load, and wclk is neither driven nor loaded

* pass gates of flip-flops on one pair of clock phases
.subckt pass_gates clkb clkp low high vdd vss copies=1

* master
xm5 low clkb low vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m={copies} mult={copies} ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xm6 low clkp low vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={copies} mult={copies} ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13 low clkp low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 low clkb low vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave
xm15 high clkp high vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m={copies} mult={copies} ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xm16 high clkb high vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={copies} mult={copies} ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm23 high clkb high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm24 high clkp high vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={copies} mult={copies} ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pass_gates


* clock input of dff, each copy with its own clock inverters
.subckt flop_clock clk low high vdd vss copies=1
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={copies} mult={copies} ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m={copies} mult={copies} ad=0.377 as=0.377 pd=3.18 ps=3.18
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={copies} mult={copies} ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m={copies} mult={copies} ad=0.377 as=0.377 pd=3.18 ps=3.18
xpass clkb clkp low high vdd vss pass_gates copies={copies}
cw_clkb clkb vss {0.6f*copies}
cw_clkp clkp vss {0.6f*copies}
.ends flop_clock


* clock input of a row of flip-flops on shared phases, half of them held at low0 and high0 and half at low1 and high1
.subckt row_clock clk low0 high0 low1 high1 vdd vss flops=4
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w={0.65*flops} l=0.15 ad={0.1885*flops} as={0.1885*flops} pd={1.3*flops+0.58} ps={1.3*flops+0.58}
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w={1.3*flops} l=0.15 ad={0.377*flops} as={0.377*flops} pd={2.6*flops+0.58} ps={2.6*flops+0.58}
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w={0.65*flops} l=0.15 ad={0.1885*flops} as={0.1885*flops} pd={1.3*flops+0.58} ps={1.3*flops+0.58}
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w={1.3*flops} l=0.15 ad={0.377*flops} as={0.377*flops} pd={2.6*flops+0.58} ps={2.6*flops+0.58}
xhalf0 clkb clkp low0 high0 vdd vss pass_gates copies={flops/2}
xhalf1 clkb clkp low1 high1 vdd vss pass_gates copies={flops/2}
cw_clkb clkb vss {0.6f*flops}
cw_clkp clkp vss {0.6f*flops}
.ends row_clock


* deser28 on clk_e and clk_o
* clk_e carries the retiming flip-flop and the two divider stages, which hold ones half the time, and clk_o the
* reset synchroniser, which holds ones out of reset, and the shift rows. half the shift flip-flops hold zeros,
* and the other half are held at low and high: vss and vdd for streams of zeros, vdd and vss for changing data
.subckt deser28_clocks clk_e clk_o low high vdd vss
xflop_e0 clk_e vss vdd vdd vss flop_clock copies=2
xflop_e1 clk_e vdd vss vdd vss flop_clock copies=1
xsync clk_o vdd vss vdd vss vdd vss row_clock flops=2
xshift clk_o vss vdd low high vdd vss row_clock flops=8
cw_clk_e clk_e vss 4f $ as deser28
cw_clk_o clk_o vss 12f $ as deser28
.ends deser28_clocks


* deser_monitor on clk_e and clk_o, low and high as for deser28
.subckt deser_monitor_clocks clk_e clk_o low high vdd vss
xflop_e clk_e vss vdd vdd vss flop_clock copies=1
xshift clk_o vss vdd low high vdd vss row_clock
cw_clk_e clk_e vss 2f $ as deser_monitor
cw_clk_o clk_o vss 6f $ as deser_monitor
.ends deser_monitor_clocks
