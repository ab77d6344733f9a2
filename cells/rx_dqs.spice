.subckt rx_dqs pad_t pad_c iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd vss

* pads, terminated to the strobe supply
xesdt pad_t vddq_dqs vss esd
xesdc pad_c vddq_dqs vss esd
xtermt pad_t vdd vddq_dqs vss term
xtermc pad_c vdd vddq_dqs vss term

* bias stays on through data path power-down
xbias iref vss nbias pbias vdd vss bias

* receiver, delay line and split
xrx pad_t pad_c nbias strobe vdd vss dqsrx
xdelay strobe delayed c0 c1 c2 c3 c4 c5 c6 load vdd vss dline
xsplit delayed clk_e clk_o vdd vss clksplit

* wires
cw_strobe strobe vss 4f $ 20 um from receiver to delay line
cw_delayed delayed vss 4f $ 20 um from delay line to split
cw_clk_e clk_e vss 20f $ 100 um to three slicers, the retiming flip-flops and clkdiv
cw_clk_o clk_o vss 20f $ 100 um to the odd slicer and shift registers

.ends rx_dqs
