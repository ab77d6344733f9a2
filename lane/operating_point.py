from deck import LaneError, vector


def operating_point(bench):
    """Pad DC levels with the victim driver held high, then low, and VREF at their mid-level."""
    body = bench.supplies() + [
        f"va a 0 dc {bench.vdd}",
        f"vquiet quiet 0 dc {bench.vdd}",
        "xdrv a dq_near vddq vdd 0 txdrv",
        "xesdn dq_near vddq 0 esd",
        "xdrva quiet agg_a_near vddq_agg vddq_agg 0 txdrv",
        "xdrvb quiet agg_b_near vddq_agg vddq_agg 0 txdrv",
        "xchannel agg_a_near dq_near agg_b_near agg_a_far pad agg_b_far 0 dq_channel",
        "xesd pad vddq 0 esd",
        "xterm pad vdd vddq 0 term",
        "xterma agg_a_far vddq_agg vddq_agg 0 term",
        "xtermb agg_b_far vddq_agg vddq_agg 0 term",
    ]
    control = ["op", "write op_high.raw v(pad)", "alter va dc=0", "op", "write op_low.raw v(pad)"]
    bench.simulate("op", body, control)
    high = float(vector(bench.read("op_high"), "pad")[0])
    low = float(vector(bench.read("op_low"), "pad")[0])
    if not 0 < low < high:
        raise LaneError(f"pad levels {low:.3f} V and {high:.3f} V make no eye")
    return {"pad_high_v": high, "pad_low_v": low, "vref_v": (high + low) / 2}
