clock split offset through the whole delay line and through the dfe deck's edge path at code 64

.include ../cells/esd.spice
.include ../cells/term.spice
.include ../cells/bias.spice
.include ../cells/dqsrx.spice
.include ../cells/dline.spice
.include ../cells/clksplit.spice
.include ../cells/slicer.spice
.include ../cells/dff.spice
.include ../cells/rx_dqs.spice
.include clock_loads.spice
.include line_path.spice

.param tper=1.25n tedge=250p

vdd vdd 0 {vdd}
vdqs vddq_dqs 0 {vddq}
vss vss 0 0

* reference currents through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout_w iref_w mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout_p iref_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* strobe pair from a 40 ohm driver into the terminated pads, as in the dfe deck
vdqs_t dqs_t 0 pwl(0 {vddq/2} {tedge/2} 0 {tper/2-tedge/2} 0 {tper/2+tedge/2} {vddq}
+ {tper-tedge/2} {vddq} {tper+tedge/2} 0) r={tedge/2}
vdqs_c dqs_c 0 pwl(0 {vddq/2} {tedge/2} {vddq} {tper/2-tedge/2} {vddq} {tper/2+tedge/2} 0
+ {tper-tedge/2} 0 {tper+tedge/2} {vddq}) r={tedge/2}
rdqs_t_w dqs_t pad_t_w 40
rdqs_c_w dqs_c pad_c_w 40
rdqs_t_p dqs_t pad_t_p 40
rdqs_c_p dqs_c pad_c_p 40

* whole strobe path at code 64 with load high
xwhole pad_t_w pad_c_w iref_w vss vss vss vss vss vss vdd vdd clk_e_w clk_o_w vddq_dqs vdd vss rx_dqs

* the dfe deck's strobe path: rx_dqs with the line's edge path, output stage and synchroniser
xesdt_p pad_t_p vddq_dqs vss esd
xesdc_p pad_c_p vddq_dqs vss esd
xtermt_p pad_t_p vdd vddq_dqs vss term
xtermc_p pad_c_p vdd vddq_dqs vss term
xbias_p iref_p vss nbias_p pbias_p vdd vss bias
xrx_p pad_t_p pad_c_p nbias_p strobe_p vdd vss dqsrx
cw_strobe_p strobe_p vss 4f
xline_p strobe_p fine_b_p vdd vss line_path
xout1n_p out_b_p fine_b_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout1p_p out_b_p fine_b_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xout2n_p delayed_p out_b_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout2p_p delayed_p out_b_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xsync1_p vdd delayed_p vdd sync1_p vdd vss dff
xsync2_p sync1_p delayed_p vdd update_p vdd vss dff
cdelayed_p delayed_p vss 10f
xsplit_p delayed_p clk_e_p clk_o_p vdd vss clksplit
cclk_e_p clk_e_p vss 20f
cclk_o_p clk_o_p vss 20f

* the same clock loads on both: data and monitor slicers, and the deserialisers as their clock pins
vsum_p sum_p_src 0 {vdd-0.40}
rsum_p sum_p_src sum_p 50
vsum_n sum_n_src 0 {vdd-0.45}
rsum_n sum_n_src sum_n 50
xslce_w sum_p sum_n clk_e_w slce_p_w slce_n_w vdd vss slicer
xslco_w sum_p sum_n clk_o_w slco_p_w slco_n_w vdd vss slicer
xslcm_w sum_p sum_n clk_e_w slcm_p_w slcm_n_w vdd vss slicer
xdeser_w clk_e_w clk_o_w vss vdd vdd vss deser28_clocks
xmonitor_w clk_e_w clk_o_w vss vdd vdd vss deser_monitor_clocks
xslce_p sum_p sum_n clk_e_p slce_p_p slce_n_p vdd vss slicer
xslco_p sum_p sum_n clk_o_p slco_p_p slco_n_p vdd vss slicer
xslcm_p sum_p sum_n clk_e_p slcm_p_p slcm_n_p vdd vss slicer
xdeser_p clk_e_p clk_o_p vss vdd vdd vss deser28_clocks
xmonitor_p clk_e_p clk_o_p vss vdd vdd vss deser_monitor_clocks

.save v(vdd) v(clk_e_w) v(clk_o_w) v(clk_e_p) v(clk_o_p) v(pad_t_w) v(pad_c_w)

.control
set num_threads=1
option klu
option rshunt=1e10

* the whole line takes its code after its load synchroniser has seen two edges, so the offsets are read over
* two periods from 10.2 ns, and each must hold within 0.2 ps from one period to the next
* where gmin and source stepping fail on the idle trim plates, as at ff and -40 c, the operating point is a
* 100 ns transient in 1 ns steps
optran 1 1 1 1n 100n 0
tran 1p 14n 0 5p
let half = v(vdd)[0]/2
let from = 10.2n
let ew1 = -1
let ew2 = -1
let ow1 = -1
let ow2 = -1
let ep1 = -1
let ep2 = -1
let op1 = -1
let op2 = -1
meas tran ew1 when v(clk_e_w)=half rise=1 td=$&from
meas tran ep1 when v(clk_e_p)=half rise=1 td=$&from
if ew1 < 0 or ep1 < 0
  echo "error: no clk_e edge in the last periods"
  quit 1
end
meas tran ow1 when v(clk_o_w)=half rise=1 td=$&ew1
meas tran op1 when v(clk_o_p)=half rise=1 td=$&ep1
meas tran ew2 when v(clk_e_w)=half rise=2 td=$&from
meas tran ep2 when v(clk_e_p)=half rise=2 td=$&from
if ow1 < 0 or op1 < 0 or ew2 < 0 or ep2 < 0
  echo "error: a clk_o or second clk_e edge is missing in the last periods"
  quit 1
end
meas tran ow2 when v(clk_o_w)=half rise=1 td=$&ew2
meas tran op2 when v(clk_o_p)=half rise=1 td=$&ep2
if ow2 < 0 or op2 < 0 or ow1 > ew2 or op1 > ep2
  echo "error: clk_o did not rise within the last periods"
  quit 1
end
let whole1 = ow1 - ew1
let whole2 = ow2 - ew2
let path1 = op1 - ep1
let path2 = op2 - ep2
if abs(whole2 - whole1) > 0.2p or abs(path2 - path1) > 0.2p
  echo "error: an offset still moved by more than 0.2 ps a period"
  quit 1
end
if abs(ew2 - ew1 - 1.25n) > 1p or abs(ep2 - ep1 - 1.25n) > 1p
  echo "error: clk_e did not keep the strobe period"
  quit 1
end
let offset_whole_ps = (whole1 + whole2)*0.5e12
let offset_path_ps = (path1 + path2)*0.5e12
let offset_difference_ps = offset_path_ps - offset_whole_ps
let delay_difference_ps = (ep2 - ew2)*1e12
print offset_whole_ps offset_path_ps offset_difference_ps delay_difference_ps
rusage time
.endc

.end
