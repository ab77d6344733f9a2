dline taken from code 0 to 127 and back and across coarse boundaries both ways, with a skewed code bus and an asynchronous load

.include ../cells/dff.spice
.include ../cells/deser.spice
.include ../cells/slicer.spice
.include ../cells/clksplit.spice
.include ../cells/dline.spice

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* supplies, the line on its own
vline vdd_line 0 {vdd}
vdut vdd 0 {vdd}
vgnd vss 0 0

* 800 MHz strobe
vstrobe strobe_src 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
rstrobe strobe_src strobe_in 50
xst1 strobe_in strobe_mid vdd vss bench_inv wn=1 wp=2
xst2 strobe_mid in vdd vss bench_inv wn=2 wp=4

* word clock reset, released early
vrst rb_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rb_src rb_in 50
xrst rb_in rb vdd vss bench_inv

* code bus, 22 settings every 5781 ps, so the load edge moves five eighths of a strobe period from one
* setting to the next and visits eight phases. Each source carries the complement, since one bench
* inverter stands behind it.
vc0 c0_src 0 pwl(
+ 0p {vdd} 11781p {vdd} 11831p 0 23344p 0 23394p {vdd} 29125p {vdd}
+ 29175p 0 34906p 0 34956p {vdd} 40688p {vdd} 40738p 0 46469p 0
+ 46519p {vdd} 52250p {vdd} 52300p 0 58031p 0 58081p {vdd} 63812p {vdd}
+ 63862p 0 69594p 0 69644p {vdd} 75375p {vdd} 75425p 0 86938p 0
+ 86988p {vdd} 92719p {vdd} 92769p 0 104281p 0 104331p {vdd}
+ 110062p {vdd} 110112p 0 121625p 0 121675p {vdd} 127406p {vdd}
+ 127456p 0
+ )
rc0 c0_src c0_in 50
xc0 c0_in c0 vdd vss bench_inv
vc1 c1_src 0 pwl(
+ 0p {vdd} 11981p {vdd} 12031p 0 23544p 0 23594p {vdd} 35106p {vdd}
+ 35156p 0 46669p 0 46719p {vdd} 58231p {vdd} 58281p 0 69794p 0
+ 69844p {vdd} 75575p {vdd} 75625p 0 87138p 0 87188p {vdd} 92919p {vdd}
+ 92969p 0 104481p 0 104531p {vdd} 110262p {vdd} 110312p 0 121825p 0
+ 121875p {vdd} 127606p {vdd} 127656p 0
+ )
rc1 c1_src c1_in 50
xc1 c1_in c1 vdd vss bench_inv
vc2 c2_src 0 pwl(
+ 0p {vdd} 11841p {vdd} 11891p 0 23404p 0 23454p {vdd} 46529p {vdd}
+ 46579p 0 69654p 0 69704p {vdd} 75435p {vdd} 75485p 0 86998p 0
+ 87048p {vdd} 92779p {vdd} 92829p 0 104341p 0 104391p {vdd}
+ 110122p {vdd} 110172p 0 121685p 0 121735p {vdd} 127466p {vdd}
+ 127516p 0
+ )
rc2 c2_src c2_in 50
xc2 c2_in c2 vdd vss bench_inv
vc3 c3_src 0 pwl(
+ 0p {vdd} 11921p {vdd} 11971p 0 23484p 0 23534p {vdd} 69734p {vdd}
+ 69784p 0 75515p 0 75565p {vdd} 81296p {vdd} 81346p 0 87078p 0
+ 87128p {vdd} 92859p {vdd} 92909p 0 104421p 0 104471p {vdd}
+ 110202p {vdd} 110252p 0 115984p 0 116034p {vdd} 121765p {vdd}
+ 121815p 0 127546p 0 127596p {vdd}
+ )
rc3 c3_src c3_in 50
xc3 c3_in c3 vdd vss bench_inv
vc4 c4_src 0 pwl(
+ 0p {vdd} 11881p {vdd} 11931p 0 23444p 0 23494p {vdd} 81256p {vdd}
+ 81306p 0 87038p 0 87088p {vdd} 92819p {vdd} 92869p 0 104381p 0
+ 104431p {vdd} 110162p {vdd} 110212p 0
+ )
rc4 c4_src c4_in 50
xc4 c4_in c4 vdd vss bench_inv
vc5 c5_src 0 pwl(
+ 0p {vdd} 11801p {vdd} 11851p 0 23364p 0 23414p {vdd} 86958p {vdd}
+ 87008p 0 92739p 0 92789p {vdd} 98520p {vdd} 98570p 0 104301p 0
+ 104351p {vdd} 110082p {vdd} 110132p 0
+ )
rc5 c5_src c5_in 50
xc5 c5_in c5 vdd vss bench_inv
vc6 c6_src 0 pwl(
+ 0p {vdd} 11961p {vdd} 12011p 0 23524p 0 23574p {vdd} 104461p {vdd}
+ 104511p 0 110242p 0 110292p {vdd} 116024p {vdd} 116074p 0
+ )
rc6 c6_src c6_in 50
xc6 c6_in c6 vdd vss bench_inv

* load, raised once the bus has settled and held for three and a half strobe periods
vload load_src 0 pwl(
+ 0p {vdd} 6450p {vdd} 6500p 0 10825p 0 10875p {vdd} 12231p {vdd}
+ 12281p 0 16606p 0 16656p {vdd} 18012p {vdd} 18062p 0 22388p 0
+ 22438p {vdd} 23794p {vdd} 23844p 0 28169p 0 28219p {vdd} 29575p {vdd}
+ 29625p 0 33950p 0 34000p {vdd} 35356p {vdd} 35406p 0 39731p 0
+ 39781p {vdd} 41138p {vdd} 41188p 0 45512p 0 45562p {vdd} 46919p {vdd}
+ 46969p 0 51294p 0 51344p {vdd} 52700p {vdd} 52750p 0 57075p 0
+ 57125p {vdd} 58481p {vdd} 58531p 0 62856p 0 62906p {vdd} 64262p {vdd}
+ 64312p 0 68638p 0 68688p {vdd} 70044p {vdd} 70094p 0 74419p 0
+ 74469p {vdd} 75825p {vdd} 75875p 0 80200p 0 80250p {vdd} 81606p {vdd}
+ 81656p 0 85981p 0 86031p {vdd} 87388p {vdd} 87438p 0 91762p 0
+ 91812p {vdd} 93169p {vdd} 93219p 0 97544p 0 97594p {vdd} 98950p {vdd}
+ 99000p 0 103325p 0 103375p {vdd} 104731p {vdd} 104781p 0 109106p 0
+ 109156p {vdd} 110512p {vdd} 110562p 0 114888p 0 114938p {vdd}
+ 116294p {vdd} 116344p 0 120669p 0 120719p {vdd} 122075p {vdd}
+ 122125p 0 126450p 0 126500p {vdd} 127856p {vdd} 127906p 0 132231p 0
+ 132281p {vdd}
+ )
rload load_src load_in 50
xload load_in load vdd vss bench_inv

xdut in out c0 c1 c2 c3 c4 c5 c6 load vdd_line vss dline
xsplit out clk_e clk_o vdd vss clksplit
xdiv clk_e rb wclk vdd vss clkdiv

* the idle strobe holds each thermometer flip-flop's dynamic master shut, so its node floats at the
* operating point and the 10 gohm shunt against leakage picks the line's state. That failed gmin and
* source stepping at ff and -40 c. The state nodes are held at code 0 with load low instead.
.ic v(xdut.xbit1.xm)={vdd} v(xdut.xbit2.xm)={vdd} v(xdut.xbit3.xm)={vdd} v(xdut.xbit4.xm)={vdd}
+ v(xdut.xbit5.xm)={vdd} v(xdut.xbit6.xm)={vdd} v(xdut.xbit7.xm)={vdd} v(xdut.xbit8.xm)={vdd}
+ v(xdut.xbit9.xm)={vdd} v(xdut.xbit10.xm)={vdd} v(xdut.xbit11.xm)={vdd} v(xdut.xbit12.xm)={vdd}
+ v(xdut.xbit13.xm)={vdd} v(xdut.xbit14.xm)={vdd} v(xdut.xbit15.xm)={vdd}
.ic v(xdut.xlf0.m)=0 v(xdut.xlf1.m)=0 v(xdut.xlf2.m)=0 v(xdut.xsync1.c)={vdd} v(xdut.xsync2.c)={vdd}

* slicer clocks, and the capture rows on the word clock
vsum_p sum_p 0 {vdd-0.40}
vsum_n sum_n 0 {vdd-0.45}
xslce sum_p sum_n clk_e slce_p slce_n vdd vss slicer
xslco sum_p sum_n clk_o slco_p slco_n vdd vss slicer
cwclk wclk vss 10f

.save v(in) v(out) v(clk_e) v(wclk) v(load) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(vdd_line) i(vline)
* the line taps, so the check can count whole periods across a jump of many codes
.save v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
.save v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11)
.save v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)

.control
set num_threads=1
* klu misses the operating point while the idle trim plates float, so every node gets a 10 Gohm shunt
option klu
option rshunt=1e10

* 1 na and 100 uv of tolerance take 6% of the newton iterations and move clk_e by 0.2 ps
option abstol=1e-9 vntol=1e-4

* should gmin and source stepping fail, the operating point is a 100 ns transient in 1 ns steps,
* because the default 10 us one in 100 ns steps took minutes at some corners
optran 1 1 1 1n 100n 0
tran 20p 137.188n

* average power of the line
meas tran line_current avg i(vline) from=5n to=136.188n
meas tran line_volts avg v(vdd_line) from=5n to=136.188n
let line_power_uw = -line_current * line_volts * 1e6
if (line_power_uw > 0)
  echo "line_power_uw = $&line_power_uw"
end

set wr_singlescale
set wr_vecnames
wrdata dline_waves.txt v(in) v(out) v(clk_e) v(wclk) v(load) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)

* the codes in the order they were set, for the check
* code 127 is loaded twice, because the jump from 0 reaches clk_e about one edge before the next update
echo 0 127 127 0 1 2 3 4 5 6 7 8 7 31 32 31 63 64 63 119 120 119 > dline_codes.txt
rusage time
.endc

.end
