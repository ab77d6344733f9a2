txcheck transmit side characterisation
.include ../cells/txmux.spice
.include ../cells/txdrv.spice
.include ../cells/term.spice
.include ../cells/esd.spice
.include ../cells/tx.spice

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vlow low 0 0
vhigh high 0 {vdd}

* driver impedance
vpd04 pd04 0 {0.4*vddq}
vpd10 pd10 0 {vddq}
vpu04 pu04 0 {0.4*vddq}
vpu98 pu98 0 {0.98*vddq}
vpu10 pu10 0 {vddq}
xpd04 low pd04 vddq vdd 0 txdrv
xpd10 low pd10 vddq vdd 0 txdrv
xpu04 high pu04 vddq vdd 0 txdrv
xpu98 high pu98 vddq vdd 0 txdrv
xpu10 high pu10 vddq vdd 0 txdrv

* termination impedance
vt04 t04 0 {0.4*vddq}
vt98 t98 0 {0.98*vddq}
vt10 t10 0 {vddq}
xt04 t04 vddq vddq 0 term
xt98 t98 vddq vddq 0 term
xt10 t10 vddq vddq 0 term

* static levels through 4 ohm of trace
xdlow low padlow vddq vdd 0 txdrv
xelow padlow vddq 0 esd
rlow padlow farlow 4
xflow farlow vddq 0 esd
xtlow farlow vddq vddq 0 term
xdhigh high padhigh vddq vdd 0 txdrv
xehigh padhigh vddq 0 esd
rhigh padhigh farhigh 4
xfhigh farhigh vddq 0 esd
xthigh farhigh vddq vddq 0 term

* pad capacitance
vcap capfix 0 dc 1.28 ac 1
xcap capfix vddq 0 esd
vcapref capref 0 dc {0.71*vddq} ac 1
xcapref capref vddq 0 esd

* prbs7 through txmux, txdrv and 40 ohm line into the far pad
vclk clksource 0 pulse(0 {vdd} 610p 30p 30p 595p 1250p)
rclk clksource clk 50
veven evensource 0 pwl(
+ 0 {1*vdd} 1860p {1*vdd} 1890p {0*vdd} 5610p {0*vdd} 5640p {1*vdd} 6860p {1*vdd} 6890p {0*vdd}
+ 9360p {0*vdd} 9390p {1*vdd} 10610p {1*vdd} 10640p {0*vdd} 13110p {0*vdd} 13140p {1*vdd}
+ 15610p {1*vdd} 15640p {0*vdd} 16860p {0*vdd} 16890p {1*vdd} 19360p {1*vdd} 19390p {0*vdd}
+ 20610p {0*vdd} 20640p {1*vdd} 21860p {1*vdd} 21890p {0*vdd} 23110p {0*vdd} 23140p {1*vdd}
+ 25610p {1*vdd} 25640p {0*vdd} 26860p {0*vdd} 26890p {1*vdd} 31860p {1*vdd} 31890p {0*vdd}
+ 33110p {0*vdd} 33140p {1*vdd} 35610p {1*vdd} 35640p {0*vdd} 39360p {0*vdd} 39390p {1*vdd}
+ 41860p {1*vdd} 41890p {0*vdd} 43110p {0*vdd} 43140p {1*vdd} 44360p {1*vdd} 44390p {0*vdd}
+ 46860p {0*vdd} 46890p {1*vdd} 48110p {1*vdd} 48140p {0*vdd} 49360p {0*vdd} 49390p {1*vdd}
+ 53110p {1*vdd} 53140p {0*vdd} 54360p {0*vdd} 54390p {1*vdd} 58110p {1*vdd} 58140p {0*vdd}
+ 60610p {0*vdd} 60640p {1*vdd} 63110p {1*vdd} 63140p {0*vdd} 65610p {0*vdd} 65640p {1*vdd}
+ 66860p {1*vdd} 66890p {0*vdd} 68110p {0*vdd} 68140p {1*vdd} 69360p {1*vdd} 69390p {0*vdd}
+ 70610p {0*vdd} 70640p {1*vdd} 71860p {1*vdd} 71890p {0*vdd} 73110p {0*vdd} 73140p {1*vdd}
+ 81860p {1*vdd} 81890p {0*vdd})
reven evensource d_even 50
vodd oddsource 0 pwl(
+ 0 {0*vdd} 9360p {0*vdd} 9390p {1*vdd} 10610p {1*vdd} 10640p {0*vdd} 16860p {0*vdd} 16890p {1*vdd}
+ 19360p {1*vdd} 19390p {0*vdd} 24360p {0*vdd} 24390p {1*vdd} 25610p {1*vdd} 25640p {0*vdd}
+ 26860p {0*vdd} 26890p {1*vdd} 28110p {1*vdd} 28140p {0*vdd} 31860p {0*vdd} 31890p {1*vdd}
+ 36860p {1*vdd} 36890p {0*vdd} 39360p {0*vdd} 39390p {1*vdd} 40610p {1*vdd} 40640p {0*vdd}
+ 44360p {0*vdd} 44390p {1*vdd} 45610p {1*vdd} 45640p {0*vdd} 46860p {0*vdd} 46890p {1*vdd}
+ 49360p {1*vdd} 49390p {0*vdd} 51860p {0*vdd} 51890p {1*vdd} 55610p {1*vdd} 55640p {0*vdd}
+ 56860p {0*vdd} 56890p {1*vdd} 58110p {1*vdd} 58140p {0*vdd} 59360p {0*vdd} 59390p {1*vdd}
+ 60610p {1*vdd} 60640p {0*vdd} 63110p {0*vdd} 63140p {1*vdd} 69360p {1*vdd} 69390p {0*vdd}
+ 70610p {0*vdd} 70640p {1*vdd} 71860p {1*vdd} 71890p {0*vdd} 76860p {0*vdd} 76890p {1*vdd}
+ 80610p {1*vdd} 80640p {0*vdd} 81860p {0*vdd} 81890p {1*vdd})
rodd oddsource d_odd 50
xtx d_even d_odd clk pad vddq vdd 0 tx

* 40 ohm line of 200 ps with 4 ohm of trace
lline0 pad line0_mid 0.8n
rline0 line0_mid line1 0.4
cline0 line1 0 0.5p
lline1 line1 line1_mid 0.8n
rline1 line1_mid line2 0.4
cline1 line2 0 0.5p
lline2 line2 line2_mid 0.8n
rline2 line2_mid line3 0.4
cline2 line3 0 0.5p
lline3 line3 line3_mid 0.8n
rline3 line3_mid line4 0.4
cline3 line4 0 0.5p
lline4 line4 line4_mid 0.8n
rline4 line4_mid line5 0.4
cline4 line5 0 0.5p
lline5 line5 line5_mid 0.8n
rline5 line5_mid line6 0.4
cline5 line6 0 0.5p
lline6 line6 line6_mid 0.8n
rline6 line6_mid line7 0.4
cline6 line7 0 0.5p
lline7 line7 line7_mid 0.8n
rline7 line7_mid line8 0.4
cline7 line8 0 0.5p
lline8 line8 line8_mid 0.8n
rline8 line8_mid line9 0.4
cline8 line9 0 0.5p
lline9 line9 line9_mid 0.8n
rline9 line9_mid far 0.4
cline9 far 0 0.5p
xfar far vddq 0 esd
xterm far vddq vddq 0 term

.control
set num_threads=1

op
let rpd_04 = v(pd04)/(-i(vpd04))
let rpd_10 = v(pd10)/(-i(vpd10))
let rpu_04 = (v(vddq)-v(pu04))/i(vpu04)
let rpu_10 = (v(pu10)-v(pu98))/(i(vpu98)-i(vpu10))
let rterm_04 = (v(vddq)-v(t04))/i(vt04)
let rterm_10 = (v(t10)-v(t98))/(i(vt98)-i(vt10))
let pad_low = v(padlow)
let pad_high = v(padhigh)
let far_low = v(farlow)
let far_high = v(farhigh)
let far_low_vddq = v(farlow)/v(vddq)
print rpd_04 rpd_10 rpu_04 rpu_10 rterm_04 rterm_10
print pad_low pad_high far_low far_high far_low_vddq

ac lin 1 100meg 100meg
let esd_cap_ff = 1e15*imag(-i(vcap))/(2*pi*100e6)
let esd_cap_vref_ff = 1e15*imag(-i(vcapref))/(2*pi*100e6)
print esd_cap_ff esd_cap_vref_ff

tran 1p 85625p
let supply = v(vdd)[0]
let half = 0.5*supply
let low20 = 0.2*supply
let high80 = 0.8*supply
let failures = 0

* output edges
let q_rise_ps = 0
let q_fall_ps = 0
let k = 1
while k <= 30
  let edge = -1
  meas tran edge trig v(xtx.serial) val=$&low20 rise=$&k targ v(xtx.serial) val=$&high80 rise=$&k
  if edge < 0
    let failures = failures + 1
  end
  if edge*1e12 > q_rise_ps
    let q_rise_ps = edge*1e12
  end
  let edge = -1
  meas tran edge trig v(xtx.serial) val=$&high80 fall=$&k targ v(xtx.serial) val=$&low20 fall=$&k
  if edge < 0
    let failures = failures + 1
  end
  if edge*1e12 > q_fall_ps
    let q_fall_ps = edge*1e12
  end
  let k = k + 1
end

* latency from the clk edge opening each bit
let latency_min_ps = 1000
let latency_max_ps = 0
let k = 1
while k <= 60
  let crossing = -1
  meas tran crossing when v(xtx.serial)=$&half cross=$&k
  if crossing < 0
    let failures = failures + 1
  end
  let phase = 1e12*crossing - 625
  let phase = phase - 625*floor(phase/625)
  if phase < latency_min_ps
    let latency_min_ps = phase
  end
  if phase > latency_max_ps
    let latency_max_ps = phase
  end
  let k = k + 1
end
let latency_pp_ps = latency_max_ps - latency_min_ps

* bit check
compose expect values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let mux_errors = 0
let k = 0
while k < 128
  let at = (625 + 625*(4 + k) + 450)*1e-12
  let sample = -1000
  meas tran sample find v(xtx.serial) at=$&at
  if sample < -100
    let failures = failures + 1
  end
  if (sample > half) ne (expect[k] > 0.5)
    let mux_errors = mux_errors + 1
  end
  let k = k + 1
end

* energy of txmux and pre-driver
let charge = 1
meas tran charge integ i(vdd) from=3125p to=83125p
let tx_energy_pj_per_bit = -1e12*charge*supply/128
if charge >= 0
  let failures = failures + 1
end

print q_rise_ps q_fall_ps latency_min_ps latency_max_ps latency_pp_ps mux_errors tx_energy_pj_per_bit failures
rusage time
.endc
.end
