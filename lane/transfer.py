import numpy as np

from deck import IREF, TAP_BITS, LaneError, vector

TRANSFER_SPAN = 0.7
TRANSFER_STEP = 0.01


def summer_transfer(bench, vref):
    """DC transfer of a data summer with its tap DAC at code 0 and its slicer's input as load, the pad swept through
    TRANSFER_SPAN either side of VREF."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.code("t", 0, TAP_BITS) + bench.level("q", True) + bench.level("qb", False)
    body += bench.level("clk_e", False)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xsum pad vref sum_p sum_n nbias vdd 0 summer",
        "xtap q qb t0 t1 t2 t3 t4 t5 sum_p sum_n nbias vdd 0 tapdac",
        "xslc sum_p sum_n clk_e slc_p slc_n vdd 0 slicer",
    ]
    nodes = "v(pad) v(vref) v(sum_p) v(sum_n)"
    control = [f"dc vpad {vref - TRANSFER_SPAN:.6f} {vref + TRANSFER_SPAN + TRANSFER_STEP / 2:.6f} {TRANSFER_STEP}",
               f"write transfer.raw {nodes}"]
    bench.simulate("transfer", body, control)
    waves = bench.read("transfer")
    inputs = vector(waves, "pad") - vector(waves, "vref")
    outputs = vector(waves, "sum_p") - vector(waves, "sum_n")
    if inputs.size < 3 or np.any(np.diff(inputs) <= 0):
        raise LaneError("the summer's transfer sweep did not step the pad upwards")
    if np.any(np.diff(outputs) < 0) or outputs[-1] - outputs[0] <= 0:
        raise LaneError("the summer's DC transfer does not rise with the pad")
    gain = float(np.interp(0.0, inputs[1:], np.diff(outputs) / np.diff(inputs)))
    return inputs, outputs, {"summer_dc_gain": gain, "summer_out_low_mv": 1e3 * outputs[0],
                             "summer_out_high_mv": 1e3 * outputs[-1]}
