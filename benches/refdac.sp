refdac: monitor reference at every code of both signs, from a dc sweep

.include ../cells/bias.spice
.include ../cells/refdac.spice
.include ../cells/mslicer.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
vpd pd 0 0
xbias iref pd nbias pbias vdd vss bias

* the monitor slicer's reference pair as load, its signal pair on a bench level at the summer's
* common mode, its clock low
vsum sum 0 {vdd - 0.37}
xmon sum sum refp refn clk mon_p mon_n vdd vss mslicer
vclk clk 0 0

* reference dac and its code pins, sign high for negative codes
* sweep entries 0..127 hold codes 0..127 and 128..255 the codes 0..-127
vsupply vdd vdd_ref 0
xref sign c0 c1 c2 c3 c4 c5 c6 refp refn pbias vdd_ref vss refdac
vcode index 0 0
bsign sign_src 0 v = {vdd}*floor((v(index) + 0.5)/128)
bc0 c0_src 0 v = {vdd}*(floor((v(index) + 0.5)/1) - 2*floor((v(index) + 0.5)/2))
bc1 c1_src 0 v = {vdd}*(floor((v(index) + 0.5)/2) - 2*floor((v(index) + 0.5)/4))
bc2 c2_src 0 v = {vdd}*(floor((v(index) + 0.5)/4) - 2*floor((v(index) + 0.5)/8))
bc3 c3_src 0 v = {vdd}*(floor((v(index) + 0.5)/8) - 2*floor((v(index) + 0.5)/16))
bc4 c4_src 0 v = {vdd}*(floor((v(index) + 0.5)/16) - 2*floor((v(index) + 0.5)/32))
bc5 c5_src 0 v = {vdd}*(floor((v(index) + 0.5)/32) - 2*floor((v(index) + 0.5)/64))
bc6 c6_src 0 v = {vdd}*(floor((v(index) + 0.5)/64) - 2*floor((v(index) + 0.5)/128))
rsign sign_src sign 50
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50
rc5 c5_src c5 50
rc6 c6_src c6 50

* output network near its common mode and the monitor slicer's precharge levels as the start of
* every operating point
* under signoff's hsa setting every point of a dc sweep starts from the devices' junction guesses,
* and from there newton reached the dac's outputs (at tt and -40 c) and the slicer's output
* inverters (at ff and -40 c) only through gmin stepping, at most codes
.nodeset v(xref.loadp)={vdd - 0.17} v(xref.loadn)={vdd - 0.17} v(xref.dacp)={vdd - 0.35} v(xref.dacn)={vdd - 0.35}
+ v(xref.midp)={vdd - 0.35} v(xref.midn)={vdd - 0.35} v(refp)={vdd - 0.35} v(refn)={vdd - 0.35}
+ v(xmon.regen_p)={vdd} v(xmon.regen_n)={vdd} v(xmon.foot_p)={vdd} v(xmon.foot_n)={vdd}
+ v(xmon.buf_p)=0 v(xmon.buf_n)=0 v(mon_p)={vdd} v(mon_n)={vdd}

.control
set num_threads=1

* the slicer tails float while the clock is low
option rshunt=1e10

let swing = vector(2)
let bad = 0

op
let swing[0] = v(vdd)
let swing[1] = i(vsupply)
destroy $curplot

dc vcode 0 255 1
let count = 256
let points = length(v(refp))
if points <> count
  echo "error: the sweep has $&points points, not 256"
  quit 1
end
let threshold = v(refp) - v(refn)
let cm = (v(refp) + v(refn))/2
let decoded = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(sign))/swing[0]

* the pins must carry the code that was meant
if vecmax(abs(decoded - v(index))) > 0.01
  echo "error: the code pins do not follow the sweep"
  let bad = bad + 1
end
if bad > 0
  echo "error: $&bad failed checks"
  quit 1
end

* signed codes -127..127, with code 0 taken from sign 0
let positive = threshold[0,127]
let negative = threshold[129,255]
let step_pos = positive[1,127] - positive[0,126]
let step_neg = negative[0,125] - negative[1,126]
let step_zero = positive[0] - negative[0]
let step_max_mv = 1000*vecmax(step_pos)
if 1000*vecmax(step_neg) > step_max_mv
  let step_max_mv = 1000*vecmax(step_neg)
end
if 1000*step_zero > step_max_mv
  let step_max_mv = 1000*step_zero
end
let step_min_mv = 1000*vecmin(step_pos)
if 1000*vecmin(step_neg) < step_min_mv
  let step_min_mv = 1000*vecmin(step_neg)
end
if 1000*step_zero < step_min_mv
  let step_min_mv = 1000*step_zero
end
let range_pos_mv = 1000*(positive[127] - positive[0])
let range_neg_mv = 1000*(positive[0] - negative[126])
let range_mv = range_pos_mv
if range_neg_mv < range_mv
  let range_mv = range_neg_mv
end
let zero_mv = 1000*positive[0]
let zero_split_mv = 1000*(threshold[128] - threshold[0])
let cm_min_v = vecmin(cm)
let cm_max_v = vecmax(cm)
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "range_mv = $&range_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "zero_mv = $&zero_mv"
echo "zero_split_mv = $&zero_split_mv"
let supply_ua = 1e6*swing[1]
echo "supply_ua = $&supply_ua"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
rusage time
.endc

.end
