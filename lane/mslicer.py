import numpy as np

import characterise
from deck import CLOCK_START, EDGE, PERIOD, UI, LaneError, vector
from slicer import SLICER_AMPLITUDES, SLICER_WARMUP, decisions, slicer_deck


def monitor_offset(bench, common, threshold):
    """Input-referred offset of the monitor slicer without mismatch, as its balance less the threshold at code 0,
    from one run as the first of slicer_timing's with the inputs about that threshold, and the reference's mean at
    the clock edges less its DC value."""
    levels = [threshold + level for level in (*SLICER_WARMUP, *SLICER_AMPLITUDES)]
    edges = CLOCK_START + PERIOD * np.arange(len(levels))
    starts = np.concatenate([[0.0], edges[:-1] + 1.5 * UI])
    waves = slicer_deck(bench, common, levels, starts, EDGE, "mslicer", monitor=True)
    found = decisions(bench, waves, len(levels))[len(SLICER_WARMUP):]
    for (_, _, decision, _), level in zip(found, SLICER_AMPLITUDES):
        if abs(level) >= 5e-3 and decision != np.sign(level):
            raise LaneError(f"the monitor slicer decided {decision:+d} for {1e3 * level:+.2f} mV about its threshold "
                            "at code 0")
    _, _, offset = characterise.regeneration(SLICER_AMPLITUDES, [item[1] for item in found])

    # the fit searches the offset within the smallest input only
    reach = 0.8 * min(abs(level) for level in SLICER_AMPLITUDES)
    if abs(offset) > reach:
        raise LaneError(f"the monitor slicer's offset fit gave {1e3 * offset:+.3f} mV, at the edge of its "
                        f"{1e3 * reach:.2f} mV reach")
    moments = vector(waves, "time")
    reference = np.interp([item[0] for item in found], moments, vector(waves, "refp") - vector(waves, "refn"))
    return offset, {"monitor_offset_mv": 1e3 * offset, "monitor_ref_moved_mv": 1e3 * (reference.mean() - threshold)}
