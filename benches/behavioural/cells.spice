.subckt txmux d_even d_odd clk q vdd vss
* both inputs taken at the falling edge, even sent on the next high phase, odd on the low phase after it
beven1 vss even1 i = 20m*(v(d_even,vss)-v(even1,vss))*0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
ceven1 even1 vss 100f
beven2 vss even2 i = 20m*(v(even1,vss)-v(even2,vss))*0.5*(1-tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
ceven2 even2 vss 100f
bodd1 vss odd1 i = 20m*(v(d_odd,vss)-v(odd1,vss))*0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
codd1 odd1 vss 100f
bodd2 vss odd2 i = 20m*(v(odd1,vss)-v(odd2,vss))*0.5*(1-tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
codd2 odd2 vss 100f
bodd3 vss odd3 i = 20m*(v(odd2,vss)-v(odd3,vss))*0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
codd3 odd3 vss 100f
bq qi vss v = v(vdd,vss)*(0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))*0.5*(1+tanh((v(even2,vss)-0.5*v(vdd,vss))*20)) + 0.5*(1-tanh((v(clk,vss)-0.5*v(vdd,vss))*20))*0.5*(1+tanh((v(odd3,vss)-0.5*v(vdd,vss))*20)))
rq qi q 200
cq q vss 75f
.ends

.subckt txdrv a pad vddq vdd vss
ra a ai 1k
cai ai vss 30f
bup vddq pad i = (v(vddq,pad)/40)*0.5*(1+tanh((v(ai,vss)-0.5*v(vdd,vss))*20))
bdown pad vss i = (v(pad,vss)/40)*0.5*(1-tanh((v(ai,vss)-0.5*v(vdd,vss))*20))
.ends

.subckt term pad en vddq vss
bterm vddq pad i = (v(vddq,pad)/60)*0.5*(1+tanh((v(en,vss)-0.9)*20))
.ends

.subckt esd pad vddq vss
cpad pad vss 200f
.ends

.subckt bias iref pd nbias pbias vdd vss
riref iref vss 10k
rnbias iref nbias 1k
bpbias pbias vss v = v(vdd,vss)-0.7
.ends

.subckt summer inp inn outp outn nbias vdd vss
rloadp vdd outp 700
rloadn vdd outn 700
bpairp outp vss i = 0.6m*(1-tanh(v(inp,inn)/0.5))
bpairn outn vss i = 0.6m*(1+tanh(v(inp,inn)/0.5))
coutp outp vss 60f
coutn outn vss 60f
.ends

.subckt tapdac sp sn c0 c1 c2 c3 c4 c5 outp outn nbias vdd vss
* 7.14 uA a code gives 5 mV on one side of a 700 ohm load
bcode code vss v = 0.5*(1+tanh((v(c0,vss)-0.9)*20)) + 2*0.5*(1+tanh((v(c1,vss)-0.9)*20)) + 4*0.5*(1+tanh((v(c2,vss)-0.9)*20)) + 8*0.5*(1+tanh((v(c3,vss)-0.9)*20)) + 16*0.5*(1+tanh((v(c4,vss)-0.9)*20)) + 32*0.5*(1+tanh((v(c5,vss)-0.9)*20))
bsteer steer vss v = tanh(v(sp,sn)*10)
bdacp outp vss i = 7.14u*(v(code,vss)*0.5*(1+v(steer,vss)) + 0.5*(63-v(code,vss)))
bdacn outn vss i = 7.14u*(v(code,vss)*0.5*(1-v(steer,vss)) + 0.5*(63-v(code,vss)))
.ends

.subckt slicer inp inn clk outp outn vdd vss
* input tracked while clk is low and held while it is high
btrack vss held i = 20m*(v(inp,inn)-v(held,vss))*0.5*(1-tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
cheld held vss 100f
bdecn outni vss v = v(vdd,vss)*(1-0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))*0.5*(1+tanh(v(held,vss)*500)))
bdecp outpi vss v = v(vdd,vss)*(1-0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh(v(held,vss)*500)))
routn outni outn 1k
coutn outn vss 20f
routp outpi outp 1k
coutp outp vss 20f
.ends

.subckt srlatch sb rb q qb vdd vss
bq qi vss v = v(vdd,vss)*(1-0.5*(1+tanh((v(sb,vss)-0.5*v(vdd,vss))*20))*0.5*(1+tanh((v(qb,vss)-0.5*v(vdd,vss))*20)))
rq qi q 1k
cq q vss 20f
bqb qbi vss v = v(vdd,vss)*(1-0.5*(1+tanh((v(rb,vss)-0.5*v(vdd,vss))*20))*0.5*(1+tanh((v(q,vss)-0.5*v(vdd,vss))*20)))
rqb qbi qb 1k
cqb qb vss 20f
.ends

.subckt dqsrx inp inn nbias out vdd vss
bout outi vss v = v(vdd,vss)*0.5*(1+tanh(v(inp,inn)*20))
rout outi out 1k
cout out vss 20f
.ends

.subckt dline in out c0 c1 c2 c3 c4 c5 c6 load vdd vss
* code register follows the bus in the low phase of out while load is high, with no synchroniser
bhold0 vss k0 i = 20m*(v(c0,vss)-v(k0,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck0 k0 vss 100f
bhold1 vss k1 i = 20m*(v(c1,vss)-v(k1,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck1 k1 vss 100f
bhold2 vss k2 i = 20m*(v(c2,vss)-v(k2,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck2 k2 vss 100f
bhold3 vss k3 i = 20m*(v(c3,vss)-v(k3,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck3 k3 vss 100f
bhold4 vss k4 i = 20m*(v(c4,vss)-v(k4,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck4 k4 vss 100f
bhold5 vss k5 i = 20m*(v(c5,vss)-v(k5,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck5 k5 vss 100f
bhold6 vss k6 i = 20m*(v(c6,vss)-v(k6,vss))*0.5*(1+tanh((v(load,vss)-0.5*v(vdd,vss))*20))*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))*20))
ck6 k6 vss 100f
* 16 coarse taps 60 ps apart, fine step 7.5 ps from a code-controlled rc
bin tap0 vss v = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))*20))
bcoarse coarse vss v = 0.5*(1+tanh((v(k3,vss)-0.9)*20)) + 2*0.5*(1+tanh((v(k4,vss)-0.9)*20)) + 4*0.5*(1+tanh((v(k5,vss)-0.9)*20)) + 8*0.5*(1+tanh((v(k6,vss)-0.9)*20))
bfine fine vss v = 0.5*(1+tanh((v(k0,vss)-0.9)*20)) + 2*0.5*(1+tanh((v(k1,vss)-0.9)*20)) + 4*0.5*(1+tanh((v(k2,vss)-0.9)*20))
xstage0 tap0 tap1 vdd vss standin_delay tau=86.6p
xstage1 tap1 tap2 vdd vss standin_delay tau=86.6p
xstage2 tap2 tap3 vdd vss standin_delay tau=86.6p
xstage3 tap3 tap4 vdd vss standin_delay tau=86.6p
xstage4 tap4 tap5 vdd vss standin_delay tau=86.6p
xstage5 tap5 tap6 vdd vss standin_delay tau=86.6p
xstage6 tap6 tap7 vdd vss standin_delay tau=86.6p
xstage7 tap7 tap8 vdd vss standin_delay tau=86.6p
xstage8 tap8 tap9 vdd vss standin_delay tau=86.6p
xstage9 tap9 tap10 vdd vss standin_delay tau=86.6p
xstage10 tap10 tap11 vdd vss standin_delay tau=86.6p
xstage11 tap11 tap12 vdd vss standin_delay tau=86.6p
xstage12 tap12 tap13 vdd vss standin_delay tau=86.6p
xstage13 tap13 tap14 vdd vss standin_delay tau=86.6p
xstage14 tap14 tap15 vdd vss standin_delay tau=86.6p
bmux mux vss v = v(tap0,vss)*uramp(1-abs(v(coarse,vss)-0)) + v(tap1,vss)*uramp(1-abs(v(coarse,vss)-1)) + v(tap2,vss)*uramp(1-abs(v(coarse,vss)-2)) + v(tap3,vss)*uramp(1-abs(v(coarse,vss)-3)) + v(tap4,vss)*uramp(1-abs(v(coarse,vss)-4)) + v(tap5,vss)*uramp(1-abs(v(coarse,vss)-5)) + v(tap6,vss)*uramp(1-abs(v(coarse,vss)-6)) + v(tap7,vss)*uramp(1-abs(v(coarse,vss)-7)) + v(tap8,vss)*uramp(1-abs(v(coarse,vss)-8)) + v(tap9,vss)*uramp(1-abs(v(coarse,vss)-9)) + v(tap10,vss)*uramp(1-abs(v(coarse,vss)-10)) + v(tap11,vss)*uramp(1-abs(v(coarse,vss)-11)) + v(tap12,vss)*uramp(1-abs(v(coarse,vss)-12)) + v(tap13,vss)*uramp(1-abs(v(coarse,vss)-13)) + v(tap14,vss)*uramp(1-abs(v(coarse,vss)-14)) + v(tap15,vss)*uramp(1-abs(v(coarse,vss)-15))
bfinerc vss slow i = (v(mux,vss)-v(slow,vss))*100f/(5p+10.82p*v(fine,vss))
cslow slow vss 100f
bout outi vss v = v(vdd,vss)*0.5*(1+tanh((v(slow,vss)-0.5*v(vdd,vss))*20))
rout outi out 1k
cout out vss 20f
.ends

.subckt standin_delay in out vdd vss params: tau=86.6p
* rc and a comparator, delay tau ln 2
brc vss slow i = (v(in,vss)-v(slow,vss))*100f/{tau}
cslow slow vss 100f
bout outi vss v = v(vdd,vss)*0.5*(1+tanh((v(slow,vss)-0.5*v(vdd,vss))*20))
rout outi out 1k
cout out vss 5f
.ends

.subckt clksplit in clk_e clk_o vdd vss
be ei vss v = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))*20))
re ei clk_e 1k
ce clk_e vss 15f
bo oi vss v = v(vdd,vss)*0.5*(1-tanh((v(in,vss)-0.5*v(vdd,vss))*20))
ro oi clk_o 1k
co clk_o vss 15f
.ends

.subckt dff d clk rb q vdd vss
* master tracks d while clk is low, slave tracks the master while clk is high
bmaster vss master i = 20m*(v(d,vss)-v(master,vss))*0.5*(1-tanh((v(clk,vss)-0.5*v(vdd,vss))*20))
cmaster master vss 100f
bslave vss slave i = 20m*((v(master,vss)-v(slave,vss))*0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))*20))*0.5*(1+tanh((v(rb,vss)-0.5*v(vdd,vss))*20)) - v(slave,vss)*0.5*(1-tanh((v(rb,vss)-0.5*v(vdd,vss))*20)))
cslave slave vss 100f
bq qi vss v = v(vdd,vss)*0.5*(1+tanh((v(slave,vss)-0.5*v(vdd,vss))*20))
rq qi q 500
cq q vss 20f
.ends
