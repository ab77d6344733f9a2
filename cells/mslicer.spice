.subckt mslicer inp inn refp refn clk outp outn vdd vss

* clocked tail
* both pairs share one source node with two tails of the data slicer's size. with separate tails a
* threshold of a few hundred millivolts switches both pairs fully and the balance has no gain left,
* while on a shared node the two conducting devices still compete for the current
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as the data slicer's
xtailr tail clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as the data slicer's, for the reference pair

* signal pair, inp discharges the outn side
xinp foot_n inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as the data slicer's
xinn foot_p inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as the data slicer's

* reference pair, cross-wired
xrefp foot_p refp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as the signal pair
xrefn foot_n refn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as the signal pair

* regenerative pair
xlnn regen_n regen_p foot_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the data slicer's
xlnp regen_p regen_n foot_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the data slicer's
xlpn regen_n regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the data slicer's
xlpp regen_p regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the data slicer's

* reset while clk is low
xrn regen_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the data slicer's
xrp regen_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the data slicer's
xrfn foot_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the data slicer's
xrfp foot_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the data slicer's

* output buffers
xb1pn buf_n regen_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the data slicer's
xb1nn buf_n regen_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the data slicer's
xb1pp buf_p regen_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the data slicer's
xb1np buf_p regen_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the data slicer's
xb2nn outn buf_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ as the data slicer's
xb2pn outn buf_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the data slicer's
xb2np outp buf_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ as the data slicer's
xb2pp outp buf_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the data slicer's

* wire loads
cw_inp inp vss 2f $ 10 um from the summing net to the signal pair gates
cw_inn inn vss 2f $ 10 um from the summing net to the signal pair gates
cw_refp refp vss 2f $ 10 um over the reference pair gates
cw_refn refn vss 2f $ 10 um over the reference pair gates
cw_clk clk vss 1.6f $ 8 um over both tails and the reset gates
cw_outp outp vss 2f $ 10 um to the latch
cw_outn outn vss 2f $ 10 um to the latch
cw_regen_p regen_p vss 0.6f $ core beside the wider pairs
cw_regen_n regen_n vss 0.6f $ core beside the wider pairs
cw_foot_p foot_p vss 0.8f $ across both 20 um pairs
cw_foot_n foot_n vss 0.8f $ across both 20 um pairs
cw_tail tail vss 1.6f $ common source strap of both pairs and tails
cw_buf_p buf_p vss 0.4f $ 2 um, local
cw_buf_n buf_n vss 0.4f $ 2 um, local

.ends
