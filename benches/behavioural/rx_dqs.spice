.subckt rx_dqs pad_t pad_c iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd vss
xesdt pad_t vddq_dqs vss esd
xesdc pad_c vddq_dqs vss esd
xtermt pad_t vdd vddq_dqs vss term
xtermc pad_c vdd vddq_dqs vss term
xbias iref vss nbias pbias vdd vss bias
xrx pad_t pad_c nbias strobe vdd vss dqsrx
xdelay strobe delayed c0 c1 c2 c3 c4 c5 c6 load vdd vss dline
xsplit delayed clk_e clk_o vdd vss clksplit
.ends
