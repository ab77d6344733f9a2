import numpy as np

from deck import (CLOCK_START, IREF, PERIOD, ROOT, SPICE_OPTIONS, START, STROBE_BITS, UI, LaneError, crossings,
                  vector)

STROBE_FINE_BITS = 3
STROBE_REFERENCE = 64
COARSE_TAPS = 1 << (STROBE_BITS - STROBE_FINE_BITS)

# sweep segments, in periods: the reference code from the start, every fine code at the reference's tap, then the
# check codes, which hold every fine bit and cross a coarse boundary. The fine codes are measured, not built from
# their bits, because the bits' steps added up to 1.9 ps more than fine code 7 at tt. With load held high the line
# takes a fine code in the next low phase of its tap mux, but at ss the first edge after a change that turns a bit off
# ran up to 16 ps late, so such a fine code is held four periods. After a change that only turns bits on, the second
# edge lay within 0.3 ps of the fourth at tt, ss and ff, so those codes are held three. A coarse code is taken as the
# next edges pass the thermometer flip-flops, and the jump of seven taps up to code 127 still moved by 2.7 ps a period
# after five periods at ss, so it is held six and the others five. Each code is judged on its last two edges, and a 20
# ps largest step moved them by 1.1 ps a period.
STROBE_WARM_PERIODS = 5
STROBE_FINE_PERIODS = 4
STROBE_FINE_RISING_PERIODS = 3
STROBE_CHECK_PERIODS = 5
STROBE_TOP_PERIODS = 6
STROBE_FINE_CODES = tuple(range(STROBE_REFERENCE + 1, STROBE_REFERENCE + (1 << STROBE_FINE_BITS)))
STROBE_CHECKS = (127, 63, 7, 8)
STROBE_STEADY = 0.5e-12
STROBE_MOVED = 0.2e-12

CLOCK_LOADS = ROOT / "benches/clock_loads.spice"

# an absolute tolerance of 1 nA and 100 uV takes about 5% of the iterations and moved no sweep delay by more than
# 0.04 ps, where a 9.5 ps ceiling moved them by 0.22 ps
STROBE_OPTIONS = (*SPICE_OPTIONS, "option abstol=1e-9 vntol=1e-4")

# the reference strobe starts from idle, and the line's load synchroniser needs a few edges of its own output
STROBE_REFERENCE_PERIODS = 10

# the strobe pair leaves its idle levels through the channel's long tail, so the reference run's edges still
# creep by a few ps a period when it ends, while a code not taken or a coarse change moves them by a step or more
REFERENCE_STEADY = 5e-12

# nodes from the strobe's receiver to clk_e, each less than half a period after the one before
LINE_TAPS = tuple(f"tap{k}" for k in range(COARSE_TAPS))
REFERENCE_CHAIN = ("xdqs.xrx.strobe", *(f"xdqs.xrx.xdelay.tap{k}" for k in range(STROBE_REFERENCE // 8 + 1)),
                   "xdqs.xrx.xdelay.mux", "xdqs.xrx.delayed", "clk_e")


def sweep_schedule():
    """(code, start, dwell) of each sweep segment."""
    fine = [(code, STROBE_FINE_PERIODS if previous & ~code else STROBE_FINE_RISING_PERIODS)
            for previous, code in zip((STROBE_REFERENCE, *STROBE_FINE_CODES), STROBE_FINE_CODES)]
    segments = [(STROBE_REFERENCE, STROBE_WARM_PERIODS), *fine,
                *((code, STROBE_TOP_PERIODS if code == (1 << STROBE_BITS) - 1 else STROBE_CHECK_PERIODS)
                  for code in STROBE_CHECKS)]
    periods = np.cumsum([0, *(dwell for _, dwell in segments)])
    return [(code, START + PERIOD * first, PERIOD * dwell) for (code, dwell), first in zip(segments, periods)]


def strobe_sweep(bench):
    """Phase of clk_e at each sweep code and the delay of every coarse tap from the reference code's tap, from a
    strobe at the receiver's input.

    The codes are stepped without the drivers and channel, whose delay does not depend on them."""
    schedule = sweep_schedule()
    stop = schedule[-1][1] + schedule[-1][2]
    low, high, swing = 0.42 * bench.vddq, bench.vddq, 100e-12
    shape = f"{swing:.3e} {swing:.3e} {UI - swing:.4e} {PERIOD:.4e}"
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}"]
    body += bench.source("strobe_t", f"pulse({low:.4f} {high:.4f} {CLOCK_START - swing / 2:.4e} {shape})")
    body += bench.source("strobe_c", f"pulse({high:.4f} {low:.4f} {CLOCK_START - swing / 2:.4e} {shape})")
    for bit in range(STROBE_BITS):
        steps = [(moment, bench.vdd * ((code >> bit) & 1)) for code, moment, _ in schedule]
        body += bench.pwl(f"c{bit}", [(0.0, steps[0][1]), *steps[1:]])
    body += bench.level("load", True)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xrx strobe_t strobe_c nbias strobe vdd 0 dqsrx",
        "xdelay strobe delayed c0 c1 c2 c3 c4 c5 c6 load vdd 0 dline",
        "xsplit delayed clk_e clk_o vdd 0 clksplit",
        f"vsum_p sum_p 0 dc {bench.vdd - 0.40:.4f}",
        f"vsum_n sum_n 0 dc {bench.vdd - 0.45:.4f}",
        "xslce sum_p sum_n clk_e slce_p slce_n vdd 0 slicer",
        "xslco sum_p sum_n clk_o slco_p slco_n vdd 0 slicer",
    ]
    nodes = " ".join(["v(clk_e)", *(f"v(xdelay.{tap})" for tap in LINE_TAPS)])
    control = [f"save {nodes}", f"tran {bench.strobe_step:.1e} {stop:.4e}", f"write sweep.raw {nodes}"]
    bench.simulate("sweep", body, control, STROBE_OPTIONS)
    waves = bench.read("sweep")
    moments = vector(waves, "time")
    edges = crossings(moments, vector(waves, "clk_e"), bench.vdd / 2)
    phases = {code: code_phase(edges, code, start, dwell) for code, start, dwell in schedule}
    taps = [crossings(moments, vector(waves, f"xdelay.{tap}"), bench.vdd / 2) for tap in LINE_TAPS]

    # a stage's delay depends on the state of its thermometer flip-flop, which is set on every stage up to the
    # selected tap, so the taps are read during code 127, where every flip-flop is set. Read at the reference code,
    # the taps above it came out up to 4.8 ps longer than through clk_e at tt. The line spans two periods, so the
    # taps are read two periods before the next code, which would reach the last taps' flip-flops first.
    _, start, dwell = next(segment for segment in schedule if segment[0] == (1 << STROBE_BITS) - 1)
    return phases, tap_delays(taps, STROBE_REFERENCE // 8, start + dwell - 2 * PERIOD)


def code_phase(edges, code, start, dwell):
    """Phase of the last rising clk_e edge of a sweep segment against the strobe, whose last two edges must agree."""
    inside = edges[(edges >= start) & (edges < start + dwell)]
    if inside.size < 2:
        raise LaneError(f"strobe code {code} gave {inside.size} clk_e edges in {dwell / PERIOD:.0f} periods")
    drift = inside[-1] - inside[-2] - PERIOD
    if abs(drift) > STROBE_STEADY:
        raise LaneError(f"clk_e still moved by {1e12 * drift:.2f} ps a period at the end of strobe code {code}, "
                        "so the line had not settled on the code")
    return float((inside[-1] - CLOCK_START) % PERIOD)


def tap_delays(taps, anchor, before):
    """Delay of each tap's rising edge from that of the anchor tap, from the last two anchor edges before the given
    time, each tap paired with the nearest edge of its neighbour towards the anchor, which must lie within half a
    period."""
    found = []
    for edge in taps[anchor][taps[anchor] < before][-2:]:
        times = {anchor: edge}
        for k in [*range(anchor + 1, len(taps)), *range(anchor - 1, -1, -1)]:
            neighbour = times[k - 1] if k > anchor else times[k + 1]
            near = taps[k][(taps[k] > neighbour) & (taps[k] < neighbour + PERIOD / 2)] if k > anchor else \
                taps[k][(taps[k] < neighbour) & (taps[k] > neighbour - PERIOD / 2)]
            if near.size == 0:
                raise LaneError(f"tap {k} of the delay line rose nowhere within half a period of tap "
                                f"{k - 1 if k > anchor else k + 1}'s edge at {neighbour:.4e} s")
            times[k] = near[0] if k > anchor else near[-1]
        found.append(np.array([times[k] - edge for k in range(len(taps))]))
    if len(found) < 2:
        raise LaneError(f"tap {anchor} of the delay line rose {len(found)} times before the end of the first code")
    moved = np.max(np.abs(found[1] - found[0]))
    if moved > STROBE_STEADY:
        raise LaneError(f"the delay line's tap delays still moved by {1e12 * moved:.2f} ps a period")
    return found[1]


def strobe_relative(phases, taps):
    """Delays of every code from the reference code's, each its coarse tap's delay from the reference's tap plus the
    fine step measured at the reference's tap, and the largest residual of the check codes against that sum.

    A check code keeps its own delay. A residual beyond half the mean fine step means the parts do not add."""
    fine_count = 1 << STROBE_FINE_BITS
    for code in (STROBE_REFERENCE, *STROBE_FINE_CODES):
        if code not in phases:
            raise LaneError(f"the strobe sweep holds no phase for code {code}")
    base = phases[STROBE_REFERENCE]

    def measured(code, guess):
        return guess + (phases[code] - base - guess + PERIOD / 2) % PERIOD - PERIOD / 2

    fine = [0.0, *(measured(code, 0.0) for code in sorted(STROBE_FINE_CODES))]
    for code, step in zip(sorted(STROBE_FINE_CODES), np.diff(fine)):
        if step < STROBE_MOVED:
            raise LaneError(f"strobe code {code} moved clk_e by {1e12 * step:.2f} ps from code {code - 1}, so the "
                            "line did not take the code or its fine steps fall")
    taps = np.asarray(taps, dtype=float)
    if taps.size != COARSE_TAPS or np.any(np.diff(taps) <= 0):
        raise LaneError(f"the delay line's {taps.size} tap delays do not rise along the line")
    codes = np.arange(1 << STROBE_BITS)
    delays = taps[codes // fine_count] - taps[STROBE_REFERENCE // fine_count] + np.array(fine)[codes % fine_count]
    limit = fine[-1] / (fine_count - 1) / 2
    residual = 0.0
    for code in sorted(set(phases) - {STROBE_REFERENCE, *STROBE_FINE_CODES}):
        found = measured(code, delays[code])
        error = found - delays[code]
        if abs(error) > limit:
            raise LaneError(f"strobe code {code} lies {1e12 * found:.2f} ps from code {STROBE_REFERENCE} against "
                            f"{1e12 * delays[code]:.2f} ps from its tap and fine step, a residual of "
                            f"{1e12 * error:+.2f} ps beyond half the mean fine step ({1e12 * limit:.2f} ps)")
        residual = max(residual, abs(error))
        delays[code] = found
    if np.any(np.diff(delays) <= 0):
        code = int(np.argmax(np.diff(delays) <= 0))
        raise LaneError(f"the strobe table falls from code {code} to code {code + 1}")
    return delays, residual


def strobe_reference(bench):
    """Delay from the clock edge that launches a DQS rising edge to the rising edge of clk_e, at one code,
    through drivers, channel, receiver and the lane's own clock loads, its change over the last period, and the
    clk_e edges lost against the launches."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *bench.clock()]

    # the drivers leave the operating point with both pads low, so the strobe idles for two periods, which takes its
    # pads to opposite levels before the first launch
    launch = CLOCK_START + 2 * PERIOD
    body += bench.pwl("dqs_t_even", [(0.0, 0.0), (launch - 2 * UI, bench.vdd)]) + bench.level("dqs_t_odd", False)
    body += bench.pwl("dqs_c_even", [(0.0, bench.vdd), (launch - 2 * UI, 0.0)]) + bench.level("dqs_c_odd", True)
    body += bench.code("c", STROBE_REFERENCE, STROBE_BITS) + bench.level("load", True)
    body += [
        "xdqs clk dqs_t_even dqs_t_odd dqs_c_even dqs_c_odd iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd 0 "
        "dqs_link",
        f"vsum_p sum_p 0 dc {bench.vdd - 0.40:.4f}",
        f"vsum_n sum_n 0 dc {bench.vdd - 0.45:.4f}",
        "xslce sum_p sum_n clk_e slce_p slce_n vdd 0 slicer",
        "xslco sum_p sum_n clk_o slco_p slco_n vdd 0 slicer",
        "xlate slce_n slce_p qe qeb vdd 0 srlatch",
        "xlato slco_n slco_p qo qob vdd 0 srlatch",
    ]

    # the monitor's slicer and deserialiser load the clocks too, and without them the table ran about 10 ps early.
    # Discrete slicers stand for rx_dq, because the whole receiver's operating point failed in this run at ff.
    body += ["xslcm sum_p sum_n sum_n sum_p clk_e slcm_p slcm_n vdd 0 mslicer",
             "xlatm slcm_n slcm_p qm qmb vdd 0 srlatch"]

    # both deserialisers stand as their clock pins, which draw the cells' charge with a fifth of their devices.
    # Every slicer decides one all the time, so the shift flip-flops are held as ones.
    if not CLOCK_LOADS.is_file():
        raise LaneError(f"{CLOCK_LOADS} is missing, so the strobe reference run has no deserialiser clock loads")
    body += [f".include {CLOCK_LOADS}", "xdeser clk_e clk_o vdd 0 vdd 0 deser28_clocks",
             "xmonitor clk_e clk_o vdd 0 vdd 0 deser_monitor_clocks"]
    stop = launch + STROBE_REFERENCE_PERIODS * PERIOD
    nodes = " ".join(f"v({node})" for node in ("xdqs.dqs_t_far", "xdqs.dqs_c_far", *REFERENCE_CHAIN, "clk_o"))
    control = [f"save {nodes}", f"tran {bench.strobe_step:.1e} {stop:.4e}", f"write reference.raw {nodes}"]
    bench.simulate("reference", body, control, STROBE_OPTIONS)
    waves = bench.read("reference")
    moments = vector(waves, "time")
    pads = crossings(moments, vector(waves, "xdqs.dqs_t_far") - vector(waves, "xdqs.dqs_c_far"), 0.0)
    chain = [crossings(moments, vector(waves, node), bench.vdd / 2) for node in REFERENCE_CHAIN]
    return reference_delay(pads, chain, launch)


def reference_delay(pads, chain, launch):
    """Delay of the last clk_e edge from the clock edge that launched it, its change over the last period, and the
    number of clk_e edges lost before it.

    The n-th rising crossing of the pad pair after the first launch belongs to the n-th launch, because the strobe
    idles before it and the drivers neither drop nor add an edge. The last clk_e edge is traced back to its pad edge
    through the given nodes (receiver output, line taps, tap mux, line output, clk_e), each edge paired with the
    latest edge of the node before it, so that an edge lost or added at the receiver or at a code change cannot
    shift the delay by a period."""
    pads = pads[pads > launch]
    if pads.size < 2 or np.any(np.abs(np.diff(pads) - PERIOD) > PERIOD / 4):
        raise LaneError(f"the strobe pads crossed {pads.size} times after the first launch, not once a period")
    clk_e = chain[-1][chain[-1] > launch]
    if clk_e.size < 2:
        raise LaneError(f"clk_e rose {clk_e.size} times after the strobe started")
    edge = clk_e[-1]
    for edges in chain[-2::-1]:
        earlier = edges[edges < edge]
        if earlier.size == 0 or edge - earlier[-1] >= PERIOD / 2:
            raise LaneError("the strobe path's edges could not be traced back from clk_e within half a period a node")
        edge = earlier[-1]
    earlier = np.flatnonzero(pads < edge)
    if earlier.size == 0 or edge - pads[earlier[-1]] >= PERIOD / 2:
        raise LaneError("the receiver's output edge has no pad edge within half a period before it")
    index = int(earlier[-1])
    drift = clk_e[-1] - clk_e[-2] - PERIOD
    if abs(drift) > REFERENCE_STEADY:
        raise LaneError(f"clk_e still moved by {1e12 * drift:.2f} ps a period at the end of the reference run, so "
                        "the line had not settled on the code")
    return float(clk_e[-1] - launch - index * PERIOD), float(drift), index + 1 - clk_e.size


def strobe_table(bench, reference, relative):
    """Delay from the DQS launch to clk_e for every code, the sweep placed on the reference run."""
    delays = reference + relative - relative[STROBE_REFERENCE]
    np.savetxt(bench.folder / "strobe.csv", np.column_stack([np.arange(delays.size), delays]), delimiter=",",
               fmt=["%d", "%.6e"], header="code,delay_s", comments="")
    return delays


def clk_o_offset(bench):
    """Rising edge of clk_o less the rising edge of clk_e before it, over the reference run's last two periods."""
    waves = bench.read("reference")
    moments = vector(waves, "time")
    rises = {name: crossings(moments, vector(waves, name), bench.vdd / 2) for name in ("clk_e", "clk_o")}
    offsets = []
    for edge in rises["clk_e"][-3:-1]:
        after = rises["clk_o"][(rises["clk_o"] > edge) & (rises["clk_o"] < edge + PERIOD)]
        if after.size != 1:
            raise LaneError(f"clk_o rose {after.size} times in the period after the clk_e edge at {edge:.4e} s")
        offsets.append(after[0] - edge)
    offset = float(np.mean(offsets))
    if not 0.25 * PERIOD < offset < 0.75 * PERIOD:
        raise LaneError(f"clk_o rises {1e12 * offset:.1f} ps after clk_e, not near half a period")
    return offset


def fine_step(delays, code):
    """Mean fine step of the coarse group that holds the code."""
    fine = 1 << STROBE_FINE_BITS
    first = code - code % fine
    step = (delays[first + fine - 1] - delays[first]) / (fine - 1)
    if not step > 0:
        raise LaneError(f"the strobe table's fine steps about code {code} do not rise")
    return float(step)
