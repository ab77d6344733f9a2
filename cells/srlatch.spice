.subckt srlatch sb rb q qb vdd vss

* set nand
xpsq q sb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ single-stage rise of q into the dac
xpfq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds the tap dac steering gates while the slicer resets
xnfq q qb mid_q vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ late input at the output end
xnsq mid_q sb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ series stack of two

* reset nand
xprq qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ single-stage rise of qb into the dac
xpfqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds the tap dac steering gates while the slicer resets
xnfqb qb q mid_qb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ late input at the output end
xnrqb mid_qb rb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ series stack of two

* wire loads
cw_q q vss 5f $ 25 um to the deserialiser flip-flop
cw_qb qb vss 1f $ 5 um, local
cw_mid_q mid_q vss 0.2f $ stack node
cw_sb sb vss 0.4f $ 2 um across the set gates
cw_mid_qb mid_qb vss 0.2f $ stack node
cw_rb rb vss 0.4f $ 2 um across the reset gates

.ends
