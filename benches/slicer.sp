data slicer resolving 20 mV from its summer

.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/slicer.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice

.param vref={0.71*vddq}
.param vpos=0 vneg=0 vcal=0
.param tper=1.25n tedge=1.6n

vdd vdd 0 {vdd}
vss vss 0 0

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xbias iref vss nbias pbias vdd vss bias

* reference and data input
vrefs vref_src 0 {vref}
rref vref_src vref 50
cref vref 0 10p
vdata data_src 0 pwl(0 {vref+vcal+vneg} {tedge+0.7n} {vref+vcal+vneg} {tedge+0.75n} {vref+vcal+vpos}
+ {tedge+tper+0.7n} {vref+vcal+vpos} {tedge+tper+0.75n} {vref+vcal+vneg})
rdata data_src data 50

* clock buffer
vck clk_src 0 pulse(0 {vdd} {tedge-0.15n} 50p 50p {tper/2-50p} {tper})
rck clk_src clk_in 50
xc1p clk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1n clk_b clk_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing node with its own tap held at code 0
xsum data vref sum_p sum_n nbias vdd vss summer
xtap vss vdd vss vss vss vss vss vss sum_p sum_n nbias vdd vss tapdac

* slicer and latch
xdut sum_p sum_n clk outp outn vdd vss slicer
xlat outn outp q qb vdd vss srlatch

* latch loads, the opposite tap at full scale and a deserialiser input
xtapo q qb vdd vdd vdd vdd vdd vdd sumo_p sumo_n nbias vdd vss tapdac
xsumo vref vref sumo_p sumo_n nbias vdd vss summer
xff q clk_b vdd word vdd vss dff

* latch starts as the first decision leaves it
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1

* summer gain and offset at this corner and sample
op
let off = v(sum_p) - v(sum_n)
set offset = "$&off"
alterparam vcal=0.02
reset
op
let gain = (v(sum_p) - v(sum_n) - $offset)/0.02
set gainv = "$&gain"
if gain < 0.5
  echo "error: summer gain too low for the calibration"
  quit 1
end
let vp = (0.02 - $offset)/gain
let vn = (-0.02 - $offset)/gain
set vpv = "$&vp"
set vnv = "$&vn"
alterparam vcal=0

* trim the input until the slicer sees 20 mV at both edges, because the
* opposite tap disturbs the summing node through the shared bias
set fit = 0
repeat 4
  alterparam vpos=$vpv
  alterparam vneg=$vnv
  reset
  tran 1p 4.6n
  let half = v(vdd)[0]/2
  let vslice = v(sum_p) - v(sum_n)
  let tck_pos = -1
  let tck_neg = -1
  meas tran tck_pos when v(clk)=half rise=2
  meas tran tck_neg when v(clk)=half rise=3
  if tck_pos < 0 or tck_neg < 0
    echo "error: clock edges not found"
    quit 1
  end
  let at_pos = tck_pos - 40p
  let at_neg = tck_neg - 40p
  meas tran vs_pos find vslice at=$&at_pos
  meas tran vs_neg find vslice at=$&at_neg
  let err_pos = 0.02 - vs_pos
  let err_neg = -0.02 - vs_neg
  if abs(err_pos) < 0.2m and abs(err_neg) < 0.2m
    set fit = 1
    break
  end
  let vp = $vpv + err_pos/$gainv
  let vn = $vnv + err_neg/$gainv
  set vpv = "$&vp"
  set vnv = "$&vn"
  destroy all
end
if $fit = 0
  echo "error: the slicer input did not settle at 20 mV"
  quit 1
end

* falling output after each edge, outn for +20 mV and outp for -20 mV
let tdn_pos = -1
let tdn_neg = -1
meas tran tdn_pos when v(outn)=half fall=1 td=$&tck_pos
meas tran tdn_neg when v(outp)=half fall=1 td=$&tck_neg
if tdn_pos < 0 or tdn_neg < 0
  echo "error: an output crossing was not found"
  quit 1
end

* the other output must stay high
let tend_pos = tck_pos + 500p
let tend_neg = tck_neg + 500p
meas tran keep_pos min v(outp) from=$&tck_pos to=$&tend_pos
meas tran keep_neg min v(outn) from=$&tck_neg to=$&tend_neg
if keep_pos < half or keep_neg < half
  echo "error: both slicer outputs fell"
  quit 1
end

let resolve_pos = (tdn_pos - tck_pos)*1e12
let resolve_neg = (tdn_neg - tck_neg)*1e12
let resolve_ps = max(resolve_pos, resolve_neg)
print resolve_pos resolve_neg
print resolve_ps
.endc
.end
