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


* clock phases shared by a row of four flip-flops, each device four times a dff's own
.subckt rowclk clk clkb clkp vdd vss
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ sixteen tg gates, and the clock sees four dff inputs
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ twice n for mobility
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ sixteen tg gates
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ twice n for mobility
cw_clkb clkb vss 2.4f $ 12 um along the row
cw_clkp clkp vss 2.4f $ 12 um along the row
.ends


* dff on its row's clock phases, without reset
.subckt rowff d clkb clkp q vdd vss

* master, open while clk is low
xm1 d clkb a vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ input pass, small load on d
xm2 d clkp a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the high level
xm3 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the dff's series pair
xm4 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the dff's pull-up
xm5 f b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm6 f b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm7 f clkp a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass, minimum
xm8 f clkb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass, minimum

* slave, open while clk is high
xm9 b clkp c vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ sets clock to q
xm10 b clkb c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the high level
xm11 q c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives next stage and wire
xm12 q c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility
xm13 g q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm14 g q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm15 g clkb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass, minimum
xm16 g clkp c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper pass, as the dff's

cw_a a vss 0.3f $ 1.5 um
cw_b b vss 0.4f $ 2 um
cw_c c vss 0.3f $ 1.5 um
cw_q q vss 0.8f $ 4 um to the cell edge
.ends


* dff on its row's clock phases
.subckt rowffr d clkb clkp rb q vdd vss

* master, open while clk is low
xm5 d clkb a vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ input pass, small load on d
xm6 d clkp a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the high level
xm7 b a x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xm8 x1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xm9 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one of two parallel
xm10 b rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-up
xm11 f b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm12 f b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm13 f clkp a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass, minimum
xm14 f clkb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass, minimum

* slave, open while clk is high
xm15 b clkp c vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ sets clock to q
xm16 b clkb c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the high level
xm17 q c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives next stage and wire
xm18 q c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility
xm19 g q x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm20 x2 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm21 g q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xm22 g rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds c high in reset
xm23 g clkb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass, minimum
xm24 g clkp c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes reset high to c

cw_a a vss 0.3f $ 1.5 um
cw_b b vss 0.4f $ 2 um
cw_c c vss 0.3f $ 1.5 um
cw_q q vss 0.8f $ 4 um to the cell edge
.ends


.subckt deser14 d clk wclk rb q0 q1 q2 q3 vdd vss

* shift register
* without reset, because the only word that can hold bits shifted in before the release of rb is the
* first after it, which is never read
xsclk clk sclkb sclkp vdd vss rowclk
xs0 d sclkb sclkp s0 vdd vss rowff
xs1 s0 sclkb sclkp s1 vdd vss rowff
xs2 s1 sclkb sclkp s2 vdd vss rowff
xs3 s2 sclkb sclkp s3 vdd vss rowff

* capture, oldest bit on q0
xcclk wclk cclkb cclkp vdd vss rowclk
xc0 s3 cclkb cclkp rb q0 vdd vss rowffr
xc1 s2 cclkb cclkp rb q1 vdd vss rowffr
xc2 s1 cclkb cclkp rb q2 vdd vss rowffr
xc3 s0 cclkb cclkp rb q3 vdd vss rowffr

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
