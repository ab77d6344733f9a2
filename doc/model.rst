Link model
==========

The link model is a bit-by-bit simulator in C++ around the Verilated byte-lane logic. It sends PRBS7 on eight DQ
bits, builds each bit's pad voltage from the pulse responses of that corner, passes it through the summer's DC
transfer and pole, samples the result at the strobe path's delay less the data path's, and hands the decisions to the logic in the deserialiser's word format. The logic's
codes are applied back as the hardware would take them. The model's sources are in ``model/``, and it is built
with CMake into ``build/model``.

Parameters
----------

The ``model`` bench simulates the blocks at its corner and writes their results to ``params.txt`` in its run
folder, which the model reads. The file is plain text. Each line holds a name and one value or a row of values,
separated by blanks, and lines beginning with ``#`` are comments. Pad voltages are single-ended, every other
voltage is differential at the summer output, and times are in seconds from the clock edge that launches the bit
or the strobe edge.

.. list-table::
   :header-rows: 1

   * - name
     - values
     - meaning
   * - ``corner``
     - 1
     - corner name
   * - ``ui_s``
     - 1
     - unit interval
   * - ``vdd_v``, ``vref_v``
     - 1 each
     - supply and the VREF used in the block runs
   * - ``pulse_step_s``
     - 1
     - time step of the pulse responses
   * - ``pulse_victim_v``
     - n
     - summer output for one isolated one on the victim over its level with every bit zero, tap at code 0,
       from the launching clock edge on. It sets the summer's pole (see Summer).
   * - ``pulse_aggressor_a_v``, ``pulse_aggressor_b_v``
     - n each
     - summer output for one isolated one on either aggressor, victim at zero. The link does not use them.
   * - ``summer_zero_v``
     - 1
     - summer output with every bit zero, tap at code 0
   * - ``pad_zero_v``
     - 1
     - pad voltage with every bit zero
   * - ``pad_victim_v``
     - n
     - pad voltage for one isolated one on the victim over ``pad_zero_v``, from the launching clock edge on, on the
       time steps of the summer pulses
   * - ``pad_aggressor_a_v``, ``pad_aggressor_b_v``
     - n each
     - pad voltage for one isolated one on either aggressor, victim at zero
   * - ``summer_input_v``
     - m
     - pad voltage less VREF, rising, at which the summer's DC transfer is given
   * - ``summer_output_v``
     - m
     - summer output at each of those inputs, tap at code 0
   * - ``tap_swing_v``
     - 64
     - summer output with the previous decision 0 less that with the previous decision 1, for each tap code
   * - ``ref_level_v``
     - 256
     - threshold of the monitor for each reference code (bit 7 the sign), as the reference DAC's differential
       output (``refp`` less ``refn``) at DC on its own loads. The monitor slicer balances where its signal pair's
       input equals its reference pair's, so this is the threshold at the even summer's output.
   * - ``strobe_delay_s``
     - 128
     - delay from the clock edge that launches a rising DQS edge to the rising edge of ``clk_e``, for each strobe code
   * - ``clk_o_offset_s``
     - 1
     - rising edge of ``clk_o`` less that of ``clk_e``
   * - ``slicer_offset_v``
     - 1
     - input-referred offset of the data slicer without mismatch
   * - ``slicer_resolve_s``
     - 1
     - clock edge to decision for a 20 mV input
   * - ``slicer_tau_s``
     - 1
     - regeneration time constant, so that an input v resolves at
       ``slicer_resolve_s + slicer_tau_s * ln(0.02 / |v|)``
   * - ``slicer_sample_offset_s``
     - 1
     - sampling instant less the clock's rising crossing of VDD/2
   * - ``slicer_aperture_s``
     - 1
     - width of the rectangular window with the same 10% to 90% rise as the slicer's sensitivity to an input step
   * - ``latch_delay_s``
     - 1
     - SR latch delay from the slicer's output to the tap DAC's switch
   * - ``tap_settle_tau_s``
     - 1
     - time constant of the summing node after a tap switch, as its 5% settling time from the latch output divided by
       ln 20
   * - ``noise_v_rms``
     - 1
     - rms noise at the summer output from ``.noise`` from 1 MHz to 20 GHz, pad termination, summer and tap DAC
       included and the channel left out, so the figure errs high
   * - ``monitor_offset_v``
     - 1
     - input-referred offset of the monitor slicer without mismatch: its balance with the reference DAC at code 0,
       found as ``slicer_offset_v`` is, less ``ref_level_v`` at code 0
   * - ``monitor_kick_v``
     - 1
     - shift of the monitor's threshold towards the even data decision beside it, from ``rx_dq`` with the data slicer
       deciding on the shared summing node. A bench search moves the pad against the monitor's decision every
       ``clk_e`` cycle until it balances at codes +64 and -64, near the data level, where the data slicer decides
       one and zero. The threshold is the even summer's output 25 ps before the last edge less ``ref_level_v`` of
       the code, and the term is half the difference of the two codes' thresholds, so their common part (printed
       as ``monitor_kick_common_mv``) drops out. The tap DAC is at code 0.
   * - ``monitor_noise_v_rms``
     - 1
     - rms noise at the monitor's decision, ``noise_v_rms`` and the reference DAC's differential output noise at
       full scale over the same band added in power. At full scale the bias's noise reaches the output through every
       unit, so the figure errs high.
   * - ``bias_wake_s``
     - 1
     - time from the release of power-down until the DQ path's bias is within 1% of its final value

The random jitter of the sampling clock is an assumption of the model and not a block result. Its sigma and the
seeds are options of the model and are printed with every estimate.

Link
----

Each of the eight DQ bits sends PRBS7 (x^7 + x^6 + 1, the generator of ``lane/prbs.py``) at its own offset in the
period, and bit n of every DQ is launched at n UI. The two aggressors of a DQ are its neighbours in the byte. DQ 0
and DQ 7 each have one neighbour outside the byte, which sends PRBS7 at an offset of its own. Aggressor a is the
lower neighbour and aggressor b the upper one. Stream s (DQ 0 to 7, then the neighbours below and above the byte)
starts at offset 47 s modulo 127, so bit n of stream s is bit n + 47 s of the period.

The transistor lane carries DQ 3, an inner bit whose aggressors are DQ 2 and DQ 4. It takes the three offsets from
the codes file (see Codes file), and sends bit n of each stream at n UI as the model does, so both carry exactly the
same bits on the victim and both aggressors.

Summer
~~~~~~

The pad is linear (driver, channel and termination), so the pad voltage of a DQ is the sum of the pad pulses of
every bit that is one::

   pad(t) = pad_zero_v + sum over k of [ b(k) p_victim(t - k UI) + a(k) p_a(t - k UI) + c(k) p_b(t - k UI) ]

where b, a and c are the bits of the victim and its two aggressors and p are the pad pulses. The pulses are
interpolated linearly between their samples and are zero outside them. The summer limits, because its tail
current of about 0.8 mA flows into loads of about 500 ohm, and with every bit zero it is already saturated. Its
output is therefore not a sum of its own pulses. The model takes pad(t) - ``vref_v`` through the DC transfer
(``summer_input_v`` to ``summer_output_v``, linear between points and held beyond the ends), and then through one
pole of time constant ``summer_tau`` at the summing node::

   v(t) = pole(transfer(pad(t) - vref_v)) + tap(t) + n

The tap current adds linearly at the resistive loads, so the tap term follows the limiter. It is +tap_swing_v/2
after a decision of 0 and -tap_swing_v/2 after a decision of 1, at the present tap code. The noise n is Gaussian
with ``noise_v_rms`` and is drawn once a decision.

Every stream repeats after one PRBS7 period, so v(t) less the tap and noise is computed once for each DQ over one
period, on a grid of whole steps per UI no coarser than ``pulse_step_s``, in the pole's periodic steady state. The
pole is integrated exactly for an input that is linear between grid points, and v(t) is interpolated linearly on
the grid.

``summer_tau`` is fitted when the parameter file is read. The chain's response to the isolated one
(``pad_zero_v`` + ``pad_victim_v`` through transfer and pole, starting from the settled level with every bit
zero) is compared with ``summer_zero_v`` + ``pulse_victim_v`` on the pulse's own samples, over the span in which
``pulse_victim_v`` is at least 2% of its peak. The time constant with the lowest rms error is found on a
logarithmic grid from a tenth of ``pulse_step_s`` to two UI and refined by golden-section search. The file is
refused, naming it and the error, when the rms error exceeds 10% of the pulse's peak, because the chain then does
not describe the block runs. A file whose victim pulses are zero on the pad and at the summer (a dead channel)
has nothing to fit, and ``summer_tau`` is set to ``pulse_step_s``.

Sampling
~~~~~~~~

The even summer's tap follows the odd slicer and the odd summer's tap the even slicer. A new decision reaches the
tap DAC ``latch_delay_s`` after its slicer has resolved, and the summing node then moves towards the new value
with the time constant ``tap_settle_tau_s``.

The DQS rising edges are launched with the even bits, so ``clk_e`` edge m lies at
2 m UI + ``strobe_delay_s[code]`` + skew, and ``clk_o`` follows it by ``clk_o_offset_s``. The sampling instant is
the clock edge plus ``slicer_sample_offset_s``. Both parameters come from transistor runs of the strobe and data
paths at the same corner, so the instant is the strobe path's delay less the data path's. Every edge has Gaussian
random jitter of the stated sigma, and the strobe-to-data skew is an option.

The data slicer averages the summer output over five points spread across ``slicer_aperture_s`` and decides
sign(v - ``slicer_offset_v``). It resolves after ``slicer_resolve_s`` + ``slicer_tau_s`` ln(0.02 V / \|v\|). When
that is too late for the latch to switch the opposite tap before the next sampling instant, the decision is drawn
at random and the tap switches at that instant. The monitor slicer sits on the even summer's output beside the even
data slicer and sees the same input, tap and aperture included. On every ``clk_e`` edge it decides
sign(v - ``ref_level_v[code]`` - ``monitor_offset_v`` - ``monitor_kick_v`` s + n), where s is +1 when the even data
slicer beside it decides one on that edge and -1 when it decides zero, and n is Gaussian with
``monitor_noise_v_rms`` and is drawn apart from the data slicer's. The term s moves the threshold towards the data
decision, because the data slicer's input pair kicks the summing node that the monitor's signal pair sees and not
its reference pair. The level adaptation therefore settles ``monitor_kick_v`` short of the data level, as in the
transistors.

Words and codes
---------------

The deserialiser's words are built as the hardware delivers them. ``wclk`` rises on every fourth ``clk_e`` edge
and falls two edges later. A data word holds the even and odd decisions of four strobe periods, bit 0 the oldest,
and a monitor word holds the four monitor decisions, bit j on data position 2j. A word is put on ``dq_word`` and
``mon_word`` at a falling edge of ``wclk`` and is taken by the logic at the next rising edge.

``clk_ctl`` runs at 100 MHz with a phase of its own (3.1 ns), and the edges of both clocks are advanced in time
order with the logic evaluated at each. The logic's outputs are applied as follows:

.. list-table::
   :header-rows: 1

   * - output
     - taken by the link
   * - ``tap_code``, ``ref_code``
     - at once, from the next decision on
   * - ``dly_code``
     - only while ``dly_load`` is high. ``dly_load`` passes three flip-flops clocked by ``clk_e``, and the code on
       the bus is taken at the next ``clk_o`` edge, so a code takes effect 2.5 to 3.5 strobe periods after
       ``dly_load`` rises.
   * - ``pd``
     - data and monitor decisions are random while ``pd`` is high and for ``bias_wake_s`` after it falls

The strobe keeps running in power-down, because its path has its own bias. The logic bench also has a case in which
the strobe, and with it ``wclk``, stops while ``pd`` is high and starts again 100 ns after ``pd`` falls.

Running the model
-----------------

``make model`` configures and builds ``build/model`` with CMake and Verilator (``-O2``). The RTL is read from
``rtl/``, top ``bytelane``.

``cliveq_model --params FILE --out DIR`` resets the logic, runs cold training, clears the PRBS counters and runs
the PRBS check at the trained codes, puts the lane to sleep for 300 cycles, and runs the fast wake-up. It then
prints the figures below as ``name = value`` lines. Every random stream (noise, jitter, coin tosses) starts from
the seed, so a run is repeatable.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--jitter-ps S``
     - 2
     - rms random jitter of every sampling edge, in ps
   * - ``--skew-ps T``
     - 0
     - strobe-to-data skew added to every clock edge, in ps
   * - ``--seed N``
     - 1
     - seed of the noise, jitter and coin tosses
   * - ``--prbs-cycles N``
     - 2000
     - controller cycles of the PRBS check
   * - ``--sleep-cycles N``
     - 300
     - controller cycles between the sleep and wake commands
   * - ``--trace``
     - off
     - writes ``trace.csv`` (time in us, phase, strobe code on the bus and in the line, tap and reference codes,
       ``pd``, ``busy``, ``done``, ``fail``) at every change
   * - ``--scan``
     - off
     - runs the logic's margin scan after the PRBS check and writes ``scan_map.csv`` (strobe code, signed
       reference code, monitor errors)
   * - ``--scan-dq``, ``--scan-dly``, ``--scan-dly-step``, ``--scan-ref``, ``--scan-ref-step``, ``--scan-log2``
     - 0, 0:127, 4, -127:127, 8, 7
     - scan settings, written to ``SCAN_CFG``, ``SCAN_DLY``, ``SCAN_REF`` and ``SCAN_STEP``
   * - ``--lane-dq I``, ``--lane-bits FIRST:LAST``
     - off
     - prints ``lane_eye_height_mv`` for DQ I over bits FIRST to LAST - 1, and adds it to the codes file
   * - ``--lane-monitor FILE``
     - off
     - with ``--lane-dq``, writes ``lane_monitor.txt`` for the bits and signed reference codes listed in FILE, one
       pair a line (see Lane monitor bits)

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``jitter_rms_ps``, ``noise_rms_mv``, ``monitor_noise_rms_mv``, ``monitor_kick_mv``, ``skew_ps``, ``seed``
     - the assumptions of every estimate in the run
   * - ``summer_tau_ps``, ``summer_fit_rms_mv``
     - the fitted pole of the summer and the rms error of the fit
   * - ``ones_level_low_mv``, ``ones_level_high_mv``
     - lowest and highest summer output with every victim bit one and the aggressors at zero, through the chain
       over 64 phases of the UI. A linear pad gives two nearly equal values.
   * - ``cold_train_us``, ``cold_train_cycles``
     - from the cycle that writes ``cold`` to the cycle that sees ``busy`` low with ``done``
   * - ``retrain_us``, ``retrain_cycles``
     - from the cycle that writes ``wake`` to the cycle that sees ``busy`` low with ``done``, so the wake-up's
       check of 256 bits is included
   * - ``strobe_code``, ``ui_codes``, ``tap_code_i``, ``ref_code_i``
     - trained codes of every DQ (reference signed) and the codes per UI that the search measured
   * - ``ideal_tap_code``, ``post_cursor_mv``
     - the first post-cursor as the summer passes it, and the tap code whose ``tap_swing_v`` is nearest it
       (see below)
   * - ``post_cursor_ones_mv``, ``post_cursor_zeros_mv``
     - the first post-cursor on ones and on zeros, whose mean is ``post_cursor_mv``
   * - ``lms_tap_error_codes``, ``lms_worst_dq``
     - largest \|trained tap - ideal tap\| over the eight DQ, and the DQ where it occurs
   * - ``eye_height_mv``, ``eye_width_ui``, ``eye_worst_dq``
     - noise-free eye at the summer output, the worst over even, odd and the eight DQ
   * - ``timing_margin_ui``
     - bathtub width at an error rate of 1e-12, the worst over even, odd and the eight DQ
   * - ``prbs_errors``, ``prbs_bits``
     - the logic's PRBS counters over the check, summed over the eight DQ (``WORDS`` times 16 bits a DQ)
   * - ``link_bit_errors``, ``link_bits``
     - the same check made by the model on its own decisions against the bits sent
   * - ``scan_points``
     - points of the margin scan, with ``--scan``
   * - ``lane_eye_height_mv``
     - noise-free eye of one DQ over the transistor lane's bits, with ``--lane-dq`` (see Codes file)

The first post-cursor is measured at the trained sampling instants without tap or noise, over one PRBS7 period
of every DQ on both phases, aggressors included. The summer output at each instant is sorted by the bit sampled
and the bit before it. The post-cursor on ones is the mean output for a one after a one less that for a one after
a zero, and the post-cursor on zeros is the same for a zero. Because the summer limits, the two can differ, and
one tap code serves both bit values and both phases, so the ideal code is taken from their mean. Note that the
logic's LMS updates on the even ones only, so when the two differ its code settles nearer the post-cursor on
ones.

The command exits with status 1, naming the cause on standard error and printing no training time, when cold
training or the wake-up ends in the fail status, falls back to cold training, or neither finishes nor fails
within 20000 cycles (8000 for the wake-up). It also exits with status 1 when a trained reference code has a
magnitude of 0 or 127, because the monitor then never reached the data level. A parameter file that cannot be read
or that breaks the format exits with status 1 and names the file and line. A file that lacks a name, for example
one written before the pad pulses and the DC transfer were added, exits with status 1 and names every missing
name, and a file on which the summer's fit fails exits with status 1 and gives the fit error. A bad option exits
with status 2.

Figures
-------

The eye is measured as in ``lane/eye.py``. The model runs the even and odd loop without noise at the trained codes
over one PRBS7 period of every DQ, each slicer deciding on its own summer and switching the other summer's tap.
The summer output is folded from one UI before to one UI after each sampling instant, on 257 points. The bit of a
folded segment is the one whose own pulse is largest at the instant. The opening at each point is the lowest one
less the highest zero. The height is the opening at the instant and the width is the span of positive opening
around it.

The bathtub uses the same fold on a grid of at most a quarter of the jitter sigma. At each offset the error rate
is the mean over the folded bits of Q(margin / ``noise_v_rms``), where the margin is the summer output less
``slicer_offset_v``, signed by the bit. This rate is averaged over a Gaussian of the jitter sigma in time. The
timing margin is the width of the run of offsets around the instant whose rate is at most 1e-12, with its ends
interpolated on the logarithm of the rate. Any rate from the model is an estimate that holds only for the stated
noise and jitter.

Margin maps and training trace
------------------------------

``make plots`` runs the model at each corner on ``tests/cases/params_*.txt`` with the scan over every strobe code
and every second reference code of DQ 0 (128 monitor decisions a point), and once at tt with ``--trace``.
``lane/plots.py margin`` draws the map against the strobe table's delay and the reference table's threshold, marks
the trained point, and prints the opening, which is the error-free run through the trained strobe code and the
reference nearest 0 mV. It fails on a point where the words stopped, a grid with a missing or repeated point, an
opening closed at the trained code or cut by the end of the scan, and a run at another corner than its parameter
file. ``lane/plots.py trace`` draws the strobe, tap and reference codes against time through cold training with the
phases marked, and fails when its end differs from the printed ``cold_train_us``.

Codes file
----------

After a run that trains and wakes up, the model writes ``codes.txt`` in its output folder, in the format of the
parameter file. The lane bench reads its codes and pattern from this file and never from the printed figures. A
run that fails writes no codes file.

.. list-table::
   :header-rows: 1

   * - name
     - values
     - meaning
   * - ``strobe_code``
     - 1
     - trained strobe code of the byte
   * - ``tap_code``
     - 8
     - trained tap code of DQ 0 to 7
   * - ``ref_code``
     - 8
     - trained reference code of DQ 0 to 7, signed
   * - ``pattern_offset``
     - 10
     - PRBS7 offset of each stream, DQ 0 to 7 and then the neighbours below and above the byte
   * - ``lane_dq``, ``lane_bits``
     - 1, 2
     - with ``--lane-dq``, the DQ and the first and one past the last bit of the lane's eye
   * - ``lane_eye_height_v``
     - 1
     - with ``--lane-dq``, the eye height of that DQ over those bits

The lane's eye is measured as the transistor lane measures its own, so that the two can be compared. It is the
eye of the Figures section for one DQ, kept to the lane's bits. Bits are counted from the bit launched at time 0,
and every stream and the loop repeat after two PRBS7 periods, so bit n stands for every bit n + 254 k. Only the
segments whose bit lies in the range are kept, and the height is the worse opening of the even and odd summers at
the sampling instant. The transistor lane folds its summer outputs about the ``clk_e`` and ``clk_o`` crossings
delayed by ``slicer_sample_offset_s`` from the same block runs, so both eyes are taken at the same instant.

Lane monitor bits
-----------------

With ``--lane-monitor`` the model writes one line for each listed bit: the bit, its code, the even data decision,
the monitor's input (the even summer's output and tap over the aperture at the sampling instant) and the monitor's
threshold at that code beside that decision, the last two in volts. They come from the same noise-free loop as the
lane's eye, at the trained codes. A bit that ``clk_e`` does not sample in the model, a code outside -127 to 127 or
a line that does not hold two integers fails the run.

The lane bench uses them to place the monitor's balance on each data level. A bit's own balance is the code at
which the model's threshold, moved along ``ref_level_v``, meets its input, and at a code short of it the monitor
agrees with the data. A bit whose own balance lies more than 8 codes from its code agrees or disagrees whatever
the shift within that reach, so it is left out (the zeros beyond the summer's limit lie about 20 codes out). The
model's balance on a level is the median of the remaining bits' own balances, the code at which half of them
agree. The lane counts its monitor bits that agree with the data on each level, the ones at the positive codes and
the zeros at the negative ones, and its balance lies d codes from the model's for every d at which the model, with
each own balance moved by d, agrees on as many. That interval lies between two bits' own balances, and the lane
takes its middle. Where the lane agreed on all the bits of a level or on none, the interval is open, the balance
lies beyond the codes run, and the lane bench prints no figure for the row, which fails it, and says why.

Assumptions
-----------

- The pad superposes. The summer is a memoryless DC transfer followed by one pole, fitted to one pulse. A summer
  whose bandwidth changes with its operating point is described only as well as ``summer_fit_rms_mv`` shows, and
  the lane compares the model's eye with the transistor eye on the same bits and codes.
- The aggressors reach the summer only through the victim's pad voltage.
- Every DQ uses the same pulses, offsets and delays. There is no skew from bit to bit.
- The strobe runs at exactly 800 MHz and ``clk_ctl`` at exactly 100 MHz, so the phase between the word clock and
  the controller clock does not drift during a run.
- The noise is Gaussian and white from decision to decision, and the jitter is Gaussian and independent from edge
  to edge. Neither comes from a transistor run, except the noise's rms. The monitor's noise is drawn independently
  of the even data slicer's, although the summer's part of it is common to both.
- The tap DAC switches as a single exponential after the latch, and a code change by the logic takes effect at
  once.
- The delay line takes a new code as a whole, and the new delay applies from the next ``clk_e`` edge. A jump of
  many codes at once, which the logic never makes, can bring two edges closer together than the line would.

Logic bench
-----------

``cliveq_logic_bench --cases tests/cases`` closes the logic's loops around the model on the parameter files
``params_tt.txt``, ``params_ss.txt`` and ``params_ff.txt`` in that folder. Each case prints ``case NAME: pass`` or
``case NAME: miss (reason)``, and the bench then prints ``failures = N`` and ``cases = M``. A case whose parameter
file is missing is a miss. ``-j N`` runs cases on N threads, ``--only NAME`` runs one case, and ``--synthetic`` runs
every case on ``model_synthetic.txt``, a hand-made input, while the corner files are not there.

.. list-table::
   :header-rows: 1

   * - case
     - parameters
     - passes when
   * - ``cold_wake_tt``, ``cold_wake_ss``, ``cold_wake_ff``
     - that corner
     - cold training ends in ``done`` within 4000 cycles and the fast wake-up within 200 cycles, neither failing
       nor falling back
   * - ``dead_channel``
     - tt with every pulse zero
     - the fail status comes within 8000 cycles and ``done`` is never seen
   * - ``stuck_channel``, ``stuck_channel_zero``
     - tt with every bit held at one, or at zero
     - as ``dead_channel``. An all-zero stream obeys the PRBS7 recursion, so the checker must not pass it.
   * - ``monitor_stuck``
     - tt with the monitor always deciding 0
     - as ``dead_channel``
   * - ``window_at_code_0_ss``, ``window_at_code_0_ff``
     - that corner with a skew that centres a passing window on code 0
     - as ``cold_wake``, a passing window lies across code 0, and the trained code lies within one code of the
       centre of a passing window
   * - ``skew_ff_0`` to ``skew_ff_7``
     - ff with the skew at 0 to 7/8 UI
     - as ``cold_wake``, and the trained code lies within one code of the centre of a passing window
   * - ``reset_while_running_tt``, ``reset_while_running_ff``
     - that corner, with ``rst_n`` alone pulsed for 8 cycles at the trained code and again 600 cycles into a second
       cold training, while the strobe runs
     - the code presented with ``dly_load`` high never changes by more than one code between successive updates,
       over the whole session, and a third cold training after the resets ends in ``done``
   * - ``wclk_stopped_in_pd``
     - tt with the strobe stopped in power-down
     - as ``cold_wake``

The passing windows are found without the logic. The noise-free loop is run at the trained taps with ``clk_e``
stepped by 2 ps from one UI below the code range to one UI above it. A time passes when every DQ on both phases
decides every bit of one PRBS7 period right, allowing the stream to be one bit early or late as the PRBS checker
does. The centre of each whole run of passing times is converted to a fractional code through ``strobe_delay_s``.

``benches/logic/logic_bench.py`` is the command of the ``logic`` bench. It compiles and runs the Icarus reset test
``benches/logic/reset_test.sv`` in the run folder, runs the logic bench, and prints ``failures``, ``cases`` and
``reset_unknowns``. A missing binary or reset test, a compile error, a time-out or a missing or inconsistent line
ends it with status 1. Its run time is bounded by the cycle limits of the cases and by the bench's ``minutes``.

Tests
-----

``make test`` builds the model and runs its unit tests through ctest, and the tests of the command and of the
logic bench's script through pytest. The unit tests give the reader, the eye, the bathtub and the ideal tap known
inputs:

.. list-table::
   :header-rows: 1

   * - test
     - input and expected result
   * - ``params_*``
     - The synthetic file reads back its values. A missing name, a short row, two values for one, a garbled or
       non-finite number, an unknown or repeated name, a negative time constant or monitor noise, a transfer whose
       input does not rise and rows of unequal length each fail, naming the line. A file without the pad and
       transfer rows names all six, and one without the monitor slicer's rows names all three. A file without
       ``monitor_kick_v``, or with it garbled or empty, fails.
   * - ``summer_fit``
     - The fit finds the generator's pole of 80 ps within 10% on both synthetic files, and finds poles of 40 ps
       and 160 ps within 10% on pulses rebuilt through the chain.
   * - ``summer_fit_garbled``
     - A transfer twice too large, a pad pulse of the wrong sign and a summer pulse half as large each make the
       fit fail.
   * - ``summer_linear``
     - With a linear transfer, the chain and the superposed summer pulses agree within 2 mV on DQ 0, 3 and 7 over
       a swing of more than 0.5 V.
   * - ``summer_limiting``
     - With the limiting transfer, a run of ones is flat within 1 mV at 0.45 tanh(0.25 / 0.2) = 381.7 mV
       (within 2 mV), and superposing the summer's own pulse misses that level by more than 20 mV.
   * - ``eye_known``, ``eye_worst_both_orders``
     - Trapezoid eyes of known height and width, and the worst of two unequal eyes in both orders.
   * - ``bathtub_noise``
     - A triangular margin of height A and half-width T with noise alone gives 2T(1 - 7.03 sigma/A). A moved
       threshold narrows it by the threshold over A, and an inverted eye has no width.
   * - ``bathtub_jitter``
     - Vertical walls at +/-T with jitter alone give 2T - 14.07 sigma, at one sigma and at twice it.
   * - ``bathtub_worst_both_orders``, ``eye_garbled``, ``bathtub_garbled``
     - The narrower of two bathtubs in both orders. Non-finite values, missing bits, folds of one bit value and
       negative sigmas fail.
   * - ``ideal_tap``
     - Through a linear summer, an exponential tail of known first post-cursor and no pre-cursor gives code 20 at
       4.3 mV a code. A summer that clips at 0.22 V gives 20 mV on ones, 60 mV on zeros and code 10 at 4 mV a
       code.
   * - ``ones_level``
     - A rectangular pad pulse of one UI gives a flat level, and a triangle of one UI base ripples by its height.
   * - ``link_eye_synthetic``
     - A rectangular cursor of 0.4 V with a 60 mV post-cursor gives a height of 0.4 V with the matching tap and
       0.34 V with no tap or twice the tap. A DQ two codes off its tap is found as the worst.
   * - ``lane_eye_bits``
     - The lane's fold over bits 16 to 155 holds each bit once, the even ones on the even phase, and the same
       range one repeat later holds the same bits. Its height is 0.4 V with the matching tap, 0.34 V without, 0.8 V
       for a cursor twice as large, and does not follow another DQ's tap. With the slicer sampling half a UI after
       a late clock edge, the even fold holds the odd bits that it samples. A range of one bit, of no bits or of
       more than 254 bits fails.
   * - ``link_monitor``
     - With ones at 230 mV and zeros at -170 mV, the monitor repeats the even decisions at thresholds 2 mV inside
       either level, decides zeros only with a monitor offset of +5 mV at the upper one and ones only with -5 mV at
       the lower one, and ignores a data slicer offset of 5 mV. Data path noise of 20 mV leaves it unchanged, and
       monitor noise of 20 mV puts 54% (within 10%) of the ones above a threshold 2 mV under them.
   * - ``link_monitor_kick``
     - With the thresholds of ``link_monitor``, a term of 1.5 mV leaves the monitor repeating the data, 3 mV
       lifts the threshold above every one at the upper code and below every zero at the lower code, and -3 mV
       flips neither. The threshold beside a one and a zero is the reference plus the offset, plus or minus the
       term.
   * - ``lane_monitor_levels``
     - On the lane's bits 16 to 154, each even bit's data decision is the bit sent, its input is 230 or -170 mV
       and its threshold is the reference plus a 1 mV offset plus or minus a 10 mV term. An odd bit, a code of 128
       and a negative bit fail.

``tests/cases/model_synthetic.txt``, ``tests/cases/model_synthetic_linear.txt`` and
``tests/cases/model_dead_channel.txt`` are hand-made inputs written by ``model/tests/synthetic_params.py`` from
closed-form shapes. Their pad pulses come from a channel of known poles, and their summer pulses are that pad
pulse taken through the transfer and an 80 ps pole on a 0.5 ps step. The first file has a limiting transfer
(0.45 tanh(x / 0.2) V) and the second a linear one (gain 1.6). The command must train on the first and exit with
status 1 on the third.
