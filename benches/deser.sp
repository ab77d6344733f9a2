deser28 with prbs7 even and odd streams at 800 Mb/s

.include ../cells/dff.spice
.include ../cells/deser.spice

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* the two cases run one after another on one deserialiser, the late case only long enough for its
* few words; the late data and the near release are copied into the sources from sources of their
* own, so that no reset clears the analysis time

* supplies
vdut vdd 0 {vdd}
vbench vbuf 0 {vdd}
vgnd vss 0 0

* complementary clocks
vck_e clk_e_src 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
vck_o clk_o_src 0 pulse({vdd} 0 1n 30p 30p 595p 1250p)

* reset, released at 5.05 ns between a clk_e and a clk_o edge, or at 4.745 ns for the late case
* where the reset buffer, a few ps slower than the clock buffer at tt, brings rb within a few ps
* of the clk_e edge at 4.75 ns
vrst rb_src 0 pwl(0 0 5.05n 0 5.08n {vdd})
vrst_near rb_near 0 pwl(0 0 4.745n 0 4.775n {vdd}) td=1u

* data, each bit about 250 ps or 500 ps after its clock edge in turn
vde de_src 0 pwl(
+ 0p 0 1250p 0 1280p {vdd} 6250p {vdd} 6280p 0 13750p 0 13780p {vdd} 15260p {vdd}
+ 15290p 0 21250p 0 21280p {vdd} 23750p {vdd} 23780p 0 28750p 0 28780p {vdd} 30260p {vdd}
+ 30290p 0 31250p 0 31280p {vdd} 32760p {vdd} 32790p 0 36250p 0 36280p {vdd} 41250p {vdd}
+ 41280p 0 43750p 0 43780p {vdd} 45260p {vdd} 45290p 0 48750p 0 48780p {vdd} 50260p {vdd}
+ 50290p 0 51250p 0 51280p {vdd} 53750p {vdd} 53780p 0 56250p 0 56280p {vdd} 60260p {vdd}
+ 60290p 0 61250p 0 61280p {vdd} 62760p {vdd} 62790p 0 63750p 0 63780p {vdd} 65260p {vdd}
+ 65290p 0 67760p 0 67790p {vdd} 73750p {vdd} 73780p 0 75260p 0 75290p {vdd} 76250p {vdd}
+ 76280p 0 81250p 0 81280p {vdd} 85260p {vdd} 85290p 0 88750p 0 88780p {vdd} 90260p {vdd}
+ 90290p 0 92760p 0 92790p {vdd} 93750p {vdd} 93780p 0 96250p 0 96280p {vdd}
+ )
vdo do_src 0 pwl(
+ 0p 0 1875p 0 1905p {vdd} 5885p {vdd} 5915p 0 9375p 0 9405p {vdd} 10885p {vdd}
+ 10915p 0 13385p 0 13415p {vdd} 14375p {vdd} 14405p 0 16875p 0 16905p {vdd} 19375p {vdd}
+ 19405p 0 20885p 0 20915p {vdd} 23385p {vdd} 23415p 0 24375p 0 24405p {vdd} 25885p {vdd}
+ 25915p 0 26875p 0 26905p {vdd} 29375p {vdd} 29405p 0 30885p 0 30915p {vdd} 35885p {vdd}
+ 35915p 0 36875p 0 36905p {vdd} 39375p {vdd} 39405p 0 43385p 0 43415p {vdd} 45885p {vdd}
+ 45915p 0 46875p 0 46905p {vdd} 48385p {vdd} 48415p 0 50885p 0 50915p {vdd} 51875p {vdd}
+ 51905p 0 53385p 0 53415p {vdd} 56875p {vdd} 56905p 0 58385p 0 58415p {vdd} 61875p {vdd}
+ 61905p 0 64375p 0 64405p {vdd} 66875p {vdd} 66905p 0 69375p 0 69405p {vdd} 70885p {vdd}
+ 70915p 0 71875p 0 71905p {vdd} 73385p {vdd} 73415p 0 74375p 0 74405p {vdd} 75885p {vdd}
+ 75915p 0 76875p 0 76905p {vdd} 85885p {vdd} 85915p 0 93385p 0 93415p {vdd} 94375p {vdd}
+ 94405p 0
+ )

* late data, each bit about 560 ps or 590 ps after its clock edge, still 660 ps before the next
* the stored sources are delayed past the end of every run so that their corners add no breakpoints,
* and alter copies their points without the delay
vlate_de de_late 0 pwl(
+ 0p 0 1560p 0 1590p {vdd} 6560p {vdd} 6590p 0 14060p 0
+ 14090p {vdd} 15340p {vdd} 15370p 0 21560p 0 21590p {vdd} 24060p {vdd}
+ 24090p 0 29060p 0 29090p {vdd} 30340p {vdd} 30370p 0 31560p 0
+ 31590p {vdd} 32840p {vdd} 32870p 0 36560p 0 36590p {vdd} 41560p {vdd}
+ 41590p 0 44060p 0 44090p {vdd} 45340p {vdd} 45370p 0 49060p 0
+ 49090p {vdd} 50340p {vdd} 50370p 0 51560p 0 51590p {vdd} 54060p {vdd}
+ 54090p 0 56560p 0 56590p {vdd} 60340p {vdd} 60370p 0 61560p 0
+ 61590p {vdd} 62840p {vdd} 62870p 0 64060p 0 64090p {vdd} 65340p {vdd}
+ 65370p 0 67840p 0 67870p {vdd} 74060p {vdd} 74090p 0 75340p 0
+ 75370p {vdd} 76560p {vdd} 76590p 0 81560p 0 81590p {vdd} 85340p {vdd}
+ 85370p 0 89060p 0 89090p {vdd} 90340p {vdd} 90370p 0 92840p 0
+ 92870p {vdd} 94060p {vdd} 94090p 0 96560p 0 96590p {vdd}
+ ) td=1u
vlate_do do_late 0 pwl(
+ 0p 0 2215p 0 2245p {vdd} 5935p {vdd} 5965p 0 9715p 0
+ 9745p {vdd} 10935p {vdd} 10965p 0 13435p 0 13465p {vdd} 14715p {vdd}
+ 14745p 0 17215p 0 17245p {vdd} 19715p {vdd} 19745p 0 20935p 0
+ 20965p {vdd} 23435p {vdd} 23465p 0 24715p 0 24745p {vdd} 25935p {vdd}
+ 25965p 0 27215p 0 27245p {vdd} 29715p {vdd} 29745p 0 30935p 0
+ 30965p {vdd} 35935p {vdd} 35965p 0 37215p 0 37245p {vdd} 39715p {vdd}
+ 39745p 0 43435p 0 43465p {vdd} 45935p {vdd} 45965p 0 47215p 0
+ 47245p {vdd} 48435p {vdd} 48465p 0 50935p 0 50965p {vdd} 52215p {vdd}
+ 52245p 0 53435p 0 53465p {vdd} 57215p {vdd} 57245p 0 58435p 0
+ 58465p {vdd} 62215p {vdd} 62245p 0 64715p 0 64745p {vdd} 67215p {vdd}
+ 67245p 0 69715p 0 69745p {vdd} 70935p {vdd} 70965p 0 72215p 0
+ 72245p {vdd} 73435p {vdd} 73465p 0 74715p 0 74745p {vdd} 75935p {vdd}
+ 75965p 0 77215p 0 77245p {vdd} 85935p {vdd} 85965p 0 93435p 0
+ 93465p {vdd} 94715p {vdd} 94745p 0
+ ) td=1u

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

* late data with reset released near a clk_e edge, four words after the first
* the stored sources are read into the const plot, which destroy keeps
setplot const
let late_de = @vlate_de[pwl]
let late_do = @vlate_do[pwl]
let near_rst = @vrst_near[pwl]
alter @vde[pwl] = late_de
alter @vdo[pwl] = late_do
alter @vrst[pwl] = near_rst
tran 50p 36n 0 200p
wrdata deser_waves_late.txt v(clk_e) v(clk_o) v(rb) v(de) v(do) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
rusage time
.endc

.end
