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


def _check_code(code):
    if not -FULL <= code <= FULL:
        raise MonitorError(f"reference code {code} lies outside -{FULL} to {FULL}")


def wrong(even, monitor, code):
    """Monitor bits that break the rule of a reference code, against the even data decisions they sit on.

    At 0 the monitor repeats the even decisions. A positive code raises its threshold, so a monitor one needs a
    data one, and at full scale it decides zeros only; a negative code mirrors this."""
    _check_code(code)
    if code == 0:
        return monitor != even
    if code == FULL:
        return monitor != 0
    if code == -FULL:
        return monitor != 1
    if code > 0:
        return (monitor == 1) & (even == 0)
    return (monitor == 0) & (even == 1)


def decided(even, code):
    """Even data decisions whose monitor outcome the rule of the code fixes: the zeros under a positive code, the
    ones under a negative code, and every bit at 0 and at full scale."""
    _check_code(code)
    even = np.asarray(even)
    if code == 0 or abs(code) == FULL:
        return np.ones(even.shape, dtype=bool)
    return even == (0 if code > 0 else 1)


def compare(data, monitor, bit_codes):
    """Errors, decided bits and, for each code, the monitor bits, decided bits and errors, over the monitor bits
    whose code is not None.

    bit_codes holds the reference code in force at each monitor bit, words by bits."""
    data = _bits(data, WORD_BITS, "data words")
    monitor = _bits(monitor, MONITOR_BITS, "monitor words")
    codes = np.asarray(bit_codes, dtype=object)
    if data.shape[0] != monitor.shape[0] or codes.shape != monitor.shape:
        raise MonitorError(f"{data.shape[0]} data words, {monitor.shape[0]} monitor words and codes for "
                           f"{codes.shape} bits do not match")
    even = data[:, ::2]
    counts = {}
    for (word, bit), code in np.ndenumerate(codes):
        if code is None:
            continue
        count = counts.setdefault(code, {"bits": 0, "decided": 0, "errors": 0})
        count["bits"] += 1
        count["decided"] += int(decided(even[word, bit], code))
        count["errors"] += int(wrong(even[word, bit], monitor[word, bit], code))
    errors = sum(count["errors"] for count in counts.values())
    return errors, sum(count["decided"] for count in counts.values()), counts


def bit_codes(sample_times, changes, settle):
    """Reference code in force at every monitor bit sampled at least settle after the change to that code and
    before the next change, None for the others.

    sample_times holds the sampling instants of each word's monitor bits, changes the (time, code) of every code
    in force, the first from the start of the run."""
    times = np.asarray(sample_times, dtype=float)
    if times.ndim != 2 or times.shape[1] != MONITOR_BITS or not np.all(np.isfinite(times)):
        raise MonitorError("every word needs the sampling instants of its monitor bits")
    moments = [moment for moment, _ in changes]
    if not changes or any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MonitorError("the reference code changes must be given in rising time")
    found = np.full(times.shape, None, dtype=object)
    for index, (moment, value) in enumerate(changes):
        end = moments[index + 1] if index + 1 < len(changes) else np.inf
        start = moment + settle if index else -np.inf
        found[(times >= start) & (times < end)] = value
    return found
