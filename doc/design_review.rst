Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was shown by a
failing case worked through the plan's own numbers, and the plan was fixed before any block was designed. A second
reading of the plan and the specification added the cases R1 to R3, and a review of the first landed blocks, in
which each failing case was shown by simulation of the committed cells, added L1 to L5. A review of the landed lane,
logic and model added M1 to M8, from simulations of the committed cells with the loads that ``rx_dq`` puts on the
loop, from the waveforms of a clean-clone sign-off, and from the pending list and the sign-off's costs. A review of
the monitor and loop repair and of the sign-off's cost added M9 to M13. The column
"state" says whether the fix and the test or run that covers it exist in this repository (built) or not yet
(pending or open, with its row in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - DR1
     - The logic clock came from the strobe path, so power-down of the strobe receiver's bias stopped the sequencer
       that had to release it. A coarse code change during the search could also send a runt pulse into the word
       clock divider.
     - serious
     - The logic runs on the free-running controller clock with an asynchronous FIFO. The strobe path has its own
       always-on bias. The coarse mux of dline is thermometer-coded and its code is latched on the delayed strobe's
       low phase.
     - The ``dline`` deck crosses coarse boundaries both ways through the update signal and counts word clock edges
       missed or doubled, and the ``dline_sweep`` deck (a make target) does so for every code (row
       ``strobe_glitch``). The logic steps the strobe code one code at a time. Logic-bench case
       ``wclk_stopped_in_pd`` (word clock stopped during power-down, wake-up within 200 cycles) and the logic's
       self-check cases ``wake_wclk_late`` and ``wake_no_wclk``.
     - built
   * - DR2
     - A failed training still passed the training-time rows, because the time-out came before the budget.
     - serious
     - Time-outs lie above the budgets, and the model bench exits non-zero on the fail status, a time-out or a
       fall-back.
     - Logic-bench cases ``dead_channel``, ``stuck_channel``, ``stuck_channel_zero`` and ``monitor_stuck``, each of
       which must end in the fail status, and a test that the model exits non-zero on the dead-channel parameter
       file in ``tests/cases``.
     - built
   * - DR3
     - The DFE loop was budgeted at a 60 mV slicer input. At 20 mV the loop took 710 ps against 625 ps.
     - serious
     - Loop budgeted at 30 mV (215 ps at ss), slicer designed for 265 ps at 20 mV with an 8/0.25 um input pair
       (20/0.25 um since L1), its load counted on the summing node, VREF at the pad's DC mid-level.
     - ``dfe`` deck at 30 mV at the slicer (rows ``dfe_settle`` and ``dfe_settle_mismatch``).
     - built
   * - DR4
     - The strobe search assumed one passing window, so centring from first to last pass landed near an edge at
       ss, and at ff a window straddling code 0 left two fragments.
     - serious
     - The search measures codes per UI from two edges of the same kind, folds passes modulo one UI and centres
       the whole window nearest mid-range. dline has a range well above one UI at ff.
     - Logic-bench cases ``window_at_code_0_ss``, ``window_at_code_0_ff`` and ``skew_ff_0`` to ``skew_ff_7`` on the
       model's delay tables, each judged against the true centre of the window, and the logic's self-check cases
       with windows straddling code 0.
     - built
   * - DR5
     - The energy figure counted the aggressors, about 13.5 pJ/bit each.
     - serious
     - Aggressors and strobe drivers draw from their own bench supplies, which the figure leaves out.
     - Tests of the energy measurement: a known-answer waveform and its sign. The lane at tt runs with the
       aggressors switching and quiet, compares both runs' words, and prints the difference of energy per bit
       (row ``energy_quiet_delta``, at most 1 pJ/bit).
     - built
   * - DR6
     - A tap DAC used as the monitor reference could not reach the data level, so the LMS error sign stayed +1.
     - serious
     - A separate PMOS reference DAC with 127 units and a sign.
     - The model prints the trained level code at each corner and fails at either end of the range. Because the
       summer's gain of about 3.4 puts the data level near its limit, the full scale was raised to about 1.3 times the
       ones level at the summer output (623 mV at ff and -40 C against 485 mV), and the trained codes lie at 79 to 88.
     - built
   * - DR7
     - Split tap DAC units joined outp and outn through triode switches, so steps doubled above code 40 at ss.
     - serious
     - Each unit is two half-current sources with their own switches. The summing node stays at about 1.15 V or
       more at ss.
     - ``tapdac`` deck at every code with the summer inputs balanced and at +300 mV and -300 mV (rows
       ``tap_range``, ``tap_step``, ``tap_monotonic`` and their mismatch rows). The ``monitor`` deck finds the
       monitor's balance at every reference code on the ``rx_dq`` composite and compares its gain with the even
       summer's there (row ``monitor_gain_match``, missed at full reference), and checks the thresholds' order
       (row ``monitor_ref_order``).
     - built, gain match missed
   * - DR8
     - The codes found on the model did not carry over to the transistors, because the model had no strobe path
       and no txmux.
     - serious
     - The model reads the strobe delay for every code and the pulse response from the txmux input, both from
       transistor runs at that corner.
     - The model samples at the strobe table less the data path's delay, both from the block runs of its bench at
       that corner. The lane runs with the model's codes and prints ``sample_offset_steps`` (row
       ``sample_offset``, one fine step, missed at ff).
     - built, missed at ff
   * - DR9
     - The resistor spread of the kit (-17% to +19%) rules out a +/-10% driver and termination without trim.
     - minor
     - The targets hold at tt and follow the kit's spread at the corners.
     - The lane at ss and ff runs with the corner's real driver and termination (rows ``prbs_errors``,
       ``eye_height`` and ``eye_width`` at every corner).
     - built
   * - R1
     - At ff a delay range of 950 ps holds no whole 440 ps passing window for about 18% of strobe skews, so cold
       training can fail.
     - serious
     - dline is designed for a range of at least two UI at ff.
     - ``dline`` deck (row ``strobe_range``), and the logic-bench cases ``skew_ff_0`` to ``skew_ff_7`` over one UI at
       ff.
     - built
   * - R2
     - The strobe code is changed on the controller clock and latched in every low phase of the delayed strobe,
       so a 63 to 64 step can be captured part way and hold a wrong code for a cycle.
     - serious
     - Capture the code only on an update signal synchronised to the strobe, sent once the bus is stable.
     - The ``dline`` and ``dline_sweep`` decks drive the code bits with up to 200 ps of skew and raise the update
       signal at phases spread over the strobe period.
     - built
   * - R3
     - No bench checks the transistor monitor path, so a swapped reference DAC output or a monitor slicer on the
       wrong clock phase passes every lane row.
     - serious
     - The lane compares the monitor's words with those expected at zero reference and at references beyond both
       data levels, and adds any mismatch to the error count.
     - ``lane`` bench with the monitor path: the reference runs the trained code, 0, +127 and -127 over the
       compared words, and ``monitor_errors`` is added into ``prbs_errors``.
     - built
   * - L1
     - At ss, mismatch sample 8 of the slicer had an input-referred offset near -24 mV, most of it from the
       2/0.15 um latch nfets, so -20 mV was decided as a one. The slicer's sigma was 8 to 10 mV.
     - serious
     - A 20/0.25 um pair at lower overdrive behind a narrower tail, and 4/0.15 um latch nfets. The sigma over 30
       samples at tt fell from 8.89 mV to 3.96 mV.
     - Row ``slicer_resolve_mismatch`` (ten samples at ss). The slicer deck prints ``offset_mv`` for the design-time
       run of 30 samples.
     - built
   * - L2
     - At ss and 105 C the summer's tail left saturation with the pad at its DC low (0.713 mA against 0.841 mA at
       the DC high), so the summer limited asymmetrically.
     - serious
     - The summer makes its own tail gate at low overdrive, with a 56 x 8/1.5 um tail and a 40 um pair.
     - ``summer`` deck at the pad's DC high and low (rows ``summer_tail_headroom``, ``summer_tail_change``,
       ``summer_gain``, ``summer_common_mode``), and the ``tapdac`` deck at the DC high and low as well as +/-300 mV.
     - built
   * - L3
     - The deserialiser check aligned at the best of every offset, so a word boundary that moved still passed.
     - moderate
     - The check holds each word to its designed boundary. The divider takes its reset through two flip-flops on
       clk_o, because a release near a clk_e edge moved the word clock by one edge.
     - ``deser`` deck cases with late data and with reset released near a clk_e edge, and the checker's tests with
       a stream one bit late, words shifted by a word and swapped even and odd streams.
     - built
   * - L4
     - The trace is 40 ohm only as its high-frequency limit, and its in-band impedance and delay were not stated.
     - moderate
     - The model is kept, and the figures are stated beside the loss.
     - ``channel_z`` deck, printing the impedance and group delay at 100 MHz and 800 MHz.
     - built
   * - L5
     - ``make test`` failed in a fresh shell for want of pytest, the lane's energy could lose its sign with every
       test passing, and the DR5 comparison would have run a whole lane inside ``make test``.
     - moderate
     - The make targets build the Python environment they need, the energy measurement refuses a zero or negative
       energy, and the comparison moved into the lane bench.
     - ``make test`` on a clean clone in a fresh shell, the energy sign tests, row ``energy_quiet_delta``.
     - built
   * - M1
     - The DFE deck measured the lighter loop. In ``rx_dq`` the odd latch drove two tap DACs and the even one only
       one, and with those loads the loop at ss and 105 C took 558 to 567 ps, 578 ps with mismatch.
     - serious
     - The deck measures both directions with every load that ``rx_dq`` puts on the latch and the summing node,
       clocks through ``clksplit``. The tap DAC's steering pairs are driven straight from the latch, and the summer's
       loads went from 700 to 500 ohm with the DAC unit scaled to keep the tap range.
     - ``dfe`` deck, rows ``dfe_settle`` and ``dfe_settle_mismatch`` on the heavier direction, and the project row
       ``dfe_settle_schematic`` (560 ps with mismatch at ss). The deck prints both directions and the time split.
     - built
   * - M2
     - The monitor did not see the data slicer's signal. The reference DAC hung about 0.85 pF on the monitor's own
       summing node (a -3 dB point of 251 MHz), and the model's monitor was the even data summer less a DC level.
     - serious
     - The monitor slicer sits on the even summing node, with a second cross-wired input pair on a static
       reference from the reference DAC's own loads. The third summer and its tap DAC are gone, and the model's
       monitor decides on the even summer's output with the monitor slicer's own offset and noise.
     - ``monitor`` deck (rows ``monitor_gain_match``, ``monitor_ref_order``), ``refdac`` deck, the lane's monitor
       check at codes either side of both data levels, the model's ``link_monitor`` test.
     - built, gain match missed at ss, ff and tt at -40 C, and a decision-dependent offset of the monitor open
   * - M3
     - The loop's wiring was under-counted, with no wire load on the tap DAC's outputs and steering nets or on the
       slicer inputs.
     - serious
     - Wire loads on every net of ``summer``, ``tapdac``, ``slicer``, ``mslicer`` and ``srlatch`` from a floorplan
       sketch of the loop (``doc/loop_floorplan.rst``), which the layout will follow.
     - ``dfe`` deck on those loads.
     - built
   * - M4
     - The monitor's tap DAC and the even tap DAC both followed the odd decision, so their mismatch moved the
       monitor's threshold with d(n-1), which sign-sign LMS correlates with.
     - moderate
     - Gone with the repair of M2, which leaves the monitor no tap DAC of its own.
     - ``refdac`` deck, rows ``refdac_monotonic_mismatch`` and ``refdac_step_mismatch``.
     - built
   * - M5
     - The sign-off does not fit a two-core CI (about 12000 CPU s before the extracted blocks and the flow).
     - serious
     - A cost budget per bench, the strobe table by superposition, reference thresholds from DC points, the
       logic's engines shared.
     - ``.ci/run`` under ``taskset -c 0,1``, each bench's CPU time in the README.
     - open (``ci-runtime``, ``model-cost``, ``lane-runtime``). The strobe table is built from the line's taps and
       fine steps with a superposition check, the reference thresholds come from a DC sweep, the decks solve with
       KLU and the deserialisers stand as their clock pins where they are only loads. CI on two cores took 93
       minutes on dd48ca2 (114 on 51f58fc), and the sign-off's runs add up to 10369 CPU s; a lane run still costs
       about 700 to 800 CPU s, because ngspice loads every device at every iteration whether it switches or not
   * - M6
     - ``strobe_step`` and ``strobe_glitch`` are judged outside CI, because stepping every code costs 51 CPU
       minutes a run.
     - serious
     - A delay line that is cheap to simulate, and every code stepped both ways in CI.
     - Rows ``strobe_step`` and ``strobe_glitch`` in CI.
     - open (``dline-cost``). Clocking the flip-flops only on a change cost more than it saved, since the cost
       follows the device count, and a line of 400 MOSFETs with one set of code latches failed at ss. The
       every-code deck runs outside CI (``make dline-sweep``)
   * - M7
     - The summing node dips as a slicer fires (956 mV at the clock edge and 716 mV 49 ps later in the tt lane),
       so a reference pair that is not compressed alike scales the monitor's threshold.
     - moderate
     - Each reference output reaches the monitor's reference pair through 1 kohm from a node held by 0.25 pF, so it
       takes one pair's charge as the summing node takes two into 500 ohm, and the threshold is measured at the
       monitor's decision with the data slicer deciding beside it.
     - ``monitor`` deck, row ``monitor_gain_match`` at the monitor's decision in transient.
     - built, row missed at ss, ff and tt at -40 C
   * - M8
     - clk_e's phase moved by about 37 ps over the compared bits at ss. The strobe drivers start from static
       opposite levels, and the channel's slow tail turns that step into a differential offset at the pads that
       decays with about 19 ns, which moves both pad crossings.
     - serious
     - Each strobe pad reaches the receiver's gate through a 100 fF MIM and a resistive divider, which passes the
       edges and a tenth of the slow offset.
     - The lane prints ``strobe_phase_drift_ps`` and ``strobe_phase_drift_steps`` over the compared bits, with the
       project row ``strobe_phase_drift`` (one fine step) at every corner.
     - built
   * - M9
     - The monitor's threshold moved with the data decision beside it. The even data slicer's pair kicks the summing
       node that the monitor's signal pair sees and nothing kicks the reference pair, so the threshold lay beyond
       the reference by 31 mV at tt, 66 mV at tt and -40 C and 85 mV at ss, of the decision's sign. The scan's
       opening read twice that short and the level adaptation settled about 14 codes from the model's.
     - serious
     - Cancelling the kick in the circuit was tried with a copy of the data slicer on the reference in nine
       variants, none of which held at every corner (design notes, Monitor path). The model and lane benches now
       measure the term in a block run of ``rx_dq`` at codes 64 and -64 (``monitor_kick_v``), and the link
       model's monitor carries it. The lane finds the monitor's balance on each data level from its decisions at
       the trained level code and two codes either side, and compares it with the model's on the same bits.
     - Project row ``monitor_balance`` in the lane at every corner; ``tests/test_lane_kick.py``,
       ``tests/test_lane_balance.py`` and the model's ``link_monitor_kick`` test.
     - open (``monitor``, ``monitor_balance``). The term is carried by the model, the circuit still has it, and
       the balance of the zeros at tt lies beyond the codes run, nearer zero than the model's
   * - M10
     - The strobe receiver had no defined state at rest, and its input network turned a late first pad crossing
       after idle into an early clk_e edge (68 ps at tt).
     - serious
     - An idle clamp in the receiver takes the pads' common mode through 20 kohm and 35 fF from each pad, and a
       comparator against 0.86 VDD switches three times the main tail's current into the inn side while the pads
       idle at VDDQ, so the output rests low and the preamble's end makes the first rising edge. The switch's gates
       swing rail to rail, so no clamp current reaches the receiver while the strobe runs.
     - The ``dqsrx`` deck's idle case (``benches/dqsrx_idle.py``, ``tests/test_dqsrx_idle.py``) with rows
       ``strobe_idle_edges``, ``strobe_idle_lost_added`` and ``strobe_first_edges`` at every corner and both
       temperature ends, and the same with ten mismatch samples at ss.
     - open (``strobe_idle_lost_added``, ``strobe_first_edges``, the mismatch rows). No edge during the idle at any
       point, but the clamp comes on late at the postamble's end at ff and adds two edges, the first edges lie 13
       to 18 ps beyond the pads' own plus a fine step (108 ps at ss and -40 C), and one mismatch sample's strobe
       driver does not start at idle in the deck
   * - M11
     - A controller reset set the strobe code to 0 with the update high, so the line jumped from its trained code
       to 0 in one update and gave a close pair of clk_e edges.
     - moderate
     - A controller reset holds the code and drives the update low, and the update rises on the held code after
       release. Only the power-on reset ``por_n`` clears the code. The re-search counts 17 words a code and
       settles a centre between two codes by the bit errors beside each edge.
     - Logic-bench cases ``reset_while_running_tt`` and ``reset_while_running_ff`` (largest code change under the
       update at most one code; both failed with jumps of 75 and 71 codes on the old logic), the self-check case
       ``reset_holds_code`` and the Icarus reset test.
     - built
   * - M12
     - The DFE deck judged the loop against an ideal 50% clock, while the strobe path places clk_o 616 to 651 ps
       after clk_e, so one direction's real window is as short as 599 ps.
     - moderate
     - The ``dfe`` deck clocks its loop through a strobe receiver and the delay line's signal path at code 64
       (``benches/line_path.spice``, which places clk_o within 0.8 ps of the whole line, ``make line-path``), and
       prints each direction's window and margin.
     - Project rows ``dfe_margin`` (both temperature ends) and ``dfe_margin_mismatch`` (ten samples at ss), at
       least 62.5 ps.
     - built, the deck's cost open (``dfe-cost``)
   * - M13
     - Stepping every delay code both ways costs about 3000 CPU s a run, so rows ``strobe_step`` and
       ``strobe_glitch`` could not both be judged in CI.
     - serious
     - The ``dline`` deck builds the line's own tables (every tap from the tap nodes, fine codes 0 to 7 on tap 0
       through clk_e) and checks 13 settings against them within 5 ps, and ``strobe_step`` is judged on the
       tables. The every-code sweep is the make target ``dline-sweep``, run on the final line at all six points.
     - Row ``strobe_step`` in CI at every corner and both temperature ends; ``make dline-sweep`` recorded in the
       design notes; ``tests/test_dline_check.py``.
     - built for ``strobe_step``; ``strobe_glitch`` open, met by the sweep outside CI at all six points, with
       three recorded attempts at a CI-sized sweep
