strobe path duty cycle and clock split skew, driver and channel to clk_e and clk_o

.include ../cells/txmux.spice
.include ../cells/txdrv.spice
.include ../cells/esd.spice
.include ../cells/term.spice
.include ../cells/tx.spice
.include ../cells/bias.spice
.include ../cells/dqsrx.spice
.include ../cells/dline.spice
.include ../cells/clksplit.spice
.include ../cells/slicer.spice
.include ../cells/dff.spice
.include ../cells/rx_dqs.spice
.include ../channel/channel.spice
.include clock_loads.spice

* supplies
vdd vdd 0 {vdd}
vdqs vddq_dqs 0 {vddq}
vss vss 0 0

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* 800 mhz bench clock
vclk clk_src 0 pulse(0 {vdd} 0.485n 30p 30p 595p 1250p)
rclk clk_src clk 50

* the pads rest at the idle level, where the termination holds them when the drivers let go, then a
* one-period preamble (dqs_t low), a burst with dqs_t rising on every even bit, dqs_t low for half a
* period and idle again. the operating point is the long idle. pairs change on the rising bench clock
* edge, 0.485 ns + k 1.25 ns, and a start from complementary levels would leave a slow differential
* tail in the channel that skews the pad crossings for tens of nanoseconds
vt_even t_even_src 0 pwl(0 {vdd} 0.485n {vdd} 0.515n 0 1.735n 0 1.765n {vdd})
rt_even t_even_src t_even 50
vt_odd t_odd_src 0 pwl(0 {vdd} 0.485n {vdd} 0.515n 0 17.985n 0 18.015n {vdd})
rt_odd t_odd_src t_odd 50
vc_even c_even_src 0 pwl(0 {vdd} 1.735n {vdd} 1.765n 0 17.985n 0 18.015n {vdd})
rc_even c_even_src c_even 50
vc_odd c_odd_src 0 {vdd}
rc_odd c_odd_src c_odd 50
xdqst t_even t_odd clk dqs_t_near vddq_dqs vdd vss tx
xdqsc c_even c_odd clk dqs_c_near vddq_dqs vdd vss tx

xchannel dqs_t_near dqs_c_near pad_t pad_c vss dqs_channel

* mid code 64 with load high
vcode_low code_low_src 0 0
rcode_low code_low_src code_low 50
vcode_high code_high_src 0 {vdd}
rcode_high code_high_src code_high 50
xrx pad_t pad_c iref code_low code_low code_low code_low code_low code_low code_high code_high
+ clk_e clk_o vddq_dqs vdd vss rx_dqs

* data and monitor slicers at a summer output level
vsum_p sum_p_src 0 {vdd-0.40}
rsum_p sum_p_src sum_p 50
vsum_n sum_n_src 0 {vdd-0.45}
rsum_n sum_n_src sum_n 50
xslce sum_p sum_n clk_e slce_p slce_n vdd vss slicer
xslco sum_p sum_n clk_o slco_p slco_n vdd vss slicer
xslcm sum_p sum_n clk_e slcm_p slcm_n vdd vss slicer

* deserialisers as their clock pin loads, with their data pins low
* whole cells cost about 600 MOSFETs that only load clk_e and clk_o here
xdeser clk_e clk_o vss vdd vdd vss deser28_clocks
xmonitor clk_e clk_o vss vdd vdd vss deser_monitor_clocks

.save v(pad_t) v(pad_c) v(clk_e) v(clk_o) v(vdd) v(xrx.strobe)

.control
set num_threads=1
option klu

* the idle trim plates of the line float, and at -40 c gmin and source stepping fail and the
* default transient fallback stalled at tt, so the operating point is a 100 ns transient in 1 ns
* steps at every corner. the receiver rests low there, held by its idle clamp, while the line's tap
* flip-flops, fine latches and load synchroniser come up in no set state: they take the bench's code
* by about 11.8 ns at ss, so the measured cycles start at 13.25 ns, 12 ns after the burst's first
* edge as before the preamble came in, and the idle case is read at the receiver output
optran 0 0 0 1n 100n 0
tran 10p 24.5n

let pad = v(pad_t) - v(pad_c)
let even = v(clk_e) - v(vdd)/2
let odd = v(clk_o) - v(vdd)/2
let start = 13.25e-9
let window = 300e-12
let half = 625e-12

let skew_worst = 0
let duty_worst = 0
let pad_worst = 0
let path_worst = 0
let cycle = 0
let missing = 0
let unsettled = 0

repeat 4
  let cycle = cycle + 1

  * clock edges of this cycle
  let rise_e = -1
  let fall_e = -1
  let fall_o = -1
  let rise_o = -1
  meas tran rise_e when even=0 rise=$&cycle td=$&start
  if rise_e < 0
    let missing = 1
    break
  end
  meas tran fall_e when even=0 fall=1 td=$&rise_e
  let next_e = -1
  meas tran next_e when even=0 rise=1 td=$&fall_e
  if next_e < 0
    let missing = 1
    break
  end

  * a period off by more than 2 ps means the line has not settled
  if abs(next_e - rise_e - 2 * half) > 2e-12
    let unsettled = 1
    break
  end

  let from_fall_o = rise_e - window
  meas tran fall_o when odd=0 fall=1 td=$&from_fall_o
  if (fall_e < 0) | (fall_o < 0)
    let missing = 1
    break
  end
  let from_rise_o = fall_e - window
  meas tran rise_o when odd=0 rise=1 td=$&from_rise_o
  if rise_o < 0
    let missing = 1
    break
  end

  * pad crossings of this cycle
  let rise_pad = -1
  let fall_pad = -1
  meas tran rise_pad when pad=0 rise=$&cycle td=$&start
  if rise_pad < 0
    let missing = 1
    break
  end
  meas tran fall_pad when pad=0 fall=1 td=$&rise_pad
  if fall_pad < 0
    let missing = 1
    break
  end

  * a complementary edge more than the window away belongs to another cycle
  let skew_rise = abs(rise_e - fall_o)
  let skew_fall = abs(fall_e - rise_o)
  if (skew_rise > window) | (skew_fall > window)
    let missing = 1
    break
  end

  let high_e = fall_e - rise_e
  let high_pad = fall_pad - rise_pad
  let duty = abs(high_e - half)
  let duty_pad = abs(high_pad - half)
  let duty_path = abs(high_e - high_pad)
  if skew_rise > skew_worst
    let skew_worst = skew_rise
  end
  if skew_fall > skew_worst
    let skew_worst = skew_fall
  end
  if duty > duty_worst
    let duty_worst = duty
  end
  if duty_pad > pad_worst
    let pad_worst = duty_pad
  end
  if duty_path > path_worst
    let path_worst = duty_path
  end
end

if unsettled > 0
  echo "error: clk_e period off by more than 2 ps in cycle $&cycle, the delay line has not settled"
  quit 1
end
if missing > 0
  echo "error: an edge of clk_e, clk_o or the pad crossing is missing in cycle $&cycle"
  quit 1
end

let split_skew_ps = skew_worst * 1e12
let duty_error_ps = duty_worst * 1e12
let pad_duty_error_ps = pad_worst * 1e12
let path_duty_error_ps = path_worst * 1e12
echo "split_skew_ps = $&split_skew_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "pad_duty_error_ps = $&pad_duty_error_ps"
echo "path_duty_error_ps = $&path_duty_error_ps"
set wr_singlescale
set wr_vecnames
wrdata dqsrx_waves.txt v(pad_t) v(pad_c) v(xrx.strobe) v(vdd)
rusage time
.endc

.end
