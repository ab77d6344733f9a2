.subckt esd pad vddq vss
xmn pad vss vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ grounded gate clamp, long for snapback, width sets pad load
xmp pad vddq vddq vddq sky130_fd_pr__pfet_01v8 w=224 l=0.5 nf=16 ad=32.48 as=36.54 pd=228.64 ps=257.22 $ tied gate clamp, width trims pad load to 200 fF
cw_pad pad vss 45f $ 60 um pad on met5 with its via stack
.ends esd
