* rc low-pass in place of dq_channel
* with 40 ohm ports the victim gain is 1/3 and the time constant (80 || 40 ohm) * 7.5 pF = 200 ps
.subckt dq_channel agg_a_near dq_near agg_b_near agg_a_far dq_far agg_b_far gnd
rseries dq_near dq_far 40
cshunt dq_far gnd 7.5p
.ends dq_channel
