.subckt slicer inp inn clk outp outn vdd vss

* clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ integration current at ss

* input pair, inp discharges the outn side
xinp foot_n inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 $ offset sigma near 4 mV
xinn foot_p inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 $ offset sigma near 4 mV

* regenerative pair
xlnn regen_n regen_p foot_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlnp regen_p regen_n foot_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm
xlpn regen_n regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the regen nodes
xlpp regen_p regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the regen nodes

* reset while clk is low
xrn regen_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small clock kick on the regen nodes
xrp regen_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small clock kick on the regen nodes
xrfn foot_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears history on the pair drains
xrfp foot_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears history on the pair drains

* output buffers, skewed for the falling output
xb1pn buf_n regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast rise once regen_n falls
xb1nn buf_n regen_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point below the common-mode dip
xb1pp buf_p regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast rise once regen_p falls
xb1np buf_p regen_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point below the common-mode dip
xb2nn outn buf_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ drives the latch set input
xb2pn outn buf_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset edge only
xb2np outp buf_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ drives the latch reset input
xb2pp outp buf_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset edge only

* wire loads
cw_outp outp vss 2f $ 10 um to the latch
cw_outn outn vss 2f $ 10 um to the latch
cw_regen_p regen_p vss 0.5f $ compact core
cw_regen_n regen_n vss 0.5f $ compact core
cw_foot_p foot_p vss 0.3f $ compact core
cw_foot_n foot_n vss 0.3f $ compact core
cw_tail tail vss 0.5f $ compact core

.ends
