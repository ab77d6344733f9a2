.subckt tapdac sp sn c0 c1 c2 c3 c4 c5 outp outn nbias vdd vss

* each half is steered by one nand and its inverter from a single latch output, so while the latch
* passes through q = qb = 1 a selected unit sends one half each way and no half is left without a path

* bit 0, 1 unit
xsa0 half_a0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xsb0 half_b0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xap0 outp gap0 half_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xan0 outn gan0 half_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbp0 outp gbp0 half_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbn0 outn gbn0 half_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xgbn0n1 gbn0 sp gbn0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn0n2 gbn0_x c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn0p1 gbn0 sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgbn0p2 gbn0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgbp0n gbp0 gbn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgbp0p gbp0 gbn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgap0n1 gap0 sn gap0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap0n2 gap0_x c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap0p1 gap0 sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgap0p2 gap0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgan0n gan0 gap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgan0p gan0 gap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch

* bit 1, 2 units
xsa1 half_a1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=2 mult=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xsb1 half_b1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=2 mult=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xap1 outp gap1 half_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xan1 outn gan1 half_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbp1 outp gbp1 half_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbn1 outn gbn1 half_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xgbn1n1 gbn1 sp gbn1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn1n2 gbn1_x c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn1p1 gbn1 sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgbn1p2 gbn1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgbp1n gbp1 gbn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgbp1p gbp1 gbn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgap1n1 gap1 sn gap1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap1n2 gap1_x c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap1p1 gap1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgap1p2 gap1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgan1n gan1 gap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgan1p gan1 gap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch

* bit 2, 4 units
xsa2 half_a2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=4 mult=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xsb2 half_b2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=4 mult=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xap2 outp gap2 half_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xan2 outn gan2 half_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbp2 outp gbp2 half_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbn2 outn gbn2 half_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xgbn2n1 gbn2 sp gbn2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn2n2 gbn2_x c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn2p1 gbn2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgbn2p2 gbn2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgbp2n gbp2 gbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgbp2p gbp2 gbn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgap2n1 gap2 sn gap2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap2n2 gap2_x c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap2p1 gap2 sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgap2p2 gap2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgan2n gan2 gap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgan2p gan2 gap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch

* bit 3, 8 units
xsa3 half_a3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=8 mult=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xsb3 half_b3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=8 mult=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xap3 outp gap3 half_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xan3 outn gan3 half_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xbp3 outp gbp3 half_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xbn3 outn gbn3 half_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xgbn3n1 gbn3 sp gbn3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn3n2 gbn3_x c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgbn3p1 gbn3 sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgbn3p2 gbn3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgbp3n gbp3 gbn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgbp3p gbp3 gbn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgap3n1 gap3 sn gap3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap3n2 gap3_x c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, series pair
xgap3p1 gap3 sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, drives one switch
xgap3p2 gap3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgan3n gan3 gap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one switch
xgan3p gan3 gap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch

* bit 4, 16 units
xsa4 half_a4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=16 mult=16 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xsb4 half_b4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=16 mult=16 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xap4 outp gap4 half_a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xan4 outn gan4 half_a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xbp4 outp gbp4 half_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xbn4 outn gbn4 half_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xgbn4n1 gbn4 sp gbn4_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgbn4n2 gbn4_x c4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgbn4p1 gbn4 sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, drives one switch
xgbn4p2 gbn4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgbp4n gbp4 gbn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgbp4p gbp4 gbn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one switch
xgap4n1 gap4 sn gap4_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgap4n2 gap4_x c4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgap4p1 gap4 sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, drives one switch
xgap4p2 gap4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgan4n gan4 gap4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgan4p gan4 gap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one switch

* bit 5, 32 units
xsa5 half_a5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=32 mult=32 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xsb5 half_b5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=32 mult=32 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit half, long for matching
xap5 outp gap5 half_a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xan5 outn gan5 half_a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xbp5 outp gbp5 half_b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xbn5 outn gbn5 half_b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch per 4 units
xgbn5n1 gbn5 sp gbn5_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgbn5n2 gbn5_x c5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgbn5p1 gbn5 sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, drives one switch
xgbn5p2 gbn5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgbp5n gbp5 gbn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgbp5p gbp5 gbn5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one switch
xgap5n1 gap5 sn gap5_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgap5n2 gap5_x c5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, series pair
xgap5p1 gap5 sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand, drives one switch
xgap5p2 gap5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code input
xgan5n gan5 gap5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one switch
xgan5p gan5 gap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one switch

* wires
cw_sp sp vss 3f $ 15 um along the six bit groups
cw_sn sn vss 3f $ 15 um along the six bit groups

.ends tapdac
