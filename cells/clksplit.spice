.subckt clksplit in clk_e clk_o vdd vss

* first stage, the pass gate matches the odd side inverter
xe1n e1 vdd in vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, slows the falling edge to the odd side's
xe1p e1 vss in vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ wide, the rising edge passes mostly here
xo1n o1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the delay line
xo1p o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ trip point set for zero duty shift

* first latch
xk5n o1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aligns the pass gate with the inverter
xk5p o1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ aligns the pass gate with the inverter
xk6n e1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aligns the pass gate with the inverter
xk6p e1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ aligns the pass gate with the inverter

* second stage
xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about three
xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ trip point set for zero duty shift
xo2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about three
xo2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ fanout of about three

* latch across the second stage pulls both sides apart at the same instant
xk1n o2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the stage, aligns the edges
xk1p o2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ half the stage, aligns the edges
xk2n e2 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the stage, aligns the edges
xk2p e2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ half the stage, aligns the edges

* output drivers
xe3n clk_e e2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ two slicers, clkdiv and the route
xe3p clk_e e2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ equal rise and fall
xo3n clk_o o2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ slicer, shift registers and the route
xo3p clk_o o2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ equal rise and fall

* output latch
xk3n clk_o clk_e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trims residual skew at the pins
xk3p clk_o clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ trims residual skew at the pins
xk4n clk_e clk_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trims residual skew at the pins
xk4p clk_e clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ trims residual skew at the pins

* wires
cw_e1 e1 vss 1f $ local
cw_o1 o1 vss 1f $ local
cw_e2 e2 vss 2f $ local, latch crossing
cw_o2 o2 vss 2f $ local, latch crossing

.ends clksplit
