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


* clock phases shared by a group of flip-flops, each device the dff's own times the group's size
.subckt rowclk clk clkb clkp vdd vss flops=4
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w={0.65*flops} l=0.15 ad={0.1885*flops} as={0.1885*flops} pd={1.3*flops+0.58} ps={1.3*flops+0.58} $ four tg gates a flip-flop
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w={1.3*flops} l=0.15 ad={0.377*flops} as={0.377*flops} pd={2.6*flops+0.58} ps={2.6*flops+0.58} $ twice n for mobility
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w={0.65*flops} l=0.15 ad={0.1885*flops} as={0.1885*flops} pd={1.3*flops+0.58} ps={1.3*flops+0.58} $ four tg gates a flip-flop
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w={1.3*flops} l=0.15 ad={0.377*flops} as={0.377*flops} pd={2.6*flops+0.58} ps={2.6*flops+0.58} $ twice n for mobility
cw_clkb clkb vss {0.6f*flops} $ 3 um a flip-flop
cw_clkp clkp vss {0.6f*flops} $ 3 um a flip-flop
.ends


* dff on shared clock phases, without reset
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


* dff on shared clock phases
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


* four-bit shift row and its capture row, oldest bit on q0
.subckt deser14 d sclkb sclkp cclkb cclkp q0 q1 q2 q3 vdd vss

* shift
xs0 d sclkb sclkp s0 vdd vss rowff
xs1 s0 sclkb sclkp s1 vdd vss rowff
xs2 s1 sclkb sclkp s2 vdd vss rowff
xs3 s2 sclkb sclkp s3 vdd vss rowff

* capture
xc0 s3 cclkb cclkp q0 vdd vss rowff
xc1 s2 cclkb cclkp q1 vdd vss rowff
xc2 s1 cclkb cclkp q2 vdd vss rowff
xc3 s0 cclkb cclkp q3 vdd vss rowff

cw_s0 s0 vss 2f $ 10 um
cw_s1 s1 vss 2f $ 10 um
cw_s2 s2 vss 2f $ 10 um
cw_s3 s3 vss 2f $ 10 um
.ends


.subckt deser28 de do clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd vss

* each stream is sampled on the next edge of its own clock, 750 ps after
* its latest change and 250 ps before its earliest
xreclk clk_e reclkb reclkp vdd vss rowclk flops=1
xre de reclkb reclkp re vdd vss rowff

* reset synchroniser for the divider
* rb is released on clk_o, half a period from every clk_e edge, so a release of rb close to a
* clk_e edge can no longer start the word clock on either of two edges
xsyncclk clk_o syncclkb syncclkp vdd vss rowclk flops=2
xsync1 vdd syncclkb syncclkp rb sync vdd vss rowffr
xsync2 sync syncclkb syncclkp rb rbs vdd vss rowffr

* both shift rows run on clk_o while wclk follows clk_e, so every
* capture lands half a clock period from a shift
* the even and odd rows lie side by side and share their shift and capture phases
* no row is reset, because every capture overwrites the whole word and the first word after the
* release of rb, the only one that can hold bits from before it, is never read
xsclk clk_o sclkb sclkp vdd vss rowclk flops=8
xcclk wclk cclkb cclkp vdd vss rowclk flops=8
xeven re sclkb sclkp cclkb cclkp w0 w2 w4 w6 vdd vss deser14
xodd do sclkb sclkp cclkb cclkp w1 w3 w5 w7 vdd vss deser14

xdiv clk_e rbs wclk vdd vss clkdiv

cw_re re vss 2f $ 10 um
cw_clk_e clk_e vss 4f $ 20 um to the divider
cw_clk_o clk_o vss 12f $ 60 um along both shift rows
cw_sync sync vss 1f $ 5 um
cw_rbs rbs vss 2f $ 10 um to the divider
.ends


.subckt deser_monitor dm clk_e clk_o rb wclk m0 m1 m2 m3 vdd vss

* the monitor stream is retimed and shifted as the even stream is in deser28, so
* m0..m3 land on the same wclk edge as w0, w2, w4 and w6
* rb is kept as a port, and nothing here is reset, for the reasons given in deser28
xreclk clk_e reclkb reclkp vdd vss rowclk flops=1
xre dm reclkb reclkp re vdd vss rowff
xsclk clk_o sclkb sclkp vdd vss rowclk flops=4
xcclk wclk cclkb cclkp vdd vss rowclk flops=4
xshift re sclkb sclkp cclkb cclkp m0 m1 m2 m3 vdd vss deser14

cw_re re vss 2f $ 10 um
cw_clk_e clk_e vss 2f $ 10 um to the retiming flip-flop
cw_clk_o clk_o vss 6f $ 30 um along the shift row
cw_wclk wclk vss 8f $ 40 um, the capture row beside the even and odd rows
.ends
