Design notes
============

Each entry is a failure met while the first lane was built, with its cause and the fix. Entries that record an
attempt at a missed limit say so.

Channel
-------

Unchecked figure in the loss deck
   With a single ``.ac`` point, ``frequency[0]`` raised an indexing error, and an unparenthesised ``a > 1 | b < 0.1``
   in an ``if`` did not act as intended, so the first deck printed its figure although the check had failed. The
   deck now uses ``real(frequency)`` with every condition in parentheses, and the fail branch was exercised with a
   wrong target frequency. Note that ``let x = a > b`` writes a file, because ngspice reads ``>`` as redirection.

The port named ``gnd`` is node 0
   ngspice joins a node named ``gnd`` to the global ground even when it is a subcircuit port, so the channel's last
   port is ground whatever the lane connects to it. The name was kept and the generated file says so.

Long post-cursor tail
   The internal inductance that comes with the fitted skin resistance exceeds the outer inductance below about
   1.5 GHz, which no passive R-L fit avoids at 8 dB over 60 mm. The line delay is 589 ps at 800 MHz against 390 ps
   nominal, and for a 1 V source behind 40 ohm the cursors are h0 279 mV, h1 41 mV, h2 24 mV and h3 17 mV. The
   one-tap DFE removes only h1, so the residual tail is part of every eye figure. These figures were taken with the
   first 40-section ladder.

Impedance and delay in band
   The trace is 40 ohm only as its high-frequency limit. The ``channel_z`` deck gives the impedance from open and
   short runs of the victim line with its packages, and the group delay of S21 in 40 ohm, at 100 MHz and 800 MHz.
   The model is kept as it is, and the figures are stated in the README beside the loss.

Twenty sections in place of forty
   Halving the ladder's sections cut a 30 ns lane slice from 150 to 131 CPU s. The pad waveform moved by 1.2 mV
   rms against a 2 ps reference run, the loss at 800 MHz is still 8.00 dB, and the pulse-response check still
   agrees with the inverse FFT of S21 (peak within 0.19%, RMS error 0.17% of the peak).

Transmit side and pads
----------------------

Testbench line stalled
   A lossless T line in the transmit check deck stopped with "timestep too small" at the pad. The deck uses a
   10-section LC ladder in its place.

Weak txmux clock buffers
   Clock to output was 240 ps at tt and the even and odd UIs differed by about 60 ps, because the first inverter
   drove both clock phases through the pass gate. Wider clock inverters (4/12 and 4/15 um) and a 3/5 um pass gate
   brought the delay to 125 ps.

History-dependent select timing
   Clocked inverters in the select stage kept charge on their floating stack node from the bit before last and
   moved output edges by 11 ps. Pass gates fed from driven inverters replaced them, and the spread fell below 0.5 ps.

Pre-driver rise and fall imbalance
   The pull-down turned on slowly, so falling pad crossings came 25 to 30 ps after rising ones. The second and last
   pre-driver stages were resized, and the imbalance is now within about 5 ps at tt and ff and 10 ps at ss.

Duty-cycle distortion over temperature
   At ss and -40 C the clock-to-output spread was 24 ps, from the rise and fall asymmetry of the clock input
   inverter. Its pfet went from 12 to 15 um and the worst case is now 13.5 ps.

Summer, tap DAC and bias
------------------------

Summing node too low at ss
   A 1.2 mA tail with 700 ohm loads and the tap DAC's current put the summing node at about 1.02 V at ss. The tail
   went to 0.8 mA and the DAC unit to 7.7 uA, and the node now sits at 1.174 V or more (1.158 V with mismatch).

Tap range missed at ff and -40 C (attempt 1 on ``tap_range``)
   The first design gave 231.4 mV against the 240 mV minimum. The output conductance of a 0.15 um input pair loaded
   the resistors by 12%, on top of resistors 17% low at that corner. The pair went to L = 0.25 um and the unit
   current up by 8%, which gives 273.6 mV. The row has been met at every corner since.

Tail near the edge of saturation at ss
   With a 10/0.25 um pair the tail node sat at 0.21 V. A 16 um pair raised it to 0.27 V with the inputs balanced,
   but that was not enough over the pad's whole DC range, as the next entry shows.

Summer tail out of saturation at the pad's DC low
   At ss and 105 C with the pad at its DC low, the tail node sat at 0.178 V against a saturation voltage of 0.19 V,
   and the tail lost 15% of its current. Two causes added up. nbias comes from a 1.3/2 um diode at about 0.27 V of
   overdrive, and the 16 um pair needed 1.04 V from a VREF of 1.21 V. Lengthening the tail alone does not help,
   because a longer nfet on the same gate has a lower threshold and more overdrive. The summer now makes its own
   tail gate: eight DAC unit halves on nbias feed a pfet mirror into a 4 x 8/1.5 um diode, the tail is
   56 x 8/1.5 um at about 0.1 V of overdrive, and the pair went to 40 um. The ``summer`` deck gives 48.5 mV of
   headroom and a 4.8% current change between the DC high and low at worst. The summing node gained 19 fF and the
   DFE loop at ss went from 485.5 to 512.7 ps. A cascode tail does not fit in the 0.26 V that the tail node has at
   ss and -40 C, so a current change of about 4% through the tail's output resistance remains.

Summer deck slow at -40 C
   The victim driver needs gmin stepping at nearly every DC point at tt and ff, -40 C, so the headroom sweep went
   from 4 mV to 10 mV steps.

Summing-node capacitance not repeatable in a deck
   With the slicer in precharge its tail node floats, so an AC result of the summing node depended on the previous
   operating point (61 or 71 fF). The figure was taken without the slicer, in a plain ngspice run (35.2 fF before
   the tail repair, 54.1 fF after, at ss and 105 C).

Steering logic starved the DAC during the latch transition
   The first steering gate took both sp and sn. For 70 ps at ss the NAND latch holds q = qb = 1, every selected half
   lost its path, and the summing node overshot by 50%. Each half is now steered from one latch output by a NAND
   and an inverter, so the halves split between outp and outn in that state, and the overshoot is 4%.

Slow bias wake-up
   A pass switch between iref and nbias had several kilo-ohms of on-resistance at ss and -40 C, driving about
   10 pF of mirror gates, and the wake-up took 217 to 255 ns. A 100 ohm res_high_po link replaced it. A stronger
   start-up kick made it worse by overshooting nbias by 100 mV, so the kick is limited to 0.2 to 0.3 mA.

Mismatch of multiplied devices
   A kit device written with ``m=`` alone gives every copy the same mismatch draw, so the spread does not average
   down. The unit devices carry ``mult=`` as well, and so do the driver's and termination's resistor legs, which
   lacked it in the first landing.

Slicer, latch and DFE loop
--------------------------

Slow latch
   The NAND latch was driven straight from the StrongARM's regenerative nodes, and at ss and 105 C q rose 180 ps
   after the decision against a 70 ps budget. Two inverters inside the slicer, sized for the falling edge, and a
   NAND with 16 um pull-ups bring the latch to 66 ps.

Undecided output dipping
   The first output inverter switched too close to the point where both regenerative nodes dip together, and at ss
   and -40 C the output that should stay high fell to 1.01 V. A 1 um nfet in that inverter keeps it at 1.27 V or
   more down to a 2 mV input.

Slicer input set from the operating point alone
   At ss the slicer saw +33.8 and -28.6 mV in place of 30 mV, because the opposite tap DAC's switching disturbs the
   shared nbias just before the edge. Both decks now trim the input in up to four transient passes until it is
   within 0.3 mV of its target 40 ps before the edge, and ``.ic`` on the latch outputs keeps the trim converging in
   every mismatch sample.

Bench reference mirror out of headroom
   The 4/1 um pfet that mirrors IREF in the decks needed 1.57 V at ss and was widened to 16/1 um.

Loop measured in one direction on light loads
   The ``dfe`` deck measured only the even latch driving the odd summer, with bench inverters for clocks and no
   monitor slicer. It now measures both directions in two runs, each with the deciding side's tap at code 0 and
   the settling side's at full scale, with the monitor slicer and its routes on the even node, the clocks through
   ``clksplit`` from a stand-in for the delay line's output stage, and every flip-flop that the latches and clocks
   reach in the lane. The even node carries two slicers, so odd latch to even summer is the heavier direction.
   On the first landing's summer, tap DAC, slicer and latch, without floorplan wire loads, it took 577.6 ps at ss
   and 105 C against 526.7 ps the other way (decision 220.2 ps, latch 63.8 ps, tap DAC 87.6 ps, summing node
   206.1 ps, ``signoff sim signoff/cliveq.toml dfe --corner ss --samples 0 --at temp=105``).

Deck runtime with the deserialisers
   The whole deser28 and monitor deserialiser made one transient cost 25 CPU s against 5.6 s without them. The
   capture rows on wclk are left out, because neither the loop nor the clocks see them, and the 18 flip-flops on
   the latch outputs and clock pins stay. A run of both directions costs about 75 CPU s at ss.

Steering logic in the loop (attempt 1 on ``dfe_settle_schematic``)
   The tap DAC steered each half through a NAND and an inverter, 87.6 ps from the latch crossing to half the tap
   current. The latch outputs now drive the steering pairs directly and the code selects a bit through series
   switches, which brings that time to 7.1 ps. With the wire loads of the DFE loop floorplan on every net of the
   loop the heavier direction took 592.6 ps at ss and 105 C and the other 536.3 ps
   (``signoff sim signoff/cliveq.toml dfe --corner ss --samples 0 --at temp=105``), with the summing node taking
   291.2 ps of it, so the row was missed. Two failures were met on the way. With switches at about 75 uA a micron
   the unit sources were left 0.32 V across them at ss and the node crept by 12 mV after the step, so the switches
   went to about 50 uA a micron and the code switches were widened. The latch outputs, held high only by 1 um
   pfets while the slicer resets, were kicked to 1.80 V through the steering gates, and 4 um hold pfets keep them
   at the rail.

Summing node time constant (attempt 2 on ``dfe_settle_schematic``, met)
   The summer's gain was 2.87 at worst against 1.2, so its loads went from 700 to 500 ohm, and the tap DAC's unit
   from 7.7 to 10.8 uA (1.82/2 um halves) with its switches scaled alike, which keeps the tap range. The tail is
   unchanged, so the tail headroom does not move, and the summing node sits higher (1.274 V at ss and 105 C). In
   ``signoff sim signoff/cliveq.toml dfe --corner ss --samples 10``, with the monitor slicer's pairs on one shared
   tail, the heavier direction takes 527.6 ps at 105 C and the other 466.1 ps (decision 217.8 ps, latch 70.5 ps,
   tap DAC 6.2 ps, summing node 233.0 ps), and over ten mismatch samples 541.5 ps at worst (sample 4) and 473.0 ps
   the other way. With separate tails in the monitor slicer the same run gave 521.5 and 535.8 ps. The summer's
   gain is now 2.08 at worst (ff, 105 C). The slicer's devices are unchanged, and with the higher summing node its input-referred
   sigma over 30 samples at tt is 4.07 mV (``signoff sim signoff/cliveq.toml slicer --corner tt --samples 30 --at
   offset_search=1``) against 3.96 mV before.

DFE loop window
---------------

Clock split driven from an ideal strobe
   The ``dfe`` deck drove the clock split from a 50% pulse through 50 ohm and a copy of the delay line's output
   stage, so each direction had exactly half a period from its deciding edge to the settling side's next edge. The
   strobe path places clk_o 634.7 ps after clk_e at tt, 616 to 621 ps at ss and 651.3 ps at ff (``clk_o_offset_ps``
   of the model bench's strobe reference run), so the even to odd direction has that offset and the odd to even
   direction the period less it, 599 ps at ff. The deck now clocks the loop through the strobe path in the same run,
   measures each direction's window from its deciding edge to the settling side's next edge, and prints the window
   less the settling as that direction's margin. The project rows ``dfe_margin`` and ``dfe_margin_mismatch`` hold
   the smaller margin to 62.5 ps.

Strobe path in the DFE deck
   A 40 ohm source with 250 ps edges drives the strobe pair into the pads' ESD and termination, then the strobe
   receiver with its own bias from the deck's mirror, the delay line's edge path at code 64
   (``benches/line_path.spice``), the line's output stage and load synchroniser, and the clock split. Both legs
   start at the middle of the swing, which is the running strobe's mean, so the receiver's coupling network needs
   no settling, and dqs_t falls first, so its first rise reaches clk_e whatever the receiver's rest state. A first
   transient with the loop at rest finds the first clk_e and clk_o edges, and the data, the trim passes and the
   windows are placed on them. The strobe path's devices follow every device of the loop, and the output stage and
   synchroniser keep the place of the old stand-in, so each mismatch sample draws the same loop as before, while
   the strobe path's own devices get their own draws.

Whole delay line in the DFE deck (attempt 1 on the deck's cost)
   With the whole ``rx_dqs`` the deck holds 1310 MOSFETs against 449 before, 854 of them the line's. The line takes
   its code only after its load synchroniser has seen two edges, so the first settled clk_e edge came at 7.67 ns at
   tt and every trim pass ran that far. One run at tt and 25 C cost 1142 CPU s of analysis
   (``signoff sim`` of that deck in a configuration of its own), against 150 s for the edge path below on the same
   busy machine, with settling within 0.9 ps, windows within 0.8 ps and the margin within 0.4 ps of the edge
   path's.

Edge path of the line (attempt 2, kept)
   ``line_path`` keeps every device that the edge passes from the line's input to the fine section, the gates that
   the taps, the stage middles, the mux and the fine nodes drive (tap and group tri-states, the thermometer
   flip-flops on the path, the fine code latches), as dline's own cells, and holds the code logic at the levels
   that code 64 settles to: 315 MOSFETs of the line's 854. It needs no warm-up. The ``line_path`` deck
   (``make line-path``, no row) drives the whole ``rx_dqs`` and ``rx_dqs`` with the edge path side by side from one
   source, each with the data and monitor slicers and the deserialisers' clock pins on its clocks, and reads
   clk_o's offset from clk_e over two periods from 10.2 ns, after the whole line has taken its code. The edge path
   places clk_o within 0.8 ps of the whole line at every point. Its clk_e edges run 3.3 to 6.9 ps ahead of the
   whole line's, which moves both clocks alike.

   =============  ===========  ==========  ==========  ============
   corner, temp   whole line   edge path   difference  CPU s of run
   =============  ===========  ==========  ==========  ============
   tt, -40 C      646.495      647.115     +0.620      241.5
   tt, 105 C      632.975      633.255     +0.280      183.8
   ss, -40 C      641.925      642.725     +0.800      263.1
   ss, 105 C      623.875      624.375     +0.500      248.0
   ff, -40 C      653.480      653.860     +0.380      251.3
   ff, 105 C      645.335      645.525     +0.190      285.7
   =============  ===========  ==========  ==========  ============

   Offsets in ps, from ``signoff sim signoff/cliveq.toml line_path`` on the committed deck, one run at a time on
   a busy machine. The ss runs and the ff run at 105 C were made before the deck's transient operating point
   fallback was added, which acts only where gmin and source stepping fail, as they did for the whole line at ff
   and -40 C.

Shorter path from tap 0 (attempt 3, dropped)
   A path from tap 0 through group 0, without the eight coarse stages, placed clk_o at 646.94 ps against 641.36 ps
   for the whole line and 641.89 ps for the edge path at tt and 25 C (an earlier form of the ``line_path`` deck with
   a third copy, its strobe rising first from the middle level, read after eight periods). The coarse stages add
   about 5.6 ps to the offset, so the selected tap stays at code 64.

Channel in front of the receiver (attempt 4, dropped)
   With the channel model between the 40 ohm source and the pads (100 ps source edges), the strobe had not settled
   by the deciding edges: at ss and -40 C the even to odd window read 644.1 and 653.2 ps at the two deciding edges
   of one run, and the run cost 676.8 CPU s. The deck keeps the source at the pads, whose windows differ by about
   1 to 2 ps between edges. Its clk_o offset lies 2 to 9 ps above that of the model bench's strobe reference run,
   which drives the strobe through the driver and the channel: 640.97 ps at tt and 25 C (an early run of the deck)
   against 634.7 ps, 624.48 ps at ss and 105 C against 616 to 621 ps, and 653.09 ps at ff and -40 C against
   651.3 ps.

Floating trim plates
   The idle trim units' plates float, and the deck sets 10 Gohm shunts on every node as every deck that holds
   the line does (Strobe path, floating trim plates). The plate's starting level moves the trim units' gate load:
   at tt and 25 C the clk_o offset read 640.97 ps with the shunts and 639.46 ps without them, from the same
   netlist run by hand, whose operating point converged either way.

First strobe edges
   In the deck's first run at every point, samples 1, 3 and 5 of the mismatch samples at ss stopped at the check
   that the deciding clock keeps the strobe period, and the run was stopped after sample 7. The strobe path's first
   clk_e edge lay 16 to 20 ps off its period (either way, by corner and sample) and the next period ran 0.7 to 3.0
   ps long, where the check allowed 20 ps. The first edge only places the data and the first decision, so the check
   now allows it 100 ps and keeps 20 ps for the deciding edges. The deck's clk_o offset, read at its deciding
   edges, lies within 2.4 ps of the edge path's offset that the ``line_path`` deck reads after 10 ns on its own
   clock loads.

Windows and margins
   On the schematic every margin meets 62.5 ps. The smallest is the heavier odd to even direction at ss and 105 C,
   95.7 ps, where the window is 626.6 ps and the settling 530.9 ps, and over the ten mismatch samples at ss it is
   71.5 ps at worst (odd to even in sample 6, window 596.8 ps, settling 525.2 ps). The odd to even window, on the
   heavier direction, is the shorter one at every point but ss and 105 C, where clk_o's offset falls to 624.5 ps,
   so the smaller margin is odd to even everywhere. Figures in ps from ``taskset -c 3,1 signoff sim
   signoff/cliveq.toml dfe --out build/signoff/dfe-final2`` on 0fe0a64, with each run's CPU seconds of analysis
   there (after) and in the same command on e449c79 (before), both on two busy cores.


   ===========  =========  =========  =========  =========  =========  =========  =========  ======  ======
   run          settle,    settle,    clk_o      window,    window,    margin,    margin,    CPU s   CPU s
                odd to     even to    offset     even to    odd to     even to    odd to     before  after
                even       odd                   odd        even       odd        even
   ===========  =========  =========  =========  =========  =========  =========  =========  ======  ======
   tt, -40 C    371.362    322.496    646.181    645.252    604.501    324.309    233.139    244.6   116.2
   tt, 105 C    418.630    363.903    632.504    631.378    618.186    268.201    199.556    211.1   104.4
   ss, -40 C    472.524    417.654    642.352    640.740    608.976    225.206    136.452    255.6   109.0
   ss, 105 C    530.919    462.055    624.491    622.627    626.582    162.261    95.663     195.8   100.6
   ff, -40 C    309.922    263.680    653.042    652.654    597.323    388.999    287.515    168.2   119.2
   ff, 105 C    350.100    303.741    643.159    642.647    607.242    338.906    257.275    119.7   95.6
   ss, 1        534.356    457.030    603.566    601.806    647.345    148.295    114.159    214.0   169.2
   ss, 2        530.801    464.028    630.433    628.603    620.640    164.575    89.839     230.9   102.1
   ss, 3        522.005    471.726    649.017    647.303    601.938    179.006    79.933     159.3   120.5
   ss, 4        545.804    465.335    623.832    622.069    627.140    160.260    82.602     179.5   118.4
   ss, 5        534.365    464.707    625.078    623.252    625.812    158.545    92.882     158.8   120.9
   ss, 6        525.222    472.953    654.321    652.507    596.755    183.183    71.533     177.1   111.1
   ss, 7        530.472    468.683    632.281    630.376    618.818    165.504    88.346     220.4   147.9
   ss, 8        530.113    468.093    634.602    632.751    616.471    168.361    87.603     174.1   110.8
   ss, 9        540.487    466.690    617.625    615.875    633.253    152.685    92.766     190.3   111.3
   ss, 10       535.869    466.581    626.347    624.492    624.715    161.621    88.846     177.4   121.8
   ===========  =========  =========  =========  =========  =========  =========  =========  ======  ======

Settling on the strobe path's clocks
   Against the same deck on the ideal strobe (the CI sign-off of dd48ca2) the settling moved by at most 1.2 ps at
   tt, at ss and -40 C and at ff. At ss and 105 C it moved by +4.1 ps odd to even (530.9 ps) and -3.7 ps even to
   odd (462.0 ps), and the late levels averaged 1000 to 1200 ps after the decision lie about 1.9 mV further out
   (tap step 778.68 against 775.48 mV odd to even, the latter from the old deck run the same day), which the node's
   slope at the band turns into about 4 ps. The cause was not found. Over the ten mismatch samples the odd to even
   settling moved by -5.6 to +7.9 ps against the deck on the ideal strobe (sample 4 reads 545.9 ps against 541.2
   ps), while the strobe path's own mismatch moves clk_o's offset from 603.6 to 654.3 ps.

Deck cost
   The deck holds 823 MOSFETs against 449. Its sixteen runs on e449c79 cost 3077 CPU s of analysis on two busy
   cores, 120 to 256 s a run, against 40.8 and 44.8 s a run for the deck on the ideal strobe at ss on the same cores
   the same day and 472 s for its sixteen runs in the CI sign-off of dd48ca2. Every transient sits at its 5 ps step
   ceiling, with about 3.2 Newton iterations a time point, so a run's cost follows the time it simulates. At ss and
   105 C the run on e449c79 simulated 5 ns for the first strobe edges and, for each direction, two trim passes from
   time zero (6.2 and 6.8 ns) and 1.2 ns more on the accepted pass: 7127 time points and 22689 iterations. The clock
   transient took 1061 of those points, and every pass runs through the strobe path's first 2.1 to 3.5 ns and half a
   period before the data moves. The cost stands in ``signoff/pending`` (``dfe-cost``).

Coarse first edges and first trim pass (attempt 5, kept)
   The transient that finds the first clk_e and clk_o edges runs at a 20 ps step ceiling. It moves those edges by
   about 13 ps, clk_e and clk_o alike, and they only place the data. The first trim pass of each direction also runs
   at 20 ps, and its correction is always applied. Its readings of the deciding slicer's input lay within 0.08 mV of
   a 5 ps pass with the same levels at the five points below, so the next pass, at 5 ps, normally fits, and only a
   5 ps pass is accepted. A
   direction now costs one 5 ps run through the loop where it cost two, less where its first pass fitted. At tt and
   25 C a run takes 4145 time points and 15117 iterations against 5185 and 17412, and at ss and 105 C with mismatch
   sample 6, 4505 and 15417 against 7128 and 22639. In sample 1 the odd to even trim needed three 5 ps passes, as
   the first read 30.65 mV after a correction that gave 30.00 mV on e449c79, so that sample gained less.

   The noise of each figure was taken from the committed deck at tt and 25 C with a 2.5 ps step ceiling on every
   trim pass: the settling moved by up to 0.29 ps, the summing node's share of the split by 0.52 ps, the tap DAC's
   by 0.17 ps, the margins by 0.20 ps and the windows and clk_o's offset by 0.03 ps. The trim accepts the slicer's
   input within 0.3 mV of 30 mV, and 0.2 mV there moves the decision by about 0.1 ps. Against e449c79 the settling
   moved by at most 0.21 ps at these five points, the node's share by 0.28 ps, the margins by 0.09 ps and the
   slicer's input by 0.23 mV. Over all sixteen runs of ``build/signoff/dfe-final2`` the largest move was sample 7's
   odd to even settling, +0.31 ps (530.47 against 530.16 ps), at the step noise, and no margin moved by more than
   0.29 ps. The sixteen runs cost 1879 CPU s against 3077 s, 96 to 169 s a run, under another load.
   The windows and clk_o's offset moved by at most 0.05 ps (ff and -40 C) through the data's new place, a little
   over their step noise and far below the 1 to 2 ps by which a run's two deciding edges differ.

   ===================  =========  =========  =========  =========  =========  =========  =========  ======
   run                  settle,    settle,    clk_o      window,    window,    margin,    margin,    CPU s
                        odd to     even to    offset     even to    odd to     odd to     even to
                        even       odd                   odd        even       even       odd
   ===================  =========  =========  =========  =========  =========  =========  =========  ======
   tt, 25 C, before     392.260    342.680    640.973    639.980    611.185    218.925    299.242    116.0
   tt, 25 C, after      392.365    342.706    640.995    640.024    611.196    218.831    299.260    110.7
   ss, 105 C, before    530.901    462.038    624.480    622.604    626.582    95.681     162.268    168.5
   ss, 105 C, after     530.919    462.055    624.491    622.627    626.582    95.663     162.261    106.4
   ff, -40 C, before    309.917    263.773    653.091    652.706    597.316    287.427    388.933    168.2
   ff, -40 C, after     309.922    263.680    653.042    652.654    597.323    287.515    388.999    118.3
   ss, 1, before        534.567    456.981    603.571    601.815    647.343    114.097    148.346    214.0
   ss, 1, after         534.356    457.030    603.566    601.806    647.345    114.159    148.295    171.2
   ss, 6, before        525.187    472.975    654.306    652.489    596.766    71.579     183.149    172.6
   ss, 6, after         525.222    472.953    654.321    652.507    596.755    71.533     183.183    114.9
   ===================  =========  =========  =========  =========  =========  =========  =========  ======

   Figures in ps. Every run was ngspice on the netlist that ``signoff sim signoff/cliveq.toml dfe`` writes, with
   the deck of e449c79 (before) or of this change (after), one thread on one of two busy cores. The two runs at
   sample 6 ran side by side. The runs at tt and 25 C and at ss and 105 C ran beside another run of the
   same length, and the earlier figures at ff and -40 C and at sample 1 are those of ``build/signoff/dfe-final``
   on e449c79, whose CPU seconds came under another load.

10 ps step ceiling (attempt 6, dropped)
   A 10 ps ceiling on every pass halved the time points (2549 against 5185 at tt and 25 C, 76 against 116 CPU s)
   and kept the trim's readings within 0.02 mV, but at ss and 105 C the settling moved by +1.06 ps and the
   smaller margin by -1.08 ps, several times its step noise.

Looser Newton tolerance (attempt 7, dropped)
   ``reltol`` of 3e-3 on top of attempt 5's clock transient took 5% of the iterations at tt and 25 C with every
   figure within 0.01 ps, and no CPU time.

Not tried
   Fewer devices in the strobe path need the ``line_path`` deck at six points, about 250 CPU s each, to show the
   same clk_o offset. Deciding on the first clk_e edge would save a period of every pass, but the first clk_e and
   clk_o edges lie 20 to 25 ps from the later offset (678.1 ps against 654.3 ps in sample 6), so the windows
   would move.

Deserialiser
------------

Capture race
   With the shift registers on clk_e and the word clock divided from clk_e, the capture raced the shift. Both shift
   registers now run on clk_o, the even stream is first retimed on clk_e, and the divider stays on clk_e, so capture
   lands half a period from any shift (at least 479 ps of margin at every corner). This was found on paper before
   the first run.

Deck runtime
   ngspice held its internal step to the 10 ps ``tran`` step, and the deck took 3 min 21 s at tt. A 50 ps step,
   ``.save`` of the needed vectors and a shorter run bring it to 92 to 166 s for 136 bits.

Lost continuation in a PWL source
   The first line of a generated PWL had lost its ``+`` and ngspice stopped with "parameter value out of range".
   Every PWL data line now starts with ``+``.

Word boundary set by the release of reset
   The divider's flip-flops took rb directly, and their minimum-size keeper let a release up to about 22 ps after a
   rising clk_e edge still count that edge. At tt and ss, releases 23 to 38 ps after the edge gave word clocks one
   clk_e edge apart. The divider now takes its reset through two flip-flops on clk_o, half a period from every
   clk_e edge, and every release from 18 ps before to 38 ps after the edge gave the same word clock.

Deserialiser check blind to the word boundary
   The check kept the best of every stream offset, so a boundary moved by a bit, a pair or a word still passed. It
   now holds each word to the designed boundary, stated once in the script, and a word whose clock edge is off
   counts all eight bits as errors. The deck carries a late-data case and a case with reset released near a clk_e
   edge.

Hold inverters that were not weak
   A first row flip-flop of twelve devices held each latch with an unclocked inverter of 0.42/0.6 um for its pass
   gate to overdrive. In the deck at tt and -40 C it read every word as ones (71 bit errors), because velocity
   saturation leaves a 0.6 um nfet 59% of the current of a 0.15 um one (120 against 203 uA at 1.8 V), so the
   slave's hold inverter kept q at 1.4 V. The rows keep the dff's clocked keepers.

Row clock phases
   Each row of four flip-flops in ``deser14`` takes its two clock phases from one pair of inverters, each device
   four times a dff's own, so the clock pin carries the gate area that it carried before and the phases have the
   dff's edges. The shift rows have no reset, because the only word that can hold bits shifted in before the
   release of rb is the first after it, which neither the deck nor the lane reads. ``deser28`` went from 508 to
   428 MOSFETs and ``deser_monitor`` from 216 to 176. The word latency moved by -5.4 ps at ss and -40 C and by
   at most 2.5 ps elsewhere (2214.6 ps against 2220.0 ps there). rb lost the shift rows' gates, so the deck's
   reset buffer became about 20 ps faster, and the near release moved from 4.7 to 4.72 ns to stay within a few
   ps of the clk_e edge (-7.3 to 2.5 ps at tt and ff, -13.9 and -15.0 ps at ss, against -19.1 to 4.4 ps before).
   The strobe receiver deck, which loads the clocks with both deserialisers, moved by at most 0.21 ps at tt and
   both ends against the CI sign-off of 5a4e76b (split skew 11.49 to 11.28 ps at 105 C, path duty error 9.05 to
   9.08 ps, ``signoff sim signoff/cliveq.toml dqsrx --corner tt --samples 0 -j 2``).

One late case
   The late data now runs with the reset released near a clk_e edge, so the deck makes two runs (98 ns and 36 ns)
   in place of three, and a word clock started on the wrong edge or a late bit lost still fails it. The late run's
   sources are copied in with ``alter`` rather than ``alterparam`` and ``reset``, because a reset restarts
   ngspice's analysis time, and the deck ends with ``rusage time`` so that it prints its own CPU seconds. The
   stored sources are delayed past the end of every run, because their corners had added 562 time points and
   1492 iterations to the nominal run at tt and -40 C (4979 points and 23243 iterations without them), with the
   nominal figures within 1.2 ps. The costs are given under Lane bench, lane runtime by block.

Slicer decision wrong in one mismatch sample (attempt 1 on ``slicer_resolve_mismatch``)
   In the sign-off run, sample 8 at ss decided a -20 mV input as a one right after a +20 mV decision, so the bench
   found no crossing of outp. The outputs were still rising from the previous decision when the next evaluation
   began, because the regeneration nodes reset through 1 um pfets and the outputs rise through 1.5 um pfets. Doubling
   both (2 um and 3 um) let the outputs reach the rail before the edge, but the sample still decided a one at -18 mV,
   so the offset of that sample exceeds 18 mV and reset speed is not the whole cause. The cells were left as they
   were. The likely cause is the mismatch of the 2/0.15 um regeneration pair and 1.5/0.15 um pfets, which the input
   pair's gain does not divide down enough at ss. An earlier ``signoff sim`` of the same bench gave 231 ps for its
   sample 8, and the reason for the difference between the two runs is not found yet.

Latch offset not divided by the pair (attempt 2 on ``slicer_resolve_mismatch``, met)
   In the kit's mismatch law the 2/0.15 um latch nfets have a threshold difference sigma of 15.9 mV. With 10 mV put
   in series with one latch gate, the input-referred offset moved by 4.5 mV, so the 8/0.25 um pair ran at too high
   an overdrive to give much gain before the latch turned on. A narrower 5 um tail lowers the pair's current and
   overdrive, and a 20/0.25 um pair and 4/0.15 um latch nfets complete the repair. The latch's weight fell to 0.23.
   Over 30 samples at tt (``signoff sim signoff/cliveq.toml slicer --corner tt --samples 30``, run while the
   offset search was on by default, so the same run now needs ``--at offset_search=1``) the input-referred sigma
   is 3.96 mV, against 8.89 mV for the first cell on the same deck, and ten samples at ss all resolve 20 mV
   within 231.6 ps. Resolving 20 mV at ss and 105 C now takes 222.3 ps, against 192.9 ps before.

Double-tail slicer dropped
   In a slicer-only sweep deck, a double-tail slicer with a 12/0.3 um pair gave 10.3 mV over 10 samples and 259 ps
   at ss. Its 3/0.15 um latch pfets decide after both first-stage outputs have fallen, so 0.8 of their threshold
   difference reached the input.

Longer latch devices raised their weight
   In the same sweep deck, 3/0.3 um latch devices with a 12/0.3 um pair gave 4.9 mV over 10 samples, but the latch
   nfet weight rose to between 0.6 and 1.05, resolving took 276 ps at ss, and the fallen output came back only to
   0.90 V by the next edge. The latch was kept at L = 0.15 um and widened instead.

Incomplete reset with the larger core
   At ss the fallen output came back only to 1.52 V of 1.71 V before the next edge, because the reset pfets and
   output pull-ups drove more capacitance. With 2.5 um and 1.5 um reset pfets and 4 um pull-ups the output is at
   1.7097 V before the edge, and the deck's ``memory_mv`` is at most 0.34 mV.

Junction areas missing from a sizing sweep
   A sweep wrote devices without ad, as, pd and ps. The cell with its areas was 35 ps slower at ss, so the tail went
   from 3 um to 5 um.

Offset search runtime
   At a 1 ps step the slicer deck's offset search made a tt run take 225 CPU s. At 4 ps the thresholds agreed to
   0.01 mV in 110 CPU s.

Deserialiser cost
~~~~~~~~~~~~~~~~~

Clock pin stand-ins
   Decks that need the deserialisers only as loads on clk_e and clk_o place the bench stand-ins
   ``deser28_clocks`` and ``deser_monitor_clocks`` in place of the cells. As in the DFE deck's flip-flop loads,
   every flip-flop keeps its clock inverters, or its share of its row's, and the gates of its eight pass devices,
   with the channels held at the levels of a stored zero or one. Half the shift flip-flops are held at the levels
   of two ports, tied one way for streams of zeros and the other way for changing data. rb, wclk and the data
   pins carry no load. The ``clock_loads`` deck, which has no row (``signoff sim signoff/cliveq.toml clock_loads
   --corner tt --samples 0 -j 1``), drives each cell and its stand-in through the deser deck's clock buffers, with
   all data low and with changing data, and compares the charge drawn into each clock pin while it rises over
   eight periods and every edge of the loaded clocks at half the supply. At tt and 25 C, on the cells of 7c17a31:

   ======================  ===========  =========  =============  =========
   charge a period (fC)    zeros, cell  stand-in   changing data  stand-in
   ======================  ===========  =========  =============  =========
   deser28, clk_e          45.666       45.685     45.645         45.685
   deser28, clk_o          73.133       73.162     73.127         73.151
   deser_monitor, clk_e    17.224       17.225     17.193         17.225
   deser_monitor, clk_o    30.826       30.823     30.843         30.810
   ======================  ===========  =========  =============  =========

   The charge agrees within 0.19% and every clk_e and clk_o edge within 0.001 ps.

Strobe deck with the stand-ins
   The ``dqsrx`` deck loads its clocks with the two stand-ins, data low as before, and its MOSFET instances went
   from 1853 to 1357 (108 in the stand-ins, repeated devices written once with ``m``). The deck before (a copy of
   78b2d71) and after (46866c3) ran side by side, one ngspice each (``signoff sim signoff/cliveq.toml dqsrx
   --corner tt --samples 0 -j 1``, and ``--corner ff``). CPU seconds are the user and system time of ``signoff
   sim`` for the corner, and the analysis time is what each run prints. At ff, ``--corner ff`` adds a third run
   at the corner's own -40 C, which is included in the CPU seconds and gave the same figures as the -40 C run.

   ==========================  =======================  =======================  ===============  ===============
   figure                      tt before, 25/-40/105 C  tt after                 ff before,       ff after
                                                                                 -40/105 C
   ==========================  =======================  =======================  ===============  ===============
   split_skew_ps               8.38 / 12.01 / 11.28     8.38 / 12.01 / 11.28     11.54 / 8.37     11.54 / 8.37
   duty_error_ps               4.50 / 9.50 / 1.76       4.50 / 9.50 / 1.78       17.46 / 8.11     17.46 / 8.11
   pad_duty_error_ps           2.67 / 5.00 / 10.84      2.67 / 5.00 / 10.84      3.48 / 9.85      3.48 / 9.85
   path_duty_error_ps          7.14 / 4.65 / 9.08       7.14 / 4.65 / 9.06       14.05 / 17.67    14.05 / 17.66
   analysis time a run (s)     123.5 / 125.6 / 117.9    83.1 / 85.9 / 85.8       130.4 / 116.5    86.6 / 93.1
   CPU s for the corner        394.6                    271.2                    378.7            279.1
   ==========================  =======================  =======================  ===============  ===============

Fewer devices in the deserialiser
   Three changes took ``deser28`` from 428 to 380 MOSFETs and ``deser_monitor`` from 176 to 156, so the lane's
   deserialisers went from 604 to 536 of its 2248. The capture rows and the retiming flip-flops lost their reset,
   because every capture overwrites the whole word and the first word after the release of rb, the only one that
   can hold bits from before it, is never read (the read FIFO also keeps its write side in reset for two word
   clock edges after rb). The divider and its synchroniser keep theirs, because they set the word boundary. The
   even and odd shift rows now share one pair of phase inverters, each device eight times a dff's own, and so do
   the two capture rows, while the synchroniser's two flip-flops share a pair twice a dff's own. The gate area on
   clk_o and wclk is unchanged, and every stored bit is still held by a clocked keeper. The ports are unchanged,
   and ``deser_monitor`` keeps rb although nothing in it is reset now. The stand-ins follow the new
   grouping. On the new cells (43556cd) the ``clock_loads`` deck at tt gave a charge within 0.19% of the cells' on
   every pin (deser28 45.562 and 72.660 fC on clk_e and clk_o with zeros, deser_monitor 17.188 and 31.133 fC) and
   every edge within 0.01 ps. With them the ``dqsrx`` deck at tt gave a split skew of 8.41, 12.03 and 11.29 ps at
   25, -40 and 105 C and a path duty error of 7.14, 4.65 and 9.06 ps, in 244.7 CPU s, and at ff a split skew of
   11.65 and 8.37 ps and a path duty error of 14.07 and 17.66 ps at -40 and 105 C. The split skew at ff and -40 C
   rose by 0.11 ps. The stand-ins are the deck's only change, and on clk_o the new deser28 draws 0.6% less charge
   than the old (72.66 against 73.13 fC at tt) and deser_monitor 1% more (31.13 against 30.83 fC).

   rb now reaches only four flip-flops against thirteen, so the deser deck's reset buffer became about 26 ps
   faster, and the near release of the late case moved from 4.72 to 4.745 ns to keep rb within a few ps of the
   clk_e edge. The deck before (a copy of 78b2d71) and after ran side by side, one ngspice each (``signoff sim
   signoff/cliveq.toml deser --corner X --samples 0 -j 1``), with 0 bit errors in 136 bits and 0 in the late
   case's 32 bits at every corner and temperature end, before and after.

   =============================  ==================  ==================  ==================
   figure, before / after         tt, -40 C           tt, 105 C           ss, -40 C
   =============================  ==================  ==================  ==================
   nominal_word_latency_ps        2136.2 / 2134.2     2149.8 / 2148.5     2215.6 / 2216.4
   late_word_latency_ps           2137.2 / 2135.8     2153.6 / 2151.2     2216.8 / 2219.4
   nominal_data_delay_min_ps      223.62 / 224.54     219.74 / 220.00     221.01 / 222.37
   nominal_data_delay_max_ps      506.78 / 507.97     499.97 / 500.01     510.66 / 510.63
   late_reset_to_clk_e_ps         -2.74 / -5.57       -7.34 / -6.74       -13.90 / -8.92
   deser_idd_ua                   398.90 / 394.34     426.38 / 420.97     377.45 / 373.23
   =============================  ==================  ==================  ==================

   =============================  ==================  ==================  ==================
   figure, before / after         ss, 105 C           ff, -40 C           ff, 105 C
   =============================  ==================  ==================  ==================
   nominal_word_latency_ps        2231.1 / 2232.4     2079.6 / 2078.9     2097.2 / 2095.8
   late_word_latency_ps           2231.6 / 2233.6     2082.3 / 2079.8     2099.8 / 2098.8
   nominal_data_delay_min_ps      222.45 / 218.83     227.04 / 229.19     225.05 / 223.42
   nominal_data_delay_max_ps      499.35 / 500.77     504.99 / 504.98     499.97 / 499.99
   late_reset_to_clk_e_ps         -14.99 / -8.45      2.62 / -1.93        -1.25 / -3.04
   deser_idd_ua                   399.24 / 394.77     421.54 / 415.41     460.21 / 456.52
   =============================  ==================  ==================  ==================

   The CPU seconds of ``signoff sim`` for the two runs of a corner went from 211.6 to 185.4 at tt, 215.5 to 205.4
   at ss and 242.8 to 227.1 at ff, a change within the spread of the shared machine.

   Because that change is small, the nominal run of the deck at tt and -40 C was repeated by hand from the run
   folders' netlists with ``rusage all`` (before and after side by side). The new cells have 2285 circuit
   equations against 2549, but the run took 5681 time points and 25819 iterations against 4979 and 23243, with
   963 rejected points against 575. On netlists edited by hand to hold either change alone, the reset removal gave
   5327 points and 24512 iterations, and the shared phase drivers 5594 and 25557. The deck's cost therefore did not fall, and a
   lane run can be expected to gain at most the 3% of its MOSFETs that left.

Strobe path
-----------

Complementary receiver outputs did not cancel duty error
   In dqsrx the mirror output oa rises about 12 ps slower than it falls, and ob mirrors it. The first inverters
   switched at trip points that move with the corner, which turned that into -16 to +12 ps of duty error. A half-size
   latch on those inverters did not help. A second inverter stage with its own half-size latch brought the receiver
   to +1.3 to +3.0 ps at every corner and both temperature ends.

Unequal clock loads skewed the split
   With clkdiv alone on clk_e, the bench loaded clk_e much more than clk_o, and the skew reached 11.8 ps at ss. In
   the lane the deserialiser's shift registers load clk_o about as much as clkdiv loads clk_e, so the bench carries
   the whole deser28.

The split's pass gate follows temperature
   The pass gate on the even side passes rising edges mostly through its pfet, so its balance against the odd
   side's inverter moves with temperature. A 0.6 um nfet and a first latch keep the skew under 3 ps at 25 C and
   105 C, but it reaches about 10 ps at ss and -40 C. A stronger output latch (18 ps) and a shared input inverter
   (16 ps) made it worse.

Split duty error depended on the input edge
   Driven by edges as sharp as the delay line's, the split added +7 to +10 ps. An odd-side input inverter pfet of
   2.8 um and an even-side second-stage pfet of 5.4 um moved it to -2.5 to -4.8 ps.

Differential tail from the start state
   Starting the strobe drivers at complementary levels left a 100 mV differential offset still decaying after 11 ns
   through the channel's tail. The dqsrx deck starts both legs at the idle high level.

Fine step did not track the coarse step
   With no MIM on the coarse nodes, seven fine steps made 0.64 of a coarse step at ff and 1.03 at ss, because the
   MIM corner spread entered the fine step alone. The coarse nodes now carry MIM units of the same kind, and the
   ratio stays between 0.76 and 0.94.

Tap position changed the coarse step
   With a NAND-tree mux the coarse steps were 131 and 138 ps at tt, from the input order in the gates. A two-level
   tri-state mux gives every tap the same path.

Select switched at a corner-dependent phase
   Clocked from the mux output, the tap select switched while both taps were high at tt and while the old tap was
   mid-edge at ss, because the mux delay alone was 360 ps at tt and 660 ps at ss. Each thermometer bit is now a
   flip-flop clocked from the middle of its own stage, which lands the switch while both neighbouring taps are low
   with at least 103 ps to spare at ss.

Window pulse too narrow
   A NOR3 of tap k and the middle of stage k+1 peaked at 0.7 V, and codes were not taken. It was dropped.

Floating trim plates
   KLU failed the operating point while the idle fine-step MIM plates floated. Every deck that holds the delay line
   sets ``option rshunt=1e10``.

Strobe deck operating point at -40 C
   With the real delay line the dqsrx deck's operating point failed at ff and -40 C in every method (gmin, source
   stepping and the transient operating point, over 11 CPU minutes). ``option rshunt=1e10`` with more gmin and
   source steps made ff converge, but then tt and -40 C stalled in the transient operating point until the bench
   time-out, while the first options converge at tt and fail at ff. Of the sets tried (a shunt alone, more steps
   alone, a shunt with itl1 or with the steps, and ``uic``, which left the line unsettled by 9.5 ns at tt), none
   served both. The deck kept the set that serves ff, and the tt run at -40 C was listed.

   The stall came from ngspice's fallback, a transient operating point of 10 us in 100 ns steps, taken where gmin
   and source stepping fail on the floating trim plates. The deck now asks for its own transient operating point at
   every corner (100 ns in 1 ns steps) and drops the other options. From that start the line's load synchroniser
   settles by about 11.8 ns at ss, so the measured cycles start at 12 ns. Every run now converges in 85 to 100
   CPU s, and strobe_duty and clksplit_skew moved by less than 0.9 ps on the same cells.

Update held too briefly
   Three periods of ``load`` did not guarantee a capture at every phase. The deck holds it for 3.5 periods, with
   4.625 periods a setting.

Post script read the wrong edges
   Taking edges by launch time picked up transients from the next code, with false steps of 150 ps at ss. The
   script offsets its read window by the code-0 delay.

   The window then closed half a period and the code-0 delay after the next load rise. The synchroniser raises the
   enable no sooner than one period after that rise, so where the code-0 delay exceeds half a period the window
   could take an edge that had passed the mux with the next code. The window now closes one period after the next
   load rise, and any edge on clk_e by then left the mux before the enable. Read again on the waves of the old
   short deck at tt (``signoff sim signoff/cliveq.toml dline --corner tt --samples 0 -j 1`` on 5a4e76b), the
   largest boundary step went from 119.41 to 26.06 ps at 1.71 V and 105 C, from 28.22 to 24.60 ps at 105 C and
   from 18.46 to 17.32 ps at -40 C. A test moves one code onto clk_e 1.1 periods after its load rise on a line
   of 1100 ps at code 0, which the old window read as a step of 0 ps.

Close clk_e edge pair on a jump from code 127 to 0
   After the line has settled at code 127, one update to code 0 sends out an edge with an intermediate delay,
   followed by an edge only 492 ps later at tt and -40 C (599 ps at 105 C), less than half a strobe period. At
   -40 C the delays run 2670, 1336, 578 and then 733 ps. ss and ff show no such pair. The ``dline`` deck counts it
   (row ``strobe_boundary_glitch``), and the line is not mended yet.

   The taps of that run (old short deck, tt and -40 C, on 5a4e76b) show the cause. Going down, every thermometer
   bit clears, and bit 1 clears first, at its own phase, where taps 0 and 1 are low. The first-zero logic then
   selects tap 0 at once, but tap 15 is dropped through the priority chain and the group selects, at a phase
   that bears no relation to its own. Here tap 15 was high from 26.75 to 27.35 ns, the mux took tap 0 at about
   27.35 ns, ``out`` fell at 27.55 ns instead of about 27.85 ns, and tap 0's next rise followed, so clk_e rose at
   27.39 and 27.89 ns (502 ps apart). Going up, the bits set in the order of the taps, so the selection walks one
   tap at a time, each change at its own phase, and no pair appears. A mend must drop the old tap in its own low
   phase and take the new one only after that, with the mux node held low in between. That is not built. The
   training logic changes the code one step at a time, so only a jump outside that protocol meets this.

One transient edge at every coarse boundary
   At each coarse boundary crossing one clk_e edge comes out with the new fine code on the old tap. At ss and
   105 C the step from 8 to 7 gives one edge at 1343 ps between settled values of 1199 and 1182 ps. It is neither
   a runt nor a lost edge, and no figure counts it.

Code 127 read too early
   With 4.625 strobe periods a setting, a jump from code 0 reaches clk_e about one edge before the next update, and
   that edge read 44 ps short at tt and 105 C. The deck loads 127 twice after the sweep and reads the second
   setting.

Whole periods lost on a long jump
   A jump from code 0 to 127 moves the delay by 2 to 2.8 ns, more than two strobe periods, so a folded delay cannot
   be unwrapped from the setting before. The short ``dline`` deck saves the sixteen taps, and the check takes the
   whole periods from the tap that each code selects. The ``dline_sweep`` deck makes its jumps after the every-code
   sweep, so there the check takes the whole periods from the sweep's delay at the same code. A jump of many
   codes also leaves one long clk_e interval, so the longest interval of a jump may stretch by that jump's delay
   change, and nothing else may.

Code bus read as unsettled
   The first check wanted every code bit settled when ``load`` rises, but c6, driven by a small bench inverter, is
   at 75% then at ss. Each bit must now be past mid-level when ``load`` rises and settled one period later, before
   the synchroniser can pass ``load`` on.

Delay line too costly to sweep in CI (item ``dline-cost`` of the pending list)
   The line has 848 MOSFETs and 40 MIM capacitors, and a deck that steps every code both ways through the update
   protocol spans about 1500 ns at 2 to 2.8 CPU s a ns. Looser tolerances (a 50 ps step, reltol 3e-3) moved delays
   by up to 25 ps and added an edge error, so they were not used.

   The time was measured with ``rusage all`` on slices of the old short deck at tt and 25 C, its netlist taken
   from ``signoff sim`` and run by hand for 20 and 40 ns after the operating point (the slice decks are not
   committed). The bench adds 136 MOSFETs (clock split, divider, two slicers and the bench inverters). Each run
   spends about 41 s reading the netlist before any analysis, 9 s parsing and 32 s expanding the kit's device
   subcircuits and their parameters. From 20 to 40 ns the transient took 72 time points and 331 Newton iterations
   a ns (4.6 a point). Of its time, 77% went to loading the devices, 11% to factoring, 3% to solving and 3% to
   the truncation error. One slice took from 74.6 to 95.7 CPU s in runs made at different times, with other work
   on the machine, so each comparison below is between runs made side by side.

   The time follows the number of devices, whether they switch or not. With its code logic taken out (the
   fifteen thermometer flip-flops, the decoder and the priority chain, 466 MOSFETs) and the selects tied for code
   64, the line ran the 40 ns slice in 39.5 s against 74.6 s, with iterations and points within 2.2%, and its
   netlist took 13.7 s to read against 39.6 s. The flip-flops and their clock inverters alone are 270 MOSFETs.

   Attempt 1 clocked each thermometer flip-flop only while the decoded bus differed from it (a pass-gate compare
   and a NAND on its clock, ten MOSFETs more a bit), so the flip-flops were still between updates, in the deck and
   in operation alike. The 40 ns slice took 99.6 CPU s against 91.5 s for the present line run beside it, 8.9%
   more with 0.8% fewer iterations, because the 150 added devices cost more than the stilled ones saved. On the
   old short deck at tt and 105 C it also shortened the range from 2021.5 to 1984.0 ps, because the idle clock
   gates load the stage middles with less Miller charge, and saved 2.2% of the line's power (2999 against 3067
   uW). It is not in. A clock gated by the synchronised load (``sync1``) alone would save nothing in operation,
   because the training logic holds ``load`` high between updates.

   An absolute tolerance of 1 nA and 100 uV took 5.8% of the iterations and moved clk_e by 0.23 ps at most over
   the slice, and the ``dline`` deck uses it.

   The ``dline`` deck now steps every code both ways through the update input and then jumps from 0 to 127 and
   back (258 settings, 1501.6 ns), so rows ``strobe_step`` and ``strobe_glitch`` run in CI at every corner and
   both temperature ends. At tt a run cost 2727 CPU s at 105 C and 3166 s at -40 C (``signoff sim
   signoff/cliveq.toml dline --corner tt --at temp=105 --at vdd=1.8 --samples 0 -j 1``, and the same at -40 C,
   on 4919dcc), so the seven dline runs of the sign-off cost about 20000 CPU s at that rate against the guide of
   700. A run of about 100 CPU s, the guide of the architecture's cost section,
   would need a line of about a thirtieth of the present cost a ns. Since the time follows the device count, the
   way left is a code path of far fewer devices that keeps each tap change in its own phase.

   Seven such runs would take a two-core CI past its limit of 120 minutes on their own, so the every-code deck is
   the ``dline_sweep`` bench again (``make dline-sweep``, no row of its own), and CI runs the short deck across the
   coarse boundaries (codes 0, 127, 127, 0, 7, 8, 7, 31, 32, 31, 63, 64, 63, 119, 120, 119), read by the same check
   with the mended window. On the short deck at tt and -40 C the boundary step is 17.32 ps with one edge error, the
   127 to 0 pair, and 19.99 ps at 1.71 V with none (``signoff sim signoff/cliveq.toml dline --corner tt --at
   temp=-40 --samples 0 -j 1`` on b7ea609, 276 and 269 CPU s of analysis on a busy machine). Rows ``strobe_step``
   and ``strobe_glitch`` print no value in CI and are listed with the sweep's figures below.

   The every-code deck ran at every corner and both temperature ends on commit 4919dcc, where it was the ``dline``
   bench (``signoff sim signoff/cliveq.toml dline --corner X --at temp=-40,105 --samples 0 -j 2``). No run saw a
   word clock edge missed or doubled over the sweep. The largest step missed 30 ps at ff, where seven fine steps
   fall short of a coarse step, the cause already listed under ``strobe_boundary_step_low_supply``. The CPU column is
   the run folder's wall time with one ngspice a core on a machine running other work.

   ========  ======  ========  =============  =============  ================  ====================  =======
   corner    temp    range     step_max_ps    step_min_ps    word_edge_errors  boundary_edge_errors  CPU s
   ========  ======  ========  =============  =============  ================  ====================  =======
   tt        -40 C   1938.2    20.57          10.12          0                 1                     3165
   tt        105 C   2023.9    29.52          11.27          0                 1                     2726
   ss        -40 C   2814.6    27.78          4.55           0                 0                     3003
   ss        105 C   2822.9    24.45          16.13          0                 0                     2714
   ff        -40 C   1430.2    32.67          3.25           0                 0                     5339
   ff        105 C   1535.6    35.79          2.86           0                 0                     3307
   ========  ======  ========  =============  =============  ================  ====================  =======

   Attempt 2 replaced the whole code path with one set of code latches and a two-level mux, at 400 MOSFETs. It
   halved the CPU time of the short deck at tt but did not pass the strobe at ss, so the code path is unchanged.
   The design and its figures are under the next heading.

   The sweep of commit c20f567 measured the line's cost, each run holding about 99% of a core. Its analysis took
   2822 to 5150 CPU s a run for 1501.6 ns, 1.9 to 3.4 CPU s a simulated ns (``make dline-sweep``, every point under
   Every-code sweep of the final line). A code needs at
   least four and a half strobe periods through the update protocol: one period of ``load`` low, so that the
   synchroniser's first stage sees it and the bus can change, up to two periods for the two synchroniser
   stages, since ``load`` is asynchronous to the strobe, half a period to the mux's low phase, where the
   transfer happens, and one settled period to measure. The flight through the line, up to 2.8 ns at ss,
   overlaps the next setting. Every code both ways is 255 settings, so the shortest sweep spans 1434 ns
   against the deck's 1491 ns at 4.625 periods, and costs 2700 to 5000 CPU s a point, about 20000 CPU s
   for the six points. That is more than a two-core CI of 120 minutes holds in all (14400 CPU s), and more
   than the 9000 CPU s that the architecture's cost section gives the whole models sign-off, of which the
   ``dline`` bench has 1500 for its seven runs. To fit that share the sweep would need about 0.17 CPU s a
   ns, more than ten times less than the line costs, and the shortest protocol timing saves 3%.

   Attempt 3 coarsened the time step. The sweep deck's netlist at tt and -40 C on c20f567 was run by hand for
   its first 24 settings (codes 0 to 23, 146.5 ns) with a largest time step of 40 ps instead of 20 ps, and
   its delays were read as the check reads them and compared with the sweep's own at the same codes. It took
   7588 accepted time points against the sweep's 9635 over the same span (21% fewer), with 1581 rejected
   points and 45945 Newton iterations (314 a ns, against 331 a ns at 20 ps on the short deck before). The
   code delays moved by up to 16.5 ps and the largest step over those codes went from 21.47 to 27.29 ps, so
   the step figure does not survive the coarser step, and the time saved is at most a fifth. Its analysis
   time (1395 s) is not a CPU figure, because ngspice's analysis time follows the wall clock and the run
   shared its core. Splitting the sweep into segments that each start from a defined state (the start of
   the ``dline`` deck below gives one for any code) shortens the wall time on two cores but not the CPU
   time, which grows by an operating point and a lead-in a segment, and the budget is CPU time. None of the
   three attempts brings the sweep near the budget, so the glitch row is judged by ``make dline-sweep`` and
   stays listed.

Delay line with one set of code latches (attempt 2 of ``dline-cost``)
   The fifteen thermometer flip-flops, the decoder, the priority chain and the per-tap selects were replaced by
   nine latches (three fine bits, three in-group bits and three group bits) and a two-level tri-state mux. The
   in-group position and the group are each a three-bit thermometer code, decoded from c3 to c6 ahead of the
   latches. The position is shared by the four groups and runs backwards in the odd ones (group 1 holds taps 7, 6,
   5 and 4 at positions 0 to 3), so every one-code step flips exactly one latch and moves between adjacent taps.
   Each tap and group drives its node through a stack of three devices whose selects are the position bit and the
   next one, so no select logic sits between the latches and the mux. The latches open for a pulse that starts as
   the mux node falls and lasts three half stages. A blanking latch, set when the mux node rises during the pulse,
   holds the mux output low until the newly selected tap is low, so a jump of many codes loses edges instead of
   sending a runt. The synchroniser (two flip-flops of the same latches), the enable and the fine section were
   kept. The line had 400 MOSFETs and 42 MIM capacitors, against 848 and 40.

   The figures come from the short deck at -40 C, run by hand with ngspice on the netlist that ``signoff sim
   signoff/cliveq.toml dline --corner X --at temp=-40 --samples 0 -j 1`` wrote on 78b2d71, with the trial line in
   place of ``dline`` (and ``rusage all`` in the runs side by side), and read by ``benches/dline_check.py``. The trial netlist is not
   committed. At tt both lines ran side by side on a busy machine.

   =====================================  ==============  ==============
   figure, tt and -40 C, 1.8 V            present line    attempt 2
   =====================================  ==============  ==============
   MOSFETs in the line                    848             400
   analysis CPU s                         292.0           141.3
   of which loading the devices           230.0           110.6
   transient iterations                   35890           34675
   time points                            7436            7449
   range_ps                               1936.2          1937.7
   boundary_step_max_ps                   17.32           28.05
   step 7 to 8 (ps)                       +14.88          +15.15
   step 31 to 32 (ps)                     +16.87          -0.07
   step 63 to 64 (ps)                     +17.32          -9.18
   step 119 to 120 (ps)                   +16.12          +28.05
   boundary_edge_errors                   1               0
   line_power_uw                          2908            3675
   =====================================  ==============  ==============

   The time per iteration followed the MOSFET count, as before. The jumps from 0 to 127 and back gave no edge
   error at tt, and the close clk_e pair of the present line was gone. At ff and -40 C (249.7 CPU s of analysis,
   not beside a run of the present line) the range was 1421.0 ps with no edge error, and the steps ran from +3.58
   ps (63 to 64) to +41.46 ps (119 to 120). The attempt failed for three reasons.

   - The select moves a fixed time after the selected tap's fall, the path through the mux to the latch pulse and
     back through the latches to the stacks. A step down is clean only while that time is less than half a period
     less one stage, 442 ps at ss and -40 C (stage 183 ps), since the tap below rises then. At tt the two stacks
     alone took 350 to 500 ps from a tap to the mux node, and the pulse and the latches add about 150 ps. A
     single select time cannot serve every corner with a mux this slow, which is why the present line clocks each
     boundary from its own stage.
   - At ss and -40 C the stacks of three did not pass the strobe. The group nodes swung from 0 to 1.34 V and the
     mux node from 0.4 to 1.66 V, the mux output stayed high, the synchroniser was never clocked, and the deck saw
     no clk_e edge (106.4 CPU s of analysis).
   - At tt the delay through the mux depended on the tap's place in it, so the steps across group boundaries fell
     to -0.07 and -9.18 ps and the code-to-delay order was lost there. The pulse also delayed the rising edge that
     followed it by up to 6 ps while the load was high, so settings did not settle within 1 ps.

   A variant with static gates in place of the tri-states (a NAND3 on each tap with its position bit and the next,
   a NAND4 for each group, a NAND3 for each group select and a NAND4 for the mux node, 428 MOSFETs) settled within
   4 ps and gave no edge error at tt, but the place of a group's input in its four-device stack moved the coarse
   step by about 34 ps (steps of +39.38 ps from 7 to 8 and -27.76 ps from 119 to 120), as the first NAND-tree mux
   did, and the latch pulse rose 215 to 340 ps after a 230 to 260 ps path from the tap to the mux node, which
   leaves no window at ss either.

   The fine steps were not changed in this attempt (the trim units changed on their own, under Trim units with a
   gate load). A cheaper line has to keep the local timing of the present
   one, each boundary switched in its own stage's low phase, with a state element of fewer devices, or use a mux
   fast enough that the select time stays within the window at ss, which stacks of three with select-sized
   devices are not.

Strobe deck cost
   The ``dqsrx`` deck costs 441 CPU s at tt for its three runs (25, -40 and 105 C, ``signoff sim
   signoff/cliveq.toml dqsrx --corner tt --samples 0 -j 1`` on 5a4e76b). It holds 1853 MOSFETs, 848 of them in
   the delay line, and a hand run of its tt netlist with ``rusage all``, on a busy machine, spent 112 of 191 CPU s
   reading the netlist (26 s parsing and 87 s expanding the kit's device subcircuits) and 93 s in the transient,
   including its 100 ns operating point. Both parts follow the MOSFET count, so the deck's cost falls only with the
   line's device count, which is unchanged. An absolute tolerance of 1 nA and 100 uV took 5.6% of that run's
   iterations and moved its figures by 0.02 ps at most, too little to be worth a change of the deck.

Delay line figures before and after the every-code deck
   Before is the old short deck on 5a4e76b (``signoff sim signoff/cliveq.toml dline --corner tt --samples 0 -j
   1``, three runs, 688.6 CPU s in all) and ``dqsrx`` on 5a4e76b (``signoff sim signoff/cliveq.toml dqsrx
   --corner tt --samples 0 -j 1``, three runs, 440.9 CPU s). After is the every-code deck on 4919dcc at tt and
   each temperature end (commands above). The line's cells are unchanged, so ``dqsrx`` was not run again. The
   boundary figures now come from every adjacent step, where before they came from the few coarse crossings of
   the short deck.

   =============================  =====================  =====================
   figure at tt                   before, -40 / 105 C    after, -40 / 105 C
   =============================  =====================  =====================
   range_ps                       1936.15 / 2021.53      1938.2 / 2023.8
   boundary_step_max_ps           18.46 / 28.22          20.57 / 29.52
   step_max_ps                    not run                20.57 / 29.52
   step_min_ps                    not run                10.12 / 11.27
   boundary_edge_errors           1 / 1                  1 / 1
   word_edge_errors               not run                0 / 0
   duty_error_64_ps (line alone)  not printed            19.31 / 7.19
   strobe_duty (dqsrx)            4.63 / 9.05            not run, cells unchanged
   clksplit_skew (dqsrx, 25 C)    8.35                   not run, cells unchanged
   CPU s a run, dline             229.5                  3166 / 2727
   CPU s a run, dqsrx             147.0                  not run, cells unchanged
   =============================  =====================  =====================

   At 1.71 V and 105 C the old short deck gave a range of 2184.21 ps and a boundary step of 119.41 ps, 26.06 ps
   when read with the new window. The largest step at tt and 105 C, 29.52 ps from code 55 to 56, is read where
   the delay at code 55 still moves by 6.4 ps from one edge to the next in its read window, and the cause of that
   settling is not found yet. The same boundary gave 25.64 ps going down, and the mean fine and coarse steps were
   14.88 and 23.80 ps.

Fine steps short of a coarse step at low MIM capacitance
   The fine step is switched MIM alone, while MIM is about a third of a coarse stage's load and the rest is
   transistor capacitance. Between the MIM corners a fine step moves by a factor of 1.57 and a coarse step by 1.22,
   so seven fine steps make 0.70 of a coarse step with slow devices and low passives (a 44.4 ps step across the
   boundary) and 0.73 with fast devices at 1.71 V and 105 C (32.95 ps), against 0.90 to 0.95 at the locked corners.
   Attempt 1 made the MIM dominate a coarse stage (inverters three times as wide, 13 MIM units a node, 4 by 4 um
   trim units) and held 0.81 to 0.90 at all six corners (27.2 and 16.5 ps at those crossings), but raised the
   line's power from 2.5 to 6.4 mW and the strobe path's duty error at tt and -40 C from 12.4 to 17.4 ps, so it is
   not in. The crossing with fast devices at 1.71 V is kept as the row ``strobe_boundary_step_low_supply``.

   Attempt 2 put a gate beside the MIM in each trim unit, which is now in (next heading).

Trim units with a gate load
   Each trim unit switches an nfet gate beside its MIM. The MIM is 1.4 by 2 um a unit instead of 2 by 2 um, and
   an nfet of 1.4 by 0.6 um has its gate on the fine node and its source and drain on the switched plate, so the
   switched load is mostly device capacitance, as a coarse stage's is. The line has 854 MOSFETs (six more) and 40
   MIM capacitors. A first cut with 1 by 2 um of MIM and a 1 by 0.6 um gate tracked as well but was a third too
   small (boundary steps of 36 ps at ff and 60 ps at ss, -40 C).

   Seven fine steps now make 0.87 of a coarse step at ff, 0.90 at tt and 0.90 at ss (-40 C, from the taps and the
   boundary steps of the short deck), against 0.74, 0.87 and 0.94 before. The figures below come from the short
   deck, run by hand with ngspice on the netlists that ``signoff sim signoff/cliveq.toml dline --corner X --at
   temp=-40 --samples 0 -j 1`` wrote on 78b2d71, with the new cell in place of the line and ``.temp`` set to 105
   for the hot runs, read by ``benches/dline_check.py``. Before and after ran on the same netlists, two runs at a
   time beside other work, so the CPU column moves with the load of the machine; the iterations and time points do
   not.

   ====================  =================  =================  ==============  ===============  ===============
   corner, temp, supply  range_ps           step_max_ps        edge errors     analysis CPU s   iterations
   ====================  =================  =================  ==============  ===============  ===============
   tt, -40 C, 1.8 V      1936.2 / 1939.9    17.32 / 14.78      1 / 1           239.5 / 334.1    not counted
   tt, 105 C, 1.8 V      2023.6 / 2034.4    24.60 / 16.28      1 / 0           175.8 / 171.8    31198 / 31143
   ss, -40 C, 1.71 V     2814.6 / 2807.1    12.77 / 19.96      0 / 0           200.7 / 249.2    not counted
   ss, 105 C, 1.71 V     2822.3 / 2819.6    18.75 / 21.33      0 / 0           152.1 / 154.0    28773 / 28396
   ff, -40 C, 1.89 V     1424.1 / 1435.8    26.40 / 13.55      0 / 0           421.4 / 488.6    not counted
   ff, 105 C, 1.89 V     1535.2 / 1548.8    28.87 / 15.93      0 / 0           194.7 / 205.6    34114 / 34025
   ff, 105 C, 1.71 V     1738.9 / 1753.1    33.14 / 17.06      0 / 1           175.0 / 282.7    31737 / not counted
   ====================  =================  =================  ==============  ===============  ===============

   Each pair is before / after. The step column is ``boundary_step_max_ps`` and the errors column
   ``boundary_edge_errors``. The time points moved by less than 1.1% where they were counted, and the line's power
   rose by about 3.5% (2908 to 3009 uW at tt and -40 C, 3247 to 3362 uW at ff and 105 C). The one edge error
   stays the close clk_e pair on the jump from 127 to 0 (Close clk_e edge pair on a jump from code 127 to 0). It
   moved with the line's phases: gone at tt and 105 C, where it was 599.5 ps, and new at ff, 105 C and 1.71 V,
   where the pair is 584.5 ps apart. Row ``strobe_boundary_step_low_supply`` is met there with 17.06 ps against
   33.14 ps before.

   The strobe receiver deck (``signoff sim signoff/cliveq.toml dqsrx --corner X --at temp=Y --samples 0 -j 1`` on
   78b2d71, then the same netlist with the new cell) moved little. At tt and -40 C the path's duty error went from
   4.65 to 4.30 ps and the split skew from 12.03 to 12.07 ps (80.9 and 76.8 CPU s). At ff and 105 C the path's
   duty error went from 17.66 to 17.10 ps, still short of row ``strobe_duty``, and the skew from 8.37 to 8.42 ps.

   The every-code deck at ff and 105 C, run by hand on the netlist of ``benches/dline_sweep.sp`` built from the ff
   short deck's with ``.temp`` set to 105 and the new cell, gave a range of 1548.9 ps, steps from 5.87 to
   17.91 ps and 0 word clock edge errors over the sweep (0 with the jumps), in 2933.5 CPU s of analysis.
   The same deck on the line before gave 1535.6 ps and a largest step of 35.79 ps on commit 4919dcc (3307 CPU
   s).

   The every-code deck then ran on dd48ca2 at tt and at ss at both temperature ends (``signoff sim
   signoff/cliveq.toml dline_sweep --corner tt --at temp=-40,105 --at vdd=1.8 --samples 0 -j 2``, and ``--corner
   ss --at temp=-40,105`` at the corner's own 1.71 V, and ``--corner ff --at temp=-40`` at 1.89 V). Analysis CPU
   seconds are given; the runs shared the machine with a CI run.

   ========  ======  ========  =============  =============  ================  ====================  =======
   corner    temp    range     step_max_ps    step_min_ps    word_edge_errors  boundary_edge_errors  CPU s
   ========  ======  ========  =============  =============  ================  ====================  =======
   tt        -40 C   1942.0    21.48          7.28           0                 1                     3229
   tt        105 C   2034.3    19.92          11.95          0                 0                     2867
   ss        -40 C   2808.6    26.68          13.23          0                 0                     3027
   ss        105 C   2821.2    24.87          17.49          0                 0                     2736
   ff        -40 C   1438.3    18.70          5.80           0                 0                     5224
   ff        105 C   1548.9    17.91          5.87           0                 0                     2934
   ========  ======  ========  =============  =============  ================  ====================  =======

   Against the line before (commit 4919dcc) the largest step moved from 20.57 to 21.48 ps at tt and -40 C, from
   29.52 to 19.92 ps at tt and 105 C, from 27.78 to 26.68 ps and from 24.45 to 24.87 ps at ss, from 32.67 to 18.70
   ps at ff and -40 C, and from 35.79 to 17.91 ps at ff and 105 C.

Step over every code from the line's tables (row ``strobe_step``)
   The ``dline`` deck measures the step over all 127 adjacent codes from the line's own tables, as the model's
   strobe table is built, so that the row runs in CI at every corner and both temperature ends. Its 22 settings
   are 0, 127, 127, 0, then every fine code of tap 0 (1 to 7), then 8, 7, 31, 32, 31, 63, 64, 63, 119, 120 and
   119, all through the update input with the skewed bus and the asynchronous ``load`` of before. The tables are:

   - the delay of every tap from tap 0, read on the tap nodes at code 127, where every thermometer flip-flop
     is set, as the mean over the edges that leave tap 0 after the first code 127 setting has ended and reach
     the tap by one period after the next load rise. A tap whose edges there spread by more than 5 ps fails
     the check. Read edge by edge at ss and -40 C, tap 15 moved by about 3 ps, and its edges that passed while
     the enable was high for the second code 127 setting came out about 2 ps early.
   - the delay of every fine code of tap 0 from code 0, read through clk_e on the settings 0 to 7.

   Each code's delay in the table is its tap's plus its fine code's. Every other setting is a check code (code
   0 before the jump, 127, 8, 7 again, 31 and 63 and 119 twice, 32, 64 and 120), whose delay through clk_e must
   lie within 5 ps of the table, or the check exits non-zero and prints no figure. A check code keeps its
   measured delays beside the table's, and each step takes the worst pair of the two codes' delays.
   ``step_max_ps`` and ``step_min_ps`` come from that table, and ``table_residual_ps`` is the largest residual.
   The limit of 5 ps lies above the spread of repeated reads (code 119 read 3.2 ps apart after a jump of seven
   taps and after a step of one tap at ss and -40 C) and below the smallest fine step (9.7 ps at ff and -40 C),
   so a code that was not taken, a tap read a period off or a mux path that depends on the tap's place fails. The
   boundary crossings and jumps, with ``boundary_step_max_ps``, ``boundary_edge_errors`` and ``range_ps``, are
   read as before, and the fine codes of tap 0 add seven adjacent steps to the boundary figure.

   The six settings more cost 26% more Newton iterations. The old and the new deck ran side by side by hand at
   tt, -40 C and 1.8 V on the netlists of ``signoff sim``, with ``rusage all`` in place of ``rusage time``: 35795
   iterations and 7011 accepted time points over 102.5 ns before, 45258 and 9291 over 137.2 ns after, with
   gmin stepping for the operating point in both. The absolute tolerance of 1 nA and 100 uV that the sweep
   deck uses (6% of the iterations) is now in the deck, and the transient operating point at ff and -40 C is
   gone (next heading). The remaining way to find time in the deck, a coarser time step, moved the sweep's
   delays by up to 16.5 ps (attempt 3 of ``dline-cost``), and the slot of 4.625 periods is within 3% of the
   shortest legal protocol timing, so the deck costs about a quarter more than before.

Line state at the operating point
   The ``dline`` deck reached its operating point at ff and -40 C only through ngspice's transient fallback, after
   gmin and source stepping failed. The node that floats is the master of each thermometer flip-flop
   (``xdut.xbitK.xm``). The master is dynamic, and with the strobe idle low every stage middle is high, so every
   master is shut and its node has only the off pass gate, an inverter gate and the 10 Gohm shunt. The shunt
   against the leakage of the pass gates sets its level, which through the open slave sets the thermometer bit,
   so the operating point left every bit set (tap 15 selected) at tt and ss, where gmin stepping found it, and
   with the master node at 0.83 V after 100 ns of transient at ff and -40 C. ``.nodeset`` on the bits and their
   slaves did not help, since the bits follow the floating node. The deck now holds the state nodes with
   ``.ic`` during the operating point at code 0 with ``load`` low: the fifteen master nodes high (bit cleared),
   the three fine latches low and both synchroniser stages low. The line then starts at code 0, as its bus
   does, and the operating point converged by gmin stepping at ff and -40 C and at tt and -40 C. The nodes are
   free from the first time step, and the strobe's first edges refresh every master.

Every-code sweep of the final line
   The sweep (``make dline-sweep``, commit c20f567) and the ``dline`` deck (``taskset -c 0,1 signoff sim
   signoff/cliveq.toml dline --corner tt,ss,ff --at temp=-40,105 --samples 0 --out build/signoff/dline-final`` on
   0c5257a) ran on the same cells. The sweep's CPU column is its analysis time, each run holding about 99% of a core.

   =========  ===================  =================  ==================  =======================  ===========
   point      tables, step_max_ps  table_residual_ps  sweep, step_max_ps  sweep, word_edge_errors  sweep CPU s
   =========  ===================  =================  ==================  =======================  ===========
   tt, -40 C  18.62                4.00               21.48               0                        3515
   tt, 105 C  18.65                2.80               19.92               0                        3006
   ss, -40 C  26.47                3.67               26.68               0                        3116
   ss, 105 C  24.23                1.16               24.86               0                        2822
   ff, -40 C  14.69                3.50               18.70               0                        5150
   ff, 105 C  14.98                3.28               17.91               0                        3305
   =========  ===================  =================  ==================  =======================  ===========

   The tables give a largest step 0.2 to 4.0 ps below the sweep's. The sweep reads each step twice, going up and
   coming down, and the two readings of one step differ by up to 6.5 ps at tt and -40 C (code 16 to 17: 11.86 ps
   up, 18.36 ps down), 5.6 ps at tt and 105 C, 6.3 ps at ss and -40 C, 2.2 ps at ss and 105 C, 6.7 ps at ff and
   -40 C and 5.4 ps at ff and 105 C, so its largest step is the largest of 254 readings with that spread, while the tables read each
   fine step once. The delays themselves agree: over every code, the sweep's lie within 4.8 ps of the table's at
   tt and -40 C, 5.9 ps at tt and 105 C, 4.3 ps at ss and -40 C, 4.1 ps at ss and 105 C, 7.6 ps at ff and -40 C
   and 4.8 ps at ff and 105 C (the waves of both runs read by the check's own functions, with a script that is not committed). At
   ff the sweep's largest steps lie on boundaries that no setting of the deck crosses, from code 87 to 88 at
   -40 C (18.70 ps up, 12.48 ps down, 13.17 ps in the table) and from 79 to 80 at 105 C (17.91 and 15.30 ps
   against 12.44 ps), so there the sweep reads the boundary higher than the tables by 3 to 5 ps going up.

   The ``dline`` deck gave these figures in that run. Before is the old short deck on the same cells (the after
   column of the table under Trim units with a gate load) and, for the CPU time, the CI sign-off of dd48ca2
   (tt 448, ss 433 and ff 898 CPU s for its two, two and three runs). After, the CPU column is the CPU time of
   each ngspice run read from the process while it ran, on cores shared with other work, and ngspice's own
   analysis time there followed the wall clock (1052 s for 338 CPU s at tt and -40 C).

   =================  ===============  ====================  ====================  ===========  ===========  =================  =====
   point              range_ps         boundary_step_max_ps  boundary_edge_errors  step_max_ps  step_min_ps  table_residual_ps  CPU s
   =================  ===============  ====================  ====================  ===========  ===========  =================  =====
   tt, -40 C          1939.9 / 1941.1  14.78 / 18.62         1 / 1                 18.62        9.67         4.00               338
   tt, 105 C          2034.4 / 2034.5  16.28 / 17.43         0 / 0                 18.65        12.39        2.80               294
   ss, -40 C          2807.1 / 2807.3  19.96 / 24.73         0 / 0                 26.47        12.79        3.67               282
   ss, 105 C          2819.6 / 2819.5  21.33 / 24.11         0 / 0                 24.23        18.04        1.16               266
   ff, -40 C          1435.8 / 1435.4  13.55 / 12.30         0 / 0                 14.69        8.11         3.50               485
   ff, 105 C          1548.8 / 1548.8  15.93 / 13.65         0 / 0                 14.98        9.17         3.28               292
   ff, 105 C, 1.71 V  1753.1 / 1753.0  17.06 / 15.76         1 / 1                 16.76        10.82        3.08               271
   =================  ===============  ====================  ====================  ===========  ===========  =================  =====

   Each pair is before / after. The boundary figure rose at tt and ss because the fine codes of tap 0 add their
   steps (18.62 ps from code 3 to 4 at tt and -40 C), and the boundary settings now come six slots later and meet
   the strobe at other phases. The seven runs took 2228 CPU s, against 1779 s in the CI sign-off of dd48ca2, 25%
   more, as the iteration count above predicts.

   The same command also ran every corner at 1.71 V at both temperature ends, because ``--at temp`` widens row
   ``strobe_boundary_step_low_supply`` (ff, 105 C, 1.71 V) to every corner and temperature it names, and at ss
   those runs repeat the corner's own supply. At ff, -40 C and 1.71 V, a point that no row holds, the check
   stopped: code 120 lay 5.22 ps from its tap and fine code, beyond the limit of 5 ps, while the other check
   codes lay within 3.0 ps and the table would give 18.31 ps. At the row's own point (ff, 105 C, 1.71 V) the
   tables give 16.76 ps with a residual of 3.08 ps, and the close pair on the jump from 127 to 0 remains. At tt
   and 1.71 V they give 18.73 ps at -40 C and 19.34 ps at 105 C.

Strobe phase drift after a static strobe (row ``strobe_phase_drift``)
   In a lane run at ss on the cells of a76f49a, made by hand (``lane/lane.py --codes 19 65``) on the codes that the
   CI sign-off had trained there, clk_e's phase against the strobe period moved by 37.0 ps over the compared bits
   (14.8 to 98.6 ns, M8 of the design review), settling with a time constant of 19 ns. The lane's operating point
   leaves the strobe drivers at opposite levels (DQS_t high, DQS_c low). When they start to toggle, the channel's
   slow tail carries that step as a differential offset at the pads, 127 mV at 6 ns, 62 mV at 16 ns and 3 mV at 50
   ns (time constant 18.5 ns). The pad crossings move with it, the rising one by 41 ps and the falling one by 50 ps
   the other way, and the receiver follows them. The pads' common mode stayed within 1 mV of 1.214 V and nbias
   within 0.1 mV, and the lane's supplies are ideal. A deck of ``dqs_link`` alone with the slicer and deserialiser
   loads, at ss and code 65 from the same operating point, gave 36.7 ps over the same window. The same deck with
   both pads starting low, so that only the common mode settled (1.135 to 1.214 V over the same time), gave about 1
   ps. The cause is the differential tail, not the receiver's common-mode rejection, the bias or the line's supply.
   These decks were run while designing and are not committed, and the lane figure is printed as
   ``strobe_phase_drift_ps``.

   The receiver's pair now takes each pad through a lead network. 100 fF of MIM passes the edges, and 45 kohm
   against a 5 kohm divider at 0.62 VDD passes a tenth of the low-frequency swing, so a slow offset reaches the
   pair at a tenth of its size and the 0.5 ns network differentiates its change away. On the ``dqs_link`` deck
   started after 60 ns of static strobe, clk_e's phase then moved by 1.8 ps from 14.3 to 43 ns after the start
   (before the 4 mV offset below), against 29.0 ps before. A fully AC-coupled input (100 fF and 12 kohm to a shared
   bias node) was tried first. It lost the first clk_e edges for about 8 ns after a static strobe, and the dqsrx
   deck at ss stopped on its settling check (clk_e's period off by more than 2 ps at 12 ns), most likely because
   the shared bias node (about 23 kohm and 0.4 pF) recovered slowly from the pads' common-mode step.

   The lane at ss (``signoff sim signoff/cliveq.toml lane --corner ss --samples 0 -j 2``, strobe code 66 trained
   on the model) then printed a drift of 2.11 ps, 0.09 fine steps of 22.96 ps, with no PRBS error and a sample
   offset of 0.36 steps. The dqsrx deck's skew at tt moved from 8.66 to 8.35 ps, and its path duty error from
   10.57, 12.39 and 6.69 ps to 7.12, 4.63 and 9.05 ps at tt (25, -40 and 105 C) and from 2.48 and 6.88 ps to
   1.11 and 7.15 ps at ss (105 and -40 C). At ff (``signoff sim signoff/cliveq.toml dqsrx --corner ff --samples 0
   -j 1``) it moved from 20.03 to 14.06 ps at -40 C and from 16.28 to 17.67 ps at 105 C, where clk_e's high time
   grew by 1.3 ps while the pad's own duty error stayed at 9.85 ps, so row ``strobe_duty`` is still missed at ff
   and 105 C (attempt 2, a change made for the phase drift).

Receiver at rest with both pads at one level
   With equal pads the receiver's chain rests wherever the operating point leaves its latches, and the lane's
   reference run, whose pads start at one level, counts clk_e edges from the first launch. With the lead network
   alone the output rested high in a hand run of that reference at ss, the first rising pad crossing gave no clk_e
   edge, and the delay read one period long (5128.6 against 3926.3 ps before the network). The upper leg of the
   inn divider was made 0.1 um shorter, which holds inn about 4 mV above inp. The same hand run then read 3877.8
   ps, but in the lane bench at ss on the working cells the reference run again lost its first edge, with inn
   4.5 mV above inp, oa and ob at 0.53 and 0.62 V and the output high, so the chain's own offset at rest outweighs
   4 mV, and the strobe table at ss reads one period long (5180.7 ps at code 66, where clk_e sat 183.6 ps after
   its launch edge modulo the period in the lane). The lane at ss still met its rows, with a sample offset of 0.36
   steps. The offset is kept because it took 3 to 4 ps off the path duty error at tt, ss and ff
   (5.25 to 1.09 ps at ss and 105 C). The lane at tt read the table one period long too (4264.6 ps at code 64),
   and ff counted right. A hand run of the reference at tt on the receiver before the network read two periods
   long (5566.6 ps), so the count was already fragile there. The strobe reference run now traces each clk_e edge
   back to the pad edge that launched it, so the table no longer reads a period long, and the rest state itself is
   taken up under Receiver at rest after idle below.

Receiver at rest after idle (rows ``strobe_idle_edges``, ``strobe_idle_lost_added`` and ``strobe_first_edges``)
   When the strobe drivers let go, the termination pulls both pads to VDDQ, and the pair sees 0.1 to 2 mV (M10
   of the design review). The lead network makes this worse than a plain offset. When dqs_t returns from the
   postamble to the idle level the gates see most of a rising step, and when the preamble begins they see a full
   falling one. In a hand run of the dqsrx deck at tt and -40 C with 60 ns of idle between two bursts, on the
   cells of c20f567, clk_e rose 2.97 ns after the last pad crossing (one path delay after the pads' return),
   stayed high through the idle and fell 2.05 ns after the preamble began, two edges that no pad crossing makes.
   Its first rising edge after the preamble came 68 ps early against clk_e's steady grid, while the pads' first
   crossing came 47 ps late.

   An offset that outweighs the chain's own at every corner with mismatch would add about 0.9 ps of duty error
   per mV (the 4 mV divider offset moved the path duty error by 3 to 4 ps), and neither an offset nor hysteresis
   of a few mV holds the output through the gates' step at the postamble's end. The idle level differs from
   every driven state in its common mode, which is VDDQ at idle against 0.73 to 0.79 of it while the strobe runs
   or in the preamble (tt, -40 C). The receiver now has an idle clamp. 20 kohm and 35 fF from each pad give a
   node at the pads' common mode without lag, and a comparator sets 230 uA, three times the main tail, into the
   inn side's diode while the pads idle. The output then rests low, so the preamble's start makes no edge and its
   end makes the first rising one. The clamp's tail runs at all times (about 0.4 mW), and xion's drain on dn is
   matched by an off device on dp. Attempts 1 to 4 steered the current with a plain pair against 0.86 VDD, and
   attempt 5 onward switches it with a comparator (below).

   The deck starts from the idle (its operating point is a 100 ns transient at the idle levels), gives a one-period
   preamble (dqs_t low), a burst, dqs_t low for half a period and 4.5 ns of idle, in 24.5 ns against 19 ns
   before. A burst between two idles of 60 ns cost 841 CPU s to 79 ns at tt, nearly all of it in the idle,
   where every time point took six Newton iterations, so the long idle is the operating point. The line's tap
   flip-flops, fine latches and load synchroniser come up in no set state there and take the bench's code within
   the first 8 ns, losing a clk_e cycle on the way, so the idle case is read at the receiver's output (the line's
   input), where the line cannot move it. An ``.ic`` on the thermometer, fine and synchroniser nodes did not hold
   the line at code 64 through the transient operating point. ``benches/dqsrx_idle.py`` reads the pads and the
   output: pad crossings pass from below -0.1 V to above 0.1 V or back, the steady grids are the mean phases of
   the crossings and edges from 12 ns to the burst's end, the receiver delay pairs the last pad crossing with its
   output edge, and every pad crossing must find its own output edge one delay later and every output edge its
   crossing. ``first_edge_excess_ps`` is the largest, over the first four edges, of the output's distance from its
   grid less the pad crossing's from the pads' grid less 11 ps, the fine step at ff, the smallest of the line,
   taken at every corner. The measured duty cycles start at 13.25 ns, 12 ns after the burst's first edge as before
   the preamble came in.

   The first rising edge after the preamble comes early at the receiver's output, because the lead network
   settles towards the low level through the whole preamble period, 2.8 of its 0.45 ns time constants, against
   1.4 between steady edges. At the next rising edge the gates are then nearer the threshold than in steady
   running (about 0.94 against 0.6 of the low-frequency swing, from the network alone), so the pair fires about
   60 ps early, while the pads' own first crossing comes about 50 ps late from the channel's memory of the idle
   level. The second edge overshoots the other way by 5 to 40 ps. The wider clamp of attempt 4 still carries some
   current at the burst's start, where the common mode sits highest, and took the first rising edge at tt from
   61.4 to 49.9 ps early. Over the first four edges the output lies up to 13.45 ps (ss, -40 C), 0.73 ps (ff, -40
   C) and 0.43 ps (tt, -40 C) farther from its grid than the pads from theirs plus 11 ps, so row
   ``strobe_first_edges`` is listed. A shorter lead time constant would cut the difference (0.25 ns about 2.4
   times) but fires the pair nearer the foot of the pad edge and moves the duty error and the phase drift, and a
   clamp that releases over about a period would delay the first rising edge. Neither is tried yet.

   The clamp took four attempts, each run with ``signoff sim signoff/cliveq.toml dqsrx`` (attempts 1 and 2
   stopped before their mismatch samples, attempt 3 ran at ss alone).

   ========  ======  ==========================  ==========================  ==========================
   corner    temp    attempt 1 (8dffe68)         attempt 2 (53c3785)         attempt 4 (54f6cc5)
   ========  ======  ==========================  ==========================  ==========================
   tt        25 C    0 / 0 / 1.31 / 5.67         0 / 0 / -11.72 / 0.96       0 / 0 / -10.20 / 6.41
   tt        -40 C   0 / 0 / 5.69 / 6.88         0 / 0 / -2.24 / 5.27        0 / 0 / 0.43 / 8.44
   tt        105 C   0 / 0 / -2.54 / 1.89        0 / 0 / -11.55 / 16.68      0 / 0 / -12.04 / 5.49
   ss        -40 C   0 / 1 / 404.55 / 3.93       0 / 0 / 3.28 / 5.18         0 / 0 / 13.45 / 4.63
   ss        105 C   0 / 0 / 1.04 / 13.42        0 / 0 / -6.71 / 31.40       0 / 0 / -3.77 / 15.5
   ff        -40 C   0 / 0 / 7.49 / 17.42 (a)    0 / 0 / -1.14 / 15.86       0 / 0 / 0.73 / 17.51
   ff        105 C   0 / 0 / 1.85 / 9.91 (a)     not finished                0 / 0 / -8.42 / 7
   ========  ======  ==========================  ==========================  ==========================

   Each cell gives idle_edges, edges_lost_added, first_edge_excess_ps and path_duty_error_ps. (a) marks runs
   on bcdb86d, whose measured cycles started 1.25 ns earlier in the burst. Attempt 1 steered 115 uA, 1.5 times
   the main tail, and held oa and ob at only 0.27 and 1.22 V at tt, because each output's pull-up and pull-down
   mirror the two sides at a ratio of two. At ss and -40 C the output came out of the operating point high and
   fell when the preamble began. Attempt 2 steered 230 uA through a pair twice as wide, which held the rest at
   every corner but leaked into dn while the strobe ran, where the pads' common mode sits 0.07 to 0.13 VDD below
   the 0.86 VDD reference: the path duty error rose to 31.40 ps at ss and 105 C and 16.68 ps at tt and 105 C.
   Attempt 3 kept 230 uA, doubled the pair's width again and set the reference at 0.9 VDD. It brought the path
   duty error at ss and 105 C back to 1.11 ps, but at ss and -40 C the pads' return from the postamble reached
   the pair before the clamp and gave one output edge in the idle (``idle_edges = 1``, first_edge_excess_ps
   24.62). Attempt 4 keeps the wide pair and returns the reference to 0.86 VDD, so that the pair is fully
   steered at 0.09 VDD, within the 0.07 to 0.13 VDD below the reference where the common mode runs.

   Attempt 4 at every point its rows ask for (``taskset -c 4,1 signoff sim signoff/cliveq.toml dqsrx --out
   build/signoff/dqsrx-final`` on 54f6cc5) gave the figures below. The output and pad columns are the first four
   edges' distances from their own steady grids (rising, falling, rising, falling), excess is
   first_edge_excess_ps, duty is path_duty_error_ps and skew split_skew_ps.

   ========  ======  ====  ====  ==============================  ============================  ======  ======  =====  =====
   corner    temp    idle  lost  output, first four edges (ps)   pads, first four (ps)         excess  duty    skew   CPU s
   ========  ======  ====  ====  ==============================  ============================  ======  ======  =====  =====
   tt        25 C    0     0     -49.9 14.1 -10.0 -1.0           49.1 -21.8 12.7 -8.1          -10.20    6.41   8.43  185
   tt        -40 C   0     0     -60.2 24.6 -12.4 4.0            48.8 -22.1 13.0 -8.6            0.43    8.44  11.99  194
   tt        105 C   0     0     -37.0 4.0 -6.3 -6.5             49.8 -21.5 12.2 -7.5          -12.04    5.49  11.28  134
   ss        -40 C   0     0     -68.0 49.3 -26.1 14.6           58.7 -24.8 12.8 -8.0           13.45    4.63  15.90  168
   ss        105 C   0     0     -38.4 19.4 -19.0 0.4            58.0 -23.7 11.7 -6.9           -3.77   15.50  12.90  156
   ff        -40 C   0     0     -52.3 7.7 -3.9 -0.1             40.6 -21.4 14.3 -9.5            0.73   17.51  11.60  150
   ff        105 C   0     0     -29.4 -10.3 4.5 -11.2           42.4 -20.5 13.3 -8.6           -8.42    7.00   8.44  109
   ========  ======  ====  ====  ==============================  ============================  ======  ======  =====  =====

   Over the mismatch samples at ss and 105 C no output edge came in the idle and none was lost or added, and the
   first edges' excess stayed between -6.21 and -2.09 ps in the nine samples that measured. In sample 4
   the strobe driver's mux came out of the operating point with dqs_t low (0.72 V against 1.71 V on dqs_c), so
   the pads did not start at the idle level and the post script stopped the run, which leaves the three
   mismatch rows unmeasured. The path duty error read 14.51 to 115.56 ps over the nine, against
   15.50 ps without mismatch, because the clamp's pair then leaks into dn while the strobe runs. No row judges
   the duty error with mismatch, and the leak is listed as ``strobe-idle-clamp-leak``.

   ======  ====  ====  ======  ======  =====
   sample  idle  lost  excess  duty    CPU s
   ======  ====  ====  ======  ======  =====
   1       0     0      -6.21  115.56  103
   2       0     0      -5.54   74.30  95
   3       0     0      -4.41   73.59  132
   4       none  none  none     63.38  164
   5       0     0      -4.68   68.88  212
   6       0     0      -2.09   15.38  193
   7       0     0      -3.39   53.68  184
   8       0     0      -4.74   37.29  154
   9       0     0      -2.23   22.31  102
   10      0     0      -3.28   14.51  104
   ======  ====  ====  ======  ======  =====

   The CPU times are ngspice's analysis time on two cores shared with other runs. The deck before
   these changes cost 106, 109 and 92 CPU s at tt and 25, -40 and 105 C on the same cores at a lighter load
   earlier that day (641 CPU s for its seven runs in the CI sign-off of dd48ca2), and a run of the new deck at tt
   and 25 C cost 189 CPU s under the same heavy load that gave 187 CPU s for the first 12 ns of the new deck on
   the receiver without the clamp, so most of the rise is the load. The new deck simulates 24.5 ns against 19 ns,
   about 29% more time points, and the mismatch rows add ten runs at ss. The lane and model block runs include
   the receiver too, and their sample offset, strobe phase drift, clk_o offset and strobe reference count are not
   rerun on these cells.

Idle clamp with a comparator (attempt 5 onward)
   The pair of attempt 4 is never fully steered while the strobe runs, because the pads' common mode sits only
   0.07 to 0.13 VDD below its reference, so part of the clamp's current reaches dn in every cycle, and how much
   moves with mismatch. From attempt 5 on the clamp's current is switched. An nfet pair (w=8, l=0.15, offset
   sigma about 4 mV) with a pfet mirror compares the common mode with 0.86 VDD. An inverter squares its output
   cb, and two more drive the steering pair's gates rail to rail, so while the strobe runs xion's gate sits at 0 V
   and none of the clamp's current reaches dn. The steered tail runs at all times. The inverters are skewed so
   that the clamp comes on fast, because at the postamble's end the clamp must take the output before the lead
   network's step reaches it, while the release has the preamble's period.

   The hand runs took the sign-off's netlists of the run on 54f6cc5 with the cell replaced and the deck's new
   ``.nodeset`` added, and ran them with the sign-off's ngspice settings (hand runs without those settings read
   other figures and are not used). Each figure gives path_duty_error_ps, then idle_edges and edges_lost_added.

   ==========  ===============================================  ==========================================
   attempt     change                                           result
   ==========  ===============================================  ==========================================
   5           mirror loads w=2 l=0.5, 62 uA tail               at ss and 105 C the loads carry less than
                                                                31 uA, cb falls to the tail node, the clamp
                                                                stays on and clk_e never toggles
   6           loads w=4 l=0.3                                  ss, -40 C: 5.70 ps, 0, 8 (the clamp stays on
                                                                into the burst); ff, -40 C: 17.95 ps, 0, 0;
                                                                ss, 105 C, samples 1 to 3: 9.59, 47.48 and
                                                                53.43 ps, 0, 0
   7           loads w=4 l=0.15, plain inverters                sign-off with three samples, below
   8           92 uA tail, skewed inverters, switches w=2       tt: 11.01 ps, 0, 2; ff, 105 C: 21.69 ps, 0, 2
   9           123 uA tail, cb inverter's pfet w=4              tt: 10.99 ps, 0, 0; ff, 105 C: 21.69 ps, 0,
                                                                2; ss, -40 C: 3.88 ps, 0, 0 with a
                                                                first-edge excess of 108.28 ps; ss, 105 C,
                                                                sample 1: 9.59 ps, 0, 0
   ==========  ===============================================  ==========================================

   Attempt 7 ran as ``taskset -c 4,5,6,7 signoff sim signoff/cliveq.toml dqsrx --samples 3 --out
   build/signoff/dqsrx-b1``. It gave 11.12, 8.04 and 12.72 ps at tt (25, -40 and 105 C), 3.77 and 4.45 ps at ss
   (-40 and 105 C), 17.89 and 21.42 ps at ff, and 9.62, 47.58 and 53.53 ps over samples 1 to 3 at ss and 105 C.
   Two to four edges were lost or added at every point but samples 2 and 3, and at ff and 105 C two idle edges
   came after the burst. The clamp came on about 0.2 ns too late at the postamble's end there.

   A DC sweep of the cell of attempt 9 with its bias puts the comparator's trip (xion's gate high) at a common
   mode of 0.830 VDD at ss and -40 C, 0.848 at ss and 105 C, 0.844 at tt and -40 C, 0.852 at ff and -40 C and
   0.857 at ff and 105 C. cb moves over about 0.09 VDD of common mode (0.76 to 0.85 at ss and -40 C), so the
   comparator's gain is only about 8, and the pair's overdrive sets it rather than the loads: the same sweep with
   a pair of l=0.3 or with cross-coupled pfets beside the mirror moved the span by less than 0.01 VDD. That low gain sets both failures left. In the preamble at ss and -40 C the
   common mode sits at 0.80 to 0.82 VDD, from the channel's memory of the idle level, so cb rises slowly and the
   clamp releases just before the first rising crossing, which it delays. At the postamble's end the common mode
   creeps up the tail of the pad's edge, and the clamp comes on as the pair's own step arrives (ff, 105 C). A
   comparator with gain enough to swing cb within 0.02 VDD, or a second stage of gain ahead of the inverters, is
   the way left. Hysteresis does not help, because the preamble's common mode lies above the running one.

   The receiver of c20f567, without any clamp, on this deck (hand runs as above) gave 10.70 ps at tt and 21.43 ps
   at ff and 105 C, each with one idle edge and one edge lost or added. The 17.10 ps at ff and 105 C recorded
   before the clamp came from the deck before the preamble, whose measured cycles lay 1.25 ns earlier in a burst
   that started from opposite levels. The plain pair of attempt 4 read 7.00 ps there only because its leak moved
   the duty cycle. The same deck on the receiver of c20f567 at every point (``signoff sim signoff/cliveq.toml dqsrx
   --out build/signoff/dqsrx-oldcell``) gave one idle edge at all six points, an edge lost or added at four of them,
   and a first-edge excess of 10.1 to 477.4 ps, against no idle edge anywhere with attempt 9, which is the cell
   committed.

   Attempt 9 ran at every point its rows ask for (``taskset -c 4,5,6,7 signoff sim signoff/cliveq.toml dqsrx
   --out build/signoff/dqsrx-final2`` on 9a8922b). Excess is first_edge_excess_ps, duty path_duty_error_ps and
   skew split_skew_ps, and the CPU seconds are ngspice's analysis time with four runs on four cores.

   ========  ======  ====  ====  ======  ======  =====  =====
   corner    temp    idle  lost  excess  duty    skew   CPU s
   ========  ======  ====  ====  ======  ======  =====  =====
   tt        25 C    0     0      15.56   10.99   8.42  123
   tt        -40 C   0     0      18.00    8.00  12.08  132
   tt        105 C   0     0      13.72   12.64  11.30  121
   ss        -40 C   0     0     108.28    3.88  15.90  126
   ss        105 C   0     0      13.35    4.49  12.93  120
   ff        -40 C   0     2      16.14   17.75  11.63  123
   ff        105 C   0     2      17.41   21.69   8.36  118
   ========  ======  ====  ====  ======  ======  =====  =====

   The first rising output edge after the preamble comes 68 to 78 ps early at tt, ss and 105 C and ff, where
   attempt 4's partly steered pair had held it back by about 10 ps, and 178 ps late at ss and -40 C, where the
   clamp releases late. Over the mismatch samples at ss and 105 C the path duty error read 9.59, 46.65, 52.36,
   29.50, 20.33, 54.18, 2.81, 6.38, 58.39 and 14.36 ps (samples 1 to 10, 105 to 121 CPU s each). No sample gave
   an idle edge or an edge lost or added, and the first-edge excess lay between 12.95 and 16.72 ps. In sample 4
   the strobe driver's mux again came out of the operating point with dqs_t low (0.67 V), in spite of the deck's
   ``.nodeset`` on its latches, so the three mismatch rows were not measured. On that sample's netlist the
   transient operating point alone kept dqs_t low, and a first plain iteration ahead of it (``optran 1 0 0``),
   which takes the nodeset, brought dqs_t up to 1.71 V. That sample's netlist so changed, run by hand, gave no
   idle edge, none lost or added, a first-edge excess of 12.34 ps and a path duty error of 20.70 ps (104 CPU s).
   At tt and -40 C the same change made the transient operating point fail (timestep too small), so the deck keeps
   the transient operating point alone and no longer carries the nodeset, which that operating point ignores
   (the run above had it), and sample 4's start is still open. A reset input on the bench's mux or
   a preamble of clock cycles with the pads held at idle before the operating point are the ways left.

   The large duty errors with mismatch do not come from the clamp. The same netlists of samples 2, 3 and 9 with
   the clamp's tail gate tied to ground, so that every device and every mismatch draw stays as it was and only
   the clamp's current is gone, gave 47.53, 53.50 and 58.94 ps against 46.65, 52.36 and 58.39 ps with the clamp
   (hand runs, 105 to 109 CPU s). They come from the mismatch of the receiver, delay line and clock split
   themselves or from the clamp's other parts, and no row judges the duty error with mismatch. The receiver of
   c20f567 on samples 2 and 9 of this deck gave 19.63 and 11.59 ps (hand runs, 112 and 106 CPU s), but its
   netlist holds fewer devices, so its draws differ from the clamp's in every block and these are not the same
   samples. Whether the clamp's network on the pads (20 kohm and 35 fF from each) or its devices' draws widen the
   spread is not settled, so the comparator clamp is not shown to keep the duty error with mismatch near the
   receiver's without a clamp.

Lane bench
----------

Odd bit lost at the mux input
   txmux takes both bits of a pair at the falling clock edge, and the first bench changed the odd input on that same
   edge, so bits were lost. Both inputs of a pair now change together on the rising edge one UI earlier.

Post-cursor from an isolated pulse
   The summer limits at the full pad swing, so the isolated one's post-cursor at its output was about 5 mV and would
   have given tap code 0, and the flat-topped pulse had no clear peak. The first post-cursor is now taken from a run
   of ones, (1 after 1 minus 1 after 0 plus 0 after 1 minus 0 after 0) / 2 at the cursor, and the cursor is the
   midpoint of the isolated one's threshold crossings. The pad response is written beside the summer's for the link
   model, which cannot treat the summer as linear.

Strobe table cost
   Stepping all 128 codes through the whole strobe path was estimated at over 20 minutes a corner. The table is now
   a sweep of receiver, delay line and clock split over the coarse codes, the fine codes and two check codes, with
   the other codes built as coarse plus fine, and one run of the whole strobe path at code 64 for the absolute delay.

Stiff stand-ins
   Transmission lines and 0.5 ps outputs in the behavioural stand-ins drove ngspice to femtosecond steps. They were
   replaced by RC comparator stages with 5 ps outputs.

Lane runtime (attempts 1 to 6 on a lane corner under 10 CPU minutes, missed)
   With KLU and a 10 ps largest step the lane ran at about 3.8 CPU s a UI with a stand-in strobe path. Each setting
   was measured on a 30 ns lane slice against a 2 ps reference. Twenty channel sections cut the slice from 150 to
   131 CPU s and were kept. Strobe runs at a 10 ps step in place of 5 ps cut a sweep slice from 332 to 189 CPU s,
   with relative delays within 0.3 ps, and were kept. Bypass saved 13% but left clk_e at 0.88 V after the operating
   point. Reltol 3e-3 saved no CPU. A 25 ps largest step in the lane saved 5% and doubled the clk_e error to 12 ps,
   and a 50 ps step in the sweep moved delays by 11 to 20 ps. Gear integration cost 71% more. With the transistor
   strobe path a whole lane bench costs 1496 to 1776 CPU s at ss and ff and 2293 CPU s at tt with its quiet run,
   because the delay line holds about 40% of the lane's devices. A lighter delay line is the way left.

Lane runtime by block (attempt 7 on a lane corner under 10 CPU minutes, missed)
   A lane run's transient cost lies in loading its MOSFETs at every Newton iteration, whether their nodes switch
   or not. The runs below are 20 ns slices of the lane deck of a clean-clone CI sign-off at tt (its
   ``lane.sp`` on the working tree's cells, ``ngspice -b`` with ``rusage all``, one run at a time a block removed
   or replaced). Device load takes 75% of the transient, matrix factor 10%, solve 3% and truncation 4%. The
   10 ps ceiling sets the time points (2235 against 2000 ceiling steps), and each takes 3.95 Newton iterations.
   With a block removed the points and iterations stay within 2%, and the transient falls by 29% without the
   deserialisers (31% of the 2368 MOSFETs), 21% without the delay line (36%) and 1% without the two aggressor
   transmitters (6%, within the noise of that pair). CPU seconds move by 10% or more with the load of the machine, so a change is judged against
   a run of the present deck started at the same moment, and the iterations, which do not move, are given too.

   =========  ==============================================  =======  =====  ==========  ========
   run        change                                          MOSFETs  CPU s  iterations  ms/point
   =========  ==============================================  =======  =====  ==========  ========
   base20     present deck                                    2368     151.6  8818        67.8
   nodeser20  both deserialisers removed                      1644     107.6  8793        48.2
   nodline20  delay line as two inverters                     1524     119.6  8977        52.3
   nochan20   both channels as one RC section a line          2368     143.5  8673        65.2
   abstol20   ``option abstol=1e-10``                         2368     164.6  8793        73.6
   base20d    present deck, beside static20                   2368     147.9  8818        66.2
   static20   deserialisers' clock pins held low              2368     143.1  8796        64.0
   base20e    present deck, beside noagg20b                   2368     153.5  8818        68.7
   noagg20b   aggressor transmitters as 40 ohm to VDDQ        2228     152.2  8794        67.8
   =========  ==============================================  =======  =====  ==========  ========

   With their clocks held the deserialisers' 724 MOSFETs stop switching and the slice costs 3% less, against 29%
   with them removed, so clocking a block's flip-flops only when needed saves little in the lane unless devices
   go with it. Bypass, which would skip quiet devices, stays off (attempts 1 to 6).

   The operating point costs 32 s of the slice (1538 iterations, ending in dynamic gmin stepping under the hsa
   setting), about 4% of a lane run. Without the delay line it takes 41 iterations and with the lumped channels
   242. With ``option itl1=400`` plain Newton found an operating point in 220 iterations (3.1 s against 21.8 s
   for the operating point alone, run beside it) but not the same one, since the complement strobe driver's mux
   latches sat at the other rail, so it is not used. ``option noopiter`` found the same point in 1437 iterations,
   about a second less. A looser ``abstol`` left the iterations where they were, as a looser ``reltol`` did before. The
   channels cost about 5% of the transient, and going from 40 to 20 sections already moved the pad by 1.2 mV rms
   (Channel, twenty sections in place of forty), so a shorter ladder was not tried.

   The deserialisers now take their flip-flops' clock phases from one driver a row of four and have no reset in
   their shift rows (Deserialiser, row clock phases), 604 MOSFETs against 724, so the lane has 2248. The whole
   lane at tt with the changed cells (the CI deck above to 101.75 ns, ``ngspice -b``, 11563 points and 46803
   iterations against 11563 and 46638) gave the figures below, measured by the lane bench's own code on the CI
   run's codes (tap 11, reference 62, strobe 77). Against that run, clk_e and clk_o edges moved by at most
   0.04 ps, the summer outputs at the clk_e edges by 0.03 mV and the pad by 0.007 mV. The numerical noise of
   the deck, from the base slice against the same slice at a 9.5 ps ceiling, is 0.56 ps on the clock edges,
   1.3 mV on the summer outputs at the clk_e edges and 0.5 mV on the pad. The energy fell by 0.015 pJ/bit, 0.013
   of it in the deserialisers, whose clock phases now charge one driver a row.

   =============================  ==========  =========
   figure                         before      after
   =============================  ==========  =========
   prbs_errors (of prbs_bits)     0 (128)     0 (128)
   monitor_errors (of bits)       0 (31)      0 (31)
   eye_height_mv                  522.12      522.05
   eye_width_ui                   0.8833      0.8834
   sample_offset_ps               24.105      24.137
   strobe_phase_drift_ps          0.4609      0.4609
   energy_pj_per_bit              19.929      19.914
   energy_deser_pj_per_bit        0.609       0.596
   =============================  ==========  =========

   Run beside a slice of the present deck (base20c, 141.7 s, 8818 iterations), the slice with the changed cells
   (row20) took 131.6 s and 8851 iterations, 7% less, against 5% of the MOSFETs. On that share a lane run at tt
   costs about 6% less, about 60 s of the CI run's 985 s, and about 240 s over the sign-off's four lane runs.

   The deserialiser deck was timed as plain ``ngspice -b`` copies of its run decks, the CI sign-off's deck on the
   old cells started at the same moment as the new deck (two runs, before its stored sources were delayed) at the
   same point, each old run's three analysis times added (before, after). The committed deck's own figure from
   ``signoff sim signoff/cliveq.toml deser --corner X --samples 0 -j 1``, with a copy of the old deck running
   beside it, is in the last column, whose load was less even. Every run gave no bit error over 136 bits. At tt
   and -40 C the old deck took 41584 Newton iterations on 546 MOSFETs (the deserialiser and the bench's
   inverters), the committed one 31305 on 466, 36% fewer device evaluations.

   ==========  ==========  ==========  =========
   point       before (s)  after (s)   committed
   ==========  ==========  ==========  =========
   tt, -40 C   131.9       83.2        89.8
   tt, 105 C   81.0        54.5        69.1
   ss, -40 C   113.0       59.2        93.5
   ss, 105 C   96.4        57.8        84.0
   ff, -40 C   124.0       64.7        123.6
   ff, 105 C   113.7       70.5        80.2
   total       659.9       389.9       540.2
   ==========  ==========  ==========  =========

Lane run's lead-in and tail (attempt 8 on a lane corner under 10 CPU minutes, missed)
   A lane run sent 156 bits from 4.25 ns, 101.75 ns in all. It compares the first 16 words read after bit 24, each
   read 0.8 UI before a rising edge of the word clock, about 13 UI after its last bit was sent (bits 5 to 132 at tt,
   4 to 131 at ss and 12 to 139 at ff in the CI sign-off of 51f58fc), and its eyes folded every bit from 16 to the
   end of the run. Where the last word falls depends on the word clock's phase, 144.8 UI after the data start at
   tt, 144.1 at ss and 151.6 at ff, so a run of fixed length must reach 152 UI, and the run at tt went on for 11 UI
   after its last word for the eyes alone. The same deck at tt stopped after reading its netlist (``rusage all``,
   run by hand) took 10.2 s, 9.2 s of it expanding subcircuits and parameters, about 4 ms a MOSFET, so a run's cost
   lies in its simulated time.

   The run now pauses on the word clock with ngspice's ``stop when`` and ``resume``: first one word before the
   latest instant at which the last word can be read, then at the next fall and the next rise of wclk. That rise is
   the edge just after the last word at any phase of the word clock. The fixed length, one bit past that latest
   instant, bounds the run if wclk stops. The eyes fold every bit from 16 to the pause, at least 120 bits or the
   bench fails. On the CI sign-off's own waves cut where the new run pauses (145.6 UI at tt, 144.9 at ss and 152.4
   at ff), every lane figure at every corner stayed the same to six digits except the clk_e drift at ss, 2.045
   against 2.108 ps over the shorter span, and the model's eye over bits 16 to 145 was the same as over 16 to 151
   (588.744 mV at tt). The CI runs give 6.4%, 6.8% and 2.2% less simulated time at tt, ss and ff.

   The lead-in stays. clk_e's first edge comes at 3.71 ns and its second at 6.23 ns, because the first strobe launch
   is lost as in the reference run (Strobe reference one period long). Over 16 bits its phase spreads by 3.3, 1.0
   and 0.17 ps from bits 2, 4 and 16 at tt, by 6.7, 0.60 and 0.68 ps from bits 4, 8 and 16 at ss, and by 1.9 and
   0.86 ps from bits 2 and 16 at ff. On the CI waves, folding from bit 12 left every eye figure the same at all
   three corners, while folding from bit 8 narrowed the eye at tt from 0.883 to 0.843 UI and lowered it at ff from
   473.9 to 447.5 mV with the clock already settled, so the first folded bits need the channel's history as well as
   a settled clock. A run whose data started two clock periods earlier, at 1.75 ns, cost 760.8 against 837.0 CPU s
   beside the present deck (10672 points and 43221 iterations against 11563 and 46798). Its deserialisers' reset
   then ended before clk_e's first edge, the word clock started one period earlier, the words held bits 7 to 134,
   the energy moved by 0.016 pJ/bit (0.020 pJ/bit less in the txmux) and the first compared word fell on clk_e's
   first regular edges, so it was not kept. The bench now fails if clk_e's phase spreads by more than 2 ps over the
   first 16 folded bits, which catches a lead-in cut by about 12 bits at tt and ss. It does not see the channel's
   history, so the eyes still start at bit 16. At ss the first compared word (bits 4 to 11) is already decided while
   clk_e moves by 6.7 ps, which leaves its decisions right.

   The quiet run keeps its 16 words, because the project's row ``prbs_bits_quiet`` asks for at least 127 bits, and
   a shorter quiet run would fail it. Its energy is now taken over the lane run's own compared words, and the bench
   fails if its words start at another bit of the PRBS7 period than the lane run's.

   The pairs below were run at tt on the working tree's cells, the bench of commit 78b2d71 and the changed bench
   started at the same moment, one ngspice run each (``lane/lane.py`` on the block parameters, header and codes of
   the CI sign-off's tt lane: tap 11, reference 62, strobe 77). Up to the pause the changed run's clk_e, clk_o and
   wclk edges and summer outputs at the clk_e edges were identical to the present run's.

   ==========  ==========  =========  ===========  ===========  ================  ================
   run         CPU s       CPU s      points       points       iterations        iterations
               before      after      before       after        before            after
   ==========  ==========  =========  ===========  ===========  ================  ================
   lane        806.1       725.6      11563        10813        46798             43771
   lane_quiet  758.3       703.9      11464        10732        46399             43433
   ==========  ==========  =========  ===========  ===========  ================  ================

   ===============================  ===========  ===========
   figure                           before       after
   ===============================  ===========  ===========
   prbs_errors (of prbs_bits)       0 (128)      0 (128)
   monitor_errors (of bits)         0 (31)       0 (31)
   eye_height_mv                    521.964      521.964
   eye_width_ui                     0.883351     0.883351
   sample_offset_ps                 24.151       24.151
   strobe_phase_drift_ps            0.461373     0.461373
   energy_pj_per_bit                19.9145      19.9145
   model_eye_mv                     588.744      588.744
   model_eye_error_pct              12.794       12.794
   prbs_errors_quiet (of bits)      0 (128)      0 (128)
   energy_quiet_pj_per_bit          19.9149      19.9149
   energy_quiet_delta_pj_per_bit    0.000418     0.000395
   folded bits                      16 to 151    16 to 140
   ===============================  ===========  ===========

   The whole lane bench at tt on the changed bench (``signoff sim signoff/cliveq.toml lane --corner tt --samples 0
   -j 1``, on a working tree whose block run modules were being changed) cost 2221.6 CPU s, 827.1 and 830.7 s of it
   the lane and quiet runs with 10813 and 10732 points on a busy machine, trained the same codes and met every lane
   row but ``sample_offset``. A lane run at tt still costs over 10 CPU minutes.

Strobe code read before the line took it
   The sweep read one edge 2.1 periods after each code step. The transistor line takes a new code in a low phase of
   its own output, which can take about four periods at ss. Each code is now held five periods, and the sweep stops
   if its last two edges disagree by more than 0.5 ps or the delay does not rise.

Reference read while the strobe settled
   With transistors, the reference run's delay stepped by 979 ps after the third edge, as the code arrived through
   the synchroniser. The run now lasts twelve periods, counts launches, and stops if the last period still moves by
   more than 5 ps.

Bypass and a wrong operating point
   ``option bypass=1`` left clk_e at 0.88 V and added an edge at the start, which would have put the reference count
   one period off. Turned on after the operating point, it stopped the transient with too many iterations. Bypass
   stays off.

Stand-in line at 10 ps
   At a 10 ps step the stand-in's code 72 edges wandered by 5.5 ps from period to period. Hand runs on stand-ins
   pass ``--strobe-step 5e-12``.

Eyes folded at the clock crossing
   The logic trains the slicer's sampling instant, which lies 34.2 ps after the clk_e crossing at tt, while the lane
   folded its eyes about the crossing. The lane printed a sampling offset of -40.1 ps (2.67 fine steps) and a model
   eye error of 19.2% (763.2 against 944.7 mV). Both now fold about the crossing plus the slicer's sampling offset
   from the block runs, which gave 0.41 steps and 5.0% at tt.

Strobe table without the monitor's clock load
   The strobe reference run loaded clk_e with the two data slicers and the deserialiser only, so in the lane clk_e
   came about 14 ps (tt), 8 ps (ss) and 12 ps (ff) later than in the model's table. The reference run now carries
   the monitor slicer, its latch and its deserialiser, and ff agrees within 3.3 ps. Taking the whole ``rx_dq`` into
   that run failed its operating point at ff.

Sampling instant late at ff (row ``sample_offset``, attempt 1)
   With the corrections above the model's codes sample 36.8 ps (3.80 fine steps of 9.7 ps) from the transistor
   eye's centre at ff, against 0.41 steps at tt and 0.14 at ss. The logic centres the byte's passing window on the
   model exactly, but the model's decision window of DQ 3 lies 12.2 ps (even) and -19.5 ps (odd) from the sampling
   instant, where the transistor eye's centres lie at -17.1 and -36.6 ps, so the model's eye timing at ff is 20 to
   30 ps late. The summer's fitted pole and the pulse superposition are the suspects, and no repair is made yet.

Sampling instant late at ff (row ``sample_offset``, attempt 2)
   With the strobe receiver's lead network (Strobe path) the lane at ff (``signoff sim signoff/cliveq.toml lane
   --corner ff --samples 0 -j 2``, strobe code 73) printed a sample offset of 27.7 ps, 2.86 fine steps of 9.71 ps
   (36.8 ps before), with clk_e's phase drift over the compared bits at 0.91 ps. Over those bits clk_e sat 1248.3
   ps after its launch edge modulo the period, against 1245.1 ps in the model's strobe table at code 73 (2.9 ps at
   ss), so the strobe path agrees with the model and the remaining offset lies on the data side, in the model's eye
   timing at ff. The lane at tt on the same working tree (``--corner tt``, strobe code 77) printed 24.1 ps, 1.60
   steps of 15.06 ps, against 0.41 steps in the runs before this change and the monitor path's, with clk_e 2.9
   ps from the table and a drift of 0.46 ps, so the offset at tt also lies on the data side.

Monitor check that could not fail
   Over the compared words the monitor's reference ran the trained code, then 0, +127 and -127, and a word was
   compared only when its four monitor bits lay within one code. At full scale the outcome is forced, and at the
   trained code only a monitor one on a data zero could be counted, so a reference DAC with swapped outputs or
   slow thresholds passed. The reference now runs the trained code and its negative, then four codes outside and
   inside each, changing sign at every change, and each monitor bit is judged by the code in force 1 ns after
   the change. Each code must keep 6 monitor bits, 2 of them fixed by its rule, or the check fails.

Monitor segments shorter than a word
   A lane at tt on the working cells (codes given by hand, run while designing) compared 30 monitor bits with no
   error, but the first compared bit was 11, so the first and last codes held 14 and 15 bits and the middle ones 7
   or 8, one of them with only 2 bits fixed by its rule. The changes now start at bit 35, 17 bits apart, which
   keeps at least 7 bits and 2 fixed ones for every code with the first bit anywhere from 0 to 20. In the lane at
   tt on the committed cells the first bit was 5, and the codes held 7 to 15 bits, 3 to 11 of them fixed.

Block run cost
~~~~~~~~~~~~~~

The model and lane benches make the same block runs at each corner, one module of ``lane/`` for each. The tables
give each run's CPU seconds and the figures that the changes below touch, from the model bench (``signoff sim
signoff/cliveq.toml model --corner tt --samples 0 -j 1``, and ``--corner ss``) on commit 2479941 (after), against
the same bench on commit 5a4e76b at tt and the CI sign-off of 5a4e76b at ss (before), all on the same cells. CPU
seconds vary by about 10% with the load of the machine, and the CI sign-off ran on eight busy cores. The split of
the script into modules (commit b6eb453) wrote every deck exactly as before, and every figure that does not come
from the delay line agreed to the last digit. The reference thresholds come from one DC sweep of the reference
DAC's codes in Gray order, as before, and did not move. At ff the block runs cost 582.8 CPU s on commit 2479941
against 1155.5 s in the CI sign-off of 5a4e76b.

==========  =========  =========  =========  =========  =============================================
run         tt before  tt after   ss before  ss after   change
==========  =========  =========  =========  =========  =============================================
sweep       482.1      221.1      527.5      204.3      taps read from the line, fine codes at one tap
reference   133.6      106.3      145.4      105.7      two idle periods, ten after the first launch
pulse       127.1      97.5       146.1      96.1       largest step 7 ps (5 ps)
aperture    56.7       33.9       70.7       27.3       largest step 4 ps (2 ps)
taps        34.7       36.7       42.0       29.5
mslicer     27.6       12.9       29.0       12.2       largest step 4 ps (2 ps)
wake        29.5       9.9        38.9       10.7       largest step 200 ps (50 ps)
slicer      15.5       9.1        16.3       7.0        largest step 4 ps (2 ps)
thresholds  10.0       9.0        3.2        3.2
settle      7.3        8.4        8.5        7.1
transfer    3.1        3.7        3.1        2.9
noise       0.9        0.6        0.9        0.6
op          0.7        0.9        0.8        0.5
total       928.9      549.9      1032.4     507.1
==========  =========  =========  =========  =========  =============================================

=============================  =========  =========  =========  =========
figure                         tt before  tt after   ss before  ss after
=============================  =========  =========  =========  =========
strobe table, code 0 (ps)      3271.2     2021.7     3717.5     2468.2
strobe table, code 7 (ps)      3377.0     2127.2     3878.5     2628.8
strobe table, code 8 (ps)      3396.1     2146.3     3895.4     2645.7
strobe table, code 64 (ps)     4264.6     3014.8     5134.5     3884.5
strobe table, code 127 (ps)    5239.3     3989.6     6535.1     5285.5
strobe_range_ps                1968.1     1967.9     2817.5     2817.3
strobe_fine_residual_ps        0.35       0.63       0.20       0.76
strobe_reference_drift_ps      0.073      0.098      -0.020     0.170
strobe_reference_lost_edges               0                     0
clk_o_offset_ps                634.99     634.74     615.49     616.05
cursor_ps                      1383.60    1383.77    1493.0     1493.1
h0_mv                          640.49     640.22     702.16     701.84
h1_mv                          90.44      90.41      137.63     137.61
h1_pulse_mv                    1.769      1.694
hm1_mv                         -0.250     -0.304
slicer_resolve_ps              156.70     156.73
slicer_tau_ps                  19.41      19.37      25.89      25.87
slicer_sample_offset_ps        32.99      33.00      48.94      48.96
slicer_aperture_ps             38.56      38.44      55.84      55.79
latch_delay_ps                 75.62      75.70      99.64      99.68
monitor_offset_mv              0.0019     0.0019     0.0026     0.0026
bias_wake_nbias_ns             26.62      26.95      46.09      46.14
bias_wake_load_ns              71.21      71.34      87.15      87.19
ref_full_pos_mv                691.59     691.59     786.01     786.01
ref_step_min_mv                5.441      5.441      6.122      6.122
ref_step_max_mv                5.450      5.450      6.235      6.235
=============================  =========  =========  =========  =========

The lane bench at tt on commit 5897fd9 (``signoff sim signoff/cliveq.toml lane --corner tt --samples 0 -j 1``)
cost 2011 CPU s against 3006 s in the CI sign-off of 5a4e76b, 487 s of it the block runs, and its lane figures
agreed with that sign-off's (eye height 522.0 against 522.1 mV, sample offset 24.15 against 24.10 ps, model eye
error 12.80 against 12.77%, no PRBS or monitor error).

Strobe table by superposition
   The sweep holds code 64 for five periods, each fine code of tap 8 (65 to 71) for four (three where its change only
   turns bits on, as under Block run devices and tolerances), code 127 for six and the check codes 63, 7 and 8 for
   five, 54 periods of codes against 125 before. The coarse part of every code is the delay of its tap from tap 8, read
   from the line's tap nodes, each tap's edge paired with the nearest edge of its neighbour. Each stage's delay depends
   on the state of its thermometer flip-flop, so the taps are read during code 127, where every flip-flop is set, as on
   the path of every code to its own tap. Read at code 64, the taps above tap 8 came out up to 4.8 ps longer than
   through clk_e at tt, and code 127 missed its sum by 4.85 ps. The fine codes are measured rather than built from the
   three fine bits, because the bits' steps added up to 1.9 ps more than fine code 7 at tt. A check code whose delay
   misses its tap plus its fine step by more than half the mean fine step stops the bench with the residual. Relative
   to code 64 the table agrees with the table of the runs before, stepped through clk_e at every coarse and every fine
   code, within 0.56 ps at tt and 1.2 ps at ss, and the largest residual is 0.63 ps at tt and 0.76 ps at ss. At ss
   three periods were too few for a fine code whose change turns a bit off (its first edge ran 16 ps late) and five for
   the jump up to code 127 (2.7 ps a period still), which set the dwells. A 20 ps largest step left clk_e moving by 1.1
   ps a period at the end of a code, so the sweep keeps 10 ps. At ff the table agrees with the CI sign-off's within
   0.56 ps relative to code 64 and 0.2 ps absolute, because the old count was right there, and the largest residual is
   0.21 ps.

Strobe reference one period long
   The drivers leave the operating point with both strobe pads low (0.747 V at tt), and the reference run's strobe
   started one period after the clock, so its first launch reached the pads while the complement pad was still low.
   The receiver rested high, its first rising output edge belonged to the second launch, and the run, which counted
   clk_e edges from the first launch, read the table one period long (4264.6 ps at code 64 at tt). The strobe now
   idles for two periods, which takes the pads to opposite levels before the first launch. The last clk_e edge is
   traced back through the line output, the tap mux, taps 8 to 0 and the receiver output to its pad edge, each edge
   paired with the latest edge of the node before it within half a period, and the pad edges are counted from the
   first launch, so a clk_e edge lost or added at the receiver or at the line's first code change cannot shift the
   delay. The bench prints the clk_e edges lost against that count (0 at tt, ss and ff). The table moved by 1249.8 ps at
   tt and 1250.0 ps at ss, one period, to 3014.8 and 3884.5 ps at code 64, and at ff it stayed within 0.2 ps (2394.8
   ps).

Step ceilings and saves
   A ceiling was kept where the figures it feeds moved by less than the summer's rms noise (0.89 mV) or by about 0.1
   ps in time, each tried on its own block run at tt against the step before. In the pulse run 7 ps moved the cursor
   by 0.17 ps and the written shapes by at most 0.7 mV against 5 ps, where 10 ps moved them by 0.64 ps and 2.2 mV. In
   the slicer runs 4 ps moved the slicer's times by at most 0.12 ps against 2 ps, where 5 ps moved the aperture by
   0.29 ps. In the wake run 200 ps moved the wake times by 0.33 ns of 71 ns. Tap table segments of 1.5 and 2.25 ns in
   place of 3 ns moved the full tap swing by 2.0 and 0.85 mV and the superposition error by 2.1 and 0.6 mV, so the
   segments stay at 3 ns. The slicer runs no longer save their inputs, the monitor slicer and aperture runs no longer
   save the latch outputs, and the lane run no longer saves the pad, the data and monitor latch outputs, the
   monitor's reference or the currents of the bench's own aggressor and strobe supplies, none of which a figure
   reads.

Block run devices and tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A block run's cost is almost all transient analysis. The sweep run at tt, run by hand with ``rusage all``, spent
6.2 of its 205 CPU s reading the netlist (0.6 s loading, 4.0 s expanding subcircuits and parameters, 1.5 s
parsing), because the header loads the kit's combined library, and 77% of its analysis loading the devices. Runs
that shared one ngspice process would save a few seconds, so every run keeps its own deck. The cost follows the
MOSFETs times the Newton iterations, and each change below takes one or the other. Each was first tried on its own
deck at tt against the deck before it, and the figures it moved are set against the same deck at a slightly
smaller step ceiling, which gives the run's numerical noise.

Absolute tolerance
   The sweep, reference, pulse and tap table runs solve with ``abstol=1e-9 vntol=1e-4``, as the ``dline`` deck
   does. Their Newton iterations fell by 4.7% (sweep), 4.0% (reference), 11% (pulse) and 26% (taps). The sweep's
   delays moved by 0.04 ps at most, against 0.22 ps for a 9.5 ps ceiling, the pulse responses by 0.10 mV, against
   0.26 mV for a 6.8 ps ceiling, and the tap table by 1.2 uV, against 0.32 mV for a 9.5 ps ceiling. The aperture
   run saved 7% of its iterations for 0.02 ps and the wake run 29% (2 s) for 0.14 ns, and both keep the default.

Sweep fine codes held three periods
   A fine code whose change only turns bits on (65, 67, 69 and 71) has its second clk_e edge within 0.01 ps (ss),
   0.05 ps (tt) and 0.26 ps (ff) of its fourth in model bench runs on the present cells, so it is held three
   periods. Codes 66, 68 and 70, whose second edge ran up to 16 ps late at ss, keep four. The sweep spans 53.4
   periods against 57.4, and each code is still judged on its last two edges.

Pulse run end
   The pulse run ends one UI after the last aggressor's window, 63 UI after the first bit against 66. Every figure
   and written shape came out the same to the last digit.

Aperture run without the tap DAC
   The aperture run reads the slicer's outputs alone, so its latch no longer drives a tap DAC and summer, 67 of the
   run's 135 MOSFETs. The aperture moved from 38.443 to 38.369 ps and the sampling offset by 0.002 ps. Ceilings of
   3.8 and 4.2 ps move the aperture by 0.04 and 0.06 ps, and the 4 ps ceiling moved it by up to 0.12 ps against
   2 ps (Step ceilings and saves). The slicer run keeps the tap DAC, whose load sets the latch delay.

Reference thresholds
   Every point of the reference sweep starts cold under the hsa setting (Cold DC points under the hsa setting), and
   77 of the 256 took gmin stepping. The DAC's loads and output nodes now start near their levels, as in the
   ``refdac`` deck, and no point takes gmin stepping. The two solutions lie within Newton's tolerance of each
   other: the thresholds differ by 7.3 uV at most, and the smallest step moved from 5.4408 to 5.4344 mV at tt.

Tried and not taken
   Ceilings of 12.5 and 15 ps on the sweep cost 12% and 24% less and moved its delays by 1.44 and 2.08 ps. Ceilings
   of 20 and 40 ps on the tap table moved it by 3.2 and 6.6 mV, with opposite signs for the two decisions, because
   the segments' ends still depend on the step. Starting the pulse patterns four bits earlier took 6% of that run's
   iterations and moved each figure by less than a 6.8 ps ceiling does, but moved the summer's level with every
   bit zero by 0.09 mV, a start-up drift rather than numerical noise, so it is not in.

Clock pin stand-ins in the strobe reference run
   The stand-ins of the clock load file in place of ``deser28`` and ``deser_monitor`` (108 MOSFETs against 604 of
   the run's 1758) took a third of the reference run's time and moved its delay by 0.0004 ps and clk_o's offset by
   0.0025 ps at tt, and both by less than 0.01 ps at ff. At ss they moved clk_o's offset from 616.05 to 621.30 ps
   and the delay by 2.6 ps (the reference deck at ss with that change alone, run by hand), against the
   deserialisers of commit 78b2d71, whose capture rows and retiming flip-flops were still reset. The present
   deserialisers, without that reset, give 621.30 ps whole, as the stand-ins did. Commit 0502647 took the
   stand-ins out before this was seen. With them back, the model bench at ss and ff (``signoff sim
   signoff/cliveq.toml model --corner ss --samples 0 -j 1``, and ff) gave every figure within 0.006 ps and 0.01 mV
   of the same bench with the whole present cells (clk_o's offset 621.298 against 621.304 ps at ss and 651.394
   against 651.395 ps at ff, the reference drift 0.330 against 0.337 ps at ss), and every trained code the same,
   so the run uses the stand-ins.

The tables compare the model bench on commit 78b2d71 (before) with the changes above, each run from a copy of its
commit with one ngspice at a time (``signoff sim signoff/cliveq.toml model --corner tt --samples 0 -j 1``, and the
same at ss and ff). The CPU seconds come from pairs of runs started together on the shared machine, the after run
on commit de7cdd4, whose reference run has the clock pin stand-ins (1262 MOSFETs), as the present one has again.
The machine's load changed from pair to pair, so the seconds of an unchanged run moved by up to a third, and the
Newton iterations at tt of commit 0502647, which do not move with the load, are given too. The totals include the script's own 0.6 s.

==========  =========  =========  =========  =========  =========  =========  =================  ================  ==========
run         tt before  tt after   ss before  ss after   ff before  ff after   iterations before  iterations after  MOSFETs
==========  =========  =========  =========  =========  =========  =========  =================  ================  ==========
sweep       204.9      178.0      167.2      145.5      191.9      174.8      31483              27953             958
reference   127.4      77.7       88.4       54.3       122.6      81.8       6658               6392              1758, 1262
pulse       119.6      94.0       77.4       64.7       71.9       74.0       21600              18434             574
taps        35.8       23.3       20.7       22.1       20.3       19.6       15616              11606             354
aperture    45.5       16.2       21.0       10.6       22.1       10.0       50989              51634             135, 68
mslicer     16.5       22.6       9.2        8.9        9.8        9.7        12369              12369             216
wake        15.7       11.8       6.9        7.4        9.0        7.0        4595               4595              354
thresholds  11.7       5.4        2.1        2.7        16.2       2.3                                             131
slicer      9.5        10.9       5.0        6.5        5.4        6.5        12111              12111             135
settle      9.0        7.5        4.6        4.9        4.3        4.6        13200              13200             107
transfer    3.8        4.0        1.6        1.7        5.9        5.8                                             99
noise       0.9        1.0        0.5        0.6        0.6        0.6                                             104
op          0.5        0.9        0.7        0.7        1.0        1.0                                             43
total       601.5      453.9      405.6      331.1      481.5      398.2
==========  =========  =========  =========  =========  =========  =========  =================  ================  ==========

===============================  =========  =========  =========  =========  =========  =========
figure                           tt before  tt after   ss before  ss after   ff before  ff after
===============================  =========  =========  =========  =========  =========  =========
strobe table, code 0 (ps)        2021.72    2021.71    2468.22    2465.63    1676.03    1676.03
strobe table, code 64 (ps)       3014.75    3014.75    3884.48    3881.89    2394.79    2394.79
strobe table, code 127 (ps)      3989.61    3989.58    5285.49    5282.91    3092.08    3091.96
largest move less code 64 (ps)              0.037                 0.049                 0.130
strobe_range_ps                  1967.89    1967.86    2817.26    2817.28    1416.06    1415.92
strobe_fine_residual_ps          0.63318    0.64319    0.75628    0.73081    0.21311    0.17117
strobe_reference_drift_ps        0.098085   0.10019    0.17015    0.33678    0.013011   0.010899
clk_o_offset_ps                  634.744    634.78     616.052    621.304    651.284    651.395
cursor_ps                        1383.77    1383.78    1493.15    1493.12    1289.46    1289.48
h0_mv                            640.221    640.235    701.839    701.867    546.99     546.996
h1_mv                            90.4104    90.4076    137.609    137.627    65.0116    65.0045
h1_pulse_mv                      1.6937     1.6708     12.2071    12.0924    0.51995    0.52046
hm1_mv                           -0.30366   -0.30365   -0.59745   -0.59641   -0.11666   -0.11642
tap_swing_full_mv                661.515    661.515    763.647    763.648    558.122    558.122
tap_superposition_error_mv       4.8234     4.8228     6.8017     6.8884     4.1515     4.1516
slicer_sample_offset_ps          33.0015    32.9998    48.9619    48.96      21.2805    21.2791
slicer_aperture_ps               38.4434    38.3686    55.7845    55.6572    29.0991    29.0561
ref_step_min_mv                  5.4408     5.4344     6.1219     6.1223     4.62       4.62
ref_step_max_mv                  5.4499     5.4499     6.235      6.2365     4.6251     4.625
summer_tau_ps                    59.2326    59.2167    73.3311    73.271     48.5449    48.5449
eye_height_mv                    583.114    583.124    626.122    628.699    485.248    485.247
timing_margin_ui                 0.57465    0.57469    0.59726    0.59731    0.5017     0.50172
strobe_code                      77         77         66         66         73         73
tap_code_0                       9          9          12         11         7          7
ref_code_0                       63         63         61         60         66         66
cold_train_us                    26.47      26.47      26.28      26.28      27.11      27.11
===============================  =========  =========  =========  =========  =========  =========

The figures are those of commit 0502647. Its runs also carry the deserialisers of commit 43556cd, which moved
clk_o's offset at ss by 5.25 ps and the whole strobe table by -2.6 ps, and with them the trained tap and reference
codes at ss. With the tolerance alone, the reference deck at ss moved them by 0.014 and 0.012 ps. Of the 92
figures that the bench prints, 59 at tt and 65 at ff came out the same to the last digit, and every trained code,
training time and error count at tt and ff is unchanged. Apart from the deserialisers' move at ss, the figures
that moved did so by less than the numerical noise given above for their run, the aperture by about its own
ceiling's error. At ss the first post-cursor of the pulse moved by 0.11 mV of 12.2 mV and the tap superposition
error by 0.09 mV, where no ceiling run at ss was made.

Reference DAC
-------------

Range hidden by the summing node
   With both summer inputs at VREF the node that takes the full-scale current would have to rise above VDD, because
   each load carries only about 0.64 mA. The ``refdac`` deck moves DQ until the monitor's summing node balances and
   reads the threshold on a data summer at the same DQ.

Sources out of saturation
   At the pbias leg's current density a PMOS unit needs about 0.35 V, and the DAC's own current leaves about 0.1 V at
   ff. The units now run at about a quarter of that density from a bias made in the cell, and a cascoded 0.4 mA sink
   on each output holds the node near the data summers' level.

Range at ff and -40 C (attempt 1 on the reference reaching the data level)
   The first cut gave 454.7 mV at ff and -40 C, so the local diode went from 16 to 15 unit halves (486.4 mV by the
   deck's servo). The link model's block run measures the shift of the monitor output with DQ at VREF, which gives
   +408 mV at ff against a ones level of 485 mV at the summer output, so the LMS reference stops at code 127 and cold
   training fails at ff. The summer's gain of about 3.4 puts the data level near the summer's limit, well above the
   360 mV that the range was planned for. The full scale has to grow to about 1.3 times the ones level at every
   corner, and the two definitions of the threshold (open loop in the block run, balanced node in the deck) have to
   be reconciled.

Stiff servo
   A servo gain of 3000 needed gmin stepping at every code, about 10 minutes at tt. A gain of 100 with interpolation
   between targets 10 mV either side of balance converges without it.

DC points slow at the temperature ends
   Under the HSPICE compatibility mode (``ngbehavior=hsa``) that every signoff run sets, each DC point of the deck
   needed gmin stepping at -40 C and 105 C, even with the reference DAC, the servo and the slicers removed. The same
   deck ran in 18 to 23 s without that mode. The tap DAC deck's slow runs at -40 C probably have the same cause.
   The deck now steps the code in one transient with an integrating servo on DQ, sampled at the end of each half of
   a 20 ns dwell, and only its first operating point needs gmin stepping. A run costs about a minute, and every
   threshold agreed with the DC sweep within 0.035 mV at tt and -40 C.

Servo ringing
   Trapezoidal integration left the servo ringing by 0.1 to 0.3 mV at the end of a half dwell, which scattered the
   steps by up to 0.3 mV. The deck and the model bench's reference run use Gear integration.

Range at ff and -40 C (attempt 2 on the reference reaching the data level)
   A full scale 1.30 times the first gave 631 mV at ff and -40 C but a step of 8.05 mV at ss and 105 C, because the
   data summer then swings about 0.87 V, its pair leaves saturation and the steps over the top codes grow about 15%
   above the mean. The local mirror now runs at 18 of 14 into the diode of 15 unit halves (1.29 times) with sinks of
   138 units, which gives 623 mV at ff and -40 C (1.28 times the ones level of 485 mV), 741 mV at tt and 25 C
   (1.30 times) and a step of 7.86 mV at ss and 105 C.

Threshold taken off balance
   The model bench measured each reference code as the shift of the monitor output with DQ at VREF, where the node
   taking the DAC's current is driven far off balance and the PMOS sources compress (408 mV against 486 mV at ff).
   The block run now servoes DQ to the monitor's balance and reads a data summer at the same DQ, as the deck does.

Tap code of the reference runs
   With the larger DAC the monitor pair could not balance codes above about 120 at tt with its tap DAC at code 32,
   because the full scale exceeds the pair's tail. Both the deck and the block run hold the tap at code 63, which
   balances every code and agrees with code 32 within 1.5% where both balance.

Servo at a spurious operating point
   At tt and 25 C the unbounded servo of the deck started with DQ about 1 kV above VREF, where the summers no longer
   respond. DQ is bounded to 0.6 V from VREF by a tanh.

Reference DAC on its own loads
   The reference DAC no longer loads a summing node. It is a signed NMOS DAC of 127 units of two 2.8 uA halves,
   mirrored from ``pbias``, into two summer loads in series on each side, which carry about half the summer's load
   current, so its common mode follows the summing node's over the corners. A selected unit sinks both halves
   from one side and an unselected one a half from each, so the common mode does not move with code. The DAC
   draws 0.75 to 0.78 mA from VDD at tt and ff (``refdac`` deck). Its thresholds are its differential outputs
   at DC, which the monitor slicer balances against the even summer's output.

Gmin stepping at every DC point
   Under signoff's hsa setting every point of a DC sweep of the new DAC needed gmin stepping (146 of 255 at tt and
   -40 C, 78 s a run), even with nothing switching, against 7 without that setting. Removing any one
   group of its devices cured it, so no single node was found. The ``refdac`` deck steps the codes in a Gear
   transient, 20 ns a code, and checks that each code has settled to 0.3 mV, a fifteenth of the smallest step.
   A run costs about 15 s at tt and -40 C, and on the first cut its thresholds agreed with a DC sweep
   within 0.05 mV.

Trapezoidal ringing after a code change
   Trapezoidal integration left the outputs ringing by about 0.6 mV at 2 ns intervals after a large code change,
   and the code pins overshot. The ``refdac`` and ``monitor`` decks use Gear integration.

Training logic
--------------

All-zero stream passed the checker
   Seven zeros seed a PRBS7 checker that predicts zeros for ever, so a dead stream counted no errors. At tt the tap
   preset gave all-zero words at some codes and the search took them as a window. A seed of seven zeros now counts as
   16 errors and seeds again (self-check case ``cold_zero_fails``).

Re-search kept an edge it could not see
   Adaptation widened the ff eye by more than the four codes that the re-search looked at, so the code sat 1.5 to 3.4
   codes above the centre in six of the model's cases. Each edge is now found again by walking from four codes
   inside it until the result changes (self-check case ``cold_eye_opens``).

FIFO too shallow
   Four entries lost word pairs at some clock phases even at exactly 2:1 clocks. The FIFO has eight.

Search time-out near mid-range
   A measured code first took 19 cycles, so a search started near mid-range ran into its time-out. ``dly_load`` now
   falls as a measurement ends and the next one starts as it rises, so a code takes 13 cycles.

Strobe centring at ff on the new corner table (row ``logic_failures``, mended by the next two entries)
   On the ff table of ``make params`` after the loop, monitor and strobe receiver changes, three of the logic
   bench's ff cases trained the strobe 1.12 to 1.33 codes from the passing window's centre, against one code
   (``skew_ff_0``, ``skew_ff_4``, ``window_at_code_0_ff``). The same binary on the ff table of commit a76f49a put
   those cases 0.18, 0.08 and 0.68 codes off. Taking only the old strobe table into the new file still missed
   ``skew_ff_0`` (1.01 codes), and taking only the old pulse rows passed the two skew cases (0.30 and 0.23 codes)
   but not ``window_at_code_0_ff`` (1.23 codes), so the misses follow both the table's offset and the eye's shape.
   The search takes whole-code edges and rounds its centre towards mid-range, and at ff a coarse boundary step is
   2.26 fine steps (21.9 against 9.7 ps), so a centre by code count can lie over half a code from the centre in time.
   These were runs of ``build/model/cliveq_logic_bench --only`` on edited copies of the table, not committed.

Edge codes passing on a short count (row ``logic_failures``, attempt 1)
   On the ff table of commit dd48ca2, ``skew_ff_0`` trained code 71 against a window centre of 72.13. The re-search
   found the lower edge at code 57, while the noise-free window starts at 57.98. The 4 words counted at each code
   (57 bits a DQ) did not hold the pattern that fails first there, so code 57 passed. The re-search now counts 17
   words a code (265 bits a DQ), so every bit of the PRBS7 period meets both data slicers, and ``skew_ff_0``
   trains code 72. A code of the walks takes 26 cycles against 13.

Centre between two codes (row ``logic_failures``, attempt 2)
   Whole-code edges can each lie up to a code inside the true edges, so their centre can be off by up to half a
   code, and where the edges are an odd number of codes apart the rounding towards mid-range can add another
   half. The bit errors counted at the failing code beside each edge now choose the side: the window is taken to
   reach further past the edge whose neighbour has fewer errors. These counts are not a measure of the distance.
   At tt with a skew of 11/24 UI the lower neighbour lies 0.96 codes outside the noise-free window and the upper
   one 0.19 codes, yet the noise-free loop fails 12 and 8 decisions there over the eight DQs, both slicers and one
   PRBS period, because the eye closes more steeply on its late side. That skew still trains 1.05 codes below the centre. The coarse boundary
   step adds to it, being 11.7 ps at tt against about 16 ps for the other steps, so the centre by code count lies
   0.17 codes below the centre in time in that case. The logic sees pass and fail per code only, so it cannot
   weigh the codes by their delay.

Centring over one UI of skew
   The table gives the trained code less the nearest window centre over 24 skews, 0 to 23/24 UI, at each corner
   table of commit dd48ca2: the largest error, the mean of the errors' sizes, and the skews more than one code off.
   These come from a program outside the tree that runs the bench's cold training and its window centres, linked
   against the model's libraries built from each version of ``rtl/`` and not committed.

   .. list-table::
      :header-rows: 1

      * - logic
        - tt
        - ss
        - ff
      * - before (commit c20f567)
        - 1.17, 0.50, 2
        - 0.93, 0.47, 0
        - 1.13, 0.53, 1
      * - attempt 1
        - 1.17, 0.54, 2
        - 0.93, 0.53, 0
        - 0.96, 0.45, 0
      * - attempts 1 and 2 (commit 6fa346c)
        - 1.05, 0.38, 1
        - 0.67, 0.26, 0
        - 0.66, 0.30, 0

   The logic bench passes all its centring cases on commit 6fa346c (``skew_ff_0`` to ``skew_ff_7`` within 0.22 codes,
   ``window_at_code_0_ss`` and ``_ff`` 0.34 and 0.59 codes off). Whole-code edges still leave up to just under one
   code, plus the step differences and the noise, so a regenerated table can give a miss again.

   Cold training on the model (``build/model/cliveq_model --params tests/cases/params_CORNER.txt``) took 26.72,
   26.47 and 27.39 us at tt, ss and ff before and takes 27.73, 27.45 and 27.76 us on commit 6fa346c, against
   40 us. The wake-up takes 0.74 us at every corner, against 2 us.

Controller reset jumped the delay line
   ``dly_search`` set the strobe code to 0 with ``dly_load`` high as soon as ``rst_n`` fell, so a reset while the
   strobe ran moved the line from its trained code to 0 in one update. Such a jump gives a close pair of ``clk_e``
   edges (584.5 ps apart at ff, 105 C and 1.71 V in the delay line deck's jump from code 127 to 0), which reaches
   the clock divider and the deserialisers. Either reset now holds ``dly_load`` low, ``rst_n`` leaves the code
   register as it is, and ``dly_load`` rises on the held code one cycle after the release. A new input ``por_n``,
   the power-on reset, is the only one that clears the code.

   The logic bench's cases ``reset_while_running_tt`` and ``reset_while_running_ff`` reset the lane at the trained
   code and again in the middle of the search, and miss if the code presented with the update high ever changes by
   more than one code. Built outside the tree against the ``rtl/`` of commit c20f567, with an unused ``por_n``
   input added to its top, they missed with jumps of 75 and 71 codes. On commit 6fa346c the largest step is one
   code, and the cold training after the resets ends in ``done`` in 2937 and 2936 cycles. ``make rtl-check`` gave
   22268 cells and 3646 flip-flops before and gives 22804 cells and 3696 flip-flops with this change and the two
   attempts above.

Link model
----------

Superposition through a limiting summer
   The model first added up the summer's response to an isolated one. The summer limits (about 0.8 mA into about
   700 ohm) and is saturated at the all-zero level, so the isolated one's first post-cursor came out at 1.4 mV at tt
   against 123 mV at the pad, and a run of ones swung across the UI. The model now adds the pulses at the pad, where
   driver, channel and termination are linear, passes the sum through the summer's DC transfer and one pole fitted
   to the measured summer pulse, and adds the tap after the limiter.

Crosstalk lost in a saturated summer
   With the victim at zero the aggressor pulses showed only the victim's tail at the summer output. The aggressor
   part of the pulse run steps VREF to the pad's zero level, and each aggressor's baseline is detrended, because the
   pad still creeps on the victim's long tail.

Reference levels do not add up
   The reference DAC's bits added to 505 mV against 445 mV measured at code 127, and after a change of bit 6 the node
   still moved by about 1 mV per 100 ps three nanoseconds later. Every code is measured by a DC sweep in Gray order.

Tap settling fit too fast
   An exponential fitted between 30% and 3% gave 20 ps at tt, while the node took 180 ps to come within 5% because
   of its overshoot. The figure is now the single pole with the same 5% settling time.

LMS tap above the averaged post-cursor
   The sign-sign update runs on the bits decided as ones, whose first post-cursor at the summer output is 148 mV at
   tt against 4 mV for zeros, because the zeros sit deeper in the summer's limit. The LMS tap settles near the ones'
   post-cursor, 11 codes above the code of the averaged one at tt and 8 at ss (stretch row ``lms_tap``).

Monitor with the data slicer's offset and noise
   The model's monitor took the even summer's output less the reference threshold with the data slicer's offset
   and the summer's noise, while the transistors had a monitor summer of their own. The monitor slicer now sits on
   the even summing node with a second pair on the reference DAC, and the model gives it its own offset
   (``monitor_offset_v``, from a run of the monitor slicer at code 0) and noise (``monitor_noise_v_rms``, the
   summer's and the reference DAC's added in power).

Reference thresholds from a servo transient
   The thresholds came from a 5 us transient that moved DQ until a monitor summer balanced, 68 CPU s of the
   model bench's block runs at tt. The reference DAC now has its own loads and the threshold is refp - refn, so
   one DC sweep of the 256 codes in Gray order gives the table, with the noise run at full scale in the same deck,
   in about 12 CPU s. The monitor slicer's offset run adds about 22 CPU s.

Monitor path
------------

Monitor summer too slow
   The reference DAC's PMOS switches run in triode and hang about 0.85 pF of unit-source drain capacitance on each
   monitor summing node. An AC run of ``rx_dq`` at tt and code 0, made while designing and not a committed bench, puts the monitor summer's -3 dB point at 251 MHz against
   3.37 GHz for the data summers, so on short runs the monitor's decisions at code 0 differ from the even slicer's.
   Driving the switch gates to an ideal cascode level of 0.8 V lifted the monitor to 1.62 GHz, but starved the unit
   sources, so the common mode fell from 1.377 to 1.19 V and the gain ratio at code 0 from 0.976 to 0.935. It was
   not adopted. The reference DAC needs cascoded outputs from a replica bias with its headroom checked at ff.

Monitor gain falls at full reference
   At the monitor's balance point for code 127 the pair's weak device sees 350 mV less drain voltage than the same
   device in the data summer at that pad level, and the 0.25 um pair's drain-induced barrier lowering and
   channel-length modulation give it 15% less transconductance. The gain match is within 5% up to a code of 93 to
   95 and reaches 12.4 to 14.2% at code -127 over tt, ss and ff (row ``monitor_gain_match``). A longer or cascoded
   summer pair is the repair.

Monitor deck operating points
   With the latches left to the solver and the slicer tails floating, every DC point needed gmin stepping under
   signoff's hsa setting, and a DC servo never converged directly. A bench nfet holds each latch, every node has a
   10 Gohm shunt, and a secant search over separate operating points finds the balance.

Monitor deck stalled on its planted fault
   With the reference DAC's outputs swapped, the secant search extrapolated the pad drive far beyond the rails, and
   at ss every operating point there failed through gmin, source and transient stepping, so the faulted run took
   over 14 CPU minutes and had not ended. A guess is now held inside the coarse scan's drive range, and a balance
   beyond it is not searched, so the faulted deck ends in about 2.5 CPU minutes at every corner with every
   threshold out of order, and the unfaulted figures are the same.

Third summer replaced by a reference pair
   The monitor was a third summer with its own tap DAC and the reference DAC on its loads. The DAC's units hung
   about 0.85 pF on that summing node, which then carried 39% of a tap step one UI after a decision against 95.5%
   on the data node at ss, its gain at full reference was 12 to 14% below the data summer's, and its tap DAC split
   from the even one by up to 14.7 mV with mismatch (M2 and M4 of the design review). The third summer and its tap
   DAC are gone. The monitor slicer (``mslicer``) sits on the even summing node beside the even data slicer, and a
   second, cross-wired input pair of the same devices takes a static reference from the reference DAC's own loads.

Threshold without gain at large codes (attempts 1 and 2 on ``monitor_gain_match``)
   The first cut gave each pair its own tail. At a threshold of a few hundred millivolts both pairs switch fully,
   each delivers its whole tail current, and the balance has no gain left, so it is set by small differences in
   common mode and in the dip of each input. On the ``monitor`` deck at tt, with the reference DAC's switch and
   sink drains on its outputs (about 150 fF), the thresholds lay 16 to 32% beyond the reference from code 8 to 96
   (attempt 1). Moving those drains behind an output resistor swung code 127 to 28% short and code 8 to 11 to 17%
   beyond (attempt 2). The pairs now share one source node with both tails, so the two conducting devices still
   compete for the current at any threshold. These variants were run while designing and are not committed.

Reference pair dipping less than the signal pair
   When the slicers fire, the pairs' gate charge pulls both summing node and reference outputs down, by about 200
   mV in common mode at tt. The summing node takes two pairs' charge into 500 ohm and recovers within about 150
   ps. The reference outputs first carried the DAC's drains and recovered over some 500 ps, so they dipped less
   during the decision. Each output now reaches the DAC through 1 kohm from a node held by 0.25 pF, which
   carries one pair's charge into twice the summing node's resistance.

Common mode and the threshold scale (attempt 3 on ``monitor_gain_match``, met at tt)
   With the shared tail, a reference common mode equal to the clocked summing node's (1.431 V at tt) left the
   thresholds 13 to 15% short of the reference at codes 96 and 127 and 6% short at 32. With the reference's
   common mode about 55 mV higher, from 4 sink halves in place of 23, the slope of the threshold from code 32 to
   96 and 127 is within 3.2% of the reference's at tt (``signoff sim signoff/cliveq.toml monitor --corner tt``).
   The same cell gives 6.6% too steep at ss and 7.6% too shallow at ff (``--corner ss`` and ``--corner ff``),
   where the reference's common mode sits 14 and 13 mV above the summing node's. At the temperature ends
   (``--at temp=-40,105``) it gives 6.8% and 1.2% at tt, 5.1% and 6.6% at ss, and 7.6% and 3.0% at ff, so the row
   is met at tt and 25 C, tt and 105 C, and ff and 105 C only.
   The sink is set for tt, so the reference's common mode sits above the summing node's by design and no
   tracking row is kept.

Threshold offset beside a deciding data slicer (open, item ``monitor`` of the pending list)
   At code 0 both slicers balance and the threshold lies within 1.5 mV of zero at tt (8.5 mV at ss and -40 C). From
   code 8 up the data slicer decides firmly while the monitor balances. Its feet part within about 20 ps of the
   clock edge (at tt and code 32, 1.37 V on the falling side against 1.89 V 30 ps after the clock starts to rise, in
   a copy of the deck that saves the slicers' inner nodes) and meet again near ground by 90 ps, so the gate-drain
   charge of its pair pulls down the summing node on the side of its decision while the monitor is still deciding.
   In that time the summing node's difference falls from 201 to 146 mV, and the reference's, which only the
   monitor's own pairs kick, from 183 to 153 mV. The threshold therefore lies beyond the reference in the direction
   of the data decision. The reference's DC table does not hold this offset, and the link model carries it from a block run of its own
   (Decision term in the model and balance in the lane, below).

   The offsets below are those of the ``monitor`` deck, each threshold less the reference and less the same
   difference at code 0. ``offset_mv`` is the largest over the listed codes and includes the scale error of row
   ``monitor_gain_match``, while the offsets at codes 8 and 32 carry little of it. The runs are
   ``signoff sim signoff/cliveq.toml monitor --corner tt,ss,ff --samples 0`` and the same with
   ``--at temp=-40,105``, on the committed cells.

   ======  =====  ==========  ===============  ================  ==============  ===============
   corner  temp   offset_mv   codes -8 and 8   codes -32 and 32  code 0          gain_match_pct
   ======  =====  ==========  ===============  ================  ==============  ===============
   tt      25 C   31.05       -16.95, 14.24    -31.05, 26.63     1.38            3.15
   tt      -40 C  66.25       -17.36, 15.05    -32.16, 29.32     1.11            6.85
   tt      105 C  39.30       -14.79, 12.13    -34.25, 26.64     1.47            1.25
   ss      -40 C  80.12       -16.92, 31.26    -37.86, 52.34     -8.45           5.07
   ss      105 C  84.69       -18.69, 19.01    -44.13, 46.33     -3.35           6.57
   ff      -40 C  26.60       -13.99, 13.97    -26.60, 25.83     0.47            7.62
   ff      105 C  23.84       -13.08, 11.64    -23.84, 23.07     0.82            3.05
   ======  =====  ==========  ===============  ================  ==============  ===============

   Offsets and the threshold at code 0 are in mV. The runs cost 110.6, 163.8 and 146.2 CPU s at tt, ss and ff at
   their own temperatures and 241 to 367 CPU s at the temperature ends, on two cores with other simulations
   running on the machine, against 103 to 134 CPU s in the CI sign-off of dd48ca2.

Copy of the data slicer on the reference (attempts 1 to 6 on item ``monitor``)
   A copy of the data slicer in the monitor cell, its pair on the reference, should decide as the data slicer does,
   because at the monitor's balance the reference equals the summing node's difference, and so kick the reference
   alike. Every attempt below kept the monitor's load on the summing node. The tt figures come from a copy of the
   ``monitor`` deck (from attempt 3 on with the first run's guesses held and the first run skipped), and the ss and
   ff figures from ``signoff sim signoff/cliveq.toml monitor`` on the edited cells. These variants were run while
   designing and are not committed, and the cells are unchanged.

   =======  ==========================================================  =========  ==========  ====================
   attempt  change                                                      offset_mv  gain        other runs
                                                                        at tt      at tt
   =======  ==========================================================  =========  ==========  ====================
   1        full-size copy, outputs as committed (1 kohm from 0.25 pF)  150.2      28.7%
   2        as 1, one summer load (500 ohm) on each output              35.4       11.6%
   3        as 2, 32 or 72 fF on each output                            144, 232   none        2 and 4 codes
                                                                                               unbalanced
   4        as 2, outputs at the summing node's common mode (23 sink    201, 167   39, 33%
            halves), without and with 8 fF on each output
   5        as 2, 6 fF on each output                                   28.4       3.4%        ss, 105 C: 96.7 mV,
                                                                                               2 codes unbalanced
   5a       as 5 with 60 fF in place of the 0.25 pF                     37.4       11.4%
   5b       as 5, outputs on the DAC nodes (no resistor or 0.25 pF),    105, 39.3  none, 4.3%  2 codes unbalanced
            with and without 18 fF on each                                                     with 18 fF
   5c       as 5b, 250 ohm on each output                               89.9       18.3%
   6        quarter-size copy, outputs as committed, 4 fF from each     11.2       6.3%        ss, 105 C: 96.4 mV,
            foot of the copy to the reference on its side                                      2 codes unbalanced;
                                                                                               ff, -40 C: 47.4 mV,
                                                                                               14.3%
   6a       as 6 with 8 fF                                              28.7       2.7%
   6b       as 6 with 4 fF more from the clock to each output           232        none        4 codes unbalanced;
                                                                                               ss, 105 C: 280 mV,
                                                                                               4 codes unbalanced
   =======  ==========================================================  =========  ==========  ====================

   A code counts as unbalanced when the monitor never decided both ways during its search, so no gain match is
   printed and ``ref_order_errors`` counts it.

   In attempt 5 the copy's feet followed the data slicer's within 0.03 V, and at code 32 the summing node's
   difference less the reference's stayed within 6 mV of its value before the edge until 100 ps after it, so the
   kick itself was matched. The reference before each edge, however, lay 10 mV (code 32) to 44 mV (code 127) above
   its DC value, because an output's 0.25 pF node (1 kohm to the supply, about 310 ps) has not recovered from the
   previous cycle's charge, which the summing node (500 ohm with about 100 fF) sheds within the cycle. An AC run at
   tt with the clocks low gave each output of attempt 2 1040 ohm at 0.5 GHz and 449 ohm at 3 GHz, against 491 and
   363 ohm on the summing node. The threshold also follows the reference's common mode during the decision very
   closely, so each extra capacitor on an output moved the scale by tens of percent. In attempt 6 the copy's kick
   took the offsets at codes 8 and 32 from 14 to 31 mV down to 5 to 11 mV at tt, but moved them by less than 9 mV
   at ss and 105 C, where two listed codes then did not balance.

   A copy of the data slicer cancels the kick only on an output whose impedance equals the summing node's from a
   few hundred megahertz up, and the reference DAC's 1 kohm loads and 0.25 pF cannot give that while a code still
   settles within a UI. Loads of the summer's 500 ohm keep the full scale only with twice the unit current (about
   0.76 mA more at tt), which was not tried.

Odd latch held by a bench nfet in a transient
   In the ``monitor`` deck a 1 um bench nfet that set the held odd latch in a DC point could only pull the latch's
   high side to 1.26 V in a transient, against the latch's keeper, so the tap stayed on one side for both signs.
   The deck uses 4 um nfets.

Breakpoints of idle pulses
   The ``monitor`` deck's first run, with the clocks held low, took about 69000 time points because the clock,
   window and reset pulses still set breakpoints every 625 ps. Those pulses start after 1 s in the first run and
   are moved to the start for the second.

Decision term in the model and balance in the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The circuit still moves the monitor's threshold towards the data decision (the open item above), so the link model
carries the term, and the lane checks the monitor's balance on each data level against the model's (row
``monitor_balance``, at most 2 codes).

Decision term as a block run
   The model and lane benches run ``rx_dq`` with the even data slicer deciding beside the monitor (module
   ``lane/kick.py``, run ``kick``). The pad is driven through 40 ohm from the summer's DC transfer at the reference
   DAC's threshold of code 64, then of code -64, and a bench search moves the driver against the monitor's decision
   every ``clk_e`` cycle, by 0.2 V halving over ten cycles, as the ``monitor`` deck does. The threshold is the even
   summer's output 25 ps before the last edge, less the DC threshold of the code. At +64 the data slicer decides one
   and at -64 zero, so half the difference of the two is the term (``monitor_kick_v``) and half their sum the part
   common to both (``monitor_kick_common_mv``), which the monitor's own offset does not hold because it is measured
   without the summer. Code 64 lies near the data level at every corner (trained codes 54 to 64). The tap DAC is at
   code 0, nearer the trained taps of 8 to 14 than the deck's full code. On the model bench (``signoff sim
   signoff/cliveq.toml model --corner tt,ss,ff --samples 0 -j 1``, commit 6dd7462 and cf85205):

   ======  ==============  ==================  ===========  ===========================
   corner  term (mV)       common part (mV)    kick run     trained reference of DQ 0
   ======  ==============  ==================  ===========  ===========================
   tt      16.26           3.00                39.9 CPU s   61 (64 without the term)
   ss      39.11           11.07               39.5 CPU s   54 (60)
   ff      11.04           1.20                34.6 CPU s   64 (66)
   ======  ==============  ==================  ===========  ===========================

   The run has 394 MOSFETs and 26 clock cycles. With a 10 ps step ceiling, as the lane's, it gave 16.26 mV at tt,
   against 18.80 mV at 25 ps and 17.42 mV at 50 ps (12712, 9381 and 9287 Newton iterations), so the ceiling is
   kept at 10 ps. The whole model bench cost 518.1, 523.8 and 621.7 CPU s at tt, ss and ff on a machine whose load
   stood at 13 to 15 on eight cores, against 448, 430 and 542 CPU s in the CI sign-off of dd48ca2. Every other
   parameter came out the same to the last digit as in the corner tables of the commit before, so the term moves
   only the trained reference codes.
   The ``monitor`` deck on the same cells (``signoff sim signoff/cliveq.toml monitor --corner tt,ss --samples
   0``), whose tap DAC is at full code, gives half the difference of the offsets at +c and -c of 28.8 and 20.7 mV
   at codes 32 and 96 at tt, and 45.2 and 57.8 mV at ss (``offset_mv`` 31.05 and 84.69 mV), so about 25 and 51 mV
   near code 64 against the block run's 16.3 and 39.1 mV. The term thus depends on the tap DAC's setting as well as
   on the code. The block run keeps the setting nearer the lane's, and the lane's balance row judges the result.

Codes of the lane's monitor check
   The lane's monitor ran L, -L, L+4, -(L+4), L-4 and -(L-4). Most zeros lie in the summer's limit within 0.1 code
   of one level near L, and the rest about 20 codes beyond it, so the zeros' balance is located only to the
   spacing of the codes. On the monitor bits of the lane at tt (below, 10 ones and 9 zeros within reach), with the
   model's decisions standing in for the lane's, steps of 4 read 1.94 codes on the zeros for a lane that matches
   the model and the same for one whose balance lies 2 codes nearer zero. Steps of 2 read 0.94 codes, 1.08 and 0.94
   for shifts of one code either way, 2.73 for 2 codes outwards, and fail 2 codes inwards as not located. These
   come from a script on that run's files that is not committed. ``REF_STEPS`` is
   therefore 2. The segments keep their 17 bits, so the compared span is unchanged.

Balance measurement
   The model (``--lane-monitor``) gives each lane monitor bit's input and threshold on the same noise-free loop as
   the lane's eye, so each bit has its own balance code, and the lane's count of agreeing bits on a level fixes the
   lane's shift from the model's balance to an interval between two bits' own balances (``lane/balance.py``). The
   figure is the larger shift of the two levels, each at the middle of its interval. On synthetic bits
   (``tests/test_lane_balance.py``) a known shift of 1 or 2 codes is found within its interval, the worse level is
   taken in both orders, a term that the model lacks, an offset of 3 codes and a swapped reference fail, and a
   reference that holds its previous code for 8 ns, or settles with a 2 ns time constant, leaves every zero
   agreeing and fails. A lag confined to the first judged bit of a segment (5 ns) moves both levels outwards by
   about a code, and a reference settling with a 1 ns time constant moves the zeros by about a code, and neither is
   caught by this row. The monitor error count catches that hard lag. A direct check of the reference's outputs
   (``refm_p``, ``refm_n``, which the lane composite brings out) at each settle instant is not built.

Balance at tt on the present cells (open, row ``monitor_balance``)
   The lane at tt (``signoff sim signoff/cliveq.toml lane --corner tt --samples 0``) was run on commits 4f75e82,
   ebcd64f and ca02123, with the same trained codes (L of 59) and the same decisions: no monitor bit broke its code's
   rule and the data words held no error. On the ones 4 of the 10 bits within reach agreed, and the lane's balance
   (59.43) lay 0.49 to 0.68 codes beyond the model's (58.84). On the zeros none of the 9 within reach agreed at
   -57, -59 or -61, so the lane's balance lies beyond the codes run, at least 1.97 codes nearer zero than the
   model's (58.92). The first run printed 10.19 codes, the middle of an interval closed only by the zeros beyond
   the summer's limit, about 20 codes out, which is why those bits are now left out. The second run failed the
   bench on the open interval, and signoff then gave none of the lane's rows a figure, so from commit ca02123 a
   balance beyond the codes leaves only its own row without a figure. On that commit every other lane row had its
   figure as in the first run (eye 523.5 mV, model eye 12.9% off, sampling instant 1.74 fine steps from the eye's
   centre, the one row missed). The bench cost 2045.6, 1988.9 and 2022.9 CPU s (the kick run 34.8, 23.9 and 29.7
   s), against 1989 CPU s in the CI sign-off of dd48ca2. The lane was not run at ss or ff.
   The readings point at the model's level of the zeros at the monitor's decision rather than at the term. On
   those zeros the first run's even summer output 25 ps before the clock edge is -311 to -328 mV, and -248 to -275 mV at the
   sampling instant while the slicers fire, against the model's input of -337 mV, which has no compression of the
   summing node. On the ones the same readings are 383 to 395 mV and 305 to 317 mV (one bit 450 and 383 mV)
   against the model's 323 to 344 mV, and there the two balances agree. These readings come from the run's waves,
   read by a script that is not committed.

Sign-off cost
-------------

Sign-off cost by bench, two CI runs
   The two clean-clone CI runs on two cores (``taskset -c 0,1 bash .ci/run`` with an empty HOME) before and after
   the cuts of the block runs, the lane runs, the decks and the deserialisers give each bench's CPU seconds as
   ``tools/cost_table.py`` reads them from the run folders. The whole CI took 6821 s on 51f58fc and 5590 s on
   dd48ca2, against the aim of 3600 s. The ``dqsrx`` deck printed no analysis time on 51f58fc, so its wall time
   with one ngspice a core stands there.

   ==========================  ========  ========  ======
   bench                       51f58fc   dd48ca2   guide
   ==========================  ========  ========  ======
   lane                        5583      4490      2200
   model                       1849      1420      700
   dline                       1678      1779      700
   dqsrx                       999       641
   deser                       577       535
   dfe                         671       472
   monitor                     582       355
   refdac                      175       193
   tapdac                      295       160
   summer                      158       93
   slicer                      149       71
   logic                       47        36
   planted fault               154       124
   total                       12917     10369     5000
   ==========================  ========  ========  ======

   The delay line is most of the ``dline`` and ``dqsrx`` decks, of the strobe sweep and reference block runs that
   the model and lane benches each make, and about two fifths of a lane run's MOSFETs, so its device count is what stands
   between the sign-off and its budget.

Slow DC points at -40 C in the summer and tap DAC decks
   Under signoff's hsa compatibility setting, a lone ``txdrv`` at -40 C failed Newton at every DC point, so the tap
   DAC deck went through gmin stepping at all 642 points. The decks switch the pad drivers off once the pad levels
   are taken, and feed the summer from the deck's own source. A run at -40 C fell from about 190 s to 70 s (tap
   DAC) and from 74 s to 9 s (summer) with the same figures.

DFE deck step ceiling
   A 1 ps ceiling on the time step made each DFE run cost 32 to 58 CPU s. A 5 ps ceiling costs about 11 s and moves
   the settling figures by less than 0.2 ps.

Deck cost
~~~~~~~~~

Every block deck ends with ``rusage time``, so each run's log closes with its own analysis time in CPU seconds.
The figures below are user and system CPU seconds of ``signoff sim`` for one run, the old and new deck run side by
side on the shared machine, and each deck's figures from the same two runs.

.. list-table::
   :header-rows: 1

   * - deck, run
     - CPU s before
     - CPU s after
     - figures before
     - figures after
   * - ``dfe``, ss and 105 C
     - 75.2
     - 36.5
     - settle 527.619 ps (466.057 other way), decision 217.833, latch 70.506, tap DAC 6.247, node 233.033 ps,
       slicer inputs 29.888, -29.918, 29.997, -29.998 mV, tap steps 771.77, 775.87 mV
     - settle 527.598 ps (466.059), decision 217.816, latch 70.506, tap DAC 6.247, node 233.029 ps, slicer
       inputs 29.888, -29.918, 29.997, -29.997 mV, tap steps 771.77, 775.85 mV
   * - ``monitor``, ss
     - 170.3
     - 186.8 (deck unchanged on this path)
     - gain match 6.5747%, 0 order errors, offset 84.687 mV, thresholds 861.79, -846.03, -3.3511 mV
     - the same
   * - ``monitor`` under its planted fault, ss
     - the whole deck, about 170
     - 72.7, first run only
     - not run here
     - 255 order errors
   * - ``tapdac``, ff and -40 C
     - 115.5
     - 73.0
     - range 280.33 mV, steps 4.2798 to 4.6688 mV, common mode 1.5675 V
     - the same
   * - ``refdac``, tt and -40 C
     - 17.4
     - 9.3
     - range 665.52 mV, steps 5.2321 to 5.247 mV, zero split 0.0083 mV, settling 65 uV, 754.01 uA, common mode
       1.4563 to 1.4566 V
     - range 665.56 mV, steps 5.2344 to 5.2446 mV, zero split 0, 754.01 uA, common mode 1.4565 to 1.4566 V
   * - ``slicer``, ss and 105 C
     - 8.2
     - 6.5
     - resolve 216.974 ps (214.989 other edge), clock pin 16.207 fF
     - resolve 216.984 ps (214.994), clock pin 16.204 fF
   * - ``summer``, ff and -40 C
     - 18.7
     - 13.0
     - headroom 93.755 mV, current change 4.2555%, gain 2.5006, common mode 1.5675 V
     - the same, gain 2.5092

Over all runs of a bench (corners, temperature ends and ten ss samples, ``signoff sim signoff/cliveq.toml BENCH
-j 1``) the decks now cost 548 CPU s (``dfe``, 16 runs, before the early stop below), 461 s (``monitor``, three
corners), 288 s (``tapdac``, two runs at a time), 111 s (``refdac``), 61 s (``slicer``) and 49 s (``summer``),
against 1661, 519, 496, 310, 166 and 70 s of wall time in the clean-clone CI sign-off of 1d65b82, where the machine
ran one ngspice a core. The same run's CPU time varied by up to a third with the load of the shared machine, so
the time points are given where a change is small. Every settling figure of the ``dfe`` runs lies within 0.11 ps
of that sign-off's, every resolve time within 0.013 ps, every clock pin charge within 0.032%, and every ``tapdac``
figure is the same. The total, about 1700 CPU s with the planted fault's reruns, stays above the 1000 CPU s that
these decks are planned for, and the ``monitor`` deck's clocked search and the ``tapdac`` deck's cold DC points
are the remaining cost.

Cold DC points under the hsa setting
   Under signoff's hsa setting ngspice solves every point of a DC sweep from the devices' junction guesses, as
   for an operating point, where it otherwise starts from the previous point. A circuit that Newton cannot solve
   from that start takes gmin stepping at every point. Starting groups of nodes from their solution found three
   causes: switched-off pad drivers, whose pre-driver nodes are held by off devices alone and nearly float at
   -40 C; the StrongARM slicers' output inverters in precharge, mostly at ff and -40 C; and the reference DAC's
   output network, whose common mode Newton overshoots. The ``summer`` deck now keeps its pad drivers powered
   with the pads high and starts the slicer's precharge nodes, the pre-drivers and terminations at their rail
   levels and the bias and summer nodes near their levels (``.nodeset``), which took its gmin steps at ff and
   -40 C from 97 to 6. The gain moved from 2.5006 to 2.5092, within the 2.5006 to 2.5098 that the same deck gives
   from other starting points. A nodeset holds Newton in its initialising iterations, and the ``tapdac`` deck's
   642 cold points then cost about twice the CPU time each: 43 s against 20 s at tt and 105 C in side-by-side
   runs, against 128 s to 74 s at ff and -40 C, so the ``tapdac`` deck keeps its switched-off drivers and its
   gmin stepping at ff and -40 C. A block run that sweeps the same cells at DC meets the same causes.

Tap DAC deck input levels
   The ``tapdac`` deck swept every code at five levels of dq: vref, 0.3 V either side of it, and both pad levels.
   Over the sixteen runs of the sign-off of 1d65b82 the smallest range and step always came at vref and the
   largest step and lowest common mode at a pad level, so the two levels beside vref are left out, which takes two
   fifths of the deck's DC points. Every figure of the sixteen runs is unchanged.

Reference thresholds from a DC sweep
   The ``refdac`` deck sweeps its 256 code entries at DC, the code pins driven from the sweep through 50 ohm,
   with the output network and the monitor slicer's precharge nodes started at their levels, so no point needs
   gmin stepping. It replaces a Gear transient of 20 ns a code. At the corners and temperature ends the figures
   agree with the transient's within 0.04 mV, but in the ss mismatch samples the steps differ by up to 0.37 mV:
   the unit sinks' common gate carries about 280 gates of 16 um devices and settles over far more than a dwell,
   so the transient read some codes early. In sample 2 the smallest step read 5.53 mV at 20 ns a code, 5.65 mV at
   100 ns and 5.90 mV at DC, and the transient's own check, the drift over the last fifth of each dwell, saw
   74 uV. The settling figure went with the transient. The ``monitor`` deck's first run still steps its codes
   10 ns apart.

Flip-flop loads in the DFE deck
   The fifteen flip-flops on clk_e and clk_o whose data never reaches the loop (divider, reset synchroniser and
   shift register stages) load the clocks as their own clock inputs: both clock inverters and the gates of the
   eight pass devices, the pass channels held at the levels of a flip-flop holding a zero or a one, in three
   multiplied instances. The three retiming flip-flops on the latch outputs and the two of the strobe stand-in
   stay whole. The stand-ins follow every device of the loop, because the mismatch draws follow the order of
   the devices. The deck also writes the deciding input into its source from the control block without a reset,
   starts the strobe 1 ns earlier and ends each run 1.5 ns after the third edge. A trim pass stops just after
   the third edge and resumes only when the input fits, which cut the time points at tt and 105 C from 3101 to
   2853 and moved no settling figure by more than 0.04 ps. A 10 ps step ceiling would save
   a fifth more but moved the settling by 0.24 ps and the latch time by 0.26 ps, against the 0.25 ps that the
   trim's 0.3 mV tolerance on the 30 mV input allows, so the ceiling stays at 5 ps. The old deck's strobe
   stand-in and the reset synchroniser both drove net sync1.

Slicer deck step ceiling
   The ``slicer`` deck ran at a 2 ps ceiling. A 4 ps ceiling halves its time points and keeps the resolve times
   within 0.02 ps and the clock pin charge within 0.03%. A 5 ps ceiling moved the clock pin charge at ff and -40 C
   by 0.26%.

Planted fault in the monitor deck
   A reference out of order at any code already fails ``monitor_ref_order``, so the deck then prints the count
   from its first run and stops before the clocked search, which is two thirds of its time. Under the fault
   ``monitor_refdac_swapped`` signoff's reruns read 255 order errors at tt, ss and ff, in 52.6, 57.2 and 46.1 s
   of analysis.


Block deck solver and channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``dfe``, ``monitor`` and ``slicer`` decks solve with KLU (``option klu``), and the ``tapdac`` and ``summer``
decks hold each line of the channel as its DC resistance. Every figure of the runs below came out the same to
the last printed digit, with the same time points and trim passes, so only the CPU time changed. Before and
after are ``signoff sim`` runs of copies of the decks at 78b2d71 in a configuration of their own, on the same
cells, made one after the other (``--samples 0 -j 1``, and ``--samples 2`` for the DFE samples), and the CPU
seconds are each log's analysis time. Six to nine other simulations ran on the eight cores meanwhile, so a run's
CPU time moved by up to a third between repeats, and the DFE runs at ss are given twice.

==========================================  ===========  ===========  ============================================
run                                         CPU s        CPU s        figures, the same before and after
                                            before       after
==========================================  ===========  ===========  ============================================
``monitor``, ss                             181.2        110.5        gain match 6.5747%, 0 order errors, offset
                                                                      84.687 mV, thresholds 861.79, -846.03 and
                                                                      -3.3511 mV, 5049 and 8343 time points
``monitor``, first run alone                48.3         45.5
``monitor``, clocked search alone           132.9        65.0
``dfe``, ss and 105 C                       40.4         29.8         settle 527.598 ps (466.059 other way),
                                                                      decision 217.816, latch 70.506, tap DAC
                                                                      6.247, node 233.029 ps, slicer inputs
                                                                      29.888, -29.918, 29.9975, -29.9975 mV, tap
                                                                      steps 771.773, 775.854 mV
``dfe``, ss at -40 and 105 C, samples 1, 2  129.4        121.3        settle 472.313, 527.598, 526.933 and
                                                                      531.150 ps
the same, repeated                          159.1        128.5
the same, a third time                      233.8        196.5
``slicer``, ss and 105 C                    2.86         2.14         resolve 216.98 ps (214.99), clock pin
                                                                      16.204 fF
``tapdac``, ss and 105 C                    12.84        8.88         range 383.3 mV, steps 5.9181 to 6.3818 mV,
                                                                      common mode 1.2735 V
``tapdac``, ff and -40 C                    80.3         44.3         range 280.33 mV, steps 4.2798 to 4.6688 mV,
                                                                      common mode 1.5675 V
``summer``, ff and -40 C                    10.84        6.72         headroom 93.755 mV, current change
                                                                      4.2555%, gain 2.5092, common mode 1.5675 V
==========================================  ===========  ===========  ============================================

KLU in the transient decks
   KLU gave the default solver's Newton iterations at every point of the three transient decks, and about a
   quarter of their time (two fifths of the monitor's) went with it. With KLU the ``monitor`` deck also gave the
   figures of the unchanged deck's earlier runs at tt and ff, in 147.0 and 126.8 s on the busy machine, and
   under its planted fault it read 255 order errors at tt in 38.7 s. The DC decks keep the default solver,
   because each of their sweep points is a cold operating point under signoff's hsa setting, and there KLU cost
   more: 22.68 s against 12.84 s for the ``tapdac`` deck at ss and 105 C, with the same figures. In the third
   pair of DFE runs at ss, made with ngspice's own breakdown (``rusage all``), loading the devices took 34 to 42 s
   a run either way, while reordering, factoring and solving the matrix took 10.7 to 13.8 s before and 5.1 to
   6.2 s after, in the mismatch samples as at the temperature ends.

Channel at DC in the tap DAC and summer decks
   These two decks read the pads at DC only, where a line of the channel is its series resistance: 20 sections
   of 0.15 ohm and the package's 0.1 ohm at each end, 3.2 ohm, since the inductors short the skin branches and
   the dielectric branches end in capacitors. The decks hold three 3.2 ohm resistors in place of the ladder,
   whose 1400 elements took 31 to 45% of each run, and the pad levels came out the same
   (0.775138 and 1.89 V at ff and -40 C). A test computes each line's DC resistance from the channel's netlist
   and compares it with the decks' resistors, so a new channel cannot leave them behind.

DFE trim passes
   At ss and 105 C each direction takes two trim passes and a resumed run. The first pass missed the 30 mV
   input by 4.3 mV in one direction and 0.66 mV in the other, because the other latch moves the deciding node
   through the shared bias, and the second landed within 0.11 mV. A pass costs about a quarter of the run, but
   the first miss is not known before a transient, so the trim is unchanged. The deck's clock pin stand-ins now
   come from the shared clock loads (``flop_clock``, the same devices in the same order), and the two mismatch
   samples gave the same figures. They gave each flip-flop on clk_o its own clock inverters, as the
   deserialiser had before its rows shared one driver (Deserialiser, row clock phases).

Deserialiser flip-flops in the DFE deck
   The deck's deserialiser loads follow the cells of 43556cd. The three flip-flops on the latch outputs are the
   cells' own devices: the even and monitor retiming flip-flops (``rowff``, each on a ``rowclk`` of one on clk_e)
   and the first stage of the odd shift row (``rowff`` on the ``rowclk`` of eight that both shift rows share on
   clk_o), with the cells' 2 fF routes on their outputs. The other seven flip-flops of the shift rows are the
   gates of their pass devices on the shared phases (``pass_gates``, four held at a zero and three at a one). The
   divider (``flop_clock``, one flip-flop at a zero and one at a one), the reset synchroniser and the monitor's
   shift row (``row_clock``) are held as ``deser28_clocks`` holds them. These loads hold 140 MOSFET instances
   against 108, and the deck no longer has a reset source. The loop's devices keep their place and order, so
   every mismatch sample draws the same loop.

   The deck before (a copy of c29d17f in a configuration of its own, on the same cells) and after ran side by
   side, one ngspice each (``signoff sim signoff/cliveq.toml dfe --corner X --samples 0 -j 1``). The CPU seconds
   of ``signoff sim`` for a corner went from 41.0 to 44.5 at tt, 52.4 to 54.3 at ss and 42.4 to 48.3 at ff. The
   run at ff and -40 C repeated from both netlists with ``rusage all`` took 22.7 s before and 21.9 s after, with
   2853 time points in its last transient either way, 9778 and 9676 iterations and 2297 and 2450 equations, so
   these differences lie within the spread of the shared machine. The decision to node times belong to the odd
   to even direction, which is the heavier one in every run.

   ======================  =================  =================  =================
   figure, before / after  tt, -40 C          tt, 105 C          ss, -40 C
   ======================  =================  =================  =================
   settle_odd_to_even_ps   371.805 / 371.439  419.243 / 418.719  472.313 / 471.677
   settle_even_to_odd_ps   322.230 / 322.072  364.320 / 364.085  419.243 / 418.892
   decide_ps               149.537 / 149.453  174.274 / 174.203  195.215 / 195.210
   latch_ps                55.846 / 55.843    56.693 / 56.692    72.239 / 72.240
   dac_ps                  9.033 / 9.012      6.769 / 6.762      8.308 / 8.303
   node_ps                 157.389 / 157.131  181.507 / 181.062  196.551 / 195.924
   slice_up_eo_mv          29.960 / 29.960    29.984 / 29.984    29.849 / 29.849
   slice_down_eo_mv        -29.977 / -29.977  -29.978 / -29.978  -29.885 / -29.885
   slice_up_oe_mv          30.235 / 30.236    30.168 / 30.169    30.075 / 30.076
   slice_down_oe_mv        -30.043 / -30.043  -30.123 / -30.123  -30.014 / -30.015
   tap_step_eo_mv          636.57 / 636.48    663.44 / 663.28    738.63 / 738.35
   tap_step_oe_mv          640.20 / 640.09    668.98 / 668.75    738.66 / 738.26
   analysis time (s)       18.9 / 20.8        17.8 / 18.9        24.0 / 25.4
   ======================  =================  =================  =================

   ======================  =================  =================  =================
   figure, before / after  ss, 105 C          ff, -40 C          ff, 105 C
   ======================  =================  =================  =================
   settle_odd_to_even_ps   527.598 / 526.808  309.738 / 309.521  350.322 / 350.120
   settle_even_to_odd_ps   466.059 / 465.655  263.981 / 263.951  303.640 / 303.603
   decide_ps               217.816 / 217.761  120.290 / 120.151  148.208 / 148.069
   latch_ps                70.506 / 70.505    42.922 / 42.911    45.044 / 45.039
   dac_ps                  6.247 / 6.236      8.355 / 8.340      6.382 / 6.387
   node_ps                 233.029 / 232.306  138.171 / 138.119  150.688 / 150.625
   slice_up_eo_mv          29.888 / 29.888    29.991 / 29.991    29.991 / 29.991
   slice_down_eo_mv        -29.918 / -29.918  -29.999 / -29.999  -29.998 / -29.998
   slice_up_oe_mv          29.997 / 29.997    30.193 / 30.194    30.135 / 30.136
   slice_down_oe_mv        -29.997 / -29.998  -29.995 / -29.996  -29.994 / -29.994
   tap_step_eo_mv          771.77 / 771.53    550.27 / 550.28    568.36 / 568.34
   tap_step_oe_mv          775.85 / 775.48    552.12 / 552.12    571.27 / 571.22
   analysis time (s)       23.6 / 23.5        20.5 / 23.4        17.3 / 19.8
   ======================  =================  =================  =================

   The odd to even settling fell by 0.37 to 0.79 ps at tt and ss and the even to odd by up to 0.40 ps, against 0.03
   to 0.22 ps at ff. The loop did not get faster. The settling time is the first entry into a 5% band around the
   level averaged 1000 to 1200 ps after the decision, and that window lies 400 to 600 ps after the next edges of
   clk_e and clk_o. At those edges the master of a flip-flop on the latch outputs opens onto the latch output that
   steers the tap DAC, the tap current swings by about 60 uA either way, and in the window it is still recovering.
   At ss and 105 C, from netlists of the same runs with the waves written out, the node's approach to the band
   moved by at most 0.10 mV from 200 ps before the clock edge to 600 ps after it (0.005 mV at the crossing), while
   the late level moved by 0.34 mV (the tap current by 0.76 uA of 680 uA). With the node's slope of 0.43 mV/ps at
   the band this predicts 0.76 ps of the 0.79 ps. The tap steps moved with the late levels. Netlists edited by hand
   split the 0.79 ps into 0.43 ps from the ``rowff`` itself in place of a ``dff`` with reset (with the old
   stand-ins and each ``rowff`` on its own driver), 0.15 ps from the new stand-ins and 0.21 ps from the odd stage's
   share of the common shift phases. The even to odd direction moved by 0.36, 0.05 and 0 ps from the same three.
   The same deck with the whole ``deser28`` and ``deser_monitor`` in place of these loads (divider running, capture
   rows and reset included) gave 526.814 and 465.655 ps at ss and 105 C, within 0.006 ps of the deck, in 69.0 s of
   analysis against 23.5 s.

   The ten mismatch samples at ss (``signoff sim signoff/cliveq.toml dfe --corner ss -j 1``, before and after side
   by side) moved alike, by 0.16 to 0.95 ps in the odd to even direction, and sample 4 stays the worst at 541.228
   ps. The decision, latch and tap DAC times of every sample moved by at most 0.094 ps and the slicer inputs by at
   most 0.0004 mV. The whole run cost 288.9 CPU s before and 336.3 s after (311.0 s in a first run of the new
   deck), and the analysis times below are those of the side-by-side runs.

   ======  =====================  =====================  =================  ===============  =================
   sample  settle_odd_to_even_ps  settle_even_to_odd_ps  node_ps            tap_step_oe_mv   analysis time (s)
   ======  =====================  =====================  =================  ===============  =================
   1       526.933 / 526.655      464.976 / 464.608      233.147 / 232.977  786.14 / 785.76  22.3 / 24.1
   2       531.150 / 530.362      465.421 / 465.376      240.210 / 239.446  800.11 / 799.74  20.1 / 21.5
   3       525.070 / 524.303      469.350 / 468.845      229.050 / 228.351  780.70 / 780.33  20.7 / 21.5
   4       541.442 / 541.228      468.196 / 467.778      249.214 / 249.026  774.70 / 774.34  20.1 / 25.4
   5       527.765 / 527.607      471.143 / 471.056      235.385 / 235.217  764.23 / 763.84  21.1 / 27.8
   6       531.416 / 530.768      470.150 / 469.735      236.854 / 236.250  793.79 / 793.49  23.7 / 24.8
   7       528.614 / 527.765      470.215 / 469.843      231.656 / 230.912  788.51 / 788.11  23.3 / 31.6
   8       528.127 / 527.946      471.459 / 471.078      235.420 / 235.274  776.66 / 776.28  23.2 / 30.5
   9       534.720 / 533.858      473.043 / 472.591      239.271 / 238.462  792.90 / 792.52  26.9 / 29.3
   10      533.888 / 532.938      468.022 / 467.752      237.396 / 236.520  782.76 / 782.34  25.7 / 30.5
   ======  =====================  =====================  =================  ===============  =================

Monitor search length
   The clocked search halves its move ten times from 0.2 V. A search of eight moves from 0.05 V would end on the
   same grid of 0.39 mV in ten cycles a code in place of twelve, but at ss the balance at codes -127 and 127 lay
   0.196 and 0.217 V from the first guess, where the summer compresses, beyond the 0.1 V that such a search
   reaches. The search and its nine codes are unchanged.

Delay line deck
   The short ``dline`` deck is unchanged. At tt and -40 C it cost 239.9 s in 7039 time points, 3449 of them at
   its 20 ps ceiling, with a range of 1936.2 ps, a boundary step of 17.32 ps and one edge error. A 40 ps
   ceiling took 5660 points but 250.3 s, 44 ms a point against 34, and moved the range to 1946.0 ps, the
   step to 17.07 ps and the edge errors to 0. The sweep deck's absolute tolerance (1 nA and 100 uV) took 7056
   points and 266.0 s with a step of 17.44 ps. The operating point, which ends in true gmin stepping after the
   dynamic one fails, is 16.0 s of a run. The settings cannot be a period shorter, which would keep every load
   edge's phase: load would be high for 2.5 periods, and the enable, raised two synchroniser edges after load,
   would last half a period to one and a half, less than the whole period that a flip-flop clocked at any phase
   needs. Of the bench's own 136 MOSFETs, the clock split, the divider and the source inverters make the edges
   that the check reads, and the two slicers are the clock split's load.
