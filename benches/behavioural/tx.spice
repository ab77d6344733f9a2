.subckt tx d_even d_odd clk pad vddq vdd vss
xmux d_even d_odd clk q vdd vss txmux
xdrv q pad vddq vdd vss txdrv
xesd pad vddq vss esd
.ends
