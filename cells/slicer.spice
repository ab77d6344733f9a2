.subckt slicer inp inn clk outp outn vdd vss

* clocked tail
* the tail is kept narrow to limit the pair current, because the pair's gain before the latch turns
* on rises as its overdrive falls, and it divides the latch nfet offset by about four
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ sets the pair overdrive

* input pair, inp discharges the outn side
xinp foot_n inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ threshold sigma 1.9 mV a device
xinn foot_p inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ threshold sigma 1.9 mV a device

* regenerative pair
xlnn regen_n regen_p foot_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ short for speed, wide for matching
xlnp regen_p regen_n foot_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ short for speed, wide for matching
xlpn regen_n regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the regen nodes
xlpp regen_p regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the regen nodes

* reset while clk is low
xrn regen_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ full reset within the low phase at ss
xrp regen_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ full reset within the low phase at ss
xrfn foot_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears history on the pair drains
xrfp foot_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears history on the pair drains

* output buffers, skewed for the falling output
xb1pn buf_n regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast rise once regen_n falls
xb1nn buf_n regen_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point below the common-mode dip
xb1pp buf_p regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast rise once regen_p falls
xb1np buf_p regen_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point below the common-mode dip
xb2nn outn buf_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ drives the latch set input
xb2pn outn buf_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output back at the rail before the next edge
xb2np outp buf_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ drives the latch reset input
xb2pp outp buf_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output back at the rail before the next edge

* wire loads
cw_outp outp vss 2f $ 10 um to the latch
cw_outn outn vss 2f $ 10 um to the latch
cw_regen_p regen_p vss 0.6f $ core beside the wider pair
cw_regen_n regen_n vss 0.6f $ core beside the wider pair
cw_foot_p foot_p vss 0.5f $ across the 20 um pair
cw_foot_n foot_n vss 0.5f $ across the 20 um pair
cw_tail tail vss 0.8f $ common source strap of the pair
cw_inp inp vss 3f $ 15 um from the summing net to the pair gates
cw_inn inn vss 3f $ 15 um from the summing net to the pair gates
cw_clk clk vss 1f $ 5 um over the tail and reset gates
cw_buf_p buf_p vss 0.4f $ 2 um, local
cw_buf_n buf_n vss 0.4f $ 2 um, local

.ends
