.subckt rx_dq pad vref iref pd clk_e clk_o t0 t1 t2 t3 t4 t5 qe qeb qo qob sume_p sume_n sumo_p sumo_n
+ rs r0 r1 r2 r3 r4 r5 r6 qm qmb refm_p refm_n vddq vdd vss

* pad
xesd pad vddq vss esd
xterm pad vdd vddq vss term

* bias
xbias iref pd nbias pbias vdd vss bias

* summers against vref
xsume pad vref sume_p sume_n nbias vdd vss summer
xsumo pad vref sumo_p sumo_n nbias vdd vss summer

* taps, each switched by the opposite decision
xtape qo qob t0 t1 t2 t3 t4 t5 sume_p sume_n nbias vdd vss tapdac
xtapo qe qeb t0 t1 t2 t3 t4 t5 sumo_p sumo_n nbias vdd vss tapdac

* monitor reference
* a positive code makes refm_p the higher output, which raises the monitor's threshold
xrefm rs r0 r1 r2 r3 r4 r5 r6 refm_p refm_n pbias vdd vss refdac

* slicers and latches
xslce sume_p sume_n clk_e slce_p slce_n vdd vss slicer
xslco sumo_p sumo_n clk_o slco_p slco_n vdd vss slicer
xslcm sume_p sume_n refm_p refm_n clk_e slcm_p slcm_n vdd vss mslicer
xlate slce_n slce_p qe qeb vdd vss srlatch
xlato slco_n slco_p qo qob vdd vss srlatch
xlatm slcm_n slcm_p qm qmb vdd vss srlatch

* monitor routes
cw_sume_p_mon sume_p vss 2f $ 10 um from the even slicer to the monitor slicer
cw_sume_n_mon sume_n vss 2f $ 10 um from the even slicer to the monitor slicer
cw_refm_p refm_p vss 6f $ 30 um from the reference dac to the monitor slicer
cw_refm_n refm_n vss 6f $ 30 um from the reference dac to the monitor slicer

.ends
