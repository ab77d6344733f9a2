Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was shown by a
failing case worked through the plan's own numbers, and the plan was fixed before any block was designed. A second
reading of the plan and the specification added the cases R1 to R3, and a review of the first landed blocks, in
which each failing case was shown by simulation of the committed cells, added L1 to L5. The column "state" says whether the fix and the
test or run that covers it exist in this repository (built) or not yet (pending, with its row in ``signoff/pending``).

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
