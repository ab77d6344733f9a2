.subckt dq_link d_even d_odd a_even a_odd b_even b_odd clk vref iref clk_e clk_o t0 t1 t2 t3 t4 t5
+ rs r0 r1 r2 r3 r4 r5 r6 qe qeb qo qob qm qmb sume_p sume_n sumo_p sumo_n refm_p refm_n pad vddq vddq_agg vdd vdd_tx vss

* victim and aggressor drivers
xtx d_even d_odd clk dq_near vddq vdd_tx vss tx
xagga a_even a_odd clk agg_a_near vddq_agg vddq_agg vss tx
xaggb b_even b_odd clk agg_b_near vddq_agg vddq_agg vss tx

* channel, aggressors loaded at the far end like the victim
xchannel agg_a_near dq_near agg_b_near agg_a_far pad agg_b_far vss dq_channel
xesda agg_a_far vddq_agg vss esd
xterma agg_a_far vddq_agg vddq_agg vss term
xesdb agg_b_far vddq_agg vss esd
xtermb agg_b_far vddq_agg vddq_agg vss term

* receiver, always powered
xrx pad vref iref vss clk_e clk_o t0 t1 t2 t3 t4 t5 qe qeb qo qob sume_p sume_n sumo_p sumo_n
+ rs r0 r1 r2 r3 r4 r5 r6 qm qmb refm_p refm_n vddq vdd vss rx_dq

.ends

.subckt dqs_link clk t_even t_odd c_even c_odd iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd vss

* strobe drivers
xdqst t_even t_odd clk dqs_t_near vddq_dqs vddq_dqs vss tx
xdqsc c_even c_odd clk dqs_c_near vddq_dqs vddq_dqs vss tx

xchannel dqs_t_near dqs_c_near dqs_t_far dqs_c_far vss dqs_channel
xrx dqs_t_far dqs_c_far iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd vss rx_dqs

.ends

.subckt lane d_even d_odd a_even a_odd b_even b_odd clk vref iref_dq iref_dqs t0 t1 t2 t3 t4 t5
+ c0 c1 c2 c3 c4 c5 c6 load rs r0 r1 r2 r3 r4 r5 r6 rb w0 w1 w2 w3 w4 w5 w6 w7 m0 m1 m2 m3 wclk
+ qe qo qm clk_e clk_o sume_p sume_n sumo_p sumo_n refm_p refm_n pad vddq vddq_agg vddq_dqs vdd vdd_tx vdd_dqs
+ vdd_deser vss

* vdd feeds the dq receiver, and the transmit side, strobe path and deserialisers have their own supply
* pins, so that the bench can give the energy of each
xdq d_even d_odd a_even a_odd b_even b_odd clk vref iref_dq clk_e clk_o t0 t1 t2 t3 t4 t5
+ rs r0 r1 r2 r3 r4 r5 r6 qe qeb qo qob qm qmb sume_p sume_n sumo_p sumo_n refm_p refm_n pad vddq vddq_agg vdd vdd_tx vss
+ dq_link

* strobe inputs tied so that dqs_t rises with every even bit
xdqs clk vddq_dqs vss vss vddq_dqs iref_dqs c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd_dqs vss dqs_link

xdeser qe qo clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd_deser vss deser28
xmonitor qm clk_e clk_o rb wclk m0 m1 m2 m3 vdd_deser vss deser_monitor

.ends
