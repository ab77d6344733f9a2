monitor: monitor summer gain against the even data summer, every reference code

.include ../cells/esd.spice
.include ../cells/term.spice
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/refdac.spice
.include ../cells/slicer.spice
.include ../cells/srlatch.spice
.include ../cells/rx_dq.spice

* supplies
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vss vss 0 0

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

* pad driver of 40 ohm into the 60 ohm termination
vdrive drive 0 {0.5167*vddq}
rdrive drive pad 40

* clocks low, slicers in precharge
vclk clk_src 0 0
rclk_e clk_src clk_e 50
rclk_o clk_src clk_o 50

* tap at full code
vtap tap_src 0 {vdd}
rt0 tap_src t0 50
rt1 tap_src t1 50
rt2 tap_src t2 50
rt3 tap_src t3 50
rt4 tap_src t4 50
rt5 tap_src t5 50

* reference code, sign high for negative codes
vrs rs_src 0 0
vr0 r0_src 0 0
vr1 r1_src 0 0
vr2 r2_src 0 0
vr3 r3_src 0 0
vr4 r4_src 0 0
vr5 r5_src 0 0
vr6 r6_src 0 0
rrs rs_src rs 50
rr0 r0_src r0 50
rr1 r1_src r1 50
rr2 r2_src r2 50
rr3 r3_src r3 50
rr4 r4_src r4 50
rr5 r5_src r5 50
rr6 r6_src r6 50

* decisions
* with the clocks low every latch only holds, and a latch left to the solver can sit at its
* metastable point, where no dc point converges without gmin stepping. a small nfet on one output
* of each latch sets it, pulling low the side that the latch already holds low, so it carries no
* current at the operating point. the odd decision sets the tap against the reference's sign, so
* that the pair balances the full code
vclear clear_src 0 {vdd}
rclear clear_src clear 50
vpreset preset_src 0 0
rpreset preset_src preset 50
vhold hold_src 0 {vdd}
rhold hold_src hold 50
xclear qo clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreset qob preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_e qeb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_m qmb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrx pad vref iref pd clk_e clk_o t0 t1 t2 t3 t4 t5 qe qeb qo qob sume_p sume_n sumo_p sumo_n
+ rs r0 r1 r2 r3 r4 r5 r6 qm qmb summ_p summ_n vddq vdd vss rx_dq

.control
set num_threads=1

* the slicer tails and the nand stack nodes of the reference dac float in a dc solution, and
* without a shunt on every node most operating points needed gmin stepping
option rshunt=1e10

* entries 0..127 hold codes 0..127 and entries 128..254 codes -1..-127
let count = 255
let code = vector(count)
let threshold = vector(count)
let balance = vector(count)
let gain_mon = vector(count)
let gain_data = vector(count)
let cm = vector(count)
let balanced = 0*vector(count) + 1
let low = vector(6)
let high = vector(6)
let scan = vector(21)
let swing = vector(2)
let center = vector(2)
let bad = 0
let fine = 0.004
let entry = 0

op
let swing[0] = v(vdd)
let center[0] = v(drive)
destroy $curplot

while entry < count
  let negative = 0
  let magnitude = entry
  if entry > 127
    let negative = 1
    let magnitude = entry - 127
  end
  let code[entry] = magnitude*(1 - 2*negative)
  let rest = magnitude
  foreach name vr0 vr1 vr2 vr3 vr4 vr5 vr6
    let level = swing[0]*(rest - 2*floor(rest/2))
    set level = "$&level"
    alter $name dc = $level
    let rest = floor(rest/2)
  end
  let level = swing[0]*negative
  set level = "$&level"
  alter vrs dc = $level
  alter vpreset dc = $level
  let level = swing[0]*(1 - negative)
  set level = "$&level"
  alter vclear dc = $level

  * first guess of the balancing drive
  * the first code of each sign is bracketed on a coarse scan, every other one starts on the line
  * through the two codes before it
  if entry = 0 or entry = 128
    let k = 0
    let guess = center[0]
    while k < 21
      let level = center[0] - 1 + 0.1*k
      set level = "$&level"
      alter vdrive dc = $level
      op
      let scan[k] = v(summ_p) - v(summ_n)
      destroy $curplot
      if k > 0
        if scan[k - 1] <= 0 and scan[k] > 0
          let guess = center[0] - 1 + 0.1*(k - 1) - 0.1*scan[k - 1]/(scan[k] - scan[k - 1])
        end
      end
      let k = k + 1
    end
  else
    let guess = balance[entry - 1]
    if entry > 1 and entry <> 129
      let guess = 2*balance[entry - 1] - balance[entry - 2]
    end
  end
  if guess < center[0] - 1
    let guess = center[0] - 1
  end
  if guess > center[0] + 1
    let guess = center[0] + 1
  end

  * two points a fine step apart, moved by the secant until they bracket the balance
  * low and high hold drive, monitor, data, pad, common mode and odd decision
  * once a code of a sign fails to balance, the larger codes of that sign are counted as failed
  * without a search
  let found = 0
  let tries = 0
  if entry > 0 and entry <> 128
    if balanced[entry - 1] = 0
      let tries = 6
    end
  end
  while found = 0 and tries < 6
    let low[0] = guess - fine/2
    let high[0] = guess + fine/2
    let level = low[0]
    set level = "$&level"
    alter vdrive dc = $level
    op
    let low[1] = v(summ_p) - v(summ_n)
    let low[2] = v(sume_p) - v(sume_n)
    let low[3] = v(pad)
    let low[4] = (v(summ_p) + v(summ_n))/2
    let low[5] = v(qo)/swing[0]
    destroy $curplot
    let level = high[0]
    set level = "$&level"
    alter vdrive dc = $level
    op
    let high[1] = v(summ_p) - v(summ_n)
    let high[2] = v(sume_p) - v(sume_n)
    let high[3] = v(pad)
    let high[4] = (v(summ_p) + v(summ_n))/2
    let high[5] = v(qo)/swing[0]
    destroy $curplot
    if low[1] <= 0 and high[1] > 0
      let found = 1
    else
      if high[1] > low[1]
        let guess = low[0] - fine*low[1]/(high[1] - low[1])
      else
        let tries = 6
      end

      * a balance beyond the coarse scan's drive range is not searched, because a drive far
      * outside the rails fails the operating point in every method at ss
      if guess < center[0] - 1 or guess > center[0] + 1
        let tries = 6
      end
    end
    let tries = tries + 1
  end
  if found = 0
    let which = code[entry]
    echo "unbalanced code $&which"
    let balanced[entry] = 0
  end
  if found = 1 and (abs(low[5] - negative) > 0.01 or abs(high[5] - negative) > 0.01)
    let which = code[entry]
    echo "error: the odd decision does not oppose the sign at code $&which"
    let bad = bad + 1
  end

  * balance by interpolation, gains as slopes over the same step of the pad
  * a code that does not balance keeps the last pair, which the order count below takes as an error
  let share = -low[1]/(high[1] - low[1])
  let balance[entry] = low[0] + share*fine
  let threshold[entry] = low[2] + share*(high[2] - low[2])
  let cm[entry] = low[4] + share*(high[4] - low[4])
  let gain_mon[entry] = (high[1] - low[1])/(high[3] - low[3])
  let gain_data[entry] = (high[2] - low[2])/(high[3] - low[3])
  let entry = entry + 1
end
if bad > 0
  echo "error: $&bad failed checks"
  quit 1
end
let unbalanced = count - count*mean(balanced)
print code balance threshold gain_mon gain_data cm > balance.txt

* gain match
* each summer's gain is the slope of its differential output against the pad over the same 2.4 mv
* of pad that brackets the monitor's balance, with the same tap state. the figure is the largest
* of 100*|monitor gain/data gain - 1| over the 255 codes
let deviation = 100*abs(gain_mon/gain_data - 1)
let gain_match_pct = vecmax(deviation)
let gain_match_code = 0
let entry = 0
while entry < count
  if deviation[entry] >= gain_match_pct
    let gain_match_code = code[entry]
  end
  let entry = entry + 1
end

* order of the thresholds
* a code counts once if its threshold lies on the wrong side of zero for its sign, or not above
* the threshold of the code below it
let ordered = vector(count)
let step = 0
while step < count
  let signed = step - 127
  if signed >= 0
    let ordered[step] = threshold[signed]
  else
    let ordered[step] = threshold[127 - signed]
  end
  let step = step + 1
end
let ref_order_errors = 0
let step = 0
while step < count
  let signed = step - 127
  let wrong = 0
  if signed <> 0 and ordered[step]*signed <= 0
    let wrong = 1
  end
  if signed >= 0
    if balanced[signed] = 0
      let wrong = 1
    end
  else
    if balanced[127 - signed] = 0
      let wrong = 1
    end
  end
  if step > 0
    if ordered[step] <= ordered[step - 1]
      let wrong = 1
    end
  end
  let ref_order_errors = ref_order_errors + wrong
  let step = step + 1
end

let threshold_top_mv = 1000*threshold[127]
let threshold_bottom_mv = 1000*threshold[254]
let threshold_zero_mv = 1000*threshold[0]
let gain_monitor_zero = gain_mon[0]
let gain_data_zero = gain_data[0]
let cm_min_v = vecmin(cm)
let cm_max_v = vecmax(cm)
if unbalanced > 0
  echo "$&unbalanced codes do not balance, so no gain match is printed"
else
  echo "gain_match_pct = $&gain_match_pct"
  echo "gain_match_code = $&gain_match_code"
end
echo "ref_order_errors = $&ref_order_errors"
echo "threshold_top_mv = $&threshold_top_mv"
echo "threshold_bottom_mv = $&threshold_bottom_mv"
echo "threshold_zero_mv = $&threshold_zero_mv"
echo "gain_monitor_zero = $&gain_monitor_zero"
echo "gain_data_zero = $&gain_data_zero"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
.endc

.end
