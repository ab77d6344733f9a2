cliveq channel impedance and delay in band

.include ../channel/channel.spice

* far end open, victim fed by a 1 a ac current
iopen 0 near_o dc 0 ac 1
xopen ao_n near_o bo_n ao_f far_o bo_f 0 dq_channel
rao_n ao_n 0 40
rao_f ao_f 0 40
rbo_n bo_n 0 40
rbo_f bo_f 0 40
rfar_o far_o 0 1e9

* far end shorted
ishort 0 near_s dc 0 ac 1
xshort as_n near_s bs_n as_f far_s bs_f 0 dq_channel
ras_n as_n 0 40
ras_f as_f 0 40
rbs_n bs_n 0 40
rbs_f bs_f 0 40
rfar_s far_s 0 1m

* through, 40 ohm at both ends
vsrc src 0 dc 0 ac 1
rsrc src near_t 40
xthru at_n near_t bt_n at_f far_t bt_f 0 dq_channel
rat_n at_n 0 40
rat_f at_f 0 40
rbt_n bt_n 0 40
rbt_f bt_f 0 40
rfar_t far_t 0 40

.control
set num_threads=1
ac lin 991 10meg 1000meg

* impedance from the open and short input impedances
let zmag = abs(sqrt(v(near_o) * v(near_s)))

* group delay of s21, phase unwrapped from 10 mhz
let phase = cph(v(far_t))
let omega = 2 * pi * real(frequency)
let delay = -deriv(phase) / deriv(omega)

let z_100mhz_ohm = -1
let z_800mhz_ohm = -1
let delay_100mhz_ps = -1
let delay_800mhz_ps = -1
meas ac z100 find zmag at=100e6
meas ac z800 find zmag at=800e6
meas ac delay100 find delay at=100e6
meas ac delay800 find delay at=800e6
let z_100mhz_ohm = z100
let z_800mhz_ohm = z800
let delay_100mhz_ps = delay100 * 1e12
let delay_800mhz_ps = delay800 * 1e12
if (z_100mhz_ohm < 1) | (z_800mhz_ohm < 1) | (delay_100mhz_ps < 1) | (delay_800mhz_ps < 1)
  echo channel impedance check failed
  quit 1
end
print z_100mhz_ohm z_800mhz_ohm delay_100mhz_ps delay_800mhz_ps
rusage time
.endc

.end
