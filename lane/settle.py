import characterise
from deck import IREF, START, TAP_BITS, LaneError, crossings, vector

SETTLE_CODE = 32
SETTLE_HOLD = 2.5e-9


def tap_settle(bench, vref):
    """Time constant of the summing node after the tap DAC switches, driven by its SR latch from bench pulses,
    with the slicer's input on the node; the worse of the two directions.

    It is the time from the latch output's crossing until the node stays within 5% of its step, divided by ln 20,
    because the node follows the DAC's switching edge and then overshoots by a few percent as the bias recovers,
    and a fit to the exponential part alone gave a third of that at tt."""
    set_at, reset_at = START + SETTLE_HOLD, START + 2 * SETTLE_HOLD
    pulse = 200e-12

    def low_pulses(moments):
        changes = [(0.0, bench.vdd)]
        for moment in moments:
            changes += [(moment, 0.0), (moment + pulse, bench.vdd)]
        return changes

    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.pwl("sb", low_pulses([set_at])) + bench.pwl("rb", low_pulses([START, reset_at]))
    body += bench.code("t", SETTLE_CODE, TAP_BITS) + bench.level("clk_e", False)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xsum pad vref sum_p sum_n nbias vdd 0 summer",
        "xlat sb rb q qb vdd 0 srlatch",
        "xtap q qb t0 t1 t2 t3 t4 t5 sum_p sum_n nbias vdd 0 tapdac",
        "xslc sum_p sum_n clk_e slc_p slc_n vdd 0 slicer",
    ]
    stop = reset_at + SETTLE_HOLD
    nodes = "v(sum_p) v(sum_n) v(q) v(qb)"
    bench.simulate("settle", body, [f"save {nodes}", f"tran 2e-12 {stop:.4e}", f"write settle.raw {nodes}"])
    waves = bench.read("settle")
    moments = vector(waves, "time")
    output = vector(waves, "sum_p") - vector(waves, "sum_n")
    taus = []
    for moment, node in ((set_at, "q"), (reset_at, "qb")):
        switched = crossings(moments, vector(waves, node), bench.vdd / 2)
        switched = switched[(switched > moment) & (switched < moment + SETTLE_HOLD / 2)]
        if switched.size == 0:
            raise LaneError(f"the SR latch's {node} did not rise after the pulse at {moment:.3e} s")
        window = (moments >= moment) & (moments < moment + SETTLE_HOLD)
        taus.append(characterise.settle_tau(moments[window], output[window], switched[0]))
    return max(taus), {"tap_settle_tau_set_ps": 1e12 * taus[0], "tap_settle_tau_reset_ps": 1e12 * taus[1]}
