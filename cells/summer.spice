.subckt summer inp inn outp outn nbias vdd vss

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=4.9 $ 700 ohm with heads
xrn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=4.9 $ 700 ohm with heads

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vov keeps the tail saturated at ss
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vov keeps the tail saturated at ss

* tail
* the tail is 0.8 ma rather than 1.2 ma because the tap dac adds 0.24 ma to each load, and the
* summing node must stay above 1.15 v at ss with the resistors 19% high
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 m=20 mult=20 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 0.8 ma, short for a small nbias load

* wires
cw_outp outp vss 5f $ 25 um to the slicer and tap dac
cw_outn outn vss 5f $ 25 um to the slicer and tap dac

.ends summer
