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
   one-tap DFE removes only h1, so the residual tail is part of every eye figure.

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
   With a 10/0.25 um pair the tail node sat at 0.21 V. A 16 um pair raised it to 0.27 V, 70 mV above the tail's
   saturation voltage.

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
   down. The unit devices carry ``mult=`` as well.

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

Slicer decision wrong in one mismatch sample (attempt 1 on ``slicer_resolve_mismatch``)
   In the sign-off run, sample 8 at ss decided a -20 mV input as a one right after a +20 mV decision, so the bench
   found no crossing of outp. The outputs were still rising from the previous decision when the next evaluation
   began, because the regeneration nodes reset through 1 um pfets and the outputs rise through 1.5 um pfets. Doubling
   both (2 um and 3 um) let the outputs reach the rail before the edge, but the sample still decided a one at -18 mV,
   so the offset of that sample exceeds 18 mV and reset speed is not the whole cause. The cells were left as they
   were. The likely cause is the mismatch of the 2/0.15 um regeneration pair and 1.5/0.15 um pfets, which the input
   pair's gain does not divide down enough at ss. An earlier ``signoff sim`` of the same bench gave 231 ps for its
   sample 8, and the reason for the difference between the two runs is not found yet.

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

Lane runtime
   With KLU and a 10 ps largest step the lane runs at about 3.8 CPU s a UI with a stand-in strobe path, not the
   1 s a bit that was planned, so a lane corner is expected to take 17 to 21 minutes once the transistor strobe path
   is in.
