from concurrent.futures import ThreadPoolExecutor

import numpy as np

from deck import TAP_BITS, UI, LaneError
from operating_point import operating_point
from pulse import pulse_response
from strobe import strobe_reference, strobe_relative, strobe_sweep, strobe_table
from taps import tap_step


def choose_codes(pulse, step, delays):
    """Tap from the first post-cursor, strobe code putting the clk_e edge on the main cursor modulo one UI.

    Every window of codes within half a mean step of the best offers its best code, and the one nearest
    mid-range is taken, as the training does."""
    tap = int(np.clip(round(pulse["h1_mv"] / step["tap_lsb_mv"]), 0, (1 << TAP_BITS) - 1))
    signed = (delays - pulse["cursor_ps"] * 1e-12 + UI / 2) % UI - UI / 2
    error = np.abs(signed)
    candidates = np.flatnonzero(error <= error.min() + abs(delays[-1] - delays[0]) / (delays.size - 1) / 2)
    windows = np.split(candidates, np.flatnonzero(np.diff(candidates) > 1) + 1)
    best = [int(window[np.argmin(error[window])]) for window in windows]
    strobe = min(best, key=lambda code: abs(code - delays.size / 2))
    return tap, strobe, float(signed[strobe])


def own_codes(options, bench, figures):
    """The script's own code choice from a pulse response, for debugging only."""
    if options.codes:
        if options.vref is None:
            figures.update(operating_point(bench))
        vref = options.vref if options.vref is not None else figures["vref_v"]
        if options.cursor_ps is None:
            raise LaneError("--codes needs --cursor-ps to label the eye's bits")
        tap, strobe = options.codes
        print("note: tap and strobe codes given on the command line")
        return vref, tap, strobe, options.cursor_ps * 1e-12, None
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(strobe_sweep, bench)
        try:
            figures.update(operating_point(bench))
            vref = figures["vref_v"]
            step = tap_step(bench, vref)
            pulse = pulse_response(bench, vref)
            reference, drift, _ = strobe_reference(bench)
        except Exception:
            bench.stop()
            raise
        relative, residual = strobe_relative(*sweep.result())
        delays = strobe_table(bench, reference, relative)
    figures.update(step)
    figures.update(pulse)
    tap, strobe, miss = choose_codes(pulse, step, delays)
    figures.update({"strobe_delay_ps": 1e12 * delays[strobe], "strobe_range_ps": 1e12 * (delays.max() - delays.min()),
                    "strobe_miss_ps": 1e12 * miss, "strobe_fine_residual_ps": 1e12 * residual,
                    "strobe_reference_drift_ps": 1e12 * drift})
    print("note: tap and strobe codes chosen from this corner's pulse response, not by the training logic")
    return vref, tap, strobe, pulse["cursor_ps"] * 1e-12, delays
