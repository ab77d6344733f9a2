import numpy as np

# an interval this far from the period means an edge was lost or doubled
INTERVAL_TOLERANCE = 0.25


def phase_drift(edges, period, start, stop):
    """Largest change of the clock's phase against its period over the rising edges from start to stop, in s.

    Each edge's phase is its time less a whole number of periods from the first edge of the window, so a steady
    phase gives zero whatever the delay, and the figure is the spread of those phases."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("the clock edges must be a 1-D array of finite times")
    if not period > 0 or not start < stop:
        raise ValueError(f"the window {start:g} to {stop:g} s or the period {period:g} s is not valid")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the clock edges do not rise in time")

    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 2:
        raise ValueError(f"only {inside.size} clock edges lie between {start:g} and {stop:g} s")
    if inside[0] - start > period * (1 + INTERVAL_TOLERANCE) or stop - inside[-1] > period * (1 + INTERVAL_TOLERANCE):
        raise ValueError(f"the clock edges do not cover the window from {start:g} to {stop:g} s")

    intervals = np.diff(inside)
    wrong = np.flatnonzero(np.abs(intervals - period) > INTERVAL_TOLERANCE * period)
    if wrong.size:
        at = inside[wrong[0]]
        raise ValueError(f"a clock interval of {intervals[wrong[0]]:.4g} s after the edge at {at:.4g} s is not one "
                         f"period of {period:.4g} s, so an edge is missing or doubled")

    phases = inside - inside[0] - period * np.arange(inside.size)
    return float(phases.max() - phases.min())
