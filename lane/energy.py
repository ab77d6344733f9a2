import numpy as np

# the aggressors (vddq_agg) and the strobe drivers (vddq_dqs) belong to the bench
COUNTED = ("vdd", "vddq", "iref")


def _integral(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def energy_pj_per_bit(time, currents, volts, start, stop, bits):
    """Charge drawn from each counted rail between start and stop, times its voltage, per bit.

    currents holds the current each rail delivers to the circuit (A), volts its voltage."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(time)):
        raise ValueError("time must be an increasing 1-D array")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    if bits <= 0:
        raise ValueError("no bits to share the energy among")
    joules = 0.0
    for rail in COUNTED:
        if rail not in currents or rail not in volts:
            raise ValueError(f"rail {rail} is missing")
        current = np.asarray(currents[rail], dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise ValueError(f"the current of rail {rail} does not match the time axis")
        if not volts[rail] > 0:
            raise ValueError(f"rail {rail} has no positive voltage")
        joules += _integral(time, current, start, stop) * volts[rail]

    # a lane cannot return energy to its supplies, so a sign lost on the way in must not pass a maximum
    if not joules > 0:
        raise ValueError(f"the counted rails drew {joules:.4g} J, which is not a positive energy")
    return joules / bits * 1e12
