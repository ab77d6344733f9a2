import numpy as np


class MeasureError(ValueError):
    pass


def superpose(swings, bits):
    """Table over every code from the swing at code 0 and at each single-bit code (swings[1 << bit])."""
    base = swings[0]
    return np.array([base + sum(swings[1 << bit] - base for bit in range(bits) if (code >> bit) & 1)
                     for code in range(1 << bits)])


def regeneration(amplitudes, resolve_times, reference=0.02):
    """Resolve time at the reference input, time constant and input offset of a regenerative slicer.

    Fits t = t_ref + tau ln(reference / |v - offset|) to decisions at several inputs of both signs."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    resolve_times = np.asarray(resolve_times, dtype=float)
    if amplitudes.size < 4 or amplitudes.size != resolve_times.size or not np.all(np.isfinite(resolve_times)):
        raise MeasureError("the regeneration fit needs at least four finite resolve times, one for each input")
    if not (amplitudes > 0).any() or not (amplitudes < 0).any():
        raise MeasureError("the regeneration fit needs inputs of both signs")
    smallest = np.abs(amplitudes).min()

    def fit(offset):
        slope, intercept = np.polyfit(np.log(reference / np.abs(amplitudes - offset)), resolve_times, 1)
        error = resolve_times - (intercept + slope * np.log(reference / np.abs(amplitudes - offset)))
        return float(np.sum(error ** 2)), float(intercept), float(slope)

    # coarse grid then a golden-section refinement, because the fit is not linear in the offset
    grid = np.linspace(-0.9 * smallest, 0.9 * smallest, 181)
    best = grid[int(np.argmin([fit(offset)[0] for offset in grid]))]
    low, high = best - 0.01 * smallest, best + 0.01 * smallest
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    offset = (low + high) / 2
    _, resolve, tau = fit(offset)
    if tau <= 0:
        raise MeasureError(f"resolve time does not grow as the input shrinks (tau {tau:.3e} s)")
    return resolve, tau, float(offset)


def effective_input(resolve_times, decisions, resolve, tau, reference=0.02):
    """Input at the slicer that gives each resolve time, signed by its decision."""
    signs = np.where(np.asarray(decisions) > 0, 1.0, -1.0)
    return signs * reference * np.exp(-(np.asarray(resolve_times) - resolve) / tau)


def aperture(step_times, inputs, amplitude, offset=0.0):
    """Sampling instant and aperture from steps of the input from -amplitude to +amplitude at step_times.

    A step at time s leaves amplitude (1 - 2 W(s)) at the decision, W being the sampling window's integral up to s.
    The instant is the window's median and the aperture the width of the rectangular window with the same 10 to
    90% rise."""
    order = np.argsort(step_times)
    times = np.asarray(step_times, dtype=float)[order]
    share = np.clip((1 - (np.asarray(inputs, dtype=float)[order] + offset) / amplitude) / 2, 0, 1)
    if share[0] > 0.1 or share[-1] < 0.9:
        raise MeasureError("the input steps do not span the sampling window")
    share = np.maximum.accumulate(share)

    def moment(level):
        index = int(np.flatnonzero(share >= level)[0])
        if index == 0:
            return times[0]
        low, high = share[index - 1], share[index]
        return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])

    return float(moment(0.5)), float((moment(0.9) - moment(0.1)) / 0.8)


def settle_tau(time, wave, start, tolerance=0.05):
    """Time constant of the single pole that enters the tolerance band about the final value as late as the wave
    does after start, so that the link model's exponential is never ahead of the circuit.

    The final value is the mean of the last twentieth of the wave."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    after = time >= start
    if after.sum() < 20:
        raise MeasureError("too few points after the switch")
    final = wave[after][-(after.sum() // 20):].mean()
    step = final - np.interp(start, time, wave)
    if abs(step) <= 0:
        raise MeasureError("the wave does not move after the switch")
    limit = tolerance * abs(step)
    outside = np.flatnonzero(after & (np.abs(wave - final) > limit))
    if outside.size == 0 or outside[-1] + 1 >= time.size:
        raise MeasureError("the wave does not settle through the tolerance band after the switch")
    index = outside[-1]
    before, later = abs(wave[index] - final), abs(wave[index + 1] - final)
    moment = time[index] + (before - limit) / (before - later) * (time[index + 1] - time[index])
    return float((moment - start) / np.log(1 / tolerance))


def settle_time(time, wave, start, tolerance=0.01, steady=0.001):
    """Time from start until the wave stays within tolerance of its final value.

    The final value is the wave at the end, and the last tenth of the run must stay within steady of it."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    final = wave[-1]
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.abs(wave[tail] - final).max() > steady * abs(final):
        raise MeasureError("the wave still moves at the end of the run")
    outside = np.flatnonzero((np.abs(wave - final) > tolerance * abs(final)) & (time >= start))
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= time.size:
        raise MeasureError("the wave never settles")
    before, after = abs(wave[index] - final), abs(wave[index + 1] - final)
    limit = tolerance * abs(final)
    moment = time[index] + (before - limit) / (before - after) * (time[index + 1] - time[index])
    return float(moment - start)


def integrated_noise(frequency, density, low, high):
    """Rms noise over low to high from a density in V per root hertz, the density interpolated on logarithmic axes
    at the band's ends."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("the noise spectrum is empty, unordered or not finite")
    if np.any(density <= 0) or frequency[0] <= 0:
        raise MeasureError("the noise spectrum holds a density or frequency that is not positive")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the noise spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the band")
    inside = (frequency > low) & (frequency < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density)))
    band = np.concatenate([[low], frequency[inside], [high]])
    power = np.concatenate([[ends[0]], density[inside], [ends[1]]]) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))
