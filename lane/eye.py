import numpy as np

SIDES = ("even", "odd")


def fold(time, wave, instants, ui, points=257):
    """Samples of the wave from one UI before to one UI after each sampling instant."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave)) and np.all(np.diff(time) >= 0)):
        raise ValueError("time must increase and every sample must be finite")
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("no sampling instants")
    if not ui > 0 or points % 2 == 0:
        raise ValueError("the fold needs a positive UI and an odd number of points")
    offsets = np.linspace(-ui, ui, points)
    grid = instants[:, None] + offsets[None, :]
    if grid.min() < time[0] or grid.max() > time[-1]:
        raise ValueError("a sampling instant lies within one UI of the ends of the run")
    return offsets, np.interp(grid, time, wave)


def opening(segments, bits):
    """Lowest 1 minus highest 0 at every offset of the fold."""
    bits = np.asarray(bits)
    if bits.shape != segments.shape[:1] or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("one bit of 0 or 1 is needed for every folded segment")
    if bits.all() or not bits.any():
        raise ValueError("the fold needs both ones and zeros")
    return segments[bits == 1].min(axis=0) - segments[bits == 0].max(axis=0)


def fold_eyes(time, waves, instants, bits, ui):
    """{side: (offsets, opening)} for the even and odd summers, each over its own bits."""
    eyes = {}
    for side in SIDES:
        if side not in waves or side not in instants or side not in bits:
            raise ValueError(f"the {side} summer's wave, instants or bits are missing")
        offsets, segments = fold(time, waves[side], instants[side], ui)
        eyes[side] = offsets, opening(segments, bits[side])
    return eyes


def _checked(eyes):
    for side in SIDES:
        if side not in eyes:
            raise ValueError(f"the {side} eye is missing")
        offsets, open_ = (np.asarray(part, dtype=float) for part in eyes[side])
        if offsets.shape != open_.shape or offsets.size % 2 == 0 or offsets[offsets.size // 2] != 0:
            raise ValueError(f"the {side} eye is not a fold centred on its sampling instant")
        if not np.all(np.isfinite(open_)):
            raise ValueError(f"the {side} eye holds samples that are not finite")
        yield side, offsets, open_


def _crossing(offsets, open_, inside, outside):
    return offsets[inside] + (offsets[outside] - offsets[inside]) * open_[inside] / (open_[inside] - open_[outside])


def _span(offsets, open_, centre):
    """Ends of the positive opening that contains index centre."""
    left = centre
    while left > 0 and open_[left - 1] > 0:
        left -= 1
    right = centre
    while right < open_.size - 1 and open_[right + 1] > 0:
        right += 1
    start = offsets[0] if left == 0 else _crossing(offsets, open_, left, left - 1)
    stop = offsets[-1] if right == open_.size - 1 else _crossing(offsets, open_, right, right + 1)
    return start, stop


def eye_height_mv(eyes):
    return min(open_[open_.size // 2] for _, _, open_ in _checked(eyes)) * 1e3


def eye_width_ui(eyes, ui):
    widths = []
    for _, offsets, open_ in _checked(eyes):
        centre = open_.size // 2
        if open_[centre] <= 0:
            widths.append(0.0)
        else:
            start, stop = _span(offsets, open_, centre)
            widths.append((stop - start) / ui)
    return min(widths)


def sample_offset_ps(eyes):
    """Sampling instant less the centre of the open eye, the larger of the even and odd in size."""
    found = []
    for side, offsets, open_ in _checked(eyes):
        centre = open_.size // 2
        if open_[centre] <= 0:
            # closed at the instant, so take the widest opening anywhere in the fold
            candidates = [_span(offsets, open_, index) for index in np.flatnonzero(open_ > 0)]
            if not candidates:
                raise ValueError(f"the {side} eye never opens")
            start, stop = max(candidates, key=lambda ends: ends[1] - ends[0])
        else:
            start, stop = _span(offsets, open_, centre)
        found.append(-(start + stop) / 2 * 1e12)
    return max(found, key=abs)


def model_eye_error_pct(model_mv, transistor_mv):
    """Model eye height against the transistor eye's, in percent of the transistor eye."""
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)):
        raise ValueError("the model and transistor eye heights must be finite")
    if transistor_mv <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor_mv:.1f} mV), so the model cannot be compared "
                         "with it")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv
