Cliveq
======

Cliveq is the read data slice of a DRAM interface on SKY130. It receives one DQ bit and its forwarded differential
strobe at 1.6 Gb/s (UI 625 ps) from a GDDR-style pseudo-open-drain driver, across a package, 60 mm of lossy
coupled board trace and a second package. The receiver equalises with a half-rate one-tap analog decision-feedback
equaliser with direct feedback: the previous bit's SR latch steers a current tap DAC straight into the opposite
summer's resistive summing node, so the first post-cursor is subtracted before the next sampling edge. Two
StrongARM slicers sample the even and odd bits on the delayed strobe, and a transistor 2:8 deserialiser delivers
8-bit words on a 200 MHz word clock. A monitor slicer beside the even data slicer compares the even summer's output
with a static reference from a signed reference DAC, for the LMS error sign and the margin scan. Every block is
hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

```
 PRBS7 ─ txmux ─ txdrv ─ pkg ─ 60 mm 3-line ladder ─ pkg ─ DQ pad (esd, term 60 Ω) ─┬─ summer even ─┬─ slicer ─ srlatch ──┬─ deser28 ─► 8 bits
 aggressors A, B ─ tx ──┘ (own supply, coupled neighbours)                        │   ▲ tapdac    │                     │    200 MHz
                                                                   VREF ───────────┤   │ (odd      └─ mslicer ─ srlatch ─┼─ deser_monitor ─► 4 bits
                                                                                   │   │ decision)      ▲ refdac         │
                                                                                   └─ summer odd ── slicer ─ srlatch ────┘
                                                                                       ▲ tapdac ◄── even decision
 DQS_t/DQS_c ─ tx x2 ─ pkg ─ 2-line ladder ─ pkg ─ pads (esd, term) ─ dqsrx ─ dline ─ clksplit ─ clk_e / clk_o ─ clkdiv ─ word clock
```

The monitor path, the byte-lane training logic and the C++ link model are built, and the transistor lane runs on
the codes that the logic trains on the model. The drawn layouts and the logic's place and route are not built yet,
and are listed in `signoff/pending` with every figure not yet met.

Strobe path
-----------

The strobe pads carry the same `esd` and `term` cells as the DQ pad, terminated to the strobe's own supply. The
strobe receiver (`dqsrx`) is an nfet pair with pfet diode loads and two complementary mirror outputs, each followed
by two latched inverter stages, so that the rise and fall asymmetry of the mirrors cancels. It runs from a `bias`
instance of its own with power-down tied off, so that power-down of the DQ path never stops the strobe. Each pad
reaches its gate through a 100 fF MIM capacitor, which passes the edges, and a 45 kohm resistor against a divider at
0.62 VDD, which passes a tenth of the pads' slow swing. A strobe that starts after a static level leaves a
differential offset at the pads that the channel's long tail lets decay over about 19 ns, and at the pair's gates
that offset no longer moves the clock phase (`strobe_phase_drift` in the lane). When the drivers let go, the
termination holds both pads at VDDQ, a common mode that no driven state reaches. An idle clamp in the receiver
takes the pads' common mode through 20 kohm and 35 fF from each pad, and a comparator (an nfet pair against 0.86
VDD, a pfet mirror and three inverters) switches three times the main tail's current into the inn side while the
pads idle. The switch's gates swing rail to rail, so none of that current reaches the receiver while the strobe
runs. The output then rests low, so the preamble's start (DQS_t low) makes no edge and its end makes the first
rising one. The comparator's gain is low, so the clamp releases late in the preamble at ss and -40 C and comes
on late at the postamble's end at ff and 105 C (see the design notes under Receiver at rest after idle).

The delay line (`dline`) has an input stage, 15 coarse buffer-pair stages and a fine section of binary-weighted
switched loads, each a `cap_mim_m3_1` unit with an nfet gate beside it. Every coarse node carries MIM units of the
same kind, and the gates give the fine loads a coarse node's share of device capacitance, so that the fine step
follows the coarse step across the capacitor and device corners. The taps reach the output through a two-level
tri-state mux, so every tap sees the same path. The 7-bit code (c6 to c3 coarse, c2 to c0 fine) is taken only while the update input
`load` is high. `load` is synchronised by two flip-flops on the line's output, and each thermometer bit of the
coarse select is a flip-flop clocked from the middle of its own stage, so that a tap changes while both
neighbouring taps are low. The clock split (`clksplit`) gives `clk_e` in phase with the line's output and `clk_o`
its complement, with cross-coupled latches between the two sides to hold their edges together.

| port | cell | function |
|---|---|---|
| inp, inn | dqsrx | terminated DQS_t and DQS_c pads |
| nbias | dqsrx | bias from the strobe path's own `bias` instance |
| in, out | dline | receiver output and delayed strobe, in phase |
| c0 to c6 | dline | strobe delay code, c0 the LSB |
| load | dline | update input, high while the code bus is stable |
| clk_e, clk_o | clksplit | even and odd slicer clocks |

Channel
-------

The channel is the project's own model, generated by `channel/gen_channel.py` into `channel/channel.spice`: three
coupled lines of 60 mm, each 40 ohm and 6.5 ps/mm at high frequency, in 20 RLGC sections with three skin R-L and
two dielectric G-C branches each, with Lm/L 0.10 and Cm/C 0.05 to the two neighbours and a package at each end.
The strobe pair uses the same line without aggressors. The skin loss needed for 8 dB over 60 mm brings more
internal inductance than outer inductance in band, so the trace is 40 ohm only as its high-frequency limit. No
compliance with a standard is claimed.

| figure | value | run |
|---|---|---|
| insertion loss at 800 MHz, 40 ohm reference | 8.00 dB | `channel` deck, CI run |
| impedance at 100 MHz, from open and short runs | 94.3 ohm | `channel_z` deck at tt |
| impedance at 800 MHz, from open and short runs | 55.4 ohm | `channel_z` deck at tt |
| group delay of S21 at 100 MHz | 663 ps | `channel_z` deck at tt |
| group delay of S21 at 800 MHz | 560 ps | `channel_z` deck at tt |

The impedance and delay were made by `signoff sim signoff/cliveq.toml channel_z --corner tt` on this revision's
channel, and include the packages. The deck has no row, so `signoff run` does not run it. `channel/pulse_check.py` compares the ngspice pulse response with
the inverse FFT of the `.ac` S21, and its tests run in `make test`.

![Insertion loss of package, trace and package](doc/channel_loss.png)

DFE loop
--------

Each summer is an NMOS pair of 10 x 4/0.25 um devices with 500 ohm `res_high_po` loads and a 0.8 mA tail made from
its own wide diode, so the tail stays saturated over the pad's whole DC range. Each tap DAC has 63 units of two
5.4 uA half sources. The opposite latch's outputs drive the DAC's steering pairs directly, and the 6-bit tap code
joins a bit's two halves into its pair through series switches, while an unselected bit sends one half to each
side, so the common mode does not move with code. The even summing node carries the even data slicer and the
monitor slicer's signal pair, so the loop from the odd latch to the even summer is the heavier direction. Each iref
pin (`iref_dq` and `iref_dqs` of the lane, `iref` of `rx_dq` and `rx_dqs`) takes 50 uA into its `bias` cell. Every
bias current of the slice is mirrored from it, so the summer tails, the tap DAC units and the tap range scale with it.

The `dfe` deck builds both halves of the loop with every load that `rx_dq` puts on the latches and summing nodes,
the monitor slicer and its routes on the even node, the clocks through `clksplit` and every flip-flop that the
latches and clocks reach in the lane. It drives 30 mV at the deciding slicer and measures each direction from the
clock edge until the opposite summing node stays within 5% of its full-scale tap step, printing both directions
and the split of the heavier one into slicer decision, latch, tap DAC switching and summing-node settling. The
deck drives data into the deciding half only and holds the settling summer's input at VREF. In use both summers
share the pad, which always sits at a data level, so the settling summer never sees VREF. The loop has not been
measured with a data level there, and its times, windows and margins hold for the deck's condition only. Every
net of the loop carries the wire load of the floorplan sketch in `doc/loop_floorplan.rst`, which the layout will
follow, and the project row `dfe_settle_schematic` holds the loop to 560 ps with mismatch at ss, so that the drawn
loop keeps 10% of the UI.

The deck clocks the loop through the strobe path as `rx_dqs` joins it. A 40 ohm source drives the strobe pair into
the pads' ESD and termination, and the strobe receiver, with its own bias, feeds the delay line at code 64, its
output stage and the clock split, so clk_o lies at the strobe path's own offset from clk_e at each corner and in
each mismatch sample. The line there is its edge path (`benches/line_path.spice`): every device that the edge passes and
every gate that it drives, with the code logic held at the levels of code 64. Side by side with the whole line in
the `line_path` deck (`make line-path`), it places clk_o within 0.8 ps of the whole line's at every corner and
temperature end. Each direction's window runs from its deciding edge to the next edge of the settling side's
clock, so the even to odd window is clk_o's offset from clk_e and the odd to even window the period less it. The
window less that direction's settling is its margin, and the project rows `dfe_margin` and `dfe_margin_mismatch`
hold the smaller margin to at least 62.5 ps (10% of the UI) on the schematic, at every corner and both
temperature ends and over ten mismatch samples at ss.

Reference DAC
-------------

The monitor's reference DAC (`cells/refdac.spice`) is a signed NMOS current DAC of 127 units into its own
`res_high_po` loads, so it gives a static differential voltage and loads no summing node. Each unit is two 2.8 uA
half sources, mirrored from `pbias`, with their own switches, so the common mode does not move with code. Each side's
load is two of the summer's load resistors in series carrying about half the summer's load current, so the output
common mode follows the summing node's over the corners, set about 50 mV above it at tt where the monitor's
threshold scale matches best. Each output reaches the monitor slicer through another 1 kohm from a node held by a
0.25 pF MIM capacitor, so that the reference dips as the summing node does when the slicers fire. A positive code
makes `outp` the higher output, which raises the monitor's threshold. The DAC draws about 0.76 mA at tt.

The `refdac` deck steps all 256 entries of the signed code in one transient and reads the differential output at
the end of each step, at every corner and both temperature ends, with ten mismatch samples at ss.

Monitor path
------------

The monitor slicer (`cells/mslicer.spice`) is the data slicer with a second input pair of the same devices,
cross-wired, on the reference. Both pairs share one source node fed by two tails of the data slicer's size, so the
two conducting devices still compete for the current at a threshold of a few hundred millivolts, where pairs with
tails of their own would both switch fully. It sits on the even summing node beside the even data slicer, on
`clk_e`, and balances where the summer's differential output equals the reference's. Its SR latch feeds
`deser_monitor` (a flip-flop on `clk_e`, then a shift register on `clk_o` captured on the word clock), which gives
four monitor bits a word. Monitor bit j is the decision on the bit that data word position 2j holds. The reference
code is a sign (`rs`, high for negative) and seven magnitude bits (`r6` to `r0`).

| port | function |
|---|---|
| rs, r0 to r6 | reference code, sign and magnitude, r0 the LSB |
| qm, qmb | monitor decision from its SR latch |
| refm_p, refm_n | reference DAC outputs at the monitor slicer |
| m0 to m3 | monitor bits of a word, on `wclk` |

The `monitor` deck runs `rx_dq` from a 40 ohm pad driver. With the clocks stopped it reads the reference at the
monitor's inputs for all 255 codes. With `clk_e` running it then searches the pad level at which the monitor
balances for nine listed codes (0, ±8, ±32, ±96, ±127), with the data slicer deciding beside it on the same
summing node, and reads the threshold on the even summer's output just before the clock edge. `gain_match_pct` is
the difference from 1 of the threshold's slope against the reference from code 32 to codes 96 and 127, and
`ref_order_errors` counts codes on the wrong side of zero or out of order. From code 8 up the data slicer decides
firmly while the monitor balances, and the gate-drain charge of its pair kicks the summing node but not the
reference, so the monitor's threshold lies beyond the reference in the direction of the data decision. `offset_mv`,
the largest such offset over the listed codes, is 31 mV at tt, 85 mV at ss and 27 mV at ff, and at -40 C 66 mV at
tt and 80 mV at ss. The model and lane benches measure this term at codes 64 and -64 in a block run of `rx_dq` of their own
(`monitor_kick_v` of the parameter file), and the link model's monitor carries it. A copy of the data
slicer on the reference cancels the kick only where the reference's outputs have the summing node's impedance,
which the reference DAC's loads do not give (design notes, Monitor path).

Training logic
--------------

The byte-lane logic in `rtl/` trains the strobe delay of a byte and the tap and monitor reference of each of its
eight DQ bits on the controller clock, behind an asynchronous 8:16 FIFO a bit. Its ports, register map, training
phases and time-outs are in `doc/logic.rst`. `make rtl-check` lints it with Verilator, synthesises it with Yosys
(22804 cells, 3696 flip-flops, no latches), runs the Icarus reset test (`reset_unknowns = 0`) and the logic's own
self-check of 27 cases around an idealised link. A controller reset (`rst_n`) holds the strobe code and the
delay line's update low, so the line never jumps, and only the power-on reset (`por_n`) clears the code.

Link model
----------

The link model in `model/` is a bit-by-bit C++ simulator around the Verilated logic, described in
`doc/model.rst`. The `model` bench (`lane/lane.py model`) simulates the blocks at its corner, writes
`params.txt` and runs the model on it. The pulses are added at the pad, where driver, channel and termination are
linear, and pass through the summer's DC transfer and a pole fitted to the summer's own pulse. Error rates and the
timing margin are estimates with 2 ps rms of random jitter (an assumption) and the noise of the `.noise` run.

| figure | tt | ss | ff |
|---|---|---|---|
| cold training (limit 40 us) | 27.70 us | 27.45 us | 28.08 us |
| wake-up from stored codes (limit 2 us) | 0.74 us | 0.74 us | 0.74 us |
| trained strobe code | 75 | 65 | 71 |
| trained tap code of DQ 0, ideal code | 9, 5 | 11, 6 | 8, 4 |
| trained reference code of DQ 0 | 61 | 55 | 64 |
| monitor's threshold term towards the data decision | 16.26 mV | 39.11 mV | 11.04 mV |
| eye height at the summer output, noise-free | 592.7 mV | 646.9 mV | 491.6 mV |
| timing margin at 1e-12 (estimate, stretch row 0.25 UI) | 0.575 UI | 0.597 UI | 0.508 UI |
| PRBS errors over the model's bits | 0 of 257024 | 0 of 257024 | 0 of 257024 |

These are the model's figures on `tests/cases/params_tt.txt`, `params_ss.txt` and `params_ff.txt`, copied as
`make params` copies them from the model bench's block runs at each corner on the cells of this commit (`signoff sim
signoff/cliveq.toml model --corner tt,ss,ff --samples 0 -j 3` with `CLIVEQ_PARAMS_ONLY=1`), from `build/model/cliveq_model --params
tests/cases/params_CORNER.txt`. The model's monitor decides on the even summer's
output less the reference DAC's threshold, less the data slicer's kick towards the data decision beside it
(`monitor_kick_v`), with the monitor slicer's own offset and input-referred noise (1.23, 1.43 and 1.05 mV rms at tt,
ss and ff, the summer path's noise and the reference DAC's output noise added in power).
The logic bench (`benches/logic/logic_bench.py`) closes the logic's loops around the model on those three files:
cold training and wake-up at each corner, a dead, a stuck-high and a stuck-low channel and a monitor that never
toggles (each ending in the fail status), windows straddling code 0 at ss and ff, the strobe-to-data skew in eight
steps over one UI at ff, controller resets while the strobe runs at tt and ff, and the word clock stopped in
power-down. All 20 cases pass on these tables. The trained strobe code lies within 0.72 codes of the passing
window's centre in the eight skew cases and 0.38 codes in the window cases, against one code, and a reset never
changes the code that the line takes by more than one code. Whole-code centring can still be up to about one code
off, as `doc/design_notes.rst` records under Training logic. The reset test gives
`reset_unknowns = 0`. The LMS tap settles near the first post-cursor of the ones, which lie higher in the summer's
limit than the zeros, so it lies 4 to 6 codes from the code of the averaged post-cursor (stretch row `lms_tap`).

![Margin map of DQ 0 at tt from the link model](doc/margin_map_tt.png)

The margin maps (`doc/margin_map_tt.png`, `_ss.png` and `_ff.png`) come from the logic's own margin scan in the
link model on each corner's parameter file, over every strobe code and every second reference code of DQ 0 with
128 monitor decisions a point. The opening through the trained strobe code and the reference nearest 0 mV is 24
codes (372 ps) by 555 mV at tt, 16 codes (354 ps) by 570 mV at ss and 30 codes (335 ps) by 472 mV at ff, each
measured between its outermost error-free points. The monitor's term towards the data decision takes about twice
itself from each height, as in the transistors. In the training trace at tt (`doc/training_trace_tt.png`) the
strobe search ends at 19.5 us, the adaptation at 23.4 us and the re-centring at 27.0 us, and cold training is done
at 27.7 us. These come from `make model-plots` on the tables of this commit. `make plots` redraws them.

![Cold training at tt in the link model](doc/training_trace_tt.png)

Results
-------

Every figure below is from the schematic-level ngspice runs of the committed cells (no layout is drawn yet) made by
`signoff run signoff/cliveq.toml` in `.ci/run` on a clean clone of commit e971b7f on an 8-core machine (its run
folders and `spec/table.md`). Block rows run at tt, ss and ff, each at -40 and 105 °C, and the mismatch rows with ten
fixed-seed samples at ss. The lane and the monitor deck run at each corner's own temperature. The worst value over
those runs is given.

| row | limit | worst figure | where | state |
|---|---|---|---|---|
| channel loss at 800 MHz | 7.8 to 8.2 dB | 8.00 dB | channel model | met |
| lane PRBS7 errors with the monitor's errors, both aggressors switching | 0 | 0 over 128 bits | tt, ss and ff | met |
| lane PRBS7 errors, aggressors quiet | 0 | 0 over 128 bits | tt | met |
| eye height at the summer output after the DFE | at least 120 mV | 452.0 mV | ff | met |
| eye width at the summer output, the span around the sampling instant where the eye is open at some level (not at the slicer's 0 V threshold) | at least 0.4 UI | 0.865 UI | ff | met |
| energy per bit | at most 45 pJ/bit | 20.33 pJ/bit | tt | met |
| energy, aggressors quiet against switching | within 1 pJ/bit | 0.0004 pJ/bit | tt | met |
| model eye height against the transistors' | at most 20% | 14.4% | tt | met |
| sampling instant from the transistor eye's centre | at most 1 fine step | 3.40 steps | ff | missed |
| clk_e phase drift over the compared bits | at most 1 fine step | 0.046 steps | ss | met |
| slicer resolves 20 mV | at most 350 ps | 217.0 ps | ss, 105 °C | met |
| slicer resolves 20 mV, mismatch | at most 350 ps | 226.7 ps | ss, sample 1 | met |
| DFE loop settles, 30 mV at the slicer, heavier direction, settling summer's input held at VREF | at most 625 ps | 529.8 ps | ss, 105 °C | met |
| DFE loop settles, mismatch | at most 625 ps | 540.0 ps | ss, sample 2 | met |
| DFE loop with the floorplan's wire loads and mismatch, on the schematic | at most 560 ps | 540.0 ps | ss, sample 2 | met |
| DFE loop margin, window less settling, smaller direction, on the schematic | at least 62.5 ps | 95.2 ps | ss, 105 °C | met |
| DFE loop margin, mismatch, on the schematic | at least 62.5 ps | 52.6 ps | ss, sample 4 | missed |
| tap range at the summing node | at least 240 mV | 280.3 mV | ff, -40 °C | met |
| largest tap step | at most 10 mV | 6.38 mV | ss, 105 °C | met |
| largest tap step, mismatch | at most 10 mV | 7.08 mV | ss, sample 2 | met |
| smallest tap step (monotonic) | at least 0.1 mV | 4.28 mV | ff, -40 °C | met |
| smallest tap step, mismatch | at least 0.1 mV | 5.27 mV | ss, sample 10 | met |
| summer tail headroom at the pad's DC high and low | at least 30 mV | 49.7 mV | ss, 105 °C | met |
| summer tail current change, DC high against low | at most 6% | 4.82% | ss, -40 °C | met |
| summer gain | at least 1.2 | 2.08 | ff, 105 °C | met |
| summing-node common mode | at least 1.15 V | 1.274 V | ss, 105 °C | met |
| reference range, either sign | at least 450 mV | 583.9 mV | ff, -40 °C | met |
| largest reference step, also with mismatch | at most 8 mV | 6.20 mV (7.21 mV with mismatch) | ss | met |
| smallest reference step (monotonic), also with mismatch | at least 0.1 mV | 4.59 mV (5.36 mV with mismatch) | ff, -40 °C | met |
| reference output common mode | at least 1.15 V | 1.305 V | ss, 105 °C | met |
| monitor threshold scale against the reference | within 5% | 7.62% | ff | missed |
| monitor thresholds out of order | 0 | 0 | tt, ss and ff | met |
| monitor balance, lane against model on the same bits | at most 2 codes | 2.64 codes at ss; the zeros' balance beyond the codes run at tt and ff, so no figure | tt, ss and ff | missed |
| deserialiser bit errors at the designed word boundary | 0 over at least 128 bits | 0 over 136 bits | every corner and end | met |
| cold training on the model | at most 40 us | 28.08 us | ff | met |
| wake-up from stored codes on the model | at most 2 us | 0.74 us | every corner | met |
| logic bench failures | 0 | 0 of 20 cases | every case | met |
| strobe delay range | at least 650 ps | 1435.4 ps | ff, -40 °C | met |
| strobe delay step over every code, from the line's tables | at most 30 ps | 26.47 ps (26.68 ps in the every-code sweep of c20f567) | ss, -40 °C | met |
| word clock edges while every code is stepped | 0 | 0, every-code sweep of c20f567 outside CI | every corner and end | met outside CI |
| strobe delay step over the CI deck's steps | at most 30 ps | 24.73 ps | ss, -40 °C | met |
| the same at 1.71 V (a crossed corner) | at most 30 ps | 15.76 ps | ff, 105 °C, 1.71 V | met |
| clock edges over the CI deck's steps and jumps | 0 | 1 | tt, -40 °C, and ff, 105 °C, 1.71 V | missed |
| clock split skew | at most 10 ps at tt | 8.42 ps | tt | met |
| duty error added by the strobe path | at most 15 ps | 21.69 ps | ff, 105 °C | missed |
| receiver output edges while the pads idle | 0 | 0 | every corner and end | met |
| receiver output edges lost or added after idle | 0 | 2 | ff, -40 and 105 °C | missed |
| first four receiver edges after idle, beyond the pads' own plus 11 ps | at most 0 ps | 108.3 ps (13.4 to 18.0 ps elsewhere) | ss, -40 °C | missed |
| the three idle rows with mismatch | as above | no figure (sample 4's strobe driver does not start at idle) | ss | not measured |

The DFE loop takes these times in the `dfe` deck clocked through the strobe path (`taskset -c 3,1 signoff sim
signoff/cliveq.toml dfe` on 0fe0a64, outside CI), with the settling summer's input at VREF as the DFE loop
section describes. Each window runs from the deciding clock edge to the settling side's next edge, and each margin
is that window less the direction's settling.

| figure | tt, -40 °C | tt, 105 °C | ss, -40 °C | ss, 105 °C | ff, -40 °C | ff, 105 °C | ss, ten mismatch samples |
|---|---|---|---|---|---|---|---|
| odd latch to even summer (heavier) | 371.4 ps | 418.6 ps | 472.5 ps | 530.9 ps | 309.9 ps | 350.1 ps | 522.0 to 545.8 ps |
| even latch to odd summer | 322.5 ps | 363.9 ps | 417.7 ps | 462.1 ps | 263.7 ps | 303.7 ps | 457.0 to 473.0 ps |
| slicer decision, heavier direction | 149.6 ps | 174.2 ps | 195.0 ps | 217.7 ps | 120.2 ps | 148.1 ps |  |
| SR latch | 55.8 ps | 56.7 ps | 72.3 ps | 70.5 ps | 42.9 ps | 45.0 ps |  |
| tap DAC switching | 9.2 ps | 6.8 ps | 8.2 ps | 6.5 ps | 7.8 ps | 6.6 ps |  |
| summing node within 5% | 156.8 ps | 181.0 ps | 197.1 ps | 236.2 ps | 139.0 ps | 150.3 ps |  |
| clk_o after clk_e | 646.2 ps | 632.5 ps | 642.4 ps | 624.5 ps | 653.0 ps | 643.2 ps | 603.6 to 654.3 ps |
| window, even to odd | 645.3 ps | 631.4 ps | 640.7 ps | 622.6 ps | 652.7 ps | 642.6 ps | 601.8 to 652.5 ps |
| window, odd to even | 604.5 ps | 618.2 ps | 609.0 ps | 626.6 ps | 597.3 ps | 607.2 ps | 596.8 to 647.3 ps |
| margin, even to odd | 324.3 ps | 268.2 ps | 225.2 ps | 162.3 ps | 389.0 ps | 338.9 ps | 148.3 to 183.2 ps |
| margin, odd to even | 233.1 ps | 199.6 ps | 136.5 ps | 95.7 ps | 287.5 ps | 257.3 ps | 71.5 to 114.2 ps |

That run had the strobe receiver without its idle clamp. In the CI sign-off of e971b7f, with the clamp, every
figure at the six points lies within 1.3 ps of these, while the clamp's devices redraw every mismatch sample:
clk_o then sits 585.3 to 678.0 ps after clk_e, the settling is 516.5 to 540.0 ps and the smaller margin is 52.6
(sample 4) to 125.2 ps, so row `dfe_margin_mismatch` is missed.

The monitor deck of the CI sign-off gives a threshold scale within 3.15% of the reference at tt, 6.57% at ss and
7.62% at ff, no threshold out of order, and a decision-dependent offset of 31.0, 84.7 and 26.6 mV. The reference
DAC draws 736 to 783 uA over the corners.

Per corner, the lane gives:

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors over bits compared | 0 of 128 | 0 of 128 | 0 of 128 |
| monitor errors over monitor bits that the reference code decides | 0 of 31 | 0 of 24 | 0 of 24 |
| eye height, transistors | 522.7 mV | 589.2 mV | 452.0 mV |
| eye height, model on the same bits and codes | 598.0 mV | 650.5 mV | 506.4 mV |
| model eye error | 14.4% | 10.4% | 12.0% |
| eye width, the span around the sampling instant where the eye is open at some level (not at the slicer's 0 V threshold) | 0.883 UI | 0.893 UI | 0.865 UI |
| sampling offset from the eye's centre | 34.8 ps (2.17 steps) | 17.6 ps (0.77 steps) | 39.1 ps (3.40 steps) |
| clk_e phase drift over the compared bits | 0.63 ps (0.04 steps) | 1.05 ps (0.05 steps) | 0.53 ps (0.05 steps) |
| trained tap, reference and strobe codes of DQ 3 | 11, +59, 75 | 13, +53, 65 | 8, +64, 71 |
| monitor balance on the ones, lane and model (codes) | 59.17, 58.86 | 51.14, 52.49 | 64.22, 63.81 |
| monitor balance on the zeros, lane and model (codes) | beyond the codes run, 58.92 | 51.05, 53.69 | beyond the codes run, 62.62 |
| energy per bit | 20.33 pJ/bit | 17.68 pJ/bit | 23.65 pJ/bit |

The energy splits by block from each block's own supply pins in the lane:

| block | tt | ss | ff |
|---|---|---|---|
| data driver and receive termination (VDDQ) | 9.85 pJ/bit | 7.95 pJ/bit | 12.34 pJ/bit |
| txmux and pre-driver | 0.93 pJ/bit | 0.83 pJ/bit | 1.01 pJ/bit |
| receiver: summers, tap DACs, reference DAC, slicers, latches and bias, with IREF | 5.52 pJ/bit | 5.12 pJ/bit | 5.88 pJ/bit |
| strobe receiver, delay line, clock split and their bias, with IREF | 3.44 pJ/bit | 3.22 pJ/bit | 3.77 pJ/bit |
| deserialisers and word clock divider | 0.59 pJ/bit | 0.56 pJ/bit | 0.66 pJ/bit |
| total | 20.33 pJ/bit | 17.68 pJ/bit | 23.65 pJ/bit |

The strobe path's share rose by about 0.4 pJ/bit with the receiver's idle clamp, whose tail runs at all times.
The sampling offset grew at tt and ff with the clamp, which moved the strobe table by up to 11 ps.
Of the receiver's share, the reference DAC's 0.76 mA is about 0.86 pJ/bit at tt, from its `supply_ua` in the
`refdac` deck. The lane's CPU time was 2104 s at tt with its quiet run, 1285 s at ss and 1489 s at ff, each with its own block
runs, on 8 busy cores. The every-code delay line sweep (`make dline-sweep`) ran at every corner and both temperature ends on
commit 4919dcc, where it was the `dline` bench, on the line before its trim units carried a gate load. It found no
word clock edge missed or doubled. Its largest steps were 20.6 and 29.5 ps at tt, 27.8 and 24.5 ps at ss, and 32.7
and 35.8 ps at ff (-40 and 105 °C), so the row missed at ff on that line, where seven fine steps fell short of a
coarse step.

CI judges the step row from the line's own tables. The `dline` deck reads every tap's delay on the tap nodes at code
127 and every fine code of tap 0 through clk_e, builds all 128 codes from them, and fails unless its check codes at
the coarse boundaries lie within 5 ps of that table. The every-code sweep ran on the final line at commit c20f567
(`make dline-sweep`, outside CI), and the `dline` deck on the same cells (`signoff sim signoff/cliveq.toml dline
--corner tt,ss,ff --at temp=-40,105 --samples 0` on 0c5257a, outside CI). The sweep's CPU time is the analysis time
of each run.

| point | largest step, tables | check code residual | largest step, sweep | word clock edge errors, sweep | sweep CPU s |
|---|---:|---:|---:|---:|---:|
| tt, -40 °C | 18.62 ps | 4.00 ps | 21.48 ps | 0 | 3515 |
| tt, 105 °C | 18.65 ps | 2.80 ps | 19.92 ps | 0 | 3006 |
| ss, -40 °C | 26.47 ps | 3.67 ps | 26.68 ps | 0 | 3116 |
| ss, 105 °C | 24.23 ps | 1.16 ps | 24.86 ps | 0 | 2822 |
| ff, -40 °C | 14.69 ps | 3.50 ps | 18.70 ps | 0 | 5150 |
| ff, 105 °C | 14.98 ps | 3.28 ps | 17.91 ps | 0 | 3305 |

The sweep reads each step going up and coming down, and the two readings of one step differ by up to 6.7 ps, so its
largest step lies 0.2 to 4.0 ps above the tables', whose delays agree with the sweep's within 7.6 ps at every code
(`doc/design_notes.rst`, Every-code sweep of the final line).

Each missed edge of the CI deck is a close pair of clk_e edges when the code jumps from 127 to 0 in one update, one
at tt and -40 °C and one at ff, 105 °C and 1.71 V. Every open item, with its reason, is in `signoff/pending`.

![Folded even and odd summer eyes of the transistor lane at tt](doc/lane_eye_tt.png)

The eye above was drawn by `lane/plot_eye.py` from the tt run of that CI sign-off. `make plots` redraws it from the
run that `make lane-tt` leaves.

Crossed corners
---------------

The locked corners keep slow devices with high passives and the low supply, and fast devices with low passives and
the high supply. `make crossed` runs each block's shortest bench, without mismatch, at three crossed corners
defined in `benches/crossed.toml`: fast devices at 1.71 V and 105 °C, fast devices with high resistance and
capacitance, and slow devices with low resistance and capacitance, each at both temperature ends. Slow devices at
-40 °C are already run by the sign-off at the ss corner's cold end. `doc/crossed_corners.rst` holds the table that
`benches/crossed_table.py` wrote from those runs.

The table was made on the cells of commit a76f49a, before the monitor slicer, the reference DAC on its own loads,
the loop's resizing and the strobe receiver's lead network, and `make crossed` has not been run on the present
cells. On those cells every block kept working at the crossings. The delay line's step across a coarse boundary
reached 32.95 ps with fast devices at 1.71 V and 105 °C and 44.4 ps with slow devices and low passives, against 30
ps, because its fine step was switched MIM alone while MIM is a third of a coarse stage's load. The first case is
kept as the row `strobe_boundary_step_low_supply`. With the trim units that carry a gate load, the short `dline` deck
gives 17.1 ps in that case (CI of dd48ca2) and 28.8 and 30.8 ps at -40 and 105 °C with slow devices and low
passives (`signoff sim benches/crossed.toml dline --corner ss_passive_low --at temp=-40,105 --at vdd=1.71`), the
second still over 30 ps. The strobe path's duty error missed at the fast crossings as it
does at ff, and the clock split's skew, a row at tt only, reached 11.7 and 13.8 ps. These misses are open items.
The new reference DAC alone was run at the crossing of fast devices with high passives
(`signoff sim benches/crossed.toml refdac --corner ff_passive_high` at both temperature ends), where its largest
step is 6.58 mV at 105 °C.

Commands
--------

Each target builds the Python environment it needs (`build/venv`, from `requirements.txt`) on first use.

| command | what it does |
|---|---|
| `make test` | builds the model, then the tests of the channel check, the lane and model measurements and the model's unit tests (about a minute) |
| `make model` | builds the link model and the logic bench with CMake into `build/model` |
| `make rtl-check` | lint, synthesis, reset test and self-check of the byte-lane logic (under a minute) |
| `make params` | the model bench's block runs at tt, ss and ff, copied into `tests/cases/params_*.txt` for the logic bench (about 9 CPU minutes a corner) |
| `make lane-tt` | the lane bench at tt through signoff, into `build/signoff/cliveq-lane-tt` (about 30 CPU minutes with its block runs and quiet run) |
| `make plots` | redraws the channel loss, the tt eye from the run that `make lane-tt` left, and the margin maps and training trace (`make model-plots`, about 2 CPU minutes after `make model`) |
| `make crossed` | each block's shortest bench at the crossed corners, and `doc/crossed_corners.rst` from them (about 55 CPU minutes, outside CI) |
| `make dline-sweep` | the every-code delay line sweep at tt, ss and ff and both temperature ends (45 to 90 CPU minutes a run) |
| `make signoff` | `signoff run signoff/cliveq.toml`, every bench at every corner |

`.ci/run` installs what the project uses, rebuilds the channel, builds the model, runs `make rtl-check`,
`make test` and `signoff run` on every configuration in `signoff/`, and prints the open items. On a clean clone of
commit dd48ca2 run on two cores (`taskset -c 0,1 bash .ci/run`, empty HOME) it took 5590 s (93 minutes),
with 436 tests and 22 model unit tests passed, the planted fault caught and the sign-off OPEN with 44 of 55
specification items passed. That is 33 minutes over the aim of 60 minutes for this stage on two cores, so the cost
is an open item in `signoff/pending`. The crossed corners and the every-code delay line sweep are make targets
outside CI.

Cost of the sign-off
--------------------

Each deck ends with `rusage time`, so its log closes with ngspice's analysis time in CPU seconds, and the lane,
model and logic benches print their own CPU seconds. `tools/cost_table.py` reads these from a sign-off's run
folders. The table below gives each bench in the clean-clone CI run of commit e971b7f on an 8-core machine (2271 s
for the whole `.ci/run`), beside the two-core CI run of dd48ca2, whose benches and cells are those of c20f567. CPU
seconds swell when eight cores are busy, so only the totals of runs made alike compare: 15176 CPU s for e971b7f
against 14110 for c20f567, both on 8 cores. The per-bench figures of that 8-core run of c20f567 are not on record,
and no two-core run of e971b7f was made.

| bench | runs | tt | ss | ff | all, e971b7f on 8 cores | all, dd48ca2 on 2 cores | guide |
|---|---|---:|---:|---:|---:|---:|---:|
| lane | 3 | 2104 | 1285 | 1489 | 4878 | 4490 | 2200 |
| dline | 7 | 731 | 657 | 1268 | 2655 | 1779 | 700 |
| dfe | 16 | 312 | 1726 | 318 | 2357 | 472 |  |
| dqsrx | 17 | 363 | 1178 | 213 | 1754 | 641 |  |
| model | 3 | 486 | 491 | 557 | 1534 | 1420 | 700 |
| deser | 6 | 280 | 252 | 259 | 792 | 535 |  |
| monitor | 3 | 204 | 200 | 201 | 605 | 355 |  |
| tapdac | 16 | 20 | 106 | 59 | 185 | 160 |  |
| refdac | 16 | 13 | 94 | 16 | 122 | 193 |  |
| slicer | 16 | 9 | 61 | 15 | 85 | 71 |  |
| summer | 6 | 17 | 19 | 19 | 54 | 93 |  |
| logic | 1 | 36 |  |  | 36 | 36 |  |
| channel | 1 | 0 |  |  | 0 | 0 |  |
| fault monitor_refdac_swapped | | | | | 118 | 124 | |
| **sign-off** | | | | | **15176** | **10369** | **5000** |

Three benches grew by design. The `dfe` deck is clocked through the strobe receiver and the delay line's edge path,
and its first strobe edges and the first trim pass of each direction run at a 20 ps step ceiling, so that only the
accepted pass runs at 5 ps (design notes, DFE loop window). The `dqsrx` deck runs the idle case and ten mismatch
samples at ss. The `dline` deck steps 22 settings in place of 16 to build the line's tables. The lane and model
benches each add the monitor's decision-term run (24 to 40 CPU s a corner).

A transistor lane run costs about 710 to 800 CPU s and the lane bench makes four of them, so the lane alone is over
its guide. Ngspice loads every device at every Newton iteration, switching or not, so the cost follows the device
count: the delay line (854 MOSFETs) and the deserialisers (536) are most of the lane's 2186. Each lane run now
pauses at the word clock edge after its last compared word, which takes 6.5% of the time points from a run at tt
with every figure the same (design notes, lane bench). The every-code delay line deck costs 2800 to 5200 CPU s a
run, which is why CI measures the step from the line's tables.

Sign-off
--------

The project needs the `signoff` command, which is installed on the design machines (`signoff help`). It runs the
benches declared in `signoff/cliveq.toml` at the corners and limits of `signoff/cliveq.limits.toml`, and its last
line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the
list of open items in `signoff/pending`.

The `lane` bench runs exactly what the `model` bench runs first (the block runs at its corner and the link model),
then the corner's whole transistor lane with the codes that the logic trained on the model. The lane carries the
model's DQ 3 with DQ 2 and DQ 4 as its aggressors, each with its pattern offset from the model's codes file, and
applies DQ 3's tap and reference codes and the byte's strobe code. Over the compared words the monitor's reference
runs the trained level code L, then -L, L+2, -(L+2), L-2 and -(L-2), changing every 17 bits. Each monitor bit is judged
by the code in force 1 ns after a change: at a positive code a monitor one on a data zero is an error, at a
negative code a monitor zero on a data one, so a reference whose outputs are swapped or whose thresholds lag fails.
Every such error is added into `prbs_errors`. The same bits place the monitor's balance on each data level, the
code at which half its decisions agree with the data, against the model's on the same bits and codes (row
`monitor_balance`, at most 2 codes). The model gives each bit's input and threshold, so each bit has its own balance
code, and the lane's count of agreeing bits on a level (the ones at L-2, L and L+2, the zeros at their negatives)
fixes how far the lane's balance lies from the model's to an interval between two bits' own balances. The figure is
the larger distance of the two levels, each taken at the middle of its interval. Bits whose own balance lies more
than 8 codes from their code are left out, and a level on which the monitor agreed on every bit or on none lies
beyond the codes run, so the bench prints no figure for the row, which fails it. The zeros sit in the summer's limit, most of them within a tenth of a code of
one level near L, so their balance is located only to the spacing of the codes. On the lane's bits at tt, steps of 4
codes read 1.9 codes on the zeros for a lane that matches the model, the same as for one whose balance lies 2 codes
nearer zero, and steps of 2 read 0.9 codes and fail that shift, so the level codes lie two codes either side of L. The eyes of both benches are folded about the slicer's sampling instant
(the clock crossing plus the slicer's sampling offset from the block runs), and `model_eye_error_pct` compares the
model's eye height with the transistors' over the same bits. `lane/lane.py --own-codes` keeps the script's earlier
code choice from a pulse response for debugging, and no sign-off bench uses it.

The compared words are the first 16 words that the deserialiser delivers after bit 24 of the run, 128 bits (bits 5
to 132 of DQ 3's pattern at tt in the CI sign-off of 51f58fc). `prbs_errors`, `prbs_bits`, the monitor check and
`energy_pj_per_bit` cover them, and the run pauses at the word clock edge after the last of them. The eyes,
`sample_offset_ps`, `strobe_phase_drift_ps` and `model_eye_error_pct` cover every bit from bit 16 to that pause, at
least 120 bits, and the bench fails if clk_e's phase moves by more than 2 ps over the first 16 of them. At tt a
second run holds both aggressors high. `prbs_errors_quiet` and `prbs_bits_quiet` count that run's own 16 words,
which must start at the same bit of the PRBS7 period as the first run's, and `energy_quiet_pj_per_bit` is taken over
the first run's compared words, so `energy_quiet_delta_pj_per_bit` compares the same bits over the same span.

Layout
------

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: the leaf cells and the composites tx, rx_dq, rx_dqs, deser and lane |
| `channel/` | the channel generator, its generated netlist and the pulse-response check |
| `benches/` | ngspice decks of the blocks, the logic's reset test, self-check and bench script, and behavioural stand-ins for debugging the lane (never used by sign-off) |
| `lane/` | the lane and model bench script, the block runs of the link model and the measurements of bit errors, eye and energy |
| `rtl/` | the byte-lane logic, one module a file |
| `model/` | the C++ link model and the logic bench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the channel check and the measurements, with their own cases |
| `doc/` | design review findings, design notes and plots |
