import numpy as np

import characterise
from deck import IREF, LANE_STEP, SPICE_OPTIONS, START, TAP_BITS, LaneError, segment_ends, segments_pwl, vector

TAP_SEGMENT = 3e-9

# an absolute tolerance of 1 nA and 100 uV takes a quarter of the iterations and moved the table by 1 uV, where a
# 9.5 ps ceiling moved it by 0.3 mV
TAP_OPTIONS = (*SPICE_OPTIONS, "option abstol=1e-9 vntol=1e-4")


def tap_step(bench, vref):
    """Summer output change per tap code between the two states of the opposite latch."""
    full = (1 << TAP_BITS) - 1
    body = bench.supplies() + [
        f"iiref iref_supply iref {IREF}",
        f"vpad pad 0 dc {vref:.6f}",
        f"vvref vref 0 dc {vref:.6f}",
        "vclke clk_e 0 dc 0",
        "vclko clk_o 0 dc 0",
        *(f"vt{bit} t{bit} 0 dc 0" for bit in range(TAP_BITS)),
        f"vqe qe 0 dc {bench.vdd}", "vqeb qeb 0 dc 0", f"vqo qo 0 dc {bench.vdd}", "vqob qob 0 dc 0",
        *bench.reference_code("rx_dq"), bench.instance("rx", "rx_dq", pd="0"),
    ]
    outputs = "v(sume_p) v(sume_n) v(sumo_p) v(sumo_n)"
    control = ["op", f"write tap_off.raw {outputs}"]
    control += [f"alter vt{bit} dc={bench.vdd}" for bit in range(TAP_BITS)]
    control += ["op", f"write tap_one.raw {outputs}"]
    control += ["alter vqe dc=0", f"alter vqeb dc={bench.vdd}", "alter vqo dc=0", f"alter vqob dc={bench.vdd}"]
    control += ["op", f"write tap_zero.raw {outputs}"]
    bench.simulate("tap", body, control)
    out = {}
    for state in ("off", "one", "zero"):
        waves = bench.read(f"tap_{state}")
        out[state] = {side: float(vector(waves, f"sum{side}_p")[0] - vector(waves, f"sum{side}_n")[0]) for side in "eo"}

    # the decision at 1 pulls its summer down, the decision at 0 pushes it up
    steps = [(out["zero"][side] - out["one"][side]) / full for side in "eo"]
    if min(steps) <= 0:
        raise LaneError(f"tap steps {steps} V are not positive, so the tap polarity is reversed")
    return {"tap_lsb_mv": 1e3 * sum(steps) / 2, "tap_lsb_even_mv": 1e3 * steps[0], "tap_lsb_odd_mv": 1e3 * steps[1],
            "tap_off_offset_mv": 1e3 * (out["off"]["e"] + out["off"]["o"]) / 2}


def tap_table(bench, vref):
    """Summer output with the previous decision 0 less that with it 1, for every tap code, from code 0, each
    single-bit code and code 63, which checks the superposition."""
    full = (1 << TAP_BITS) - 1
    codes = [0, *(1 << bit for bit in range(TAP_BITS)), full]
    states = [(code, decision) for code in codes for decision in (1, 0)]
    starts = START + TAP_SEGMENT * np.arange(len(states))
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.level("clk_e", False) + bench.level("clk_o", False)
    for bit in range(TAP_BITS):
        body += segments_pwl(bench, f"t{bit}", [bench.vdd * ((code >> bit) & 1) for code, _ in states], starts)
    for nodes, high in ((("qe", "qo"), True), (("qeb", "qob"), False)):
        levels = [bench.vdd * (decision if high else 1 - decision) for _, decision in states]
        for node in nodes:
            body += segments_pwl(bench, node, levels, starts)
    body += [*bench.reference_code("rx_dq"), bench.instance("rx", "rx_dq", pd="0")]
    stop = starts[-1] + TAP_SEGMENT
    nodes = "v(sume_p) v(sume_n) v(sumo_p) v(sumo_n)"
    bench.simulate("taps", body, [f"save {nodes}", f"tran {LANE_STEP:.1e} {stop:.4e}", f"write taps.raw {nodes}"],
                   TAP_OPTIONS)
    waves = bench.read("taps")
    ends = {f"{side}{pole}": segment_ends(waves, f"sum{side}_{pole}", starts, TAP_SEGMENT) for side in "eo" for pole in "pn"}
    output = (ends["ep"] - ends["en"] + ends["op"] - ends["on"]) / 2
    common = float((ends["ep"][0] + ends["en"][0] + ends["op"][0] + ends["on"][0]) / 4)
    swings = {code: float(output[2 * index + 1] - output[2 * index]) for index, code in enumerate(codes)}
    table = characterise.superpose(swings, TAP_BITS)
    error = table[full] - swings[full]
    if swings[full] <= 0:
        raise LaneError(f"tap swing at code {full} is {1e3 * swings[full]:.1f} mV, so the tap polarity is reversed")
    if abs(error) > swings[full] / full:
        raise LaneError(f"the tap bits add up to {1e3 * table[full]:.1f} mV at code {full} against "
                        f"{1e3 * swings[full]:.1f} mV measured")
    return table, common, {"tap_swing_full_mv": 1e3 * swings[full], "tap_superposition_error_mv": 1e3 * error}
