deser28 with prbs7 even and odd streams at 800 Mb/s

.include ../cells/dff.spice
.include ../cells/deser.spice

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* the three cases run one after another on one deserialiser, the late and near cases only
* long enough for their few words, with late and trst chosen by alterparam between runs
.param late=0 trst=5.05n
.param nominal_level={vdd*(1-late)} late_level={vdd*late}

* supplies
vdut vdd 0 {vdd}
vbench vbuf 0 {vdd}
vgnd vss 0 0

* complementary clocks
vck_e clk_e_src 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
vck_o clk_o_src 0 pulse({vdd} 0 1n 30p 30p 595p 1250p)

* reset, released at 5.05 ns between a clk_e and a clk_o edge, or at 4.7 ns for the near case
* where the reset buffer, about 50 ps slower than the clock buffer at tt, brings rb within a
* few ps of the clk_e edge at 4.75 ns
vrst rb_src 0 pwl(0 0 {trst} 0 {trst+30p} {vdd})

* data, each bit about 250 ps or 500 ps after its clock edge in turn
vde de_src de_late pwl(
+ 0p 0 1250p 0 1280p {nominal_level} 6250p {nominal_level} 6280p 0 13750p 0 13780p {nominal_level} 15260p {nominal_level}
+ 15290p 0 21250p 0 21280p {nominal_level} 23750p {nominal_level} 23780p 0 28750p 0 28780p {nominal_level} 30260p {nominal_level}
+ 30290p 0 31250p 0 31280p {nominal_level} 32760p {nominal_level} 32790p 0 36250p 0 36280p {nominal_level} 41250p {nominal_level}
+ 41280p 0 43750p 0 43780p {nominal_level} 45260p {nominal_level} 45290p 0 48750p 0 48780p {nominal_level} 50260p {nominal_level}
+ 50290p 0 51250p 0 51280p {nominal_level} 53750p {nominal_level} 53780p 0 56250p 0 56280p {nominal_level} 60260p {nominal_level}
+ 60290p 0 61250p 0 61280p {nominal_level} 62760p {nominal_level} 62790p 0 63750p 0 63780p {nominal_level} 65260p {nominal_level}
+ 65290p 0 67760p 0 67790p {nominal_level} 73750p {nominal_level} 73780p 0 75260p 0 75290p {nominal_level} 76250p {nominal_level}
+ 76280p 0 81250p 0 81280p {nominal_level} 85260p {nominal_level} 85290p 0 88750p 0 88780p {nominal_level} 90260p {nominal_level}
+ 90290p 0 92760p 0 92790p {nominal_level} 93750p {nominal_level} 93780p 0 96250p 0 96280p {nominal_level}
+ )
vdo do_src do_late pwl(
+ 0p 0 1875p 0 1905p {nominal_level} 5885p {nominal_level} 5915p 0 9375p 0 9405p {nominal_level} 10885p {nominal_level}
+ 10915p 0 13385p 0 13415p {nominal_level} 14375p {nominal_level} 14405p 0 16875p 0 16905p {nominal_level} 19375p {nominal_level}
+ 19405p 0 20885p 0 20915p {nominal_level} 23385p {nominal_level} 23415p 0 24375p 0 24405p {nominal_level} 25885p {nominal_level}
+ 25915p 0 26875p 0 26905p {nominal_level} 29375p {nominal_level} 29405p 0 30885p 0 30915p {nominal_level} 35885p {nominal_level}
+ 35915p 0 36875p 0 36905p {nominal_level} 39375p {nominal_level} 39405p 0 43385p 0 43415p {nominal_level} 45885p {nominal_level}
+ 45915p 0 46875p 0 46905p {nominal_level} 48385p {nominal_level} 48415p 0 50885p 0 50915p {nominal_level} 51875p {nominal_level}
+ 51905p 0 53385p 0 53415p {nominal_level} 56875p {nominal_level} 56905p 0 58385p 0 58415p {nominal_level} 61875p {nominal_level}
+ 61905p 0 64375p 0 64405p {nominal_level} 66875p {nominal_level} 66905p 0 69375p 0 69405p {nominal_level} 70885p {nominal_level}
+ 70915p 0 71875p 0 71905p {nominal_level} 73385p {nominal_level} 73415p 0 74375p 0 74405p {nominal_level} 75885p {nominal_level}
+ 75915p 0 76875p 0 76905p {nominal_level} 85885p {nominal_level} 85915p 0 93385p 0 93415p {nominal_level} 94375p {nominal_level}
+ 94405p 0
+ )

* late data in series, each bit about 560 ps or 590 ps after its clock edge, still 660 ps before the next
vlate_de de_late 0 pwl(
+ 0p 0 1560p 0 1590p {late_level} 6560p {late_level} 6590p 0 14060p 0
+ 14090p {late_level} 15340p {late_level} 15370p 0 21560p 0 21590p {late_level} 24060p {late_level}
+ 24090p 0 29060p 0 29090p {late_level} 30340p {late_level} 30370p 0 31560p 0
+ 31590p {late_level} 32840p {late_level} 32870p 0 36560p 0 36590p {late_level} 41560p {late_level}
+ 41590p 0 44060p 0 44090p {late_level} 45340p {late_level} 45370p 0 49060p 0
+ 49090p {late_level} 50340p {late_level} 50370p 0 51560p 0 51590p {late_level} 54060p {late_level}
+ 54090p 0 56560p 0 56590p {late_level} 60340p {late_level} 60370p 0 61560p 0
+ 61590p {late_level} 62840p {late_level} 62870p 0 64060p 0 64090p {late_level} 65340p {late_level}
+ 65370p 0 67840p 0 67870p {late_level} 74060p {late_level} 74090p 0 75340p 0
+ 75370p {late_level} 76560p {late_level} 76590p 0 81560p 0 81590p {late_level} 85340p {late_level}
+ 85370p 0 89060p 0 89090p {late_level} 90340p {late_level} 90370p 0 92840p 0
+ 92870p {late_level} 94060p {late_level} 94090p 0 96560p 0 96590p {late_level}
+ )
vlate_do do_late 0 pwl(
+ 0p 0 2215p 0 2245p {late_level} 5935p {late_level} 5965p 0 9715p 0
+ 9745p {late_level} 10935p {late_level} 10965p 0 13435p 0 13465p {late_level} 14715p {late_level}
+ 14745p 0 17215p 0 17245p {late_level} 19715p {late_level} 19745p 0 20935p 0
+ 20965p {late_level} 23435p {late_level} 23465p 0 24715p 0 24745p {late_level} 25935p {late_level}
+ 25965p 0 27215p 0 27245p {late_level} 29715p {late_level} 29745p 0 30935p 0
+ 30965p {late_level} 35935p {late_level} 35965p 0 37215p 0 37245p {late_level} 39715p {late_level}
+ 39745p 0 43435p 0 43465p {late_level} 45935p {late_level} 45965p 0 47215p 0
+ 47245p {late_level} 48435p {late_level} 48465p 0 50935p 0 50965p {late_level} 52215p {late_level}
+ 52245p 0 53435p 0 53465p {late_level} 57215p {late_level} 57245p 0 58435p 0
+ 58465p {late_level} 62215p {late_level} 62245p 0 64715p 0 64745p {late_level} 67215p {late_level}
+ 67245p 0 69715p 0 69745p {late_level} 70935p {late_level} 70965p 0 72215p 0
+ 72245p {late_level} 73435p {late_level} 73465p 0 74715p 0 74745p {late_level} 75935p {late_level}
+ 75965p 0 77215p 0 77245p {late_level} 85935p {late_level} 85965p 0 93435p 0
+ 93465p {late_level} 94715p {late_level} 94745p 0
+ )

* deserialiser with its buffers and loads
rck_e clk_e_src clk_e_in 50
rck_o clk_o_src clk_o_in 50
xck_e1 clk_e_in clk_e_mid vbuf vss bench_inv wn=2 wp=4
xck_e2 clk_e_mid clk_e vbuf vss bench_inv wn=6 wp=12
xck_o1 clk_o_in clk_o_mid vbuf vss bench_inv wn=2 wp=4
xck_o2 clk_o_mid clk_o vbuf vss bench_inv wn=6 wp=12
rrst rb_src rb_in 50
xrst1 rb_in rb_mid vbuf vss bench_inv wn=1 wp=2
xrst2 rb_mid rb vbuf vss bench_inv wn=4 wp=8
rde de_src de_in 50
rdo do_src do_in 50
xde1 de_in de_mid vbuf vss bench_inv wn=1 wp=2
xde2 de_mid de vbuf vss bench_inv wn=2 wp=4
xdo1 do_in do_mid vbuf vss bench_inv wn=1 wp=2
xdo2 do_mid do vbuf vss bench_inv wn=2 wp=4
xdut de do clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd vss deser28
xl0 w0 f0 vbuf vss bench_inv
xl1 w1 f1 vbuf vss bench_inv
xl2 w2 f2 vbuf vss bench_inv
xl3 w3 f3 vbuf vss bench_inv
xl4 w4 f4 vbuf vss bench_inv
xl5 w5 f5 vbuf vss bench_inv
xl6 w6 f6 vbuf vss bench_inv
xl7 w7 f7 vbuf vss bench_inv
xlw wclk fw vbuf vss bench_inv
cr0 w0 vss 10f
cr1 w1 vss 10f
cr2 w2 vss 10f
cr3 w3 vss 10f
cr4 w4 vss 10f
cr5 w5 vss 10f
cr6 w6 vss 10f
cr7 w7 vss 10f
crw wclk vss 10f

.save v(clk_e) v(clk_o) v(rb) v(de) v(do) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vdut)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* nominal case over the whole stream
* the step may grow to 200 ps between edges, which kept the word latency and data delays
* within 2 ps of the default 50 ps ceiling
tran 50p 98n 0 200p

* supply current of deser28 over the compared words
meas tran idd avg i(vdut) from=12.5n to=92.5n
let idd_ua = -idd * 1e6
echo "deser_idd_ua = $&idd_ua"
wrdata deser_waves.txt v(clk_e) v(clk_o) v(rb) v(de) v(do) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
destroy all

* late data and reset near a clk_e edge, four words each after the first
alterparam late=1
reset
tran 50p 36n 0 200p
wrdata deser_waves_late.txt v(clk_e) v(clk_o) v(rb) v(de) v(do) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
destroy all
alterparam late=0
alterparam trst=4.7n
reset
tran 50p 36n 0 200p
wrdata deser_waves_near.txt v(clk_e) v(clk_o) v(rb) v(de) v(do) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
.endc

.end
