.subckt tx d_even d_odd clk pad vddq vdd vss
xmux d_even d_odd clk serial vdd vss txmux
xdrv serial pad vddq vdd vss txdrv
xesd pad vddq vss esd
.ends tx
