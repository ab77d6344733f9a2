import numpy as np

from deck import CLOCK_START, IREF, PERIOD, START, STROBE_BITS, UI, LaneError, crossings, vector

# strobe table: with load held high the line takes a new code in the next low phase of its tap mux, and an edge
# shows the whole new delay once it entered the line after that, which takes up to about four periods at ss for
# the long codes, so each code is held five periods and judged on its last two edges
STROBE_DWELL_PERIODS = 5
STROBE_DWELL = STROBE_DWELL_PERIODS * PERIOD
STROBE_STEADY = 0.5e-12
STROBE_MOVED = 0.2e-12
STROBE_REFERENCE = 64
STROBE_FINE_BITS = 3
STROBE_CHECKS = (7, 127)

# the reference strobe starts from idle, and the line's load synchroniser needs a few edges of its own output
STROBE_REFERENCE_PERIODS = STROBE_DWELL_PERIODS + 7

# the strobe pair leaves its idle levels through the channel's long tail, so the reference run's edges still
# creep by a few ps a period when it ends, while a code not taken or a coarse change moves them by a step or more
REFERENCE_STEADY = 5e-12


def strobe_sweep(bench, codes):
    """Delay of receiver, delay line and clock split for the given codes, from a strobe at the receiver's input.

    The codes are stepped without the drivers and channel, whose delay does not depend on them."""
    starts = START + STROBE_DWELL * np.arange(len(codes))
    stop = starts[-1] + STROBE_DWELL
    low, high, swing = 0.42 * bench.vddq, bench.vddq, 100e-12
    shape = f"{swing:.3e} {swing:.3e} {UI - swing:.4e} {PERIOD:.4e}"
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}"]
    body += bench.source("strobe_t", f"pulse({low:.4f} {high:.4f} {CLOCK_START - swing / 2:.4e} {shape})")
    body += bench.source("strobe_c", f"pulse({high:.4f} {low:.4f} {CLOCK_START - swing / 2:.4e} {shape})")
    for bit in range(STROBE_BITS):
        steps = [(moment, bench.vdd * ((code >> bit) & 1)) for code, moment in zip(codes, starts)]
        body += bench.pwl(f"c{bit}", [(0.0, 0.0), *steps])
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
    control = ["save v(clk_e)", f"tran {bench.strobe_step:.1e} {stop:.4e}", "write sweep.raw v(clk_e)"]
    bench.simulate("sweep", body, control)
    waves = bench.read("sweep")
    return code_delays(crossings(vector(waves, "time"), vector(waves, "clk_e"), bench.vdd / 2), codes, starts)


def code_delays(edges, codes, starts):
    """Delay of each code from the rising clk_e edges of a sweep whose codes start at the given times.

    The last two edges of a code must agree, and its delay must lie beyond the lower code's before it, or else
    the line had not taken the code by the end of its dwell."""
    delays, previous = {}, None
    for code, moment in zip(codes, starts):
        inside = edges[(edges >= moment) & (edges < moment + STROBE_DWELL)]
        if inside.size < STROBE_DWELL_PERIODS - 1:
            raise LaneError(f"strobe code {code} gave {inside.size} clk_e edges in {STROBE_DWELL_PERIODS} periods")
        drift = inside[-1] - inside[-2] - PERIOD
        if abs(drift) > STROBE_STEADY:
            raise LaneError(f"clk_e still moved by {1e12 * drift:.2f} ps a period at the end of strobe code {code}, "
                            "so the line had not settled on the code")
        folded = (inside[-1] - CLOCK_START) % PERIOD
        delay = folded if previous is None else folded + PERIOD * round((previous[1] - folded) / PERIOD)
        if previous is not None and delay - previous[1] < STROBE_MOVED:
            raise LaneError(f"strobe code {code} moved clk_e by {1e12 * (delay - previous[1]):.2f} ps from code "
                            f"{previous[0]}, so the line did not take the code or its delay is not monotonic")
        delays[code] = delay
        previous = code, delay
    return delays


def strobe_codes(every):
    """Codes to step in rising order, so that each delay unwraps against the one before.

    Either every code, or each coarse code at fine code 0 and each fine code at the reference."""
    fine = 1 << STROBE_FINE_BITS
    if every:
        return list(range(1 << STROBE_BITS))
    coarse = range(0, 1 << STROBE_BITS, fine)
    return sorted({*coarse, *(STROBE_REFERENCE + step for step in range(1, fine)), *STROBE_CHECKS})


def strobe_relative(measured):
    """Delays of every code, each measured or built from its coarse part and the fine step at the reference."""
    fine = 1 << STROBE_FINE_BITS
    delays = np.array([measured[code] if code in measured else
                       measured[code - code % fine] + measured[STROBE_REFERENCE + code % fine] - measured[STROBE_REFERENCE]
                       for code in range(1 << STROBE_BITS)])
    residual = max((abs(delays[code] - (measured[code - code % fine] + measured[STROBE_REFERENCE + code % fine]
                                         - measured[STROBE_REFERENCE])) for code in STROBE_CHECKS), default=0.0)
    return delays, residual


def strobe_reference(bench):
    """Delay from the clock edge that launches a DQS rising edge to the rising edge of clk_e, at one code,
    through drivers, channel, receiver and the lane's own clock loads, and its change over the last period."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *bench.clock()]

    # the strobe idles until its first launch, one period after the clock starts
    launch = CLOCK_START + PERIOD
    body += bench.pwl("dqs_t_even", [(0.0, 0.0), (launch - 2 * UI, bench.vdd)]) + bench.level("dqs_t_odd", False)
    body += bench.pwl("dqs_c_even", [(0.0, bench.vdd), (launch - 2 * UI, 0.0)]) + bench.level("dqs_c_odd", True)
    body += bench.code("c", STROBE_REFERENCE, STROBE_BITS) + bench.level("load", True)
    body += bench.pwl("rb", [(0.0, 0.0), (launch, bench.vdd)])
    body += [
        "xdqs clk dqs_t_even dqs_t_odd dqs_c_even dqs_c_odd iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd 0 "
        "dqs_link",
        f"vsum_p sum_p 0 dc {bench.vdd - 0.40:.4f}",
        f"vsum_n sum_n 0 dc {bench.vdd - 0.45:.4f}",
        "xslce sum_p sum_n clk_e slce_p slce_n vdd 0 slicer",
        "xslco sum_p sum_n clk_o slco_p slco_n vdd 0 slicer",
        "xlate slce_n slce_p qe qeb vdd 0 srlatch",
        "xlato slco_n slco_p qo qob vdd 0 srlatch",
        "xdeser qe qo clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd 0 deser28",
    ]

    # the monitor's slicer and deserialiser load the clocks too, and without them the table ran about 10 ps early.
    # Discrete slicers stand for rx_dq, because the whole receiver's operating point failed in this run at ff.
    body += ["xslcm sum_p sum_n sum_n sum_p clk_e slcm_p slcm_n vdd 0 mslicer", "xlatm slcm_n slcm_p qm qmb vdd 0 srlatch",
             bench.instance("monitor", "deser_monitor", dm="qm")]
    stop = launch + STROBE_REFERENCE_PERIODS * PERIOD
    nodes = "v(clk_e) v(clk_o)"
    control = [f"save {nodes}", f"tran {bench.strobe_step:.1e} {stop:.4e}", f"write reference.raw {nodes}"]
    bench.simulate("reference", body, control)
    waves = bench.read("reference")
    return reference_delay(crossings(vector(waves, "time"), vector(waves, "clk_e"), bench.vdd / 2), launch)


def reference_delay(edges, launch):
    """Delay of the last clk_e edge from the clock edge that launched it, and its change over the last period.

    The n-th edge after the first launch belongs to the n-th launch. The line may take the code only after the
    strobe has started, but it neither drops nor adds an edge on a code change, so the count holds. The run outlasts
    the sweep's dwell, which has shown that a code is taken by then, and its last two edges must agree."""
    edges = edges[edges > launch]
    if not STROBE_REFERENCE_PERIODS - 4 <= edges.size <= STROBE_REFERENCE_PERIODS:
        raise LaneError(f"clk_e rose {edges.size} times in the {STROBE_REFERENCE_PERIODS} periods after the strobe "
                        "started")
    drift = edges[-1] - edges[-2] - PERIOD
    if abs(drift) > REFERENCE_STEADY:
        raise LaneError(f"clk_e still moved by {1e12 * drift:.2f} ps a period at the end of the reference run, so "
                        "the line had not settled on the code")
    return float(edges[-1] - launch - (edges.size - 1) * PERIOD), float(drift)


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
