.subckt clkdiv clk rb wclk vdd vss

* two-stage johnson counter
xff1 wclkb clk rb q1 vdd vss dff
xff2 q1 clk rb q2 vdd vss dff

* feedback and output drive
xm1 wclkb q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output stage
xm2 wclkb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility
xm3 wclk wclkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight clock pins and the route
xm4 wclk wclkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice n for mobility

cw_wclkb wclkb vss 0.5f $ 3 um
cw_wclk wclk vss 16f $ 80 um across both capture rows
.ends


.subckt deser14 d clk wclk rb q0 q1 q2 q3 vdd vss

* shift register
xs0 d clk rb s0 vdd vss dff
xs1 s0 clk rb s1 vdd vss dff
xs2 s1 clk rb s2 vdd vss dff
xs3 s2 clk rb s3 vdd vss dff

* capture, oldest bit on q0
xc0 s3 wclk rb q0 vdd vss dff
xc1 s2 wclk rb q1 vdd vss dff
xc2 s1 wclk rb q2 vdd vss dff
xc3 s0 wclk rb q3 vdd vss dff

cw_s0 s0 vss 2f $ 10 um
cw_s1 s1 vss 2f $ 10 um
cw_s2 s2 vss 2f $ 10 um
cw_s3 s3 vss 2f $ 10 um
cw_clk clk vss 6f $ 30 um along the shift register
.ends


.subckt deser28 de do clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd vss

* each stream is sampled on the next edge of its own clock, 750 ps after
* its latest change and 250 ps before its earliest
xre de clk_e rb re vdd vss dff

* reset synchroniser for the divider
* rb is released on clk_o, half a period from every clk_e edge, so a release of rb close to a
* clk_e edge can no longer start the word clock on either of two edges
xsync1 vdd clk_o rb sync vdd vss dff
xsync2 sync clk_o rb rbs vdd vss dff

* both shift registers run on clk_o while wclk follows clk_e, so every
* capture lands half a clock period from a shift
xeven re clk_o wclk rb w0 w2 w4 w6 vdd vss deser14
xodd do clk_o wclk rb w1 w3 w5 w7 vdd vss deser14

xdiv clk_e rbs wclk vdd vss clkdiv

cw_re re vss 2f $ 10 um
cw_clk_e clk_e vss 4f $ 20 um to the divider
cw_sync sync vss 1f $ 5 um
cw_rbs rbs vss 2f $ 10 um to the divider
.ends


.subckt deser_monitor dm clk_e clk_o rb wclk m0 m1 m2 m3 vdd vss

* the monitor stream is retimed and shifted as the even stream is in deser28, so
* m0..m3 land on the same wclk edge as w0, w2, w4 and w6
xre dm clk_e rb re vdd vss dff
xshift re clk_o wclk rb m0 m1 m2 m3 vdd vss deser14

cw_re re vss 2f $ 10 um
cw_clk_e clk_e vss 2f $ 10 um to the retiming flip-flop
cw_wclk wclk vss 8f $ 40 um, the capture row beside the even and odd rows
.ends
