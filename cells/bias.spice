.subckt bias iref pd nbias pbias vdd vss

* reference diode
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=13 mult=13 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 13 units of 1.3/2 um, 50 ua
xlink iref nbias vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ about 100 ohm, 1 ns with the mirror gates

* power-down
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xnoff nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks iref with nbias near vss
xpoff pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pbias at vdd in power-down

* wake-up kick
* iref alone takes about 100 ns to charge the 10 pf of mirror gates in two summers and two tap dacs, so a pfet
* charges nbias until two unit halves sink more than a 1 to 2 ua pull-up, and iref then sets the final value
xsense sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=2 mult=2 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two unit halves, trips below final
xload sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 to 2 ua pull-up
xsinvn kickb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsinvp kickb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xken kick_en pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no kick in power-down
xkick nbias kickb kick_en vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 to 0.3 ma, stops before final

* pfet reference leg
xmn pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=7 mult=7 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 7 unit halves, 27 ua
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long pfet diode for the reference dac

* wires
cw_nbias nbias vss 10f $ route to two summers and two tap dacs
cw_pbias pbias vss 4f $ route to the reference dac

.ends bias
