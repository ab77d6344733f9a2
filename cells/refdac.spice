.subckt refdac sign c0 c1 c2 c3 c4 c5 c6 outp outn pbias vdd vss

* local bias
xpm nref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the pbias diode, 54 ua
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=19 mult=19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 19 unit halves, 2.8 ua a half

* loads
* each side is two summer loads in series carrying about half the summer's load current, so the
* common mode follows the summing node's over the corners
xrp1 vdd loadp vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xrp2 loadp dacp vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xrn1 vdd loadn vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xrn2 loadn dacn vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load

* output network
* the monitor's reference pair must dip as its signal pair does when the slicers fire. the summing
* node takes the charge of two pairs into 500 ohm, so each output takes one pair's charge through
* twice that resistance from a node made stiff by its capacitor, which also keeps the dac's switch
* and sink drains off the output
xop1 dacp midp vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xop2 midp outp vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xon1 dacn midn vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xon2 midn outn vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ summer load
xcdp dacp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf, stiff above 2 ghz and settled within a ui
xcdn dacn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf, stiff above 2 ghz and settled within a ui

* common-mode sinks
* the outputs sit about 50 mv above the clocked summing node, because the shared-tail pairs then
* give the same threshold scale from 32 codes up, while at an equal common mode it was 15% low
xskp dacp nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 ua, tops up the dac's 360 ua
xskn dacn nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 ua, tops up the dac's 360 ua

* sign
xsgn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsgp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* a selected unit sinks both halves from dacn while sign is low, which raises the threshold

* bit 0, 1 unit
xsa0 half_a0 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb0 half_b0 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap0 dacp gap0 half_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xan0 dacn gan0 half_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbp0 dacp gbp0 half_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbn0 dacn gbn0 half_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xgan0tn gan0 signb c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan0tp gan0 sign c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan0d gan0 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap0n gap0 gan0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap0p gap0 gan0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp0tn gbp0 sign c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp0tp gbp0 signb c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp0d gbp0 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn0n gbn0 gbp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn0p gbn0 gbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 1, 2 units
xsa1 half_a1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb1 half_b1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap1 dacp gap1 half_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xan1 dacn gan1 half_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbp1 dacp gbp1 half_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbn1 dacn gbn1 half_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xgan1tn gan1 signb c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan1tp gan1 sign c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan1d gan1 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap1n gap1 gan1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap1p gap1 gan1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp1tn gbp1 sign c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp1tp gbp1 signb c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp1d gbp1 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn1n gbn1 gbp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn1p gbn1 gbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 2, 4 units
xsa2 half_a2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb2 half_b2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap2 dacp gap2 half_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan2 dacn gan2 half_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp2 dacp gbp2 half_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn2 dacn gbn2 half_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan2tn gan2 signb c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan2tp gan2 sign c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan2d gan2 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap2n gap2 gan2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap2p gap2 gan2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp2tn gbp2 sign c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp2tp gbp2 signb c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp2d gbp2 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn2n gbn2 gbp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn2p gbn2 gbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 3, 8 units
xsa3 half_a3 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb3 half_b3 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap3 dacp gap3 half_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan3 dacn gan3 half_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp3 dacp gbp3 half_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn3 dacn gbn3 half_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan3tn gan3 signb c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan3tp gan3 sign c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan3d gan3 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap3n gap3 gan3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap3p gap3 gan3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp3tn gbp3 sign c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp3tp gbp3 signb c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp3d gbp3 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn3n gbn3 gbp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn3p gbn3 gbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 4, 16 units
xsa4 half_a4 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb4 half_b4 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap4 dacp gap4 half_a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan4 dacn gan4 half_a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp4 dacp gbp4 half_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn4 dacn gbn4 half_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan4tn gan4 signb c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan4tp gan4 sign c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan4d gan4 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap4n gap4 gan4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap4p gap4 gan4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp4tn gbp4 sign c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp4tp gbp4 signb c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp4d gbp4 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn4n gbn4 gbp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn4p gbn4 gbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 5, 32 units
xsa5 half_a5 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb5 half_b5 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap5 dacp gap5 half_a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan5 dacn gan5 half_a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp5 dacp gbp5 half_b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn5 dacn gbn5 half_b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan5tn gan5 signb c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan5tp gan5 sign c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan5d gan5 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap5n gap5 gan5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap5p gap5 gan5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp5tn gbp5 sign c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp5tp gbp5 signb c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp5d gbp5 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn5n gbn5 gbp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn5p gbn5 gbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* bit 6, 64 units
xsa6 half_a6 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xsb6 half_b6 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit half, long for matching
xap6 dacp gap6 half_a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xan6 dacn gan6 half_a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbp6 dacp gbp6 half_b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xbn6 dacn gbn6 half_b6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per 2 units
xgan6tn gan6 signb c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan6tp gan6 sign c6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgan6d gan6 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap6n gap6 gan6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgap6p gap6 gan6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xgbp6tn gbp6 sign c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp6tp gbp6 signb c6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbp6d gbp6 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn6n gbn6 gbp6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xgbn6p gbn6 gbp6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static

* wires
cw_dacp dacp vss 8f $ 40 um along the seven bit groups
cw_dacn dacn vss 8f $ 40 um along the seven bit groups
cw_outp outp vss 2f $ 10 um from the output resistors
cw_outn outn vss 2f $ 10 um from the output resistors
cw_nref nref vss 20f $ 100 um along the unit sinks
cw_sign sign vss 2f $ 10 um
cw_signb signb vss 8f $ 40 um to the seven bit groups

.ends refdac
