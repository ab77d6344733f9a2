summer: tail saturation with the pad at its dc high and low

.include ../cells/txdrv.spice
.include ../cells/term.spice
.include ../cells/esd.spice
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tapdac.spice
.include ../cells/slicer.spice

* supplies
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vvddqa vddq_agg 0 {vddq}
vss vss 0 0

* the summer's own ground, so its current can be read
vsumss sum_vss 0 0

* victim driver, channel and pad, aggressors held high
* the victim's pre-driver has a supply of its own, so that the driver can be switched off
vdrive_supply vdd_drive 0 {vdd}
vdrive drive_src 0 {vdd}
rdrive drive_src drive 50
vquiet quiet_src 0 {vdd}
rquiet quiet_src quiet 50
xdrv drive dq_near vddq vdd_drive vss txdrv
xesdn dq_near vddq vss esd
xdrva quiet agg_a_near vddq_agg vddq_agg vss txdrv
xdrvb quiet agg_b_near vddq_agg vddq_agg vss txdrv
* the deck reads the pads at dc only, where each line of the channel is its series resistance (20
* sections of 0.15 ohm and the package's 0.1 ohm at each end). the whole ladder in the matrix made
* every cold dc point about a third dearer
rchannel_a agg_a_near agg_a_far 3.2
rchannel dq_near pad 3.2
rchannel_b agg_b_near agg_b_far 3.2
xesd pad vddq vss esd
xterm pad vdd vddq vss term
xterma agg_a_far vddq_agg vddq_agg vss term
xtermb agg_b_far vddq_agg vddq_agg vss term

* reference current through a pfet mirror
iset mirror 0 50u
xmset mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmout iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
vpd pd 0 0
xbias iref pd nbias pbias vdd vss bias

* summer inputs through 50 ohm, both moved together by vshift in the headroom sweeps
vshift shift 0 0
vdq dq_src shift {0.71*vddq}
rdq dq_src dq 50
vvref vref_src shift {0.71*vddq}
rvref vref_src vref 50
cvref vref 0 10p

* summer loaded by its tap dac at code 0 and the slicer in precharge
xsum dq vref outp outn nbias vdd sum_vss summer
xtap vdd vss vss vss vss vss vss vss outp outn nbias vdd vss tapdac
xslc outp outn clk slcp slcn vdd vss slicer
vclk clk 0 0

* rail levels of the slicer in precharge, the pre-drivers with the pads high and the terminations
* under signoff's hsa setting every point of a dc sweep starts from the devices' junction guesses,
* and from there newton reached these nodes only through gmin stepping at ff and -40 c
.nodeset v(xslc.regen_p)={vdd} v(xslc.regen_n)={vdd} v(xslc.foot_p)={vdd} v(xslc.foot_n)={vdd}
+ v(xslc.buf_p)=0 v(xslc.buf_n)=0 v(slcp)={vdd} v(slcn)={vdd}
+ v(xdrv.n1)=0 v(xdrv.n2)={vdd} v(xdrv.gpu)=0 v(xdrv.gpd)=0
+ v(xdrva.n1)=0 v(xdrva.n2)={vdd} v(xdrva.gpu)=0 v(xdrva.gpd)=0
+ v(xdrvb.n1)=0 v(xdrvb.n2)={vdd} v(xdrvb.gpu)=0 v(xdrvb.gpd)=0
+ v(xterm.enb)=0 v(xterma.enb)=0 v(xtermb.enb)=0

* bias and summer nodes near their levels over the corners
.nodeset v(iref)=0.8 v(nbias)=0.8 v(pbias)=0.45 v(xsum.pref)=0.4 v(xsum.tbias)=0.7 v(xsum.tail)=0.4
+ v(outp)={vdd-0.35} v(outn)={vdd-0.35}

.control
set num_threads=1
let headroom = vector(2)
let k = 0

* pad levels from the driver held high, then low
op
let level = v(pad)
set pad_high = "$&level"
let level = v(vdd)
set drive_high = "$&level"
alter vdrive dc = 0
op
let level = v(pad)
set pad_low = "$&level"
if ($pad_low <= 0) or ($pad_low > $pad_high - 0.1)
  echo "error: pad levels $pad_low V and $pad_high V make no eye"
  quit 1
end
let level = ($pad_high + $pad_low)/2
set vref = "$&level"
alter vvref dc = $vref

* pad high again for the rest, which takes dq from vdq
* switched-off drivers leave their pre-driver nodes held by off devices alone, so every cold point
* went through gmin stepping at -40 c. the drivers stay powered in the state of the nodesets
alter vdrive dc = $drive_high

* summer current with both inputs at ground, which is the local bias alone
alter vdq dc = 0
alter vvref dc = 0
op
let current = i(vsumss)
set idle = "$&current"
alter vvref dc = $vref

* tail current, output levels and common mode at both pad levels
alter vdq dc = $pad_high
op
let current = i(vsumss) - $idle
set ihigh = "$&current"
let level = v(outp) - v(outn)
set outhigh = "$&level"
let level = (v(outp) + v(outn))/2
set cmhigh = "$&level"
alter vdq dc = $pad_low
op
let current = i(vsumss) - $idle
set ilow = "$&current"
let level = v(outp) - v(outn)
set outlow = "$&level"
let level = (v(outp) + v(outn))/2
set cmlow = "$&level"
if ($ihigh < 2e-4) or ($ilow < 2e-4)
  echo "error: tail current $ihigh A and $ilow A, the summer is not biased"
  quit 1
end

* small-signal gain and common mode at balance
let level = $vref + 0.01
set above = "$&level"
let level = $vref - 0.01
set below = "$&level"
alter vdq dc = $above
op
let level = v(outp) - v(outn)
set outup = "$&level"
let level = (v(outp) + v(outn))/2
set cmmid = "$&level"
alter vdq dc = $below
op
let level = v(outp) - v(outn)
set outdown = "$&level"

* common-mode headroom of the tail
* the headroom is how far both inputs can fall from a pad level before the tail loses 1% of its current
foreach start $pad_high $pad_low
  alter vdq dc = $start
  dc vshift 0 -0.5 -10m
  let itail = i(vsumss) - $idle
  let ratio = itail/itail[0]
  let input_drop_v = 1
  meas dc input_drop_v when ratio=0.99 fall=1
  if input_drop_v > 0
    echo "error: the tail current never fell 1% from the level $start V"
    quit 1
  end
  let headroom[k] = -1000*input_drop_v
  let k = k + 1
end

setplot const
let pad_high_v = $pad_high
let pad_low_v = $pad_low
let vref_v = $vref
let tail_current_high_ua = 1e6*$ihigh
let tail_current_low_ua = 1e6*$ilow
let tail_current_change_pct = 200*abs($ihigh - $ilow)/($ihigh + $ilow)
let tail_headroom_high_mv = headroom[0]
let tail_headroom_low_mv = headroom[1]
let tail_headroom_mv = vecmin(headroom)
let gain = ($outup - $outdown)/0.02
let out_high_mv = 1000*$outhigh
let out_low_mv = 1000*$outlow
let cm_min_v = $cmmid
if $cmhigh < cm_min_v
  let cm_min_v = $cmhigh
end
if $cmlow < cm_min_v
  let cm_min_v = $cmlow
end
if gain < 0.5
  echo "error: gain $&gain, the summer does not amplify"
  quit 1
end
echo "pad_high_v = $&pad_high_v"
echo "pad_low_v = $&pad_low_v"
echo "vref_v = $&vref_v"
echo "tail_current_high_ua = $&tail_current_high_ua"
echo "tail_current_low_ua = $&tail_current_low_ua"
echo "tail_current_change_pct = $&tail_current_change_pct"
echo "tail_headroom_high_mv = $&tail_headroom_high_mv"
echo "tail_headroom_low_mv = $&tail_headroom_low_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "gain = $&gain"
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
echo "cm_min_v = $&cm_min_v"
rusage time
.endc

.end
