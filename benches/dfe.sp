dfe loop settling and window both ways, 30 mV at the deciding slicer to the opposite summing node, clocked through the strobe path

.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/slicer.spice
.include ../cells/mslicer.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/deser.spice
.include ../cells/clksplit.spice
.include ../cells/esd.spice
.include ../cells/term.spice
.include ../cells/dqsrx.spice
.include ../cells/dline.spice
.include clock_loads.spice
.include line_path.spice

* direction 0 has the even slicer decide and the odd node settle, direction 1 the reverse
.param vref={0.71*vddq}
.param tper=1.25n tedge=250p
.csparam vref_level={vref}
.csparam vdd_level={vdd}
.csparam tper_level={tper}

vdd vdd 0 {vdd}
vss vss 0 0

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xbias iref vss nbias pbias vdd vss bias

* reference, and data on the deciding half only
* the control block writes each half's levels into its pwl. odd bits are sampled half a clock
* period after even ones, so their data moves that much later
vrefs vref_src 0 {vref}
rref vref_src vref 50
cref vref 0 10p
vdata_e even_src 0 pwl(0 {vref} 1n {vref})
rdata_e even_src even 50
vdata_o odd_src 0 pwl(0 {vref} 1n {vref})
rdata_o odd_src odd 50

* tap codes, full scale on the settling side and 0 on the deciding side, so that the
* other latch leaves the deciding slicer's input alone
vcode_e code_e 0 0
vcode_o code_o 0 {vdd}

* the delay line's output stage and load synchroniser, fed by the strobe path at the end of the deck, which
* comes after every device of the loop so that each mismatch sample draws the same loop
xdl1n out_b fine_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl1p out_b fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdl2n delayed out_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdl2p delayed out_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xdls1 vdd delayed vdd sync1 vdd vss dff
xdls2 sync1 delayed vdd update vdd vss dff
cdelayed delayed vss 10f

* clock split and the routes of rx_dqs
xsplit delayed clk_e clk_o vdd vss clksplit
cclk_e clk_e vss 20f
cclk_o clk_o vss 20f

* even half, the tap dac's outputs through ammeters
xsume even vref sume_p sume_n nbias vdd vss summer
xtape qo qob code_e code_e code_e code_e code_e code_e tape_p tape_n nbias vdd vss tapdac
vtape_p sume_p tape_p 0
vtape_n sume_n tape_n 0
xslce sume_p sume_n clk_e slce_p slce_n vdd vss slicer
xlate slce_n slce_p qe qeb vdd vss srlatch

* monitor slicer on the even node, its reference near zero as the reference dac's loads leave it
vrefm_p refm_p_src 0 {vdd-0.5+0.5m}
vrefm_n refm_n_src 0 {vdd-0.5-0.5m}
rrefm_p refm_p_src refm_p 300
rrefm_n refm_n_src refm_n 300
xslcm sume_p sume_n refm_p refm_n clk_e slcm_p slcm_n vdd vss mslicer
xlatm slcm_n slcm_p qm qmb vdd vss srlatch

* monitor routes of rx_dq
cmon_p sume_p vss 2f
cmon_n sume_n vss 2f
crefm_p refm_p vss 6f
crefm_n refm_n vss 6f

* odd half
xsumo odd vref sumo_p sumo_n nbias vdd vss summer
xtapo qe qeb code_o code_o code_o code_o code_o code_o tapo_p tapo_n nbias vdd vss tapdac
vtapo_p sumo_p tapo_p 0
vtapo_n sumo_n tapo_n 0
xslco sumo_p sumo_n clk_o slco_p slco_n vdd vss slicer
xlato slco_n slco_p qo qob vdd vss srlatch

* deserialiser flip-flops on the latch outputs, as deser28 and deser_monitor place them
xreclk_e clk_e reclkb_e reclkp_e vdd vss rowclk flops=1
xre_e qe reclkb_e reclkp_e re vdd vss rowff
xsclk clk_o sclkb sclkp vdd vss rowclk flops=8
xso qo sclkb sclkp so vdd vss rowff
xreclk_m clk_e reclkb_m reclkp_m vdd vss rowclk flops=1
xre_m qm reclkb_m reclkp_m rm vdd vss rowff
cw_re re vss 2f
cw_so so vss 2f
cw_rm rm vss 2f

* every other clock pin that clk_e and clk_o reach in deser28, deser_monitor and clkdiv, as clock inputs
* of flip-flops held at a zero (vss, vdd) or a one (vdd, vss), the divider and the reset synchroniser as
* deser28_clocks holds them. the whole cells here tripled the run time and moved the settling by under 0.01 ps
* at ss and 105 c. the capture rows on wclk are left out, because neither the loop nor the clocks see them
xdiv0 clk_e vss vdd vdd vss flop_clock
xdiv1 clk_e vdd vss vdd vss flop_clock
xsync clk_o vdd vss vdd vss vdd vss row_clock flops=2
xshift0 sclkb sclkp vss vdd vdd vss pass_gates copies=4
xshift1 sclkb sclkp vdd vss vdd vss pass_gates copies=3
xshift_m clk_o vss vdd vdd vss vdd vss row_clock flops=4
cdes_e clk_e vss 6f
cdes_o clk_o vss 18f

* strobe pair from a 40 ohm driver into the terminated pads. both legs start at the middle of the swing, the mean
* of the running strobe, so the receiver's coupling network starts where the running strobe holds it. dqs_t
* falls first, so that its first rise reaches clk_e whatever the receiver's rest state
vdqs vddq_dqs 0 {vddq}
vdqs_t dqs_t 0 pwl(0 {vddq/2} {tedge/2} 0 {tper/2-tedge/2} 0 {tper/2+tedge/2} {vddq}
+ {tper-tedge/2} {vddq} {tper+tedge/2} 0) r={tedge/2}
vdqs_c dqs_c 0 pwl(0 {vddq/2} {tedge/2} {vddq} {tper/2-tedge/2} {vddq} {tper/2+tedge/2} 0
+ {tper-tedge/2} 0 {tper+tedge/2} {vddq}) r={tedge/2}
rdqs_t dqs_t pad_t 40
rdqs_c dqs_c pad_c 40

* strobe receiver with its own bias, and the delay line at code 64 as rx_dqs joins them
xesdt pad_t vddq_dqs vss esd
xesdc pad_c vddq_dqs vss esd
xtermt pad_t vdd vddq_dqs vss term
xtermc pad_c vdd vddq_dqs vss term
xmout_dqs iref_dqs mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xbias_dqs iref_dqs vss nbias_dqs pbias_dqs vdd vss bias
xrx pad_t pad_c nbias_dqs strobe vdd vss dqsrx
cw_strobe strobe vss 4f
xline strobe fine_b vdd vss line_path

* latches start as the first decisions leave them
.ic v(qe)=0 v(qeb)={vdd} v(qo)=0 v(qob)={vdd}

.save v(vdd) v(clk_e) v(clk_o) v(sume_p) v(sume_n) v(sumo_p) v(sumo_n)
+ v(slce_p) v(slce_n) v(slco_p) v(slco_n) v(qe) v(qeb) v(qo) v(qob)
+ i(vtape_p) i(vtape_n) i(vtapo_p) i(vtapo_n)

.control
set num_threads=1

* klu gives the same solution as the default solver in about three quarters of the time. every node gets a
* 10 gohm shunt, as in every deck that holds the delay line, because the line's idle trim plates float
option klu
option rshunt=1e10

* the deciding half's levels are written into its pwl and dc value without a reset, so that the
* run's own time adds up in one circuit. an operating point takes a pwl source's dc value
set vrefv = "$&vref_level"
set vddv = "$&vdd_level"
set tperv = "$&tper_level"

* first clk_e and clk_o edges from the strobe, with the loop at rest, to place the data on them. a 20 ps step
* ceiling moves these edges by about 13 ps from a 5 ps one, which only moves the data against the deciding edges
let rest = vector(4)
let rest[0] = 0
let rest[1] = $vrefv
let rest[2] = 1n
let rest[3] = $vrefv
alter @vdata_e[pwl] = rest
alter vdata_e dc = $vrefv
alter @vdata_o[pwl] = rest
alter vdata_o dc = $vrefv
let clock_stop = 4*$tperv
set clockv = "$&clock_stop"
tran 1p $clockv 0 20p
let half = v(vdd)[0]/2
let first_e = -1
let first_o = -1
meas tran first_e when v(clk_e)=half rise=1
if first_e > 0
  meas tran first_o when v(clk_o)=half rise=1 td=$&first_e
end
if first_e < 0 or first_o < 0
  echo "error: the strobe path gave no clk_e or clk_o edge"
  quit 1
end
set first_0 = "$&first_e"
set first_1 = "$&first_o"
destroy all

foreach direction 0 1
  if $direction = 0
    set side = e
    set other = o
    set deciding = vdata_e
    set resting = vdata_o
    set firstv = "$first_0"
  else
    set side = o
    set other = e
    set deciding = vdata_o
    set resting = vdata_e
    set firstv = "$first_1"
  end
  let code_level = $direction*$vddv
  alter vcode_e dc = $&code_level
  let code_level = (1 - $direction)*$vddv
  alter vcode_o dc = $&code_level
  let step_times = vector(4)
  * the data moves half a period before the deciding slicer's second edge
  let step_times[0] = $firstv + $tperv/2
  let step_times[1] = step_times[0] + 50p
  let step_times[2] = step_times[0] + $tperv
  let step_times[3] = step_times[1] + $tperv
  let rest = vector(4)
  let rest[0] = 0
  let rest[1] = $vrefv
  let rest[2] = 1n
  let rest[3] = $vrefv
  alter @{$resting}[pwl] = rest
  alter $resting dc = $vrefv

  * deciding summer's gain and offset at this corner and sample
  let level = rest
  alter @{$deciding}[pwl] = level
  alter $deciding dc = $vrefv
  op
  let off = v(sum{$side}_p) - v(sum{$side}_n)
  set offset = "$&off"
  let level[1] = $vrefv + 0.02
  let level[3] = $vrefv + 0.02
  alter @{$deciding}[pwl] = level
  let start_level = $vrefv + 0.02
  alter $deciding dc = $&start_level
  op
  let gain = (v(sum{$side}_p) - v(sum{$side}_n) - $offset)/0.02
  set gainv = "$&gain"
  if gain < 0.5
    echo "error: summer gain too low for the calibration"
    quit 1
  end
  let vp = (0.03 - $offset)/gain
  let vn = (-0.03 - $offset)/gain
  set vpv = "$&vp"
  set vnv = "$&vn"
  destroy all

  * the run ends 1.45 ns after the deciding slicer's third edge. a pass first stops just after that
  * edge, where the trim has both its readings, and runs on only when the input fits
  let stop = $firstv + 2*$tperv + 1.45n
  set stopv = "$&stop"
  let trim_stop = $firstv + 2*$tperv + 0.25n
  set trimv = "$&trim_stop"

  * trim the input until the deciding slicer sees 30 mV at both edges, because the
  * other latch disturbs the deciding node through the shared bias. the first pass runs at a 20 ps step
  * ceiling, whose readings lie within 0.08 mV of a 5 ps pass, and only a 5 ps pass is accepted
  set fit = 0
  let coarse = 1
  repeat 5
    let data = vector(12)
    let data[0] = 0
    let data[1] = $vrefv + $vnv
    let data[2] = step_times[0]
    let data[3] = $vrefv + $vnv
    let data[4] = step_times[1]
    let data[5] = $vrefv + $vpv
    let data[6] = step_times[2]
    let data[7] = $vrefv + $vpv
    let data[8] = step_times[3]
    let data[9] = $vrefv + $vnv
    let data[10] = step_times[3] + 1n
    let data[11] = $vrefv + $vnv
    alter @{$deciding}[pwl] = data
    let start_level = data[1]
    alter $deciding dc = $&start_level
    * a 5 ps step ceiling moved the settling, decision and latch times by under 0.2 ps from a 1 ps one
    stop when time > $trimv
    if coarse > 0
      tran 1p $stopv 0 20p
    else
      tran 1p $stopv 0 5p
    end
    let half = v(vdd)[0]/2
    let vslice = v(sum{$side}_p) - v(sum{$side}_n)
    let tck2 = -1
    let tck3 = -1
    let from2 = $firstv + $tperv/2
    let from3 = $firstv + 3*$tperv/2
    meas tran tck2 when v(clk_{$side})=half rise=1 td=$&from2
    meas tran tck3 when v(clk_{$side})=half rise=1 td=$&from3
    if tck2 < 0 or tck3 < 0
      echo "error: clock edges not found"
      quit 1
    end
    * the strobe path's first edge comes up to about 20 ps off its period, which only places the data
    let drift2 = tck2 - $firstv - $tperv
    let drift3 = tck3 - tck2 - $tperv
    if abs(drift2) > 100p or abs(drift3) > 20p
      echo "error: the deciding clock did not keep the strobe period"
      quit 1
    end
    let at2 = tck2 - 40p
    let at3 = tck3 - 40p
    let vs2 = 99
    let vs3 = 99
    meas tran vs2 find vslice at=$&at2
    meas tran vs3 find vslice at=$&at3
    if vs2 > 9 or vs3 > 9
      echo "error: the deciding slicer's input was not measured"
      quit 1
    end
    let err2 = 0.03 - vs2
    let err3 = -0.03 - vs3
    if coarse = 0 and abs(err2) < 0.3m and abs(err3) < 0.3m
      delete all
      resume
      set fit = 1
      break
    end
    let vp = $vpv + err2/$gainv
    let vn = $vnv + err3/$gainv
    set vpv = "$&vp"
    set vnv = "$&vn"
    let coarse = 0
    delete all
    destroy all
  end
  if $fit = 0
    echo "error: the deciding slicer input did not settle at 30 mV"
    quit 1
  end

  * settling node before and late after each decision
  let vdiff = v(sum{$other}_p) - v(sum{$other}_n)
  let idiff = i(vtap{$other}_p) - i(vtap{$other}_n)
  let w2a = tck2 - 150p
  let w2b = tck2 - 20p
  let w2c = tck2 + 1000p
  let w2d = tck2 + 1200p
  let w3a = tck3 - 150p
  let w3b = tck3 - 20p
  let w3c = tck3 + 1000p
  let w3d = tck3 + 1200p
  * a failed measure keeps its preset, which no real level reaches
  let vi2 = 99
  let vf2 = 99
  let vi3 = 99
  let vf3 = 99
  let ii2 = 99
  let if2 = 99
  let ii3 = 99
  let if3 = 99
  meas tran vi2 avg vdiff from=$&w2a to=$&w2b
  meas tran vf2 avg vdiff from=$&w2c to=$&w2d
  meas tran vi3 avg vdiff from=$&w3a to=$&w3b
  meas tran vf3 avg vdiff from=$&w3c to=$&w3d
  meas tran ii2 avg idiff from=$&w2a to=$&w2b
  meas tran if2 avg idiff from=$&w2c to=$&w2d
  meas tran ii3 avg idiff from=$&w3a to=$&w3b
  meas tran if3 avg idiff from=$&w3c to=$&w3d
  if vi2 > 9 or vf2 > 9 or vi3 > 9 or vf3 > 9 or ii2 > 9 or if2 > 9 or ii3 > 9 or if3 > 9
    echo "error: a level of the settling node or tap current was not measured"
    quit 1
  end
  let step2 = vf2 - vi2
  let step3 = vf3 - vi3
  if step2 > -0.2 or step3 < 0.2
    echo "error: the settling node did not take the full tap step"
    quit 1
  end
  if if2 - ii2 < 0.1m or if3 - ii3 > -0.1m
    echo "error: the tap dac current did not change sides"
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
    echo "error: the settling node never reached its band"
    quit 1
  end

  * the settling side's own slicer edge after each decision closes the window
  let tn2 = -1
  let tn3 = -1
  meas tran tn2 when v(clk_{$other})=half rise=1 td=$&tck2
  meas tran tn3 when v(clk_{$other})=half rise=1 td=$&tck3
  if tn2 < 0 or tn3 < 0 or tn2 > tck2 + $tperv or tn3 > tck3 + $tperv
    echo "error: the settling side's clock edge after a decision was not found"
    quit 1
  end

  * the node must stay in its band until that edge. an entry after the edge is left to the margin, which
  * comes out negative
  if ts2 < tn2
    let mx2 = 99
    let mn2 = -99
    meas tran mx2 max vdiff from=$&ts2 to=$&tn2
    meas tran mn2 min vdiff from=$&ts2 to=$&tn2
    if mx2 > hi2 + 1m or mn2 < lo2
      echo "error: the settling node left its band before its slicer's edge"
      quit 1
    end
  end
  if ts3 < tn3
    let mx3 = 99
    let mn3 = -99
    meas tran mx3 max vdiff from=$&ts3 to=$&tn3
    meas tran mn3 min vdiff from=$&ts3 to=$&tn3
    if mx3 > hi3 or mn3 < lo3 - 1m
      echo "error: the settling node left its band before its slicer's edge"
      quit 1
    end
  end

  * decision, latch crossing and the tap current half way between its sides
  let id2 = (ii2 + if2)/2
  let id3 = (ii3 + if3)/2
  let td2 = -1
  let td3 = -1
  let tq2 = -1
  let tq3 = -1
  let ti2 = -1
  let ti3 = -1
  meas tran td2 when v(slc{$side}_n)=half fall=1 td=$&tck2
  meas tran td3 when v(slc{$side}_p)=half fall=1 td=$&tck3
  meas tran tq2 when v(q{$side})=v(q{$side}b) cross=1 td=$&tck2
  meas tran tq3 when v(q{$side})=v(q{$side}b) cross=1 td=$&tck3
  meas tran ti2 when idiff=$&id2 rise=1 td=$&tck2
  meas tran ti3 when idiff=$&id3 fall=1 td=$&tck3
  if td2 < 0 or td3 < 0 or tq2 < 0 or tq3 < 0 or ti2 < 0 or ti3 < 0
    echo "error: the slicer, latch or tap dac did not switch"
    quit 1
  end
  if td2 > tq2 or td3 > tq3 or tq2 > ts2 or tq3 > ts3
    echo "error: the loop's crossings are out of order"
    quit 1
  end

  * split of the slower edge
  let up = (ts2 - tck2)*1e12
  let down = (ts3 - tck3)*1e12
  if up > down
    let d_decide = (td2 - tck2)*1e12
    let d_latch = (tq2 - td2)*1e12
    let d_dac = (ti2 - tq2)*1e12
    let d_node = (ts2 - ti2)*1e12
  else
    let d_decide = (td3 - tck3)*1e12
    let d_latch = (tq3 - td3)*1e12
    let d_dac = (ti3 - tq3)*1e12
    let d_node = (ts3 - ti3)*1e12
  end
  let settle = max(up, down)
  let window = min(tn2 - tck2, tn3 - tck3)*1e12
  let margin = min(tn2 - ts2, tn3 - ts3)*1e12
  let offset_mean = (tn2 - tck2 + tn3 - tck3)*0.5e12
  let slice_up = vs2*1e3
  let slice_down = vs3*1e3
  let tap_step = min(abs(step2), abs(step3))*1e3
  set settle_{$direction} = "$&settle"
  set decide_{$direction} = "$&d_decide"
  set latch_{$direction} = "$&d_latch"
  set dac_{$direction} = "$&d_dac"
  set node_{$direction} = "$&d_node"
  set up_{$direction} = "$&up"
  set down_{$direction} = "$&down"
  set slice_up_{$direction} = "$&slice_up"
  set slice_down_{$direction} = "$&slice_down"
  set step_{$direction} = "$&tap_step"
  set window_{$direction} = "$&window"
  set margin_{$direction} = "$&margin"
  set split_{$direction} = "$&offset_mean"
  destroy all
end

* both directions, and the split of the worse one
let settle_even_to_odd_ps = $settle_0
let settle_odd_to_even_ps = $settle_1
let slice_up_eo_mv = $slice_up_0
let slice_down_eo_mv = $slice_down_0
let slice_up_oe_mv = $slice_up_1
let slice_down_oe_mv = $slice_down_1
let tap_step_eo_mv = $step_0
let tap_step_oe_mv = $step_1
if settle_odd_to_even_ps > settle_even_to_odd_ps
  let decide_ps = $decide_1
  let latch_ps = $latch_1
  let dac_ps = $dac_1
  let node_ps = $node_1
else
  let decide_ps = $decide_0
  let latch_ps = $latch_0
  let dac_ps = $dac_0
  let node_ps = $node_0
end
let settle_ps = max(settle_even_to_odd_ps, settle_odd_to_even_ps)

* each direction's window runs from its deciding edge to the settling side's next edge, and clk_o's
* offset from clk_e is the even to odd window of direction 0's two edges
let clk_o_offset_ps = $split_0
let window_even_to_odd_ps = $window_0
let window_odd_to_even_ps = $window_1
let margin_even_to_odd_ps = $margin_0
let margin_odd_to_even_ps = $margin_1
let margin_min_ps = min(margin_even_to_odd_ps, margin_odd_to_even_ps)
print slice_up_eo_mv slice_down_eo_mv slice_up_oe_mv slice_down_oe_mv tap_step_eo_mv tap_step_oe_mv
print settle_even_to_odd_ps settle_odd_to_even_ps
print decide_ps latch_ps dac_ps node_ps
print settle_ps
print clk_o_offset_ps window_even_to_odd_ps window_odd_to_even_ps
print margin_even_to_odd_ps margin_odd_to_even_ps margin_min_ps
rusage time
.endc
.end
