.subckt term pad en vddq vss

* switch gate
xm1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xm2 enb en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive

* switch and legs
xms top enb vddq vddq sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ about 14 ohm of the 60
xr top pad vss sky130_fd_pr__res_high_po w=5.73 l=5.05 m=8 mult=8 $ about 45 ohm with heads
cw_top top vss 15f $ strap from switch drains to legs
.ends term
