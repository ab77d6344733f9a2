refdac: monitor threshold at the summing node, every code of both signs

.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/refdac.spice
.include ../cells/slicer.spice

* the transient below steps at half a dwell and stops after 256 dwells
.param dwell = 20n
.param edge = 50p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
vpd pd 0 0
xbias iref pd nbias pbias vdd vss bias

* vref through 50 ohm with decoupling, at the pad's dc mid-level of about 0.71 vddq
vvref vref_src 0 {0.71*vddq}
rvref vref_src vref 50
cvref vref 0 10p

* dq servo
* an integrator moves dq until the monitor's summing node sits at the target, which is where the
* monitor slicer decides, so both monitor outputs are at their common mode as they are in use. the
* data summer beside it sees the same dq, and its output there is the threshold. the integrator has
* no slew limit, so the jump at the sign change settles within half a dwell like the others.
* dq is bounded to 0.6 v from vref by a tanh, because at tt and 25 c the unbounded servo started
* from an operating point with dq about 1 kv up, where the summers no longer respond
vtarget target 0 pulse(0.01 -0.01 {dwell/2} {edge} {edge} {dwell/2-edge} {dwell})
bservo 0 servo i = 3m*(v(target) - v(moutp) + v(moutn))
cservo servo 0 1p
rservo servo 0 1g
bdq dq_src 0 v = v(vref_src) + 0.6*tanh(v(servo)/0.6)
rdq dq_src dq 50

* monitor summer with its tap dac, the reference dac and the monitor slicer
xsum_mon dq vref moutp moutn nbias vdd vss summer
xtap_mon tsp tsn tc tc tc tc tc tc moutp moutn nbias vdd vss tapdac
xref sign c0 c1 c2 c3 c4 c5 c6 moutp moutn pbias vdd vss refdac
xslc_mon moutp moutn clk mslcp mslcn vdd vss slicer

* data summer with the same tap code and its slicer
xsum_data dq vref doutp doutn nbias vdd vss summer
xtap_data tsp tsn tc tc tc tc tc tc doutp doutn nbias vdd vss tapdac
xslc_data doutp doutn clk dslcp dslcn vdd vss slicer
vclk clk 0 0

* code counter
* every code is held for one dwell, with the target above balance in its first half and below in
* its second. bit b toggles every 2^b dwells and the sign after 128, all edges starting exactly on
* a half-dwell boundary, so the samples taken there see the settled state before the edge
vc0 c0_src 0 pulse(0 {vdd} {1*dwell} {edge} {edge} {1*dwell-edge} {2*dwell})
vc1 c1_src 0 pulse(0 {vdd} {2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vc2 c2_src 0 pulse(0 {vdd} {4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vc3 c3_src 0 pulse(0 {vdd} {8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
vc4 c4_src 0 pulse(0 {vdd} {16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
vc5 c5_src 0 pulse(0 {vdd} {32*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
vc6 c6_src 0 pulse(0 {vdd} {64*dwell} {edge} {edge} {64*dwell-edge} {128*dwell})
vsign sign_src 0 pulse(0 {vdd} {128*dwell} {edge} {edge} {256*dwell} {512*dwell})
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50
rc5 c5_src c5 50
rc6 c6_src c6 50
rsign sign_src sign 50

* tap at code 63, its sign against the reference's
* the reference's full scale of about 1.2 ma exceeds the 0.8 ma tail, so the pair alone could not
* balance it. the tap's 0.49 ma leaves the pair at most 0.7 ma at either end of the code
vtc tc 0 {vdd}
vtsp tsp_src 0 pulse(0 {vdd} {128*dwell} {edge} {edge} {256*dwell} {512*dwell})
vtsn tsn_src 0 pulse({vdd} 0 {128*dwell} {edge} {edge} {256*dwell} {512*dwell})
rtsp tsp_src tsp 50
rtsn tsn_src tsn 50

.control
set num_threads=1
let bad = 0

* one sample at the end of each half dwell, just before the next edge
* gear integration is used because trapezoidal integration leaves the servo ringing by a few
* hundred microvolts at the end of a half dwell, which is a tenth of a step
option method=gear
tran 10n 5120n
linearize
if length(time) <> 513
  echo "error: the run has $&length(time) samples, not 513"
  quit 1
end
let swing = v(vdd)[0]
let mon = v(moutp) - v(moutn)
let data = v(doutp) - v(doutn)
let common = (v(moutp) + v(moutn))/2
let drive = v(dq) - v(vref)
let word = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6))/swing
let sign_bit = v(sign)/swing

* one entry a code for each target
let mon_up = vector(256)
let mon_down = vector(256)
let data_up = vector(256)
let data_down = vector(256)
let cm_up = vector(256)
let cm_down = vector(256)
let drive_up = vector(256)
let drive_down = vector(256)
let code_up = vector(256)
let code_down = vector(256)
let sign_up = vector(256)
let sign_down = vector(256)
let k = 0
while k < 256
  let up = 2*k + 1
  let down = 2*k + 2
  let mon_up[k] = mon[up]
  let mon_down[k] = mon[down]
  let data_up[k] = data[up]
  let data_down[k] = data[down]
  let cm_up[k] = common[up]
  let cm_down[k] = common[down]
  let drive_up[k] = drive[up]
  let drive_down[k] = drive[down]
  let code_up[k] = word[up]
  let code_down[k] = word[down]
  let sign_up[k] = sign_bit[up]
  let sign_down[k] = sign_bit[down]
  let k = k + 1
end

* the decoded code and sign must follow the counter
let index = vector(256)
let want = index - 128*floor(index/128)
let want_sign = floor(index/128)
if vecmax(abs(code_up - want)) > 0.01 or vecmax(abs(code_down - want)) > 0.01
  echo "error: the decoded code does not follow the counter"
  let bad = bad + 1
end
if vecmax(abs(sign_up - want_sign)) > 0.01 or vecmax(abs(sign_down - want_sign)) > 0.01
  echo "error: the sign does not change between code 127 and 128"
  let bad = bad + 1
end
if abs(v(vref)[0] - 0.71*swing) > 0.001
  echo "error: vref is not at its level"
  let bad = bad + 1
end

* the servo must settle on its target within each half dwell, and dq stay near vref
let miss = vecmax(abs(mon_up - 0.01))
if vecmax(abs(mon_down + 0.01)) > miss
  let miss = vecmax(abs(mon_down + 0.01))
end
if miss > 0.001
  echo "error: the monitor misses its target by $&miss V"
  let bad = bad + 1
end
let reach = vecmax(abs(drive_up))
if vecmax(abs(drive_down)) > reach
  let reach = vecmax(abs(drive_down))
end
if reach > 0.55
  echo "error: dq reaches $&reach V from vref"
  let bad = bad + 1
end

* threshold where the monitor balances, by interpolation between the two targets
* the spans are not printed as a gain ratio. a bias node in the summers settles over some 50 ns
* and leaves the two halves of a dwell off by equal and opposite amounts, which cancels at balance
* but not in the spans
let span_mon = mon_up - mon_down
let span_data = data_up - data_down
if vecmin(span_mon) < 0.015 or vecmin(span_data) < 0.005
  echo "error: the summers do not follow dq at some code"
  let bad = bad + 1
end
if bad > 0
  echo "error: $&bad failed checks"
  quit 1
end
let threshold = data_down - span_data*mon_down/span_mon
let cm = (cm_up + cm_down)/2

* signed codes -127..127, with code 0 taken from sign 0
let positive = threshold[0,127]
let negative = threshold[129,255]
let step_pos = positive[1,127] - positive[0,126]
let step_neg = negative[0,125] - negative[1,126]
let step_zero = positive[0] - negative[0]
let range_pos_mv = 1000*(positive[127] - positive[0])
let range_neg_mv = 1000*(positive[0] - negative[126])
let range_mv = range_pos_mv
if range_neg_mv < range_mv
  let range_mv = range_neg_mv
end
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
let zero_split_mv = 1000*(threshold[128] - threshold[0])
let cm_top_v = cm[127]
let cm_bottom_v = cm[255]
let cm_zero_v = cm[0]
let cm_max_v = vecmax(cm)
let cm_min_v = vecmin(cm)
let source_headroom_mv = 1000*(swing - cm_max_v)
let dq_reach_mv = 1000*reach
let servo_miss_uv = 1e6*miss
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "range_mv = $&range_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "zero_split_mv = $&zero_split_mv"
echo "cm_top_v = $&cm_top_v"
echo "cm_bottom_v = $&cm_bottom_v"
echo "cm_zero_v = $&cm_zero_v"
echo "cm_max_v = $&cm_max_v"
echo "cm_min_v = $&cm_min_v"
echo "source_headroom_mv = $&source_headroom_mv"
echo "dq_reach_mv = $&dq_reach_mv"
echo "servo_miss_uv = $&servo_miss_uv"
.endc

.end
