.subckt rx_dq pad vref iref pd clk_e clk_o t0 t1 t2 t3 t4 t5 qe qeb qo qob sume_p sume_n sumo_p sumo_n
+ rs r0 r1 r2 r3 r4 r5 r6 qm qmb summ_p summ_n vddq vdd vss

* pad
xesd pad vddq vss esd
xterm pad vdd vddq vss term

* bias
xbias iref pd nbias pbias vdd vss bias

* summers against vref
xsume pad vref sume_p sume_n nbias vdd vss summer
xsumo pad vref sumo_p sumo_n nbias vdd vss summer
xsumm pad vref summ_p summ_n nbias vdd vss summer

* taps, each switched by the opposite decision
* the monitor samples the even bits, so its tap follows the odd decision as the even summer's does
xtape qo qob t0 t1 t2 t3 t4 t5 sume_p sume_n nbias vdd vss tapdac
xtapo qe qeb t0 t1 t2 t3 t4 t5 sumo_p sumo_n nbias vdd vss tapdac
xtapm qo qob t0 t1 t2 t3 t4 t5 summ_p summ_n nbias vdd vss tapdac

* monitor reference
* a positive code steers the units to summ_n, which raises the monitor's threshold
xrefm rs r0 r1 r2 r3 r4 r5 r6 summ_p summ_n pbias vdd vss refdac

* slicers and latches
xslce sume_p sume_n clk_e slce_p slce_n vdd vss slicer
xslco sumo_p sumo_n clk_o slco_p slco_n vdd vss slicer
xslcm summ_p summ_n clk_e slcm_p slcm_n vdd vss slicer
xlate slce_n slce_p qe qeb vdd vss srlatch
xlato slco_n slco_p qo qob vdd vss srlatch
xlatm slcm_n slcm_p qm qmb vdd vss srlatch

* monitor routes
cw_pad_mon pad vss 4f $ 20 um from the data summers to the monitor summer
cw_vref_mon vref vss 4f $ 20 um from the data summers to the monitor summer
cw_nbias_mon nbias vss 4f $ 20 um to the monitor summer and tap dac
cw_qo_mon qo vss 4f $ 20 um to the monitor tap dac
cw_qob_mon qob vss 4f $ 20 um to the monitor tap dac

.ends
