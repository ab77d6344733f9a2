import numpy as np

FULL = 127
WORD_BITS = 8
MONITOR_BITS = 4


class MonitorError(ValueError):
    pass


def _bits(values, width, what):
    array = np.asarray(values)
    if array.ndim != 2 or array.shape[1] != width or array.shape[0] == 0:
        raise MonitorError(f"{what} must be words of {width} bits")
    if not np.all((array == 0) | (array == 1)):
        raise MonitorError(f"{what} hold values other than 0 and 1")
    return array.astype(int)


def wrong(even, monitor, code):
    """Monitor bits that break the rule of a reference code, against the even data decisions they sit on.

    At 0 the monitor repeats the even decisions. A positive code raises its threshold, so a monitor one needs a
    data one, and at full scale it decides zeros only; a negative code mirrors this."""
    if not -FULL <= code <= FULL:
        raise MonitorError(f"reference code {code} lies outside -{FULL} to {FULL}")
    if code == 0:
        return monitor != even
    if code == FULL:
        return monitor != 0
    if code == -FULL:
        return monitor != 1
    if code > 0:
        return (monitor == 1) & (even == 0)
    return (monitor == 0) & (even == 1)


def compare(data, monitor, word_codes):
    """Errors, bits compared and words compared for each code, over the words whose code is not None."""
    data = _bits(data, WORD_BITS, "data words")
    monitor = _bits(monitor, MONITOR_BITS, "monitor words")
    if data.shape[0] != monitor.shape[0] or len(word_codes) != data.shape[0]:
        raise MonitorError(f"{data.shape[0]} data words, {monitor.shape[0]} monitor words and {len(word_codes)} codes "
                           "do not match")
    errors = bits = 0
    words = {}
    for index, code in enumerate(word_codes):
        if code is None:
            continue
        errors += int(np.count_nonzero(wrong(data[index, ::2], monitor[index], code)))
        bits += MONITOR_BITS
        words[code] = words.get(code, 0) + 1
    return errors, bits, words


def word_codes(sample_times, changes, settle):
    """Reference code of every word whose monitor bits were all sampled at least settle after the change to that
    code and before the next change, None for the others.

    sample_times holds the sampling instants of each word's monitor bits, changes the (time, code) of every code
    in force, the first from the start of the run."""
    times = np.asarray(sample_times, dtype=float)
    if times.ndim != 2 or times.shape[1] != MONITOR_BITS or not np.all(np.isfinite(times)):
        raise MonitorError("every word needs the sampling instants of its monitor bits")
    moments = [moment for moment, _ in changes]
    if not changes or any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MonitorError("the reference code changes must be given in rising time")
    found = []
    for word in times:
        code = None
        for index, (moment, value) in enumerate(changes):
            end = moments[index + 1] if index + 1 < len(changes) else np.inf
            start = moment + settle if index else -np.inf
            if word.min() >= start and word.max() < end:
                code = value
        found.append(code)
    return found
