tapdac: tap steps at the summing node, every code with both signs

.include ../cells/txdrv.spice
.include ../cells/term.spice
.include ../cells/esd.spice
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/slicer.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vvddq vddq 0 {vddq}
vvddqa vddq_agg 0 {vddq}

* victim driver, channel and pad for the dc levels, aggressors held high
* the victim's pre-driver has a supply of its own, so that the driver can be switched off
vdrive_supply vdd_drive 0 {vdd}
vdrive drive_src 0 {vdd}
rdrive drive_src drive 50
vquiet quiet_src 0 {vdd}
rquiet quiet_src quiet 50
xdrv drive dq_near vddq vdd_drive vss txdrv
xesdn dq_near vddq vss esd
xdrva quiet agg_a_near vddq_agg vddq_agg vss txdrv
xdrvb quiet agg_b_near vddq_agg vddq_agg vss txdrv
* the deck reads the pads at dc only, where each line of the channel is its series resistance (20
* sections of 0.15 ohm and the package's 0.1 ohm at each end). the whole ladder in the matrix made
* every cold dc point about a third dearer
rchannel_a agg_a_near agg_a_far 3.2
rchannel dq_near pad 3.2
rchannel_b agg_b_near agg_b_far 3.2
xesd pad vddq vss esd
xterm pad vdd vddq vss term
xterma agg_a_far vddq_agg vddq_agg vss term
xtermb agg_b_far vddq_agg vddq_agg vss term

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
vpd pd 0 0
xbias iref pd nbias pbias vdd vss bias

* vref through 50 ohm with decoupling, dq set for each input state
vvref vref_src 0 {0.71*vddq}
rvref vref_src vref 50
cvref vref 0 10p
vdq dq_src 0 {0.71*vddq}
rdq dq_src dq 50

* summer, tap dac and the slicer that loads the summing node
xsum dq vref outp outn nbias vdd vss summer
xtap sp sn c0 c1 c2 c3 c4 c5 outp outn nbias vdd vss tapdac
xslc outp outn clk slcp slcn vdd vss slicer
vclk clk 0 0

* sweep index 0..127 is the code, with sn high above 63
vcode index 0 0
bsel sn 0 v = {vdd}*floor((v(index)+0.5)/64)
bsp sp 0 v = {vdd}-v(sn)
bc0 c0 0 v = {vdd}*(floor((v(index)+0.5)/1)-2*floor((v(index)+0.5)/2))
bc1 c1 0 v = {vdd}*(floor((v(index)+0.5)/2)-2*floor((v(index)+0.5)/4))
bc2 c2 0 v = {vdd}*(floor((v(index)+0.5)/4)-2*floor((v(index)+0.5)/8))
bc3 c3 0 v = {vdd}*(floor((v(index)+0.5)/8)-2*floor((v(index)+0.5)/16))
bc4 c4 0 v = {vdd}*(floor((v(index)+0.5)/16)-2*floor((v(index)+0.5)/32))
bc5 c5 0 v = {vdd}*(floor((v(index)+0.5)/32)-2*floor((v(index)+0.5)/64))

.control
set num_threads=1
let range = vector(3)
let stepmax = vector(3)
let stepmin = vector(3)
let cm0 = vector(3)
let cm63 = vector(3)
let bad = 0
let k = 0

* pad levels from the driver held high, then low, and vref at their mid-level
op
let level = v(pad)
set pad_high = "$&level"
alter vdrive dc = 0
op
let level = v(pad)
set pad_low = "$&level"
if ($pad_low <= 0) or ($pad_low > $pad_high - 0.1)
  echo "error: pad levels $pad_low V and $pad_high V make no eye"
  quit 1
end
let level = ($pad_high + $pad_low)/2
set vref = "$&level"
alter vvref dc = $vref
echo "pad levels $pad_low V and $pad_high V, vref $vref V"

* drivers off for the rest
* at -40 c, under the compatibility mode that signoff sets, the drivers' pre-drivers fail newton at
* every dc point and force gmin stepping. the summer takes dq from vdq, so the pad is not needed again
alter vdrive_supply dc = 0
alter vquiet dc = 0
alter vvddqa dc = 0

* dq at vref and at both pad levels
* over the sign-off's sixteen runs the smallest range and step always came at vref and the largest step
* and lowest common mode at a pad level, never at the levels 0.3 v either side of vref that the deck also
* swept, so those two sweeps, two fifths of its time, are left out
foreach din $vref $pad_high $pad_low
  alter vdq dc = $din
  dc vcode 0 127 1

  * the decoded code and sign must follow the sweep
  let swing = v(vdd)
  let code = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/swing
  let sign = v(sn)/swing
  let want = v(index) - 64*sign
  if length(code) <> 128
    let bad = bad + 1
  end
  if vecmax(abs(code - want)) > 0.01
    let bad = bad + 1
  end
  if abs(sign[63]) > 0.01 or abs(sign[64] - 1) > 0.01
    let bad = bad + 1
  end
  if (abs(v(dq)[0] - $din) > 0.001) or (abs(v(vref)[0] - $vref) > 0.001)
    let bad = bad + 1
  end

  * tap(code) = (vdiff with sn - vdiff with sp)/2
  let vd = v(outp) - v(outn)
  let tap = (vd[64,127] - vd[0,63])/2
  let step = tap[1,63] - tap[0,62]
  let cm = (v(outp) + v(outn))/2
  let span = tap[63] - tap[0]
  let most = vecmax(step)
  let least = vecmin(step)
  let low = (cm[0] + cm[64])/2
  let high = (cm[63] + cm[127])/2
  let range[k] = span
  let stepmax[k] = most
  let stepmin[k] = least
  let cm0[k] = low
  let cm63[k] = high
  echo "dq at $din V: range $&span, steps $&least to $&most, cm $&low at code 0, $&high at code 63"
  let k = k + 1
end

if bad > 0
  echo "error: $&bad failed checks on the code, sign or input"
  quit 1
else
  let range_mv = 1000*vecmin(const.range)
  let step_max_mv = 1000*vecmax(const.stepmax)
  let step_min_mv = 1000*vecmin(const.stepmin)
  let cm_code0_v = const.cm0[0]
  let cm_code63_v = const.cm63[0]
  let cm_min_v = vecmin(const.cm0)
  if vecmin(const.cm63) < cm_min_v
    let cm_min_v = vecmin(const.cm63)
  end
  echo "range_mv = $&range_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "cm_code0_v = $&cm_code0_v"
  echo "cm_code63_v = $&cm_code63_v"
  echo "cm_min_v = $&cm_min_v"
end
rusage time
.endc

.end
