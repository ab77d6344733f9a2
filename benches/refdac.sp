refdac: monitor reference at every code of both signs, each settled in a stepped transient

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

* reference dac and code counter, sign high for negative codes
* every code is held for one dwell. bit b toggles every 2^b dwells and the sign after 128, so the
* entries 0..127 hold codes 0..127 and 128..255 the codes 0..-127
.param dwell = 20n
.param edge = 50p
vsupply vdd vdd_ref 0
xref sign c0 c1 c2 c3 c4 c5 c6 refp refn pbias vdd_ref vss refdac
vc0 c0_src 0 pulse(0 {vdd} {1*dwell} {edge} {edge} {1*dwell-edge} {2*dwell})
vc1 c1_src 0 pulse(0 {vdd} {2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vc2 c2_src 0 pulse(0 {vdd} {4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vc3 c3_src 0 pulse(0 {vdd} {8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
vc4 c4_src 0 pulse(0 {vdd} {16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
vc5 c5_src 0 pulse(0 {vdd} {32*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
vc6 c6_src 0 pulse(0 {vdd} {64*dwell} {edge} {edge} {64*dwell-edge} {128*dwell})
vsign sign_src 0 pulse(0 {vdd} {128*dwell} {edge} {edge} {256*dwell} {512*dwell})
rsign sign_src sign 50
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50
rc5 c5_src c5 50
rc6 c6_src c6 50

.control
set num_threads=1

* the slicer tails float while the clock is low
option rshunt=1e10

* trapezoidal integration left the outputs ringing by about half a millivolt after a code change
option method=gear

let swing = vector(2)
let bad = 0

op
let swing[0] = v(vdd)
let swing[1] = i(vsupply)
destroy $curplot

* five samples a dwell, taken at 0.6 and 0.8 of each
tran 4n 5120n
linearize
if length(time) <> 1281
  echo "error: the run has $&length(time) samples, not 1281"
  quit 1
end
let count = 256
let threshold = vector(count)
let earlier = vector(count)
let cm = vector(count)
let decoded = vector(count)
let k = 0
while k < count
  let last = 5*k + 4
  let before = 5*k + 3
  let threshold[k] = v(refp)[last] - v(refn)[last]
  let earlier[k] = v(refp)[before] - v(refn)[before]
  let cm[k] = (v(refp)[last] + v(refn)[last])/2
  let decoded[k] = (v(c0)[last] + 2*v(c1)[last] + 4*v(c2)[last] + 8*v(c3)[last] + 16*v(c4)[last] + 32*v(c5)[last] + 64*v(c6)[last] + 128*v(sign)[last])/swing[0]
  let k = k + 1
end

* every code must have settled before its sample, to a fifteenth of the smallest step
let drift = vecmax(abs(threshold - earlier))
if drift > 300u
  echo "error: the reference still moves by $&drift V at the end of a dwell"
  let bad = bad + 1
end

* the pins must carry the code that was meant
let want = vector(count)
if vecmax(abs(decoded - want)) > 0.01
  echo "error: the code pins do not follow the counter"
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
let settle_uv = 1e6*drift
echo "settle_uv = $&settle_uv"
let supply_ua = 1e6*swing[1]
echo "supply_ua = $&supply_ua"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
.endc

.end
