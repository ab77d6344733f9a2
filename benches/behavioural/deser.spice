.subckt clkdiv clk rb wclk vdd vss
* two-stage johnson counter
binv nq2 vss v = v(vdd,vss)*0.5*(1-tanh((v(wclk,vss)-0.5*v(vdd,vss))*20))
xff1 nq2 clk rb q1 vdd vss dff
xff2 q1 clk rb wclk vdd vss dff
.ends

.subckt deser14 d clk wclk rb q0 q1 q2 q3 vdd vss
xs0 d clk rb s0 vdd vss dff
xs1 s0 clk rb s1 vdd vss dff
xs2 s1 clk rb s2 vdd vss dff
xs3 s2 clk rb s3 vdd vss dff
xq0 s3 wclk rb q0 vdd vss dff
xq1 s2 wclk rb q1 vdd vss dff
xq2 s1 wclk rb q2 vdd vss dff
xq3 s0 wclk rb q3 vdd vss dff
.ends

.subckt deser28 de do clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd vss
xdiv clk_e rb wclk vdd vss clkdiv
* words are captured one ui and a bit after wclk, once the odd register has shifted
xcap0 wclk cap1 vdd vss standin_delay tau=140p
xcap1 cap1 cap2 vdd vss standin_delay tau=140p
xcap2 cap2 cap3 vdd vss standin_delay tau=140p
xcap3 cap3 cap4 vdd vss standin_delay tau=140p
xcap4 cap4 cap5 vdd vss standin_delay tau=140p
xcap5 cap5 cap6 vdd vss standin_delay tau=140p
xcap6 cap6 cap7 vdd vss standin_delay tau=140p
xcap7 cap7 capture vdd vss standin_delay tau=140p
xeven de clk_e capture rb w0 w2 w4 w6 vdd vss deser14
xodd do clk_o capture rb w1 w3 w5 w7 vdd vss deser14
.ends
