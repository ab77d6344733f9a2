Cliveq
======

Cliveq is the read data slice of a DRAM interface on SKY130. It receives one DQ bit and its forwarded differential
strobe at 1.6 Gb/s (UI 625 ps) from a GDDR-style pseudo-open-drain driver, across a package, 60 mm of lossy
coupled board trace and a second package. The receiver equalises with a half-rate one-tap analog decision-feedback
equaliser with direct feedback: the previous bit's SR latch steers a current tap DAC straight into the opposite
summer's resistive summing node, so the first post-cursor is subtracted before the next sampling edge. Two
StrongARM slicers sample the even and odd bits on the delayed strobe, and a transistor 2:8 deserialiser delivers
8-bit words on a 200 MHz word clock. Every block is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1.

```
 PRBS7 ─ txmux ─ txdrv ─ pkg ─ 60 mm 3-line ladder ─ pkg ─ DQ pad (esd, term 60 Ω) ─┬─ summer even ─ slicer ─ srlatch ─┬─ deser28 ─► 8 bits
 aggressors A, B ─ tx ──┘ (own supply, coupled neighbours)                        │   ▲ tapdac ◄── odd decision ──────┤    200 MHz
                                                                   VREF ───────────┤                                   │
                                                                                   └─ summer odd ── slicer ─ srlatch ──┘
                                                                                       ▲ tapdac ◄── even decision
 DQS_t/DQS_c ─ tx x2 ─ pkg ─ 2-line ladder ─ pkg ─ pads (esd, term) ─ dqsrx ─ dline ─ clksplit ─ clk_e / clk_o ─ clkdiv ─ word clock
```

The monitor slicer with its reference DAC, the byte-lane training logic, the C++ link model and the drawn layouts
are not built yet. They are listed in `signoff/pending`.

Results
-------

Every figure below comes from a schematic-level ngspice run of the committed cells (no layout is drawn yet). Each
block figure was made by `signoff sim signoff/cliveq.toml BENCH --corner C` for tt, ss and ff, at -40 and 105 °C
at each corner, and with ten fixed-seed mismatch samples at ss where the row asks for them, and again by the
whole `signoff run signoff/cliveq.toml` of `.ci/run` on a clean clone, which gave the same worst values but for the
slicer's mismatch row. The worst
value over those runs is given.

| row | limit | worst figure | where | state |
|---|---|---|---|---|
| channel loss at 800 MHz | 7.8 to 8.2 dB | 8.00 dB | channel model | met |
| slicer resolves 20 mV | at most 350 ps | 192.9 ps | ss, 105 °C | met |
| slicer resolves 20 mV, mismatch | at most 350 ps | no crossing for -20 mV | ss, sample 8 | missed |
| DFE loop settles, 30 mV at the slicer | at most 625 ps | 431.8 ps | ss, 105 °C | met |
| DFE loop settles, mismatch | at most 625 ps | 446.1 ps | ss, sample 3 | met |
| tap range at the summing node | at least 240 mV | 273.6 mV | ff, -40 °C | met |
| largest tap step | at most 10 mV | 6.11 mV | ss, 105 °C | met |
| largest tap step, mismatch | at most 10 mV | 7.22 mV | ss | met |
| smallest tap step (monotonic) | at least 0.1 mV | 4.29 mV | ff, -40 °C | met |
| smallest tap step, mismatch | at least 0.1 mV | 4.63 mV | ss | met |
| deserialiser bit errors | 0 over at least 128 bits | 0 over 136 bits | every corner and end | met |
| strobe delay range and step, word clock edges | see `signoff/cliveq.limits.toml` | not built | | pending |
| lane PRBS7 errors, eye, energy | see `signoff/cliveq.limits.toml` | not run on transistors | | pending |

The transistor lane needs the strobe path (dqsrx, dline, clksplit), which is not in the repository yet, so the lane
rows are open. For debugging, the lane script was run at tt with every data-path block in transistors and a
behavioural strobe path (`benches/behavioural/rx_dqs.spice` with stand-ins for the three missing cells). That run
compared 128 PRBS7 bits with no error, with an eye of 813 mV by 0.84 UI at the summers, 14.7 pJ/bit with the
aggressors switching and 14.7 pJ/bit with them quiet. It is not a sign-off figure, because a stand-in sits in the
strobe path.

Commands
--------

Run the lane at the typical corner (about 15 minutes on one core):

```
make lane-tt
```

Run the tests of the channel model and the measurements:

```
make test
```

`make signoff` runs every bench at every corner. `.ci/run` installs what the project uses, rebuilds the channel,
runs the tests and the sign-off, and prints the open items. On a clean clone with 8 cores it took 520 s
(9 minutes), with the lane bench unable to run for want of the strobe path, so a run with the lane will take
longer.

Sign-off
--------

The project needs the `signoff` command, which is installed on the design machines (`signoff help`). It runs the
benches declared in `signoff/cliveq.toml` at the corners and limits of `signoff/cliveq.limits.toml`, and its last
line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the
list of open items in `signoff/pending`.

Until the training logic and the link model exist, the lane script chooses the tap and strobe codes itself from a
pulse-response run made at the same corner (tap from the first post-cursor, strobe at the data eye's centre) and
says so in its output.

Layout
------

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: the leaf cells and the composites tx, rx_dq, rx_dqs, deser and lane |
| `channel/` | the channel generator, its generated netlist and the pulse-response check |
| `benches/` | ngspice decks of the blocks, and behavioural stand-ins for debugging the lane (never used by sign-off) |
| `lane/` | the lane script and its measurements of bit errors, eye and energy |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the channel check and the measurements, with their own cases |
| `doc/` | design review findings, design notes and plots |
