import numpy as np

import prbs
from deck import IREF, LANE_STEP, REF_BITS, START, STROBE_BITS, TAP_BITS, UI, segments_pwl

# lane run, counted in bits from START
RESET_BITS = 2
SETTLE_BITS = 16
FIRST_WORD_BITS = 24
WORD_BITS = 8
WORD_LEAD = 0.1 * WORD_BITS * UI

# the run pauses at the word clock's edge after the last compared word, which is read before FIRST_WORD_BITS +
# WORD_BITS * words at any phase of the word clock, so one bit more bounds the run if wclk never rises. The eyes fold
# the bits from SETTLE_BITS to the pause, at least EYE_MIN_BITS of them.
TAIL_BITS = 1
EYE_MIN_BITS = 120

# clk_e must hold its phase within STROBE_SETTLE over the first SETTLE_CHECK_BITS folded bits, so a lead-in cut too
# short fails rather than moving the eye
SETTLE_CHECK_BITS = 16
STROBE_SETTLE = 2e-12

# the lane carries the model's DQ 3, an inner bit with both neighbours in the byte, and its aggressors a and b are
# the model's DQ 2 and DQ 4
LANE_DQ = 3

# reference code segments over the compared words: the trained code and its negative, then REF_STEPS codes outside
# and inside each, the sign changing at every change, so that a swapped reference or one still near the last code
# decides wrong. Each change is placed half a UI before the cursor of its bit and taken as settled one settle time
# later. The changes were placed so that every segment keeps at least 7 monitor bits, 2 of them fixed by the code's
# rule, with the first compared bit anywhere from 0 to 20 (5 in the lane at tt) and a settle time up to 2 ns.
# The zeros sit in the summer's limit, most of them within a tenth of a code of one level near the trained code, so
# the monitor's balance on them is located only to the spacing of the codes. On the lane's bits at tt, steps of 4
# read 1.9 codes on the zeros for a lane that matches the model, the same as for one whose balance lies 2 codes
# nearer zero, and steps of 2 read 0.9 codes and fail that shift.
REF_FIRST_CHANGE_BITS = 35
REF_SEGMENT_BITS = 17
REF_STEPS = 2
REF_SETTLE = 1e-9
REF_MIN_BITS = 6
REF_MIN_DECIDED = 2

# supply pins of the lane composite beside the receiver's vdd
OWN_SUPPLIES = ("vdd_tx", "vdd_dqs", "vdd_deser")

# energy by block, from the supply currents in ngspice's names and the rail each is counted on
ENERGY_BLOCKS = {
    "driver": (("i(vvddq)", "vddq"),),
    "txmux": (("i(vvdd_tx)", "vdd"),),
    "receiver": (("i(vvdd)", "vdd"), ("i(viref)", "iref")),
    "strobe": (("i(vvdd_dqs)", "vdd"), ("i(vrefdqs)", "iref")),
    "deser": (("i(vvdd_deser)", "vdd"),),
}
LANE_CURRENTS = tuple(name for parts in ENERGY_BLOCKS.values() for name, _ in parts)
MONITOR_WORD = ("m0", "m1", "m2", "m3")


def reference_codes(trained):
    """The trained code and its negative, then REF_STEPS codes outside and inside each, alternating in sign."""
    full = (1 << REF_BITS) - 1
    sign = -1 if trained < 0 else 1
    magnitude = abs(trained)
    levels = (magnitude, min(magnitude + REF_STEPS, full), max(magnitude - REF_STEPS, 1))
    return [code for level in levels for code in (sign * level, -sign * level)]


def reference_schedule(trained, cursor):
    """(time, code) of each reference segment."""
    codes = reference_codes(trained)
    moments = [START + (REF_FIRST_CHANGE_BITS + k * REF_SEGMENT_BITS) * UI + cursor - UI / 2
               for k in range(len(codes) - 1)]
    return list(zip([0.0, *moments], codes))


def reference_sources(bench, schedule):
    starts = [moment for moment, _ in schedule]
    lines = segments_pwl(bench, "rs", [bench.vdd * (code < 0) for _, code in schedule], starts)
    for bit in range(REF_BITS):
        lines += segments_pwl(bench, f"r{bit}", [bench.vdd * ((abs(code) >> bit) & 1) for _, code in schedule], starts)
    return lines


def lane_bits(words):
    return FIRST_WORD_BITS + WORD_BITS * words + TAIL_BITS


def run_lane(bench, name, vref, chosen, schedule, words, aggressors=True):
    count = lane_bits(words)
    victim_shift, *aggressor_shifts = chosen["shifts"]
    victim = prbs.prbs7(count, victim_shift)
    shifted = [prbs.prbs7(count, shift) if aggressors else np.ones(count, dtype=int) for shift in aggressor_shifts]
    body = bench.supplies() + [f"v{name} {name} 0 {{vdd}}" for name in OWN_SUPPLIES]
    body += ["vrefdqs iref_dqs_supply 0 {vdd}", f"iirefdq iref_supply iref_dq {IREF}",
             f"iirefdqs iref_dqs_supply iref_dqs {IREF}"]
    body += [*bench.vref(vref), *bench.clock()]
    body += bench.data("d", victim) + bench.data("a", shifted[0]) + bench.data("b", shifted[1])
    body += bench.code("t", chosen["tap"], TAP_BITS) + bench.code("c", chosen["strobe"], STROBE_BITS)
    body += bench.level("load", True) + reference_sources(bench, schedule)
    body += bench.pwl("rb", [(0.0, 0.0), (START + RESET_BITS * UI, bench.vdd)])
    body += [bench.instance("lane", "lane")]
    stop = START + count * UI
    nodes = " ".join(f"v({node})" for node in ["sume_p", "sume_n", "sumo_p", "sumo_n", "clk_e", "clk_o", "wclk",
                                              *(f"w{bit}" for bit in range(WORD_BITS)), *MONITOR_WORD])
    currents = " ".join(LANE_CURRENTS)

    # pause one word before the latest instant at which the last compared word can be read, then at the next fall
    # and the next rise of wclk, which is the edge just after the last compared word at any phase
    pause = START + FIRST_WORD_BITS * UI + WORD_LEAD + WORD_BITS * (words - 1) * UI
    level = bench.vdd / 2
    control = [f"save {nodes} {currents}", f"stop when time > {pause:.5e}", f"tran {LANE_STEP:.1e} {stop:.4e}",
               "delete all", f"stop when v(wclk) < {level:.4f}", "resume",
               "delete all", f"stop when v(wclk) > {level:.4f}", "resume",
               f"write {name}.raw {nodes} {currents}"]
    bench.simulate(name, body, control)
    return victim, stop
