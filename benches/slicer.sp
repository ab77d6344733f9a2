data slicer resolving 20 mV from its summer

.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/slicer.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice

.param vref={0.71*vddq}
.param tper=1.25n tedge=0.6n
.csparam vref_level={vref}
.csparam tper_level={tper}
.csparam tedge_level={tedge}

* the offset search costs seven runs, so only the sigma run sets offset_search=1
.param offset_search=0
.csparam offset_search={offset_search}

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
vdata data_src 0 pwl(0 {vref} 1n {vref})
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

* slicer and latch, the clock pin through an ammeter
vclkpin clk clk_pin 0
xdut sum_p sum_n clk_pin outp outn vdd vss slicer
xlat outn outp q qb vdd vss srlatch

* latch loads, the opposite tap at full scale and a deserialiser input
xtapo q qb vdd vdd vdd vdd vdd vdd sumo_p sumo_n nbias vdd vss tapdac
xsumo vref vref sumo_p sumo_n nbias vdd vss summer
xff q clk_b vdd word vdd vss dff

* latch starts as the first decision leaves it
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1

* klu gives the default solver's solution in about three quarters of the time
option klu
set search = "$&offset_search"

* the input's levels are written into its pwl and dc value without a reset, so that the run's own
* time adds up in one circuit. an operating point takes a pwl source's dc value
set vrefv = "$&vref_level"
let levels = vector(16)
let levels[2] = tedge_level + 0.7n
let levels[4] = levels[2] + 50p
let levels[6] = levels[2] + tper_level
let levels[8] = levels[4] + tper_level
let levels[10] = levels[6] + tper_level
let levels[12] = levels[8] + tper_level
let levels[14] = levels[12] + 1n

* summer gain and offset at this corner and sample
op
let off = v(sum_p) - v(sum_n)
set offset = "$&off"
let start_level = $vrefv + 0.02
alter vdata dc = $&start_level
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
alter vdata dc = $vrefv

* trim the input until the slicer sees 20 mV at both edges, because the
* opposite tap disturbs the summing node through the shared bias
* a 4 ps step ceiling gives the resolve times of a 2 ps one to 0.02 ps and the clock pin charge to
* 0.03% at half the time points
set fit = 0
repeat 4
  let levels[1] = $vrefv + $vnv
  let levels[3] = levels[1]
  let levels[5] = $vrefv + $vpv
  let levels[7] = levels[5]
  let levels[9] = $vrefv + $vnv
  let levels[11] = levels[9]
  let levels[13] = $vrefv
  let levels[15] = $vrefv
  alter @vdata[pwl] = levels
  let start_level = levels[1]
  alter vdata dc = $&start_level
  tran 2p 3.6n 0 4p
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

* clock pin charge over the rising edge
let tq_start = tck_pos - 100p
let tq_stop = tck_pos + 100p
meas tran q_clk integ i(vclkpin) from=$&tq_start to=$&tq_stop
meas tran vclk_start find v(clk) at=$&tq_start
meas tran vclk_stop find v(clk) at=$&tq_stop
let swing = vclk_stop - vclk_start
if swing < 0.9*v(vdd)[0]
  echo "error: the clock edge did not settle in its window"
  quit 1
end
let clk_cap_ff = q_clk/swing*1e15
print resolve_pos resolve_neg
print resolve_ps
print clk_cap_ff

if $search = 1

* offset search, two bisections in each run
* edge 2 is tested after edge 1 decides a zero and edge 4 after edge 3 decides a one, so the mean of
* the two thresholds is the offset and half their difference is the decision memory
* the search runs at a 4 ps step, which gave the thresholds of a 1 ps step to 0.01 mV at tt
let vf = (-0.05 - $offset)/$gainv
let vn = (0.05 - $offset)/$gainv
set vfv = "$&vf"
set vnv = "$&vn"
set lo_zero = -0.048
set hi_zero = 0.048
set lo_one = -0.048
set hi_one = 0.048
set vs_lo_zero = 0
set vs_hi_zero = 0
set vs_lo_one = 0
set vs_hi_one = 0
set found_zero = 0
set found_one = 0
destroy all
repeat 7
  let x_zero = ($lo_zero + $hi_zero)/2
  let x_one = ($lo_one + $hi_one)/2
  set x_zero_value = "$&x_zero"
  set x_one_value = "$&x_one"
  let vp = (x_zero - $offset)/$gainv
  let vl = (x_one - $offset)/$gainv
  set vpv = "$&vp"
  set vlv = "$&vl"
  let levels[1] = $vrefv + $vfv
  let levels[3] = levels[1]
  let levels[5] = $vrefv + $vpv
  let levels[7] = levels[5]
  let levels[9] = $vrefv + $vnv
  let levels[11] = levels[9]
  let levels[13] = $vrefv + $vlv
  let levels[15] = levels[13]
  alter @vdata[pwl] = levels
  let start_level = levels[1]
  alter vdata dc = $&start_level
  tran 4p 4.9n
  let half = v(vdd)[0]/2
  let vslice = v(sum_p) - v(sum_n)
  let tck1 = -1
  let tck2 = -1
  let tck3 = -1
  let tck4 = -1
  meas tran tck1 when v(clk)=half rise=1
  meas tran tck2 when v(clk)=half rise=2
  meas tran tck3 when v(clk)=half rise=3
  meas tran tck4 when v(clk)=half rise=4
  if tck1 < 0 or tck2 < 0 or tck3 < 0 or tck4 < 0
    echo "error: clock edges not found in the offset search"
    quit 1
  end

  * decisions 450 ps after each edge, presets first
  let at2 = tck2 - 40p
  let at4 = tck4 - 40p
  let dec1 = tck1 + 450p
  let dec2 = tck2 + 450p
  let dec3 = tck3 + 450p
  let dec4 = tck4 + 450p
  meas tran vs_zero find vslice at=$&at2
  meas tran vs_one find vslice at=$&at4
  meas tran p1 find v(outp) at=$&dec1
  meas tran n1 find v(outn) at=$&dec1
  meas tran p2 find v(outp) at=$&dec2
  meas tran n2 find v(outn) at=$&dec2
  meas tran p3 find v(outp) at=$&dec3
  meas tran n3 find v(outn) at=$&dec3
  meas tran p4 find v(outp) at=$&dec4
  meas tran n4 find v(outn) at=$&dec4
  if p1 > half or n1 < half or p3 < half or n3 > half
    echo "error: a preset decision of the offset search was wrong"
    quit 1
  end

  * a one lets outn fall and a zero lets outp fall
  * an undecided output puts the test point on the threshold and ends that search
  set vs_zero_value = "$&vs_zero"
  set vs_one_value = "$&vs_one"
  if (n2 < half) and (p2 > half)
    set hi_zero = $x_zero_value
    set vs_hi_zero = $vs_zero_value
    set found_zero = 1
  else
    if (p2 < half) and (n2 > half)
      set lo_zero = $x_zero_value
      set vs_lo_zero = $vs_zero_value
    else
      set lo_zero = $x_zero_value
      set hi_zero = $x_zero_value
      set vs_lo_zero = $vs_zero_value
      set vs_hi_zero = $vs_zero_value
      set found_zero = 1
    end
  end
  if (n4 < half) and (p4 > half)
    set hi_one = $x_one_value
    set vs_hi_one = $vs_one_value
    set found_one = 1
  else
    if (p4 < half) and (n4 > half)
      set lo_one = $x_one_value
      set vs_lo_one = $vs_one_value
    else
      set lo_one = $x_one_value
      set hi_one = $x_one_value
      set vs_lo_one = $vs_one_value
      set vs_hi_one = $vs_one_value
      set found_one = 1
    end
  end
  destroy all
end

* both ends of each search must have been seen
let span_zero = $hi_zero - $lo_zero
let span_one = $hi_one - $lo_one
if $found_zero = 0 or $found_one = 0 or $lo_zero < -0.047 or $lo_one < -0.047
  echo "error: the offset lies outside the search range"
  quit 1
end
if span_zero > 1m or span_one > 1m
  echo "error: the offset search did not narrow"
  quit 1
end
let offset_zero = ($vs_lo_zero + $vs_hi_zero)/2
let offset_one = ($vs_lo_one + $vs_hi_one)/2
let offset_mv = (offset_zero + offset_one)/2*1e3
let memory_mv = (offset_one - offset_zero)/2*1e3
print offset_mv memory_mv
end
rusage time
.endc
.end
