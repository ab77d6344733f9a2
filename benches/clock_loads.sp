clock pin loads of deser28 and deser_monitor against the bench stand-ins, charge drawn and clock edges

.include ../cells/dff.spice
.include ../cells/deser.spice
.include clock_loads.spice

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* clock buffers as in the deser deck
.subckt clock_pair clk_e_src clk_o_src clk_e clk_o vdd vss
rck_e clk_e_src clk_e_in 50
rck_o clk_o_src clk_o_in 50
xck_e1 clk_e_in clk_e_mid vdd vss bench_inv wn=2 wp=4
xck_e2 clk_e_mid clk_e vdd vss bench_inv wn=6 wp=12
xck_o1 clk_o_in clk_o_mid vdd vss bench_inv wn=2 wp=4
xck_o2 clk_o_mid clk_o vdd vss bench_inv wn=6 wp=12
.ends

vsupply vdd 0 {vdd}
vgnd vss 0 0

* complementary clocks at 800 mhz, reset released at 3.05 ns
vck_e clk_e_src 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
vck_o clk_o_src 0 pulse({vdd} 0 1n 30p 30p 595p 1250p)
vrst rb_src 0 pwl(0 0 3.05n 0 3.08n {vdd})
rrst rb_src rb 50

* data for the changing case, each stream about 300 ps after its own clock edge
vde de_src 0 pulse(0 {vdd} 1.3n 30p 30p 1220p 2500p)
vdo do_src 0 pulse(0 {vdd} 3.175n 30p 30p 2470p 5000p)
vdm dm_src 0 pulse(0 {vdd} 1.3n 30p 30p 3720p 7500p)
rde de_src de 50
rdo do_src do 50
rdm dm_src dm 50

* cells and stand-ins with all data low, each pin through its own ammeter, as in the strobe decks
xbuf_zero clk_e_src clk_o_src ce_zero co_zero vdd vss clock_pair
vzero_deser_e ce_zero dese_zero 0
vzero_deser_o co_zero deso_zero 0
vzero_monitor_e ce_zero mone_zero 0
vzero_monitor_o co_zero mono_zero 0
xdeser_zero vss vss dese_zero deso_zero rb z0 z1 z2 z3 z4 z5 z6 z7 wclk_zero vdd vss deser28
xmonitor_zero vss mone_zero mono_zero rb wclk_zero zm0 zm1 zm2 zm3 vdd vss deser_monitor
xbuf_zero_load clk_e_src clk_o_src le_zero lo_zero vdd vss clock_pair
vzero_load_deser_e le_zero ldese_zero 0
vzero_load_deser_o lo_zero ldeso_zero 0
vzero_load_monitor_e le_zero lmone_zero 0
vzero_load_monitor_o lo_zero lmono_zero 0
xload_deser_zero ldese_zero ldeso_zero vss vdd vdd vss deser28_clocks
xload_monitor_zero lmone_zero lmono_zero vss vdd vdd vss deser_monitor_clocks

* cells and stand-ins with changing data
xbuf_data clk_e_src clk_o_src ce_data co_data vdd vss clock_pair
vdata_deser_e ce_data dese_data 0
vdata_deser_o co_data deso_data 0
vdata_monitor_e ce_data mone_data 0
vdata_monitor_o co_data mono_data 0
xdeser_data de do dese_data deso_data rb d0 d1 d2 d3 d4 d5 d6 d7 wclk_data vdd vss deser28
xmonitor_data dm mone_data mono_data rb wclk_data dm0 dm1 dm2 dm3 vdd vss deser_monitor
xbuf_data_load clk_e_src clk_o_src le_data lo_data vdd vss clock_pair
vdata_load_deser_e le_data ldese_data 0
vdata_load_deser_o lo_data ldeso_data 0
vdata_load_monitor_e le_data lmone_data 0
vdata_load_monitor_o lo_data lmono_data 0
xload_deser_data ldese_data ldeso_data vdd vss vdd vss deser28_clocks
xload_monitor_data lmone_data lmono_data vdd vss vdd vss deser_monitor_clocks

.csparam vdd_level={vdd}

.save v(ce_zero) v(co_zero) v(le_zero) v(lo_zero) v(ce_data) v(co_data) v(le_data) v(lo_data)
+ i(vzero_deser_e) i(vzero_deser_o) i(vzero_monitor_e) i(vzero_monitor_o)
+ i(vzero_load_deser_e) i(vzero_load_deser_o) i(vzero_load_monitor_e) i(vzero_load_monitor_o)
+ i(vdata_deser_e) i(vdata_deser_o) i(vdata_monitor_e) i(vdata_monitor_o)
+ i(vdata_load_deser_e) i(vdata_load_deser_o) i(vdata_load_monitor_e) i(vdata_load_monitor_o)

.control
set num_threads=1
tran 10p 19n 0 20p

* eight periods from 9 ns, after the divider has started
let start = 9e-9
let stop = 19e-9

* charge drawn into each pin while it rises, over the eight periods
foreach case zero data
  foreach pin deser_e deser_o monitor_e monitor_o
    set cell = "i(v{$case}_{$pin})"
    set load = "i(v{$case}_load_{$pin})"
    let current = $cell
    let current_load = $load
    let drawn = (current + abs(current)) / 2
    let drawn_load = (current_load + abs(current_load)) / 2
    let charge = -1
    let charge_load = -1
    meas tran charge integ drawn from=$&start to=$&stop
    meas tran charge_load integ drawn_load from=$&start to=$&stop
    if (charge <= 0) | (charge_load <= 0)
      echo "error: no charge drawn into pin $pin in the $case case"
      quit 1
    end
    let cell_fc = charge / 8 * 1e15
    let load_fc = charge_load / 8 * 1e15
    let error_percent = (charge_load / charge - 1) * 100
    set figure = "{$case}_{$pin}_charge_fc"
    echo "$figure = $&cell_fc"
    set figure = "{$case}_{$pin}_load_charge_fc"
    echo "$figure = $&load_fc"
    set figure = "{$case}_{$pin}_charge_error_percent"
    echo "$figure = $&error_percent"
  end
end

* edges of the loaded clocks at half the supply, worst difference over the eight periods
let half = vdd_level / 2
foreach case zero data
  foreach clock e o
    set cell = "c{$clock}_{$case}"
    set load = "l{$clock}_{$case}"
    let worst = 0
    let failed = 0
    let edge = 0
    repeat 8
      let edge = edge + 1
      let cell_rise = -1
      let load_rise = -1
      let cell_fall = -1
      let load_fall = -1
      meas tran cell_rise when v($cell)=$&half rise=$&edge td=$&start
      meas tran load_rise when v($load)=$&half rise=$&edge td=$&start
      meas tran cell_fall when v($cell)=$&half fall=$&edge td=$&start
      meas tran load_fall when v($load)=$&half fall=$&edge td=$&start
      if (cell_rise < 0) | (load_rise < 0) | (cell_fall < 0) | (load_fall < 0)
        let failed = 1
        break
      end
      if abs(load_rise - cell_rise) > abs(worst)
        let worst = load_rise - cell_rise
      end
      if abs(load_fall - cell_fall) > abs(worst)
        let worst = load_fall - cell_fall
      end
    end
    if failed > 0
      echo "error: an edge of clk_$clock is missing in the $case case"
      quit 1
    end
    let worst_ps = worst * 1e12
    set figure = "{$case}_clk_{$clock}_edge_error_ps"
    echo "$figure = $&worst_ps"
  end
end

rusage time
.endc

.end
