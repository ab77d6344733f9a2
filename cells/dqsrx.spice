.subckt dqsrx inp inn nbias out vdd vss

* input network
* the pads reach each gate with a tenth of their low-frequency swing and nearly all of their edges, so the slow
* differential tail that the channel leaves after a static strobe cannot move the crossings for tens of ns.
* xrtn is 0.1 um shorter than xrtp, which holds inn about 4 mV above inp and took 3 to 4 ps off the path's duty
* error at tt, ss and ff
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes the edges
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes the edges
xrsp inp gp vss sky130_fd_pr__res_high_po w=0.35 l=47.5 $ 45 kohm against the lower legs, a tenth of the swing below about 35 MHz
xrsn inn gn vss sky130_fd_pr__res_high_po w=0.35 l=47.5 $ 45 kohm against the lower legs, a tenth of the swing below about 35 MHz
xrtp vdd gp vss sky130_fd_pr__res_high_po w=0.35 l=7.6 $ 8 kohm, with the lower leg 0.62 vdd through 5 kohm
xrbp gp vss vss sky130_fd_pr__res_high_po w=0.35 l=13.3 $ 13.3 kohm
xrtn vdd gn vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ 7.9 kohm, sets the 4 mV offset
xrbn gn vss vss sky130_fd_pr__res_high_po w=0.35 l=13.3 $ 13.3 kohm

* idle clamp
* with both pads at the terminated idle level their common mode sits at the supply, against 0.73 to 0.79 of it
* while the strobe runs. a comparator on the common mode switches a steered current of three times the main
* tail into the inn side at idle, so the output rests low and the preamble's first edge is its rising one.
* the steering gates swing rail to rail, so no clamp current reaches dn while the strobe runs, and the tail
* runs at all times so that the clamp comes on within the pads' return from the postamble
xcmp inp cm vss sky130_fd_pr__res_high_po w=0.35 l=20.8 $ 20 kohm, 40 kohm across the pads
xcmn inn cm vss sky130_fd_pr__res_high_po w=0.35 l=20.8 $ 20 kohm, 40 kohm across the pads
xccp inp cm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, the common mode's edge ahead of the pair's
xccn inn cm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, the common mode's edge ahead of the pair's
xrft vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=14.35 $ 14 kohm, with the lower leg 0.86 vdd
xrfb ref vss vss sky130_fd_pr__res_high_po w=0.35 l=91.9 $ 86 kohm

* common mode comparator
xctail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=32 mult=32 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 32 unit halves, 123 ua
xcref ca ref ctail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ wide for gain, offset sigma about 4 mV
xccm cb cm ctail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ wide for gain, offset sigma about 4 mV
xcla ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ mirror diode
xclb cb ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ mirror output, cb falls at idle

* cb swings between about 0.5 V and the supply. the inverters are skewed so that the clamp comes on fast
xs2p idle cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ strong, trips early as cb falls
xs2n idle cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, threshold well above the low of cb
xi1p idle_n idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the release may be slow
xi1n idle_n idle vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong, trips early as idle rises
xi2p idle_p idle_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, trips early as idle_n falls
xi2n idle_p idle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the release may be slow

* steered current
xitail itail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=60 mult=60 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 60 unit halves, three times the main tail, so oa and ob rest near the rails
xion dn idle_p itail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, full gate swing
xioff vdd idle_n itail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, full gate swing
xidum dp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, gives dp the drain of xion

* tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=20 mult=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 20 unit halves, 77 ua

* input pair
xinp dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fully switched by the pad swing
xinn dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fully switched by the pad swing

* pfet diodes
xdp dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gain, wide band
xdn dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gain, wide band
xkp dp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one unit half keeps the off diode alive
xkn dn nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one unit half keeps the off diode alive

* pull-downs mirrored through nfet diodes
xmp2 np dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the inp side
xmn2 nn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the inn side
xnp np np vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet diode
xnn nn nn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet diode

* complementary outputs, each pulled up by one side and down by the other
xupa oa dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the side current
xdna oa nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the side current
xupb ob dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the side current
xdnb ob np vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the side current

* first inverters
xiap ia oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on oa
xian ia oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on oa
xibp ib ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ light load on ob
xibn ib ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on ob

* oa rises slower than it falls, and ob the same way round, so two latches make both sides
* switch together and the mismatch cancels in the duty cycle
xk1p ib ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half the first inverter
xk1n ib ia vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xk2p ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half the first inverter
xk2n ia ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* second inverters
xjap ja ia vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fanout of two
xjan ja ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xjbp jb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fanout of two
xjbn jb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xk3p jb ja vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the second inverter
xk3n jb ja vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the second inverter
xk4p ja jb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the second inverter
xk4n ja jb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the second inverter

* output and its balancing dummy
xop out jb vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ drives the delay line input
xon out jb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the delay line input
xdump outb ja vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ equal load on ja
xdumn outb ja vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal load on ja

* wires
cw_inp inp vss 3f $ pad to receiver
cw_inn inn vss 3f $ pad to receiver
cw_gp gp vss 1f $ network to the pair
cw_gn gn vss 1f $ network to the pair
cw_oa oa vss 1f $ local
cw_ob ob vss 1f $ local
cw_outb outb vss 2f $ stub matching the out route
cw_cm cm vss 2f $ local
cw_ref ref vss 1f $ local
cw_itail itail vss 1f $ local
cw_ctail ctail vss 1f $ local
cw_cb cb vss 1f $ local
cw_idle idle vss 1f $ local
cw_idle_n idle_n vss 2f $ to xioff and the second inverter
cw_idle_p idle_p vss 1f $ local

.ends dqsrx
