Byte-lane logic
===============

The byte-lane logic trains and monitors eight DQ bits and their strobe. It runs on the controller clock
``clk_ctl`` (100 MHz), which never stops. Each bit's deserialiser delivers 8-bit data words and 4-bit monitor words
on the word clock ``wclk`` (200 MHz, divided from the strobe), and an asynchronous 8:16 FIFO a bit carries them into
the controller clock's domain. The logic drives the strobe delay code of the byte, and the tap code and monitor
reference code of each bit. ``wclk`` stops whenever the strobe stops, for example in power-down.

The sources are in ``rtl/``, one module a file, and the top is ``bytelane``.

Ports of the top
----------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - clock
     - function
   * - ``clk_ctl``
     - in
     - 1
     -
     - controller clock, 100 MHz, free running
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - controller reset, low active; released inside on ``clk_ctl`` and on ``wclk``; keeps the strobe code
   * - ``por_n``
     - in
     - 1
     - asynchronous
     - power-on reset, low active; acts as ``rst_n`` and also clears the strobe code; released inside on ``clk_ctl``
   * - ``wclk``
     - in
     - 1
     -
     - word clock from the slice's clock divider, 200 MHz while the strobe runs
   * - ``dq_word``
     - in
     - 64
     - ``wclk``
     - data words, bit ``8*i+k`` is the k-th bit in time of DQ i (bit 0 the oldest)
   * - ``mon_word``
     - in
     - 32
     - ``wclk``
     - monitor words, bit ``4*i+j`` is DQ i's monitor decision on the bit at data word position ``2*j``
   * - ``dly_code``
     - out
     - 7
     - ``clk_ctl``
     - strobe delay code of the byte (dline ``c0`` to ``c6``)
   * - ``dly_load``
     - out
     - 1
     - ``clk_ctl``
     - high while ``dly_code`` is stable; it falls before the code changes and rises one cycle after, and it is low
       during either reset
   * - ``tap_code``
     - out
     - 48
     - ``clk_ctl``
     - tap code of DQ i on bits ``6*i`` to ``6*i+5``, shared by its even, odd and monitor tap DACs
   * - ``ref_code``
     - out
     - 64
     - ``clk_ctl``
     - monitor reference of DQ i on bits ``8*i`` to ``8*i+7``: bit 7 the sign (1 negative), bits 6 to 0 the magnitude
   * - ``pd``
     - out
     - 1
     - ``clk_ctl``
     - power-down of the DQ paths' bias
   * - ``busy``, ``done``, ``fail``
     - out
     - 1 each
     - ``clk_ctl``
     - training state, as in the status register
   * - ``reg_addr``
     - in
     - 8
     - ``clk_ctl``
     - register address
   * - ``reg_wdata``
     - in
     - 16
     - ``clk_ctl``
     - write data
   * - ``reg_write``
     - in
     - 1
     - ``clk_ctl``
     - writes ``reg_wdata`` at the rising edge
   * - ``reg_read``
     - in
     - 1
     - ``clk_ctl``
     - reads at the rising edge; ``reg_rdata`` holds the value from the next cycle on
   * - ``reg_rdata``
     - out
     - 16
     - ``clk_ctl``
     - read data

A positive reference code raises the monitor slicer's threshold, so the monitor decides a one only where the
summer output lies above the reference level.

Register map
------------

Registers are 16 bits wide. Fields not listed read as zero and ignore writes. A write to a register marked "write
when idle" is ignored while a training, a scan or a strobe code move runs. A ``CTRL`` command is ignored while
another sequence runs, except ``abort``. ``sleep`` acts only when idle, and ``scan`` only when idle with ``pd``
low.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - fields
     - reset
   * - 0x00
     - ``CTRL``
     - write, bits clear themselves
     - 0 ``cold`` starts cold training, 1 ``wake`` starts the fast wake-up, 2 ``sleep`` stores the codes and
       asserts ``pd``, 3 ``scan`` starts the margin scan, 4 ``clear`` clears the PRBS counters, 5 ``abort`` stops
       training or scan and sets the fail status
     -
   * - 0x01
     - ``STATUS``
     - read
     - 0 ``busy``, 1 ``done``, 2 ``fail``, 3 ``fallback`` (a wake-up fell back to cold training), 7:4 ``phase``
       (the phase running, or the one that failed), 8 ``scan_busy``, 9 ``scan_ready`` (a scan result is held),
       10 ``pd``, 11 ``timeout`` (the failure was a time-out)
     - 0
   * - 0x02
     - ``DLY``
     - read, write when idle
     - 6:0 strobe code. A write moves the code to the value written one code at a time.
     - 0 after ``por_n``, kept by ``rst_n``
   * - 0x03
     - ``DLY_STORED``
     - read, write
     - 6:0 stored strobe code
     - 0
   * - 0x04
     - ``UI_CODES``
     - read
     - 7:0 codes in one UI, measured by the strobe search
     - 0
   * - 0x05
     - ``TAP_PRESET``
     - read, write
     - 5:0 tap code set before the strobe search
     - 24
   * - 0x06
     - ``REF_PRESET``
     - read, write
     - 7:0 reference code at the start of adaptation
     - 0x40
   * - 0x07
     - ``WAKE_WAIT``
     - read, write
     - 7:0 cycles from the release of ``pd`` to the first use of the data
     - 40
   * - 0x08 + i
     - ``TAP[i]``
     - read, write when idle
     - 5:0 tap code of DQ i
     - 24
   * - 0x10 + i
     - ``REF[i]``
     - read, write when idle
     - 7:0 reference code of DQ i (the trained value, also while a scan overrides the output)
     - 0x40
   * - 0x18 + i
     - ``STORED[i]``
     - read, write
     - 5:0 stored tap code, 15:8 stored reference code of DQ i
     - 0x4018
   * - 0x20 + i
     - ``ERRORS[i]``
     - read
     - PRBS errors of DQ i since ``clear``, saturating
     - 0
   * - 0x28
     - ``WORDS``
     - read
     - 16-bit words checked since ``clear`` on the bit that has checked the fewest, saturating
     - 0
   * - 0x29
     - ``CYCLES``
     - read
     - controller cycles of the last training, from its start to ``done`` or ``fail``, saturating
     - 0
   * - 0x30
     - ``SCAN_DLY``
     - read, write
     - 6:0 first strobe code, 14:8 last strobe code
     - 0x7f00
   * - 0x31
     - ``SCAN_REF``
     - read, write
     - 7:0 first reference, 15:8 last reference, each sign and magnitude
     - 0x7fff
   * - 0x32
     - ``SCAN_STEP``
     - read, write
     - 3:0 strobe code step, 11:8 reference magnitude step (a step of 0 is taken as 1)
     - 0x0101
   * - 0x33
     - ``SCAN_CFG``
     - read, write
     - 2:0 DQ scanned, 7:4 log2 of the monitor decisions counted at each point
     - 0x00a0
   * - 0x34
     - ``SCAN_POINT``
     - read
     - 6:0 strobe code and 15:8 reference of the result held
     - 0
   * - 0x35
     - ``SCAN_COUNT``
     - read
     - monitor errors of the result held, 0xffff if the words stopped; reading it frees the engine for the next
       point
     - 0

The bus is synchronous to ``clk_ctl``. A write takes effect at the rising edge with ``reg_write`` high. A read
samples the register at the rising edge with ``reg_read`` high, and ``reg_rdata`` holds that value until the next
read.

Modules
-------

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - ``bytelane``
     - top, reset synchroniser of ``clk_ctl`` and the code multiplexers
   * - ``rdfifo``
     - asynchronous FIFO of one bit, eight entries of two words, Gray-coded pointers
   * - ``prbs7``
     - self-aligning PRBS7 checker of one bit, with its predicted bits and counters
   * - ``measure``
     - counts words and errors on all eight bits over one measurement
   * - ``lms``
     - sign-sign LMS of one bit's tap and reference
   * - ``dly_search``
     - moves the strobe code, strobe search and re-search
   * - ``scan``
     - margin scan of one bit
   * - ``train``
     - sequencer of cold training and the fast wake-up, with the time-outs
   * - ``regs``
     - register map

Every flip-flop is reset asynchronously. The FIFO's storage is the exception, because no entry is read before it
has been written. The strobe code register of ``dly_search`` is reset by ``por_n`` alone, so that a controller
reset leaves it equal to the code that the delay line holds.

Word path
---------

Each ``rdfifo`` pairs two consecutive ``wclk`` words into one entry, the older word in the low bits, so an entry
holds a 16-bit data word and an 8-bit monitor word. Entries cross to ``clk_ctl`` through Gray-coded pointers, each
synchronised by two flip-flops. The write side has its own reset synchroniser on ``wclk``, asserted at once by
``rst_n``. The read side takes an entry in every cycle in which the FIFO is not empty and marks that cycle as
valid, so a read never takes a word that is not there. The two clocks come from different sources, so a pair that
arrives while the FIFO is full is dropped and flagged to the read side, where it fails the measurement running on
that bit. While ``wclk`` is stopped the FIFO runs empty and the reader sees no valid cycles.

The checker follows x^7 + x^6 + 1 with the next bit equal to s[6] xor s[5] shifted in at s[0]. After a re-seed the
first valid word seeds the checker from its first seven bits and is checked on its last nine. Seven zeros are no
state of the sequence, so a word that begins with them counts as 16 errors and the next word seeds again. A stuck
slicer that delivers only zeros therefore fails. From then on the
checker runs free on its own predicted bits and counts every received bit that differs from them. Its predicted
word serves the scan as the expected data.

Training
--------

Cold training and the fast wake-up run in phases. Each phase and each whole sequence has a time-out above its
share of the budget, so a time-out marks a training that has already missed its budget. A time-out or a failed
check stops the sequence with ``fail`` set and ``phase`` naming the phase, and ``pd`` stays as it was. A new
training clears ``done``, ``fail``, ``fallback`` and ``timeout`` at its start, and ``done`` is set only after the
last check has passed. The budgets are 4000 cycles for cold training and 200 cycles for the wake-up.

.. list-table::
   :header-rows: 1

   * - phase
     - name
     - action
     - time-out (cycles)
   * - 0
     - idle
     -
     -
   * - 1
     - wake
     - release ``pd`` and wait ``WAKE_WAIT`` cycles for the bias
     - 300
   * - 2
     - restore
     - apply the stored codes, move the strobe code to ``DLY_STORED``, then wait until every bit has delivered
       words in four consecutive cycles
     - 160
   * - 3
     - check
     - 256 bits a DQ with no error, otherwise fall back to cold training
     - 64
   * - 4
     - preset
     - tap at ``TAP_PRESET``, reference at ``REF_PRESET``, and a wait of ``WAKE_WAIT`` cycles if ``pd`` was set
     - 300
   * - 5
     - search
     - step the strobe code one code at a time over the whole range and record the codes at which every bit passes
     - 2800
   * - 6
     - adapt
     - sign-sign LMS of each bit's tap and data level for 384 cycles
     - 500
   * - 7
     - centre
     - search again near the edges of the window and centre the strobe code
     - 1200
   * - 8
     - verify
     - 1024 bits a DQ with no error
     - 200
   * - 9
     - done
     -
     -

The whole cold sequence times out at 6000 cycles and the whole wake-up at 300 cycles. When a wake-up falls back to
cold training, the cold sequence starts its own limit of 6000 cycles, and ``CYCLES`` counts on from the start of
the wake-up. A check or verify whose words stop coming ends as a time-out. ``abort`` sets ``fail`` without
``timeout``.

Strobe code moves
~~~~~~~~~~~~~~~~~

The strobe code only ever moves by one code. For each step ``dly_load`` falls, the code changes at the next edge,
and ``dly_load`` rises one edge later, so a step takes three cycles when nothing is measured. The search, the
re-search, the scan, the wake-up and a ``DLY`` write all move the code this way.

Resets follow the same rule. Either reset takes ``dly_load`` low at once, so the delay line keeps the code it
holds, and ``rst_n`` leaves the code register as it is. One cycle after the reset is released ``dly_load`` rises
on that code, which differs from the line's by at most the one step that the reset may have interrupted, and the
next move walks from there. A reset while the strobe runs therefore never jumps the line, whose jump from a
trained code to 0 would give a close pair of ``clk_e`` edges that reaches the clock divider and the deserialiser.
Only ``por_n`` sets the code to 0, at power-up, when the line holds no code yet.

Search
~~~~~~

The search starts at the end of the range nearer the current code and steps to the other end. At each code it
waits until 6 cycles after ``dly_load`` rises, re-seeds the checkers, and counts 4 words on every bit (57 bits a DQ,
the seed word included). A code passes when all eight bits have their 4 words within 20 cycles and no bit has an
error or a lost word. A measured code takes 13 cycles.

Edges between passing and failing codes are taken only where two consecutive codes agree, so an isolated result
does not count as an edge. Of the pairs of neighbouring edges into a passing run, the pair whose midpoint lies
nearest code 63.5 gives one distance, and the same is done for the edges out of a passing run. The codes per UI
are the mean of both distances, or the one that exists. Taking the pairs near mid-range keeps the uneven steps of
the delay line at the ends of the range out of the figure.

The passes are then folded modulo one UI over the codes within one UI either side of mid-range (the whole range
when the UI is 64 codes or more). A phase passes only if the code passes at every instance of that phase in this
span, so a window cut by code 0 or code 127 is joined with its other instances. The longest run of passing phases
is the window, and of its instances the one whose centre lies nearest code 63.5 is chosen. The strobe code moves
to that centre, rounded towards mid-range.

The search fails when fewer than two edges of either kind are seen (a closed eye, or a range shorter than two UI),
when the UI is shorter than 4 codes, or when the folded window is narrower than 2 codes.

Adaptation
~~~~~~~~~~

Each bit adapts on the bits decided as ones. The monitor decision for data word position 2j is monitor bit j, and
d(n-1) is the data bit before it in time (the previous word's last bit for j = 0). The error e(n) is +1 when the
monitor decides one, else -1. Per decision the tap moves by e(n) d(n-1)/16 code and the reference by e(n)/16 code,
with up to eight decisions a cycle. The tap clamps at 0 and 63, and the reference adapts between 0 and +127. The
adapt phase fails if any reference reaches 0 or 127, or if any monitor has not decided both one and zero on the
ones.

Re-search
~~~~~~~~~

Adaptation usually widens the eye, often unevenly, so the centre phase finds each edge of the chosen window again
by a walk. The walk for the lower edge starts 4 codes above the old lower edge (or at the current code if that is
lower) and measures one code at a time. From a passing start it walks down, from a failing start it walks up, and it
stops at the first code whose result differs from the start. The new edge is the lowest passing code next to a
failing one. The upper edge is found the same way from 4 codes below the old upper edge. A walk that reaches code 0
or 127, or has measured one UI of codes without a change, leaves its edge in its old place. This keeps a window cut
by the end of the range centred on its folded edges. The strobe code then moves to the centre of the new edges.

Each code of the walks counts 17 words on every bit (265 bits a DQ), against 4 in the search, so that every bit
of the PRBS7 period is decided by both data slicers. A count of 57 bits often misses the pattern that fails first
at an edge and takes the code outside the edge as passing. A code of the walks takes 26 cycles.

When the two edges are an odd number of codes apart, the centre lies between two codes. The bit errors counted at
the failing code beside each edge then decide: the window is taken to reach further past the edge whose failing
neighbour has fewer errors, and the code on that side is chosen. With equal counts, or where a walk left an edge
in its old place, the centre rounds towards mid-range.

Wake-up
~~~~~~~

``sleep`` stores the strobe code, the taps and the references into ``DLY_STORED`` and ``STORED[i]`` and asserts
``pd``. The wake-up releases ``pd``, waits ``WAKE_WAIT`` cycles, loads the stored codes, and waits for words,
because ``wclk`` stops with the strobe during power-down and may restart late. The check then counts 17 words a
bit (265 bits a DQ). Errors in the check start cold training with ``fallback`` set.

Margin scan
-----------

The scan works on the DQ in ``SCAN_CFG``. It moves the strobe code from the first to the last code of ``SCAN_DLY``
in steps of ``SCAN_STEP``, one code at a time, and at each strobe code sweeps that bit's reference from the first to
the last value of ``SCAN_REF``. The last value is always included. At each point it waits 6 cycles, re-seeds that
bit's checker on the data decisions, and counts the monitor decisions that differ from the predicted bits over 2^k
decisions (at least one word of eight). The result waits in ``SCAN_POINT`` and ``SCAN_COUNT`` with ``scan_ready``
set until ``SCAN_COUNT`` is read. After the last point, or after ``abort``, the strobe code steps back to its value
before the scan, and the trained reference returns to the output.

Cycle counts
------------

The cold training is made of these parts, where c is the number of codes in the part and w the width of the
window in codes.

.. list-table::
   :header-rows: 1

   * - part
     - cycles
   * - move to the nearer end of the range
     - 3 c, at most 190
   * - search
     - 13 for each of the 128 codes
   * - folding and window choice
     - three times the codes per UI, plus a few
   * - move to the chosen centre
     - 3 c, at most about 290 with a UI of 64 codes
   * - adaptation
     - 384
   * - re-search
     - 26 for each code measured on the two walks (5 and the widening of that edge), and about 6 w for the moves
       between them
   * - verify
     - about 75

These give about 3450 cycles in the worst case with a UI of 64 codes and a 50-code window, and the longest case
of the self-check took 3336 cycles. A cold training from power-down adds ``WAKE_WAIT``. The wake-up takes
``WAKE_WAIT`` plus about 30 cycles once words flow.

Verification
------------

``make rtl-check`` runs the lint (``verilator --lint-only -Wall``), the synthesis (``yosys`` with ``read_slang``,
which must give no latch), the reset test and the self-check, in about 50 seconds on one core.

The reset test (``benches/logic/reset_test.sv``, Icarus Verilog) drives every input to a known value, resets the
logic with ``por_n`` and ``rst_n`` with both clocks running and again with ``rst_n`` alone and ``wclk`` stopped,
reads every register address in turn, and counts the output bits that are X or Z over 200 cycles after each
release. It prints ``reset_unknowns``, which must be 0.

The self-check (``benches/logic/selfcheck.sv``, Verilator) closes the loop through a stand-in link. Each bit sends
its own PRBS7, a strobe code passes when it lies inside a window of a given width repeating every UI, and the
monitor compares a summer level with one post-cursor and uniform noise against the reference. The stand-in takes a
strobe code 6 ns after ``dly_load`` rises and delays the words by three ``wclk`` cycles. In the uneven cases the
code sets a delay in picoseconds through steps that are 15% longer and shorter in alternate groups of 16 codes,
and a code passes when its delay lies inside a window repeating every 625 ps. There the expected code is the centre
of the whole passing run nearest mid-range.

.. list-table::
   :header-rows: 1

   * - case
     - condition
     - expected
   * - ``fifo_locked_phases``
     - a lone ``rdfifo`` written at exactly twice the read rate, at 20 phases 0.5 ns apart
     - no pair lost (a FIFO of four entries loses pairs here)
   * - ``fifo_lost_flagged``
     - a lone ``rdfifo`` written 4% faster than it is read, then with ``wclk`` stopped
     - every gap in the words read flagged as lost, pairs intact, no word while stopped
   * - ``cold_mid``
     - UI 50 codes, window 20 codes in the middle
     - done, code within one code of the centre, measured UI exact, at most 4000 cycles
   * - ``lms_tap``, ``lms_level``
     - post-cursor of 35 tap codes, data level of 100 reference codes
     - tap within 2 codes, reference within 3 codes
   * - ``code_steps``
     - every code change of all cases before it
     - steps of one code with ``dly_load`` low
   * - ``cold_straddle_0``, ``cold_straddle_127``
     - windows cut by code 0 and code 127
     - as ``cold_mid``
   * - ``cold_narrow_ss``, ``cold_wide_ff``
     - UI of 40 codes with a 12-code window, UI of 63 codes with a 40-code window
     - as ``cold_mid``
   * - ``cold_eye_opens``
     - once the tap has adapted the window widens by 7 codes below and 2 above
     - done, code within one code of the new centre
   * - ``cold_zero_fails``
     - failing codes deliver all-zero words
     - as ``cold_mid`` (a checker seeded on zeros would pass them)
   * - ``cold_uneven_ss``, ``cold_uneven_ff``
     - 22.5 ps and 11.2 ps mean steps with a 280 ps and a 300 ps window
     - done, code within one code of the centre, at most 4000 cycles
   * - ``cold_longest``
     - start at code 64, chosen centre near code 95
     - as ``cold_mid``
   * - ``scan_counts``
     - reference scan on DQ 5 at the trained code
     - 10 points, no error at reference 0, about half of 1024 decisions wrong at +127, codes restored
   * - ``scan_abort``
     - ``abort`` during a scan over 41 strobe codes
     - ``fail``, scan idle, strobe code back at its trained value
   * - ``wake_wclk_late``
     - ``wclk`` stopped in power-down and restarted 60 cycles into the wake-up
     - done within 200 cycles
   * - ``wake_no_wclk``
     - ``wclk`` never restarts
     - fail with ``timeout`` in phase 2
   * - ``wake_fallback``
     - eye moved during power-down
     - done with ``fallback``, code at the new centre
   * - ``cold_dead_link``
     - every code fails
     - fail in phase 5, never done
   * - ``cold_monitor_stuck``, ``monitor_stuck_phase``
     - monitor always decides zero
     - fail in phase 6
   * - ``abort``, ``cold_after_abort``
     - ``abort`` during the search, then a cold training
     - fail with ``dly_load`` high, then done with ``fail`` cleared
   * - ``reset_holds_code``
     - ``rst_n`` alone for five cycles at the trained code
     - ``dly_load`` low and the code unchanged during the reset, then ``dly_load`` high on the same code
