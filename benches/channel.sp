cliveq channel insertion loss

.include ../channel/channel.spice

vsource source 0 dc 0 ac 1
rsource source dq_near 40
xchannel agg_a_near dq_near agg_b_near agg_a_far dq_far agg_b_far 0 dq_channel
rload dq_far 0 40

* aggressors terminated at both ends
ragg_a_near agg_a_near 0 40
ragg_a_far agg_a_far 0 40
ragg_b_near agg_b_near 0 40
ragg_b_far agg_b_far 0 40

.control
set num_threads=1
ac lin 1 800meg 800meg

* insertion loss from s21 in the 40 ohm reference
let loss_db_800mhz = -db(2 * v(dq_far) / v(source))
let offset = abs(real(frequency) - 800e6)
if (offset > 1) | (loss_db_800mhz < 0.1) | (loss_db_800mhz > 100)
  echo channel loss check failed
else
  print loss_db_800mhz
end
rusage time
.endc

.end
