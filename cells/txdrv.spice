.subckt txdrv a pad vddq vdd vss

* pre-driver
xm1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on txmux
xm2 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ light load on txmux
xm3 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of four
xm4 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ fanout of four
xm5 gpu n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ pull-up turn-on
xm6 gpu n2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ sets pad rise delay
xm7 gpd n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ pull-down turn-off
xm8 gpd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=5.027 pd=27.74 ps=36.99 $ sets pad fall delay, matched to rise
cw_gpu gpu vss 10f $ gate bus along the pull-up
cw_gpd gpd vss 8f $ gate bus along the pull-down

* output stage
xmu pu gpu vddq vddq sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ about 11 ohm of the 40
xru pu pad vss sky130_fd_pr__res_high_po w=5.73 l=2.88 m=8 mult=8 $ about 29 ohm, sets linearity
xmd pd gpd vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38 $ about 4 ohm of the 40
xrd pd pad vss sky130_fd_pr__res_high_po w=5.73 l=3.8 m=8 mult=8 $ about 36 ohm, sets linearity
cw_pu pu vss 15f $ strap from pull-up drains to legs
cw_pd pd vss 10f $ strap from pull-down drains to legs
.ends txdrv
