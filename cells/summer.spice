.subckt summer inp inn outp outn nbias vdd vss

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm with heads, sets the dfe loop time constant
xrn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm with heads, sets the dfe loop time constant

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low vgs, lifts the tail node at ss
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low vgs, lifts the tail node at ss

* local tail bias
* nbias comes from a 1.3/2 um diode with about 0.27 v of overdrive, and a tail on that gate leaves
* saturation when vref is low at ss, so the tail gate is remade here from a wide diode
xmr pref nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=8 mult=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ eight bias unit halves, 31 ua
xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xpm tbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the reference, 62 ua
xnd tbias tbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four tail units, about 0.1 v overdrive

* tail
* the tail is 0.8 ma rather than 1.2 ma because the tap dac adds about 0.34 ma to each load, and the
* summing node must stay above 1.15 v at ss with the resistors 19% high
xmt tail tbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 m=56 mult=56 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.8 ma, long against the tail node swing

* wires
cw_outp outp vss 5f $ 25 um to the slicer and tap dac
cw_outn outn vss 5f $ 25 um to the slicer and tap dac
cw_tail tail vss 6f $ 30 um across the pair and tail
cw_tbias tbias vss 8f $ 40 um along the tail fingers
cw_pref pref vss 1f $ 5 um
cw_inp inp vss 2f $ 10 um over the pair gates
cw_inn inn vss 2f $ 10 um over the pair gates
cw_nbias nbias vss 1f $ 5 um to the mirror

.ends summer
