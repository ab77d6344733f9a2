.subckt refdac sign c0 c1 c2 c3 c4 c5 c6 outp outn pbias vdd vss

* local bias
* the unit sources run at about a third of the pbias diode's current density, because at the
* pbias density a source needs about 0.35 v to stay saturated and the summing node leaves it less
* than 0.4 v at ff
xpm nref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the pbias diode, 54 ua
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=14 mult=14 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 14 tap dac unit halves
xns pref nref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=18 mult=18 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 18 of 14, 69 ua into the wide diode, the most that the 8 mv step allows at ss
xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=15 mult=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15 unit halves, so a unit half carries 4.6 ua

* sign
xsgn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsgp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* common-mode sinks
* every code adds about 0.59 ma to each load, which alone would lift the summing node to about
* 0.1 v below vdd at ff, so a cascoded sink of 0.53 ma on each side holds the node near the data
* summers' level, where the sources stay saturated and the pair and tap switches do at ss
xskp sink_p nref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=138 mult=138 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 0.53 ma, 56 ua short of the dac's half as before, long for matching
xkcp outp vdd sink_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps the long sink off the node
xskn sink_n nref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=138 mult=138 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 0.53 ma, 56 ua short of the dac's half as before, long for matching
xkcn outn vdd sink_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps the long sink off the node

* a selected unit goes to outn while sign is low, which raises the monitor's threshold

* bit 0, 1 unit
xsa0 half_a0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb0 half_b0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap0 outp gap0 half_a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xan0 outn gan0 half_a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbp0 outp gbp0 half_b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbn0 outn gbn0 half_b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xgan0n1 gan0 c0 gan0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan0n2 gan0_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan0p1 gan0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan0p2 gan0 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap0n gap0 gan0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap0p gap0 gan0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp0n1 gbp0 c0 gbp0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp0n2 gbp0_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp0p1 gbp0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp0p2 gbp0 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn0n gbn0 gbp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn0p gbn0 gbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 1, 2 units
xsa1 half_a1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb1 half_b1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap1 outp gap1 half_a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xan1 outn gan1 half_a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbp1 outp gbp1 half_b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbn1 outn gbn1 half_b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xgan1n1 gan1 c1 gan1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan1n2 gan1_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan1p1 gan1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan1p2 gan1 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap1n gap1 gan1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap1p gap1 gan1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp1n1 gbp1 c1 gbp1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp1n2 gbp1_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp1p1 gbp1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp1p2 gbp1 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn1n gbn1 gbp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn1p gbn1 gbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 2, 4 units
xsa2 half_a2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb2 half_b2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap2 outp gap2 half_a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan2 outn gan2 half_a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp2 outp gbp2 half_b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn2 outn gbn2 half_b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan2n1 gan2 c2 gan2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan2n2 gan2_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan2p1 gan2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan2p2 gan2 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap2n gap2 gan2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap2p gap2 gan2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp2n1 gbp2 c2 gbp2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp2n2 gbp2_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp2p1 gbp2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp2p2 gbp2 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn2n gbn2 gbp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn2p gbn2 gbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 3, 8 units
xsa3 half_a3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb3 half_b3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap3 outp gap3 half_a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan3 outn gan3 half_a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp3 outp gbp3 half_b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn3 outn gbn3 half_b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan3n1 gan3 c3 gan3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan3n2 gan3_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan3p1 gan3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan3p2 gan3 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap3n gap3 gan3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap3p gap3 gan3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp3n1 gbp3 c3 gbp3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp3n2 gbp3_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp3p1 gbp3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp3p2 gbp3 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn3n gbn3 gbp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn3p gbn3 gbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 4, 16 units
xsa4 half_a4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb4 half_b4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap4 outp gap4 half_a4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan4 outn gan4 half_a4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp4 outp gbp4 half_b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn4 outn gbn4 half_b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan4n1 gan4 c4 gan4_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan4n2 gan4_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan4p1 gan4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan4p2 gan4 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap4n gap4 gan4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap4p gap4 gan4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp4n1 gbp4 c4 gbp4_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp4n2 gbp4_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp4p1 gbp4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp4p2 gbp4 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn4n gbn4 gbp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn4p gbn4 gbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 5, 32 units
xsa5 half_a5 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb5 half_b5 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap5 outp gap5 half_a5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan5 outn gan5 half_a5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp5 outp gbp5 half_b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn5 outn gbn5 half_b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan5n1 gan5 c5 gan5_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan5n2 gan5_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan5p1 gan5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan5p2 gan5 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap5n gap5 gan5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap5p gap5 gan5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp5n1 gbp5 c5 gbp5_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp5n2 gbp5_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp5p1 gbp5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp5p2 gbp5 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn5n gbn5 gbp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn5p gbn5 gbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 6, 64 units
xsa6 half_a6 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=64 mult=64 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xsb6 half_b6 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=64 mult=64 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit half, long for matching
xap6 outp gap6 half_a6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan6 outn gan6 half_a6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp6 outp gbp6 half_b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn6 outn gbn6 half_b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan6n1 gan6 c6 gan6_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan6n2 gan6_x signb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgan6p1 gan6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan6p2 gan6 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap6n gap6 gan6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap6p gap6 gan6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp6n1 gbp6 c6 gbp6_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp6n2 gbp6_x sign vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbp6p1 gbp6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp6p2 gbp6 sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn6n gbn6 gbp6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn6p gbn6 gbp6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* wires
cw_outp outp vss 8f $ 40 um along the seven bit groups to the summer
cw_outn outn vss 8f $ 40 um along the seven bit groups to the summer
cw_pref pref vss 10f $ 50 um along the unit sources
cw_sign sign vss 2f $ 10 um
cw_signb signb vss 8f $ 40 um to the seven bit groups

.ends refdac
