.subckt rx_dq pad vref iref pd clk_e clk_o t0 t1 t2 t3 t4 t5 qe qeb qo qob sume_p sume_n sumo_p sumo_n vddq vdd vss

* pad
xesd pad vddq vss esd
xterm pad vdd vddq vss term

* bias, pbias kept for the monitor path
xbias iref pd nbias pbias vdd vss bias

* summers against vref
xsume pad vref sume_p sume_n nbias vdd vss summer
xsumo pad vref sumo_p sumo_n nbias vdd vss summer

* taps, each switched by the opposite decision
xtape qo qob t0 t1 t2 t3 t4 t5 sume_p sume_n nbias vdd vss tapdac
xtapo qe qeb t0 t1 t2 t3 t4 t5 sumo_p sumo_n nbias vdd vss tapdac

* slicers and latches
xslce sume_p sume_n clk_e slce_p slce_n vdd vss slicer
xslco sumo_p sumo_n clk_o slco_p slco_n vdd vss slicer
xlate slce_n slce_p qe qeb vdd vss srlatch
xlato slco_n slco_p qo qob vdd vss srlatch

.ends
