import numpy as np

from deck import CLOCK_START, EDGE, IREF, PERIOD, REF_BITS, TAP_BITS, LaneError, crossings, vector

# the data level lies near code 64 at every corner (trained codes 60 to 66), so the term is measured there
KICK_CODE = 64

# each code is searched over SEARCH_CYCLES clk_e cycles after LEAD_CYCLES at the start. In cycle n, 1 to
# SEARCH_CYCLES - 2, MOVE_DELAY after its edge, the driver moves by FIRST_STEP / 2^(n-1) against the monitor's
# decision, so the last edge sees the balance within 0.4 mV at the driver. The first cycle of a segment has no move
# while the reference settles from the code change.
LEAD_CYCLES = 2
SEARCH_CYCLES = 12
FIRST_STEP = 0.2
MOVE_DELAY = 0.5e-9
MOVE_WIDTH = 80e-12
MOVE_EDGE = 10e-12
KICK_STEP = 10e-12

# the pad is driven through DRIVER_OHMS against the termination's TERM_OHMS to VDDQ, nominal values for the first
# guess, whose error the search's reach of 2 FIRST_STEP covers
DRIVER_OHMS = 40
TERM_OHMS = 60

# the threshold is read on the even summer's output this long before the last edge, as the monitor deck reads it
READ_LEAD = 25e-12
DECISION_DELAY = 0.4e-9


def pad_guess(transfer_in, transfer_out, target):
    """Pad level above VREF at which the summer's DC transfer reaches the target output."""
    if not transfer_out[0] < target < transfer_out[-1]:
        raise LaneError(f"the summer's transfer spans {1e3 * transfer_out[0]:.1f} to {1e3 * transfer_out[-1]:.1f} mV, "
                        f"so it cannot reach the monitor's threshold of {1e3 * target:.1f} mV")
    return float(np.interp(target, transfer_out, transfer_in))


def edge_times(segment):
    first = LEAD_CYCLES + segment * SEARCH_CYCLES
    return CLOCK_START + PERIOD * np.arange(first, first + SEARCH_CYCLES)


def move_pwl(node, moves):
    """Trapezoids of MOVE_WIDTH at (time, height), zero between."""
    points = [(0.0, 0.0)]
    for moment, height in moves:
        points += [(moment, 0.0), (moment + MOVE_EDGE, height), (moment + MOVE_EDGE + MOVE_WIDTH, height),
                   (moment + 2 * MOVE_EDGE + MOVE_WIDTH, 0.0)]
    text = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
    return f"v{node} {node} 0 pwl({text})"


def monitor_kick(bench, vref, levels, transfer_in, transfer_out):
    """Shift of the monitor's threshold towards the even data decision beside it, and its common part, from the
    monitor's balance in rx_dq at codes +KICK_CODE and -KICK_CODE with the data slicer deciding one and zero.

    A bench search moves the pad each clk_e cycle against the monitor's decision, from the summer's DC transfer at
    the reference's threshold. The balance is the even summer's output just before the last edge, less the
    reference DAC's DC threshold of the code; the data decision's sign splits the two codes."""
    if "rx_dq" not in bench.ports:
        raise LaneError("the composites hold no rx_dq, so the monitor's decision term cannot be run")
    codes = (KICK_CODE, -KICK_CODE)
    references = [levels[code] if code >= 0 else levels[(1 << REF_BITS) - code] for code in codes]
    share = TERM_OHMS / (TERM_OHMS + DRIVER_OHMS)
    drives = [bench.vddq + (vref + pad_guess(transfer_in, transfer_out, reference) - bench.vddq) / share
              for reference in references]
    starts = [edge_times(segment)[0] - PERIOD / 2 for segment in range(len(codes))]
    stop = edge_times(len(codes) - 1)[-1] + PERIOD / 2

    # reference code and pad base for each segment
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *bench.vref(vref), *bench.clock("clk_e")]
    body += bench.level("clk_o", False) + bench.level("pd", False) + bench.code("t", 0, TAP_BITS)
    body += bench.pwl("rs", [(start, bench.vdd * (code < 0)) for start, code in zip(starts, codes)])
    for bit in range(REF_BITS):
        body += bench.pwl(f"r{bit}", [(start, bench.vdd * ((abs(code) >> bit) & 1)) for start, code in zip(starts, codes)])
    base = [(0.0, drives[0])]
    for start, drive in zip(starts[1:], drives[1:]):
        base += [(start - EDGE / 2, base[-1][1]), (start + EDGE / 2, drive)]
    body += ["vbase base 0 pwl(" + " ".join(f"{moment:.6e} {value:.6f}" for moment, value in base) + ")"]

    # search, each move a current into x for one window, and x returned to 0 at each segment's start
    moves = [(edge + MOVE_DELAY, FIRST_STEP * 0.5 ** (n - 1))
             for segment in range(len(codes)) for n, edge in enumerate(edge_times(segment)) if 1 <= n <= SEARCH_CYCLES - 2]
    resets = [(start + PERIOD / 4, 1.0) for start in starts[1:]]
    area = MOVE_WIDTH + MOVE_EDGE
    body += [
        move_pwl("step", moves), move_pwl("reset", resets),
        f"bsearch 0 x i = 1p * v(step) * (1 - 2 * v(qm) / {bench.vdd}) / {area:.4e} - 50m * v(reset) * v(x)",
        "cx x 0 1p", "rx x 0 1g",
        "bdrive drive 0 v = v(base) + v(x)", f"rdrive drive pad {DRIVER_OHMS}",
        bench.instance("rx", "rx_dq"),
        "xretime qm clk_e vdd retimed vdd 0 dff",
    ]
    nodes = "v(clk_e) v(sume_p) v(sume_n) v(qm) v(qe)"
    bench.simulate("kick", body, ["option method=gear", f"save {nodes}", f"tran {KICK_STEP:.1e} {stop:.4e}",
                                  f"write kick.raw {nodes}"])
    return kick_balance(bench.read("kick"), bench.vdd, codes, references)


def kick_balance(waves, vdd, codes, references):
    """The decision term and the common offset of the monitor's balance, and their figures, from the kick run.

    Every code's search must see both monitor decisions, and the data slicer must decide one at the positive code
    and zero at the negative."""
    moments = vector(waves, "time")
    summed = vector(waves, "sume_p") - vector(waves, "sume_n")
    edges = crossings(moments, vector(waves, "clk_e"), vdd / 2)
    offsets = []
    for segment, (code, reference) in enumerate(zip(codes, references)):
        first = LEAD_CYCLES + segment * SEARCH_CYCLES
        if edges.size < first + SEARCH_CYCLES:
            raise LaneError(f"clk_e rose {edges.size} times, not the {first + SEARCH_CYCLES} of the search")
        searched = edges[first + 1:first + SEARCH_CYCLES - 1]
        decisions = np.interp(searched + DECISION_DELAY, moments, vector(waves, "qm")) > vdd / 2
        if decisions.all() or not decisions.any():
            raise LaneError(f"the monitor decided {int(decisions[0])} throughout its search at code {code:+d}, so the "
                            "search did not reach its balance")
        last = edges[first + SEARCH_CYCLES - 1]
        data = np.interp(last + DECISION_DELAY, moments, vector(waves, "qe")) > vdd / 2
        if data != (code > 0):
            raise LaneError(f"the data slicer decided {int(data)} at code {code:+d}, so the monitor's term has no sign")
        threshold = float(np.interp(last - READ_LEAD, moments, summed))
        offsets.append(threshold - reference)
    kick = (offsets[0] - offsets[1]) / 2
    common = (offsets[0] + offsets[1]) / 2
    return kick, {"monitor_kick_mv": 1e3 * kick, "monitor_kick_common_mv": 1e3 * common,
                  "monitor_kick_code": codes[0]}
