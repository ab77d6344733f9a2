dfe loop settling, 30 mV at the even slicer to the odd summing node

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

* reference, data for the even half, balanced odd input
vrefs vref_src 0 {vref}
rref vref_src vref 50
cref vref 0 10p
vdata data_src 0 pwl(0 {vref+vcal+vneg} {tedge+0.7n} {vref+vcal+vneg} {tedge+0.75n} {vref+vcal+vpos}
+ {tedge+tper+0.7n} {vref+vcal+vpos} {tedge+tper+0.75n} {vref+vcal+vneg})
rdata data_src data 50
vodd odd_src 0 {vref}
rodd odd_src odd 50

* clocks, both low until the first odd edge
vcke cke_src 0 pulse(0 {vdd} {tedge-0.15n} 50p 50p {tper/2-50p} {tper})
vcko cko_src 0 pulse(0 {vdd} {tedge-0.15n-tper/2} 50p 50p {tper/2-50p} {tper})
rcke cke_src cke_in 50
rcko cko_src cko_in 50
xe1p cke_b cke_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1n cke_b cke_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2p clk_e cke_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2n clk_e cke_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1p cko_b cko_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n cko_b cko_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p clk_o cko_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n clk_o cko_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* even half, its tap held at code 0 so its slicer sees exactly the set input
xsume data vref sume_p sume_n nbias vdd vss summer
xtape qo qob vss vss vss vss vss vss sume_p sume_n nbias vdd vss tapdac
xslce sume_p sume_n clk_e slce_p slce_n vdd vss slicer
xlate slce_n slce_p qe qeb vdd vss srlatch
xffe qe clk_o vdd worde vdd vss dff

* odd half, full-scale tap switched by the even decision
xsumo odd vref sumo_p sumo_n nbias vdd vss summer
xtapo qe qeb vdd vdd vdd vdd vdd vdd sumo_p sumo_n nbias vdd vss tapdac
xslco sumo_p sumo_n clk_o slco_p slco_n vdd vss slicer
xlato slco_n slco_p qo qob vdd vss srlatch
xffo qo clk_e vdd wordo vdd vss dff

* latches start as the first decisions leave them
.ic v(qe)=0 v(qeb)={vdd} v(qo)={vdd} v(qob)=0

.control
set num_threads=1

* even summer gain and offset at this corner and sample
op
let off = v(sume_p) - v(sume_n)
set offset = "$&off"
alterparam vcal=0.02
reset
op
let gain = (v(sume_p) - v(sume_n) - $offset)/0.02
set gainv = "$&gain"
if gain < 0.5
  echo "error: even summer gain too low for the calibration"
  quit 1
end
let vp = (0.03 - $offset)/gain
let vn = (-0.03 - $offset)/gain
set vpv = "$&vp"
set vnv = "$&vn"
alterparam vcal=0

* trim the input until the even slicer sees 30 mV at both edges, because the
* odd decision disturbs the even node through the shared bias
set fit = 0
repeat 4
  alterparam vpos=$vpv
  alterparam vneg=$vnv
  reset
  * a 5 ps step ceiling moved the settling, decision and latch times by under 0.2 ps from a 1 ps one
  tran 1p 6n 0 5p
  let half = v(vdd)[0]/2
  let vslice = v(sume_p) - v(sume_n)
  let tck2 = -1
  let tck3 = -1
  meas tran tck2 when v(clk_e)=half rise=2
  meas tran tck3 when v(clk_e)=half rise=3
  if tck2 < 0 or tck3 < 0
    echo "error: clock edges not found"
    quit 1
  end
  let at2 = tck2 - 40p
  let at3 = tck3 - 40p
  meas tran vs2 find vslice at=$&at2
  meas tran vs3 find vslice at=$&at3
  let err2 = 0.03 - vs2
  let err3 = -0.03 - vs3
  if abs(err2) < 0.3m and abs(err3) < 0.3m
    set fit = 1
    break
  end
  let vp = $vpv + err2/$gainv
  let vn = $vnv + err3/$gainv
  set vpv = "$&vp"
  set vnv = "$&vn"
  destroy all
end
if $fit = 0
  echo "error: the even slicer input did not settle at 30 mV"
  quit 1
end

* odd summing node before and late after each even decision
let vdiff = v(sumo_p) - v(sumo_n)
let w2a = tck2 - 150p
let w2b = tck2 - 20p
let w2c = tck2 + 1000p
let w2d = tck2 + 1200p
let w3a = tck3 - 150p
let w3b = tck3 - 20p
let w3c = tck3 + 1000p
let w3d = tck3 + 1200p
meas tran vi2 avg vdiff from=$&w2a to=$&w2b
meas tran vf2 avg vdiff from=$&w2c to=$&w2d
meas tran vi3 avg vdiff from=$&w3a to=$&w3b
meas tran vf3 avg vdiff from=$&w3c to=$&w3d
let step2 = vf2 - vi2
let step3 = vf3 - vi3
if step2 > -0.2 or step3 < 0.2
  echo "error: the odd summing node did not take the full tap step"
  quit 1
end

* first entry into the 5% band
let hi2 = vf2 - 0.05*step2
let lo2 = vf2 + 0.05*step2
let lo3 = vf3 - 0.05*step3
let hi3 = vf3 + 0.05*step3
let ts2 = -1
let ts3 = -1
meas tran ts2 when vdiff=$&hi2 fall=1 td=$&tck2
meas tran ts3 when vdiff=$&lo3 rise=1 td=$&tck3
if ts2 < 0 or ts3 < 0
  echo "error: the odd summing node never reached its band"
  quit 1
end

* it must stay there until the odd clock edge
let h2 = tck2 + 600p
let h3 = tck3 + 600p
meas tran mx2 max vdiff from=$&ts2 to=$&h2
meas tran mn2 min vdiff from=$&ts2 to=$&h2
meas tran mx3 max vdiff from=$&ts3 to=$&h3
meas tran mn3 min vdiff from=$&ts3 to=$&h3
if mx2 > hi2 + 1m or mn2 < lo2 or mx3 > hi3 or mn3 < lo3 - 1m
  echo "error: the odd summing node left its band before the odd edge"
  quit 1
end

* even slicer decision and latch crossing
let td2 = -1
let td3 = -1
let tq2 = -1
let tq3 = -1
meas tran td2 when v(slce_n)=half fall=1 td=$&tck2
meas tran td3 when v(slce_p)=half fall=1 td=$&tck3
meas tran tq2 when v(qe)=v(qeb) cross=1 td=$&tck2
meas tran tq3 when v(qe)=v(qeb) cross=1 td=$&tck3
if td2 < 0 or td3 < 0 or tq2 < 0 or tq3 < 0
  echo "error: the even slicer or latch did not switch"
  quit 1
end
let decide_ps = max(td2 - tck2, td3 - tck3)*1e12
let latch_ps = max(tq2 - tck2, tq3 - tck3)*1e12

let slice_up_mv = vs2*1e3
let slice_down_mv = vs3*1e3
let tap_step_mv = min(abs(step2), abs(step3))*1e3
let settle_up = (ts2 - tck2)*1e12
let settle_down = (ts3 - tck3)*1e12
let settle_ps = max(settle_up, settle_down)
print slice_up_mv slice_down_mv tap_step_mv decide_ps latch_ps
print settle_up settle_down
print settle_ps
.endc
.end
