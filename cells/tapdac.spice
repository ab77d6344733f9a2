.subckt tapdac sp sn c0 c1 c2 c3 c4 c5 outp outn nbias vdd vss

* the latch outputs drive the steering pairs directly, so no gate lies between a decision and the
* current. a selected bit joins its two halves into the pair through the code switches, and an
* unselected bit sends one half to each side, so the common mode does not move with code. while the
* latch passes through q = qb = 1 both switches of a pair conduct and the current splits
* the switches run at about 50 ua a micron, so that at ss the unit sources keep 0.45 v across them

* bit 0, 1 unit
xsa0 half_a0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xsb0 half_b0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xca0 join0 c0 half_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code switch, triode
xcb0 join0 c0 half_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code switch, triode
xua0 outp cb0 half_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected half
xub0 outn cb0 half_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected half
xtp0 outp sp join0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering
xtn0 outn sn join0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering
xib0n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xib0p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* bit 1, 2 units
xsa1 half_a1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=2 mult=2 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xsb1 half_b1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=2 mult=2 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xca1 join1 c1 half_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code switch, triode
xcb1 join1 c1 half_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code switch, triode
xua1 outp cb1 half_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected half
xub1 outn cb1 half_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected half
xtp1 outp sp join1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering
xtn1 outn sn join1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering
xib1n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xib1p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* bit 2, 4 units
xsa2 half_a2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=4 mult=4 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xsb2 half_b2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=4 mult=4 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xca2 join2 c2 half_a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ code switch, 2 fingers, triode
xcb2 join2 c2 half_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ code switch, 2 fingers, triode
xua2 outp cb2 half_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected half
xub2 outn cb2 half_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected half
xtp2 outp sp join2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ steering, 2 fingers
xtn2 outn sn join2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ steering, 2 fingers
xib2n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xib2p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* bit 3, 8 units
xsa3 half_a3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=8 mult=8 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xsb3 half_b3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=8 mult=8 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xca3 join3 c3 half_a3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ code switch, 4 fingers, triode
xcb3 join3 c3 half_b3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ code switch, 4 fingers, triode
xua3 outp cb3 half_a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unselected half, 2 fingers
xub3 outn cb3 half_b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unselected half, 2 fingers
xtp3 outp sp join3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ steering, 4 fingers
xtn3 outn sn join3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ steering, 4 fingers
xib3n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xib3p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* bit 4, 16 units
xsa4 half_a4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=16 mult=16 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xsb4 half_b4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=16 mult=16 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xca4 join4 c4 half_a4 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68 $ code switch, 6 fingers, triode
xcb4 join4 c4 half_b4 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68 $ code switch, 6 fingers, triode
xua4 outp cb4 half_a4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unselected half, 4 fingers
xub4 outn cb4 half_b4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unselected half, 4 fingers
xtp4 outp sp join4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ steering, 8 fingers
xtn4 outn sn join4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ steering, 8 fingers
xib4n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xib4p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* bit 5, 32 units
xsa5 half_a5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=32 mult=32 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xsb5 half_b5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=2 m=32 mult=32 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ unit half, 5.4 ua, long for matching
xca5 join5 c5 half_a5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=12 ad=0.7308 as=0.8526 pd=8.52 ps=9.94 $ code switch, 12 fingers, triode
xcb5 join5 c5 half_b5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=12 ad=0.7308 as=0.8526 pd=8.52 ps=9.94 $ code switch, 12 fingers, triode
xua5 outp cb5 half_a5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unselected half, 8 fingers
xub5 outn cb5 half_b5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unselected half, 8 fingers
xtp5 outp sp join5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ steering, 16 fingers
xtn5 outn sn join5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ steering, 16 fingers
xib5n cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xib5p cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* wires
cw_outp outp vss 6f $ 30 um along the switch row to the summer
cw_outn outn vss 6f $ 30 um along the switch row to the summer
cw_outpn outp outn 1.5f $ the pair side by side over 30 um
cw_sp sp vss 9f $ 45 um from the opposite latch and along the steering row
cw_sn sn vss 9f $ 45 um from the opposite latch and along the steering row
cw_half_a0 half_a0 vss 1f $ 5 um over the unit array
cw_half_b0 half_b0 vss 1f $ 5 um over the unit array
cw_half_a1 half_a1 vss 1f $ 5 um over the unit array
cw_half_b1 half_b1 vss 1f $ 5 um over the unit array
cw_half_a2 half_a2 vss 1f $ 5 um over the unit array
cw_half_b2 half_b2 vss 1f $ 5 um over the unit array
cw_half_a3 half_a3 vss 2f $ 10 um over the unit array
cw_half_b3 half_b3 vss 2f $ 10 um over the unit array
cw_half_a4 half_a4 vss 4f $ 20 um over the unit array
cw_half_b4 half_b4 vss 4f $ 20 um over the unit array
cw_half_a5 half_a5 vss 8f $ 40 um over the unit array
cw_half_b5 half_b5 vss 8f $ 40 um over the unit array
cw_join0 join0 vss 1f $ 5 um, local to the pair
cw_join1 join1 vss 1f $ 5 um, local to the pair
cw_join2 join2 vss 1f $ 5 um, local to the pair
cw_join3 join3 vss 1f $ 5 um, local to the pair
cw_join4 join4 vss 1f $ 5 um, local to the pair
cw_join5 join5 vss 2f $ 10 um, local to the pair
cw_c0 c0 vss 6f $ 30 um of code bus
cw_cb0 cb0 vss 1f $ 5 um, local
cw_c1 c1 vss 6f $ 30 um of code bus
cw_cb1 cb1 vss 1f $ 5 um, local
cw_c2 c2 vss 6f $ 30 um of code bus
cw_cb2 cb2 vss 1f $ 5 um, local
cw_c3 c3 vss 6f $ 30 um of code bus
cw_cb3 cb3 vss 1f $ 5 um, local
cw_c4 c4 vss 6f $ 30 um of code bus
cw_cb4 cb4 vss 1f $ 5 um, local
cw_c5 c5 vss 6f $ 30 um of code bus
cw_cb5 cb5 vss 1f $ 5 um, local

.ends tapdac
