monitor: monitor threshold at its decision against the reference, beside the even data slicer

.include ../cells/esd.spice
.include ../cells/term.spice
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/refdac.spice
.include ../cells/slicer.spice
.include ../cells/mslicer.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/rx_dq.spice

* the deck makes two transients of the same circuit. in the first (mode 0) the clocks are low, the
* reference code counts through all 256 entries and the pad ramps once for each sign, which gives
* the reference at every code and the summer's transfer. in the second (mode 1) clk_e runs and a
* bench search moves the pad from the transfer's first guess until the monitor balances, 12
* cycles at each of 9 listed codes, so the threshold is read at the monitor's own decisions with
* the data slicer deciding beside it
.param dwell = 10n
.param period = 1.25n
.param start = 3n
.param segment = {12*period}
.param first_step = 0.2

* supplies
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vss vss 0 0
vmode mode 0 0

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
vpd pd_src 0 0
rpd pd_src pd 50

* vref through 50 ohm with decoupling
vvref vref_src 0 {0.71*vddq}
rvref vref_src vref 50
cvref vref 0 10p

* clk_e in the second run, clk_o held low so the odd latch keeps its state
* the clock, window and reset pulses start after 1 s in the first run, because their breakpoints
* would cost it some 60000 time points, and the second run moves them to the start
vclock clock 0 pulse(0 {vdd} 1 50p 50p {period/2 - 50p} {period})
bclke clk_e_src 0 v = v(mode)*v(clock)
rclke clk_e_src clk_e 50
vclko clk_o_src 0 0
rclko clk_o_src clk_o 50

* tap at full code
vtap tap_src 0 {vdd}
rt0 tap_src t0 50
rt1 tap_src t1 50
rt2 tap_src t2 50
rt3 tap_src t3 50
rt4 tap_src t4 50
rt5 tap_src t5 50

* reference code
* entry 0..127 is code 0..127 and entry 128..255 the sign with magnitude 0..127. in the first run a
* counter steps the entry every dwell, in the second the entry comes from the list
vlist list 0 pwl(0 255 17.375n 255 17.425n 224 32.375n 224 32.425n 160 47.375n 160 47.425n 136 62.375n 136
+ 62.425n 0 77.375n 0 77.425n 8 92.375n 8 92.425n 32 107.375n 32 107.425n 96 122.375n 96 122.425n 127)
vc0 count0 0 pulse(0 {vdd} {1*dwell} 50p 50p {1*dwell - 50p} {2*dwell})
vc1 count1 0 pulse(0 {vdd} {2*dwell} 50p 50p {2*dwell - 50p} {4*dwell})
vc2 count2 0 pulse(0 {vdd} {4*dwell} 50p 50p {4*dwell - 50p} {8*dwell})
vc3 count3 0 pulse(0 {vdd} {8*dwell} 50p 50p {8*dwell - 50p} {16*dwell})
vc4 count4 0 pulse(0 {vdd} {16*dwell} 50p 50p {16*dwell - 50p} {32*dwell})
vc5 count5 0 pulse(0 {vdd} {32*dwell} 50p 50p {32*dwell - 50p} {64*dwell})
vc6 count6 0 pulse(0 {vdd} {64*dwell} 50p 50p {64*dwell - 50p} {128*dwell})
vc7 count7 0 pulse(0 {vdd} {128*dwell} 50p 50p {256*dwell} {512*dwell})
bsign sign 0 v = floor((v(list) + 0.25)/128)
bmag mag 0 v = v(list) - 128*v(sign)
brs rs_src 0 v = v(mode) < 0.5 ? v(count7) : {vdd}*v(sign)
br0 r0_src 0 v = v(mode) < 0.5 ? v(count0) : {vdd}*(floor(v(mag) + 0.25) - 2*floor((v(mag) + 0.25)/2))
br1 r1_src 0 v = v(mode) < 0.5 ? v(count1) : {vdd}*(floor((v(mag) + 0.25)/2) - 2*floor((v(mag) + 0.25)/4))
br2 r2_src 0 v = v(mode) < 0.5 ? v(count2) : {vdd}*(floor((v(mag) + 0.25)/4) - 2*floor((v(mag) + 0.25)/8))
br3 r3_src 0 v = v(mode) < 0.5 ? v(count3) : {vdd}*(floor((v(mag) + 0.25)/8) - 2*floor((v(mag) + 0.25)/16))
br4 r4_src 0 v = v(mode) < 0.5 ? v(count4) : {vdd}*(floor((v(mag) + 0.25)/16) - 2*floor((v(mag) + 0.25)/32))
br5 r5_src 0 v = v(mode) < 0.5 ? v(count5) : {vdd}*(floor((v(mag) + 0.25)/32) - 2*floor((v(mag) + 0.25)/64))
br6 r6_src 0 v = v(mode) < 0.5 ? v(count6) : {vdd}*(floor((v(mag) + 0.25)/64) - 2*floor((v(mag) + 0.25)/128))
rrs rs_src rs 50
rr0 r0_src r0 50
rr1 r1_src r1 50
rr2 r2_src r2 50
rr3 r3_src r3 50
rr4 r4_src r4 50
rr5 r5_src r5 50
rr6 r6_src r6 50

* odd decision against the reference's sign
* the tap then moves the even summer towards the threshold, which the pair alone could not reach
* at full code. a bench nfet sets the held odd latch, pulling low the side that it already holds low.
* at 1 um it could not overcome the latch's keeper in a transient
bclear clear 0 v = {vdd} - v(rs_src)
bpreset preset 0 v = v(rs_src)
xclear qo clear vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreset qob preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the even and monitor latches are set for the operating point and then released
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rhold hold_src hold 50
xhold_e qeb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_m qmb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad drive
* a 40 ohm driver at vref's level plus a ramp in the first run, or plus the first guess (base, set
* for each listed code before the second run) and the search's x
vramp ramp 0 pwl(0 -0.6 1280n 0.6 1280.05n -0.6 2560n 0.6)
vbase base 0 pwl(0 0 1n 0)
bdrive drive 0 v = {0.5167*vddq} + (v(mode) < 0.5 ? v(ramp) : v(base) + v(x))
rdrive drive pad 40

* balance search
* in cycle n of a segment, 0.5 ns after the clk_e edge, x moves by first_step/2^(n-1) against the
* monitor's decision, for n from 1 to 10, and at the start of a segment x returns to 0. the first
* cycle has no move because the reference is still settling from the code change, and the last
* has none so that its edge sees the settled balance
bcycle cycle 0 v = floor((time - {start})/{period} + 1m) - 12*floor((time - {start} + 0.6n)/{segment})
bstep step 0 v = time > {start - 0.7n} && v(cycle) > 0.5 && v(cycle) < 10.5 ? {first_step}*pow(0.5, v(cycle) - 1) : 0
vwindow window 0 pulse(0 1 1 10p 10p 80p {period})
vreset reset 0 pulse(0 1 1 10p 10p 300p {segment})
bsearch 0 x i = v(mode)*1p*v(step)*(1 - 2*v(qm)/{vdd})*v(window)/90p - 50m*v(reset)*v(x)
cx x 0 1p
rx x 0 1g

xrx pad vref iref pd clk_e clk_o t0 t1 t2 t3 t4 t5 qe qeb qo qob sume_p sume_n sumo_p sumo_n
+ rs r0 r1 r2 r3 r4 r5 r6 qm qmb refm_p refm_n vddq vdd vss rx_dq

* monitor latch load, the retiming flip-flop of deser_monitor
xretime qm clk_e vdd retimed vdd vss dff

.control
set num_threads=1

* the slicer tails float while the clock is low
option rshunt=1e10

* klu gives the default solver's solution at the same time points, and the clocked search in half the time
option klu

* trapezoidal integration left the reference ringing by about half a millivolt after a code change
option method=gear

let listed = vector(9)
let listed[0] = -127
let listed[1] = -96
let listed[2] = -32
let listed[3] = -8
let listed[4] = 0
let listed[5] = 8
let listed[6] = 32
let listed[7] = 96
let listed[8] = 127
let count = 256
let reference = vector(count)
let earlier = vector(count)
let ref_cm = vector(count)
let decoded = vector(count)
let swing = vector(2)
let kept = vector(2)
let listed_entry = vector(9)
let listed_ref = vector(9)
let guess = vector(9)
let wrong = 0*vector(255)
let ordered = vector(255)
let bad = 0

* first run, five samples a dwell
save v(qo) v(sume_p) v(sume_n) v(refm_p) v(refm_n) v(rs) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(ramp) v(vdd)
tran 2n 2560n
linearize
if length(time) <> 1281
  echo "error: the first run has $&length(time) samples, not 1281"
  quit 1
end
let swing[0] = v(vdd)[0]
let summed = v(sume_p) - v(sume_n)
let drive = v(ramp)
let k = 0
while k < count
  let last = 5*k + 4
  let reference[k] = v(refm_p)[last] - v(refm_n)[last]
  let earlier[k] = v(refm_p)[last - 1] - v(refm_n)[last - 1]
  let ref_cm[k] = (v(refm_p)[last] + v(refm_n)[last])/2
  let decoded[k] = (v(r0)[last] + 2*v(r1)[last] + 4*v(r2)[last] + 8*v(r3)[last] + 16*v(r4)[last] + 32*v(r5)[last] + 64*v(r6)[last] + 128*v(rs)[last])/swing[0]
  let k = k + 1
end
if vecmax(abs(decoded - vector(count))) > 0.01
  echo "error: the code pins do not follow the counter"
  let bad = bad + 1
end
let kept[0] = vecmax(abs(reference - earlier))
if kept[0] > 2m
  let drift_mv = 1000*kept[0]
  echo "error: the reference still moves by $&drift_mv mV at the end of a dwell"
  let bad = bad + 1
end

* first guess for each listed code, where the summer's transfer for its sign meets the reference
* the first 10 samples of each half are left out while the ramp returns
let j = 0
while j < 9
  let code = listed[j]
  let negative = 0
  if code < 0
    let negative = 1
  end
  let listed_entry[j] = code + negative*(128 - 2*code)
  let target = reference[listed_entry[j]]
  let listed_ref[j] = target
  let found = 0
  let i = 640*negative + 10
  while i < 640*negative + 639 and found = 0
    if (summed[i] - target)*(summed[i + 1] - target) <= 0 and summed[i + 1] <> summed[i]
      let guess[j] = drive[i] + (drive[i + 1] - drive[i])*(target - summed[i])/(summed[i + 1] - summed[i])
      let found = 1
    end
    let i = i + 1
  end
  if found = 0
    echo "the summer's transfer does not reach the reference of code $&code, so its search starts at the transfer's end"
    let guess[j] = drive[640*negative + 639]
    if abs(summed[640*negative + 10] - target) < abs(summed[640*negative + 639] - target)
      let guess[j] = drive[640*negative + 10]
    end
  end
  let j = j + 1
end
if bad > 0
  echo "error: $&bad failed checks"
  quit 1
end

* order of the reference over every code
* a code counts once if its threshold lies on the wrong side of zero for its sign or not above the
* code below it. a reference out of order is already a failure of the row, so the deck then prints
* the count and stops before the clocked search, which costs about twice the first run
let step = 0
while step < 255
  let signed = step - 127
  if signed >= 0
    let ordered[step] = reference[signed]
  else
    let ordered[step] = reference[128 - signed]
  end
  if signed <> 0 and ordered[step]*signed <= 0
    let wrong[step] = 1
  end
  if step > 0
    if ordered[step] <= ordered[step - 1]
      let wrong[step] = 1
    end
  end
  let step = step + 1
end
let code_order_errors = floor(255*mean(wrong) + 0.5)
if code_order_errors > 0
  echo "the reference is out of order at $&code_order_errors codes, so the listed codes are not searched"
  let ref_order_errors = code_order_errors
  let ref_cm_min_v = vecmin(ref_cm)
  let ref_drift_uv = 1e6*kept[0]
  echo "ref_order_errors = $&ref_order_errors"
  echo "ref_cm_min_v = $&ref_cm_min_v"
  echo "ref_drift_uv = $&ref_drift_uv"
  rusage time
  quit 0
end

destroy $curplot

* second run, the first guesses held for each segment
let base = vector(34)
let base[0] = 0
let base[1] = guess[0]
let j = 1
while j < 9
  let at = 3n + j*15n - 0.6n
  let base[4*j - 2] = at - 25p
  let base[4*j - 1] = guess[j - 1]
  let base[4*j] = at + 25p
  let base[4*j + 1] = guess[j]
  let j = j + 1
end
alter @vbase[pwl] = base
alter vmode dc = 1
let pulse_vector = vector(7)
let pulse_vector[1] = swing[0]
let pulse_vector[2] = 3n - 25p
let pulse_vector[3] = 50p
let pulse_vector[4] = 50p
let pulse_vector[5] = 625p - 50p
let pulse_vector[6] = 1.25n
alter @vclock[pulse] = pulse_vector
let pulse_vector[1] = 1
let pulse_vector[2] = 3.5n
let pulse_vector[3] = 10p
let pulse_vector[4] = 10p
let pulse_vector[5] = 80p
alter @vwindow[pulse] = pulse_vector
let pulse_vector[2] = 2.4n
let pulse_vector[5] = 300p
let pulse_vector[6] = 15n
alter @vreset[pulse] = pulse_vector
save v(sume_p) v(sume_n) v(refm_p) v(refm_n) v(qm) v(qe) v(x) v(vdd)
tran 25p 138.000n 0 1n
linearize
if length(time) <> 5521
  echo "error: the second run has $&length(time) samples, not 5521"
  quit 1
end

* samples of the second run, 25 ps apart: the edge of cycle g is sample 120 + 50 g
let listed_count = length(listed)
let threshold = vector(listed_count)
let applied = vector(listed_count)
let sum_cm = vector(listed_count)
let mon_cm = vector(listed_count)
let balanced = 0*vector(listed_count)
let data_high = 0*vector(listed_count)
let half = swing[0]/2
let j = 0
while j < listed_count
  let final = 120 + 50*(12*j + 11) - 1
  let threshold[j] = v(sume_p)[final] - v(sume_n)[final]
  let applied[j] = v(refm_p)[final] - v(refm_n)[final]
  let sum_cm[j] = (v(sume_p)[final] + v(sume_n)[final])/2
  let mon_cm[j] = (v(refm_p)[final] + v(refm_n)[final])/2
  let highs = 0
  let n = 1
  while n < 11
    if v(qm)[120 + 50*(12*j + n) + 24] > half
      let highs = highs + 1
    end
    let n = n + 1
  end
  if highs > 0 and highs < 10
    let balanced[j] = 1
  end
  if v(qe)[final + 25] > half
    let data_high[j] = 1
  end
  let j = j + 1
end

* the clocked pairs' gate charge moves the reference's outputs as it moves the summing node, so the
* reference before an edge differs by a few millivolts from the first run's, and the scale is taken
* against the first run's, which is what the reference's own table gives
let ref_kick_mv = 1000*vecmax(abs(applied - listed_ref))
if bad > 0
  echo "error: $&bad failed checks"
  quit 1
end

* gain match
* the scale of a listed code beyond 32 is its threshold's distance from the threshold at 32 of the
* same sign over its reference's distance from the reference there, and the figure is the largest
* of 100*|scale - 1|. the data slicer fires firmly beside a balanced monitor and moves the summing
* node by a few tens of millivolts of its own, which sets in between codes 0 and 32, so the offset
* from the reference is printed on its own
let zero = 0
let j = 0
while j < listed_count
  if listed[j] = 0
    let zero = j
  end
  let j = j + 1
end
let deviation = 0*vector(listed_count)
let offset = 0*vector(listed_count)
let j = 0
while j < listed_count
  let offset[j] = (threshold[j] - listed_ref[j]) - (threshold[zero] - listed_ref[zero])
  let base = -1
  let k = 0
  while k < listed_count
    if listed[k] = 32 and listed[j] > 32
      let base = k
    end
    if listed[k] = -32 and listed[j] < -32
      let base = k
    end
    let k = k + 1
  end
  if base >= 0
    let deviation[j] = 100*abs((threshold[j] - threshold[base])/(listed_ref[j] - listed_ref[base]) - 1)
  end
  let j = j + 1
end
let gain_match_pct = vecmax(deviation)
let offset_mv = 1000*vecmax(abs(offset))

* order of the thresholds over the listed codes from the second run, added to the first run's
* count, and a listed code also counts if the monitor never decided both ways during its search
let j = 0
while j < listed_count
  let step = listed[j] + 127
  if listed[j] <> 0 and threshold[j]*listed[j] <= 0
    let wrong[step] = 1
  end
  if j > 0
    if threshold[j] <= threshold[j - 1]
      let wrong[step] = 1
    end
  end
  if balanced[j] = 0
    let wrong[step] = 1
  end
  let j = j + 1
end
let ref_order_errors = floor(255*mean(wrong) + 0.5)
let unbalanced = floor(listed_count*(1 - mean(balanced)) + 0.5)

let j = 0
while j < listed_count
  let code = listed[j]
  let threshold_mv = 1000*threshold[j]
  let reference_mv = 1000*listed_ref[j]
  let deviation_pct = deviation[j]
  let offset_code_mv = 1000*offset[j]
  let decided_high = data_high[j]
  echo "code $&code: threshold $&threshold_mv mV, reference $&reference_mv mV, offset $&offset_code_mv mV, scale error $&deviation_pct %, data decision $&decided_high"
  let j = j + 1
end
let threshold_top_mv = 1000*threshold[listed_count - 1]
let threshold_bottom_mv = 1000*threshold[0]
let threshold_zero_mv = 1000*threshold[zero]
let cm_track_mv = 1000*vecmax(abs(mon_cm - sum_cm))
let ref_cm_min_v = vecmin(ref_cm)
let summer_cm_v = mean(sum_cm)
let ref_drift_uv = 1e6*kept[0]
if unbalanced > 0
  echo "$&unbalanced listed codes do not balance, so no gain match is printed"
else
  echo "gain_match_pct = $&gain_match_pct"
end
echo "ref_order_errors = $&ref_order_errors"
echo "offset_mv = $&offset_mv"
echo "threshold_top_mv = $&threshold_top_mv"
echo "threshold_bottom_mv = $&threshold_bottom_mv"
echo "threshold_zero_mv = $&threshold_zero_mv"
echo "cm_track_mv = $&cm_track_mv"
echo "ref_cm_min_v = $&ref_cm_min_v"
echo "summer_cm_v = $&summer_cm_v"
echo "ref_drift_uv = $&ref_drift_uv"
echo "ref_kick_mv = $&ref_kick_mv"
rusage time
.endc

.end
