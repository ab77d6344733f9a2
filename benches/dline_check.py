import os
import sys
from pathlib import Path

import numpy as np

from wrdata import CheckError, read_waves

COLUMNS = ["in", "out", "clk_e", "wclk", "load"] + [f"c{bit}" for bit in range(7)]
TAPS = [f"xdut.tap{stage}" for stage in range(16)]
SWEEP = list(range(128)) + list(range(126, -1, -1))
JUMPS = [127, 127, 0]
CODES = SWEEP + JUMPS
DUTY_CODES = (0, 64, 127)
WORD_PERIODS = 4
CODES_PER_TAP = 8

# the short deck: a jump to 127 and back, every fine code on tap 0, then the coarse boundaries both ways
SHORT = [0, 127, 127, 0, 1, 2, 3, 4, 5, 6, 7, 8, 7, 31, 32, 31, 63, 64, 63, 119, 120, 119]
TOP = 2
FINE = 3

# a check code off its tap and fine code by more than this voids the table
RESIDUAL_LIMIT = 5e-12

# the edges of a tap at code 127 must agree this closely
TAP_STEADY = 5e-12


def read_codes(path):
    """The codes in the order the deck set them, as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        codes = [int(word) for word in path.read_text().split()]
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if codes not in (CODES, SHORT):
        raise CheckError(f"{path}: neither every code from 0 to 127 and back followed by "
                         f"{', '.join(map(str, JUMPS))}, nor the short list {' '.join(map(str, SHORT))}")
    return codes


def crossings(time, wave, level, rising=True):
    """Times where the wave crosses level in one direction, interpolated."""
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def full_edges(time, wave, high):
    """Rising mid-level crossings that belong to a full swing, and the times of all other crossings.

    A full rising edge comes from below 20% of the supply since the crossing before it and reaches 80%
    before the next one, and a full falling edge the other way round. Any other mid-level crossing,
    up or down, is part of a runt."""
    ups, downs = crossings(time, wave, high / 2), crossings(time, wave, high / 2, rising=False)
    moments = np.concatenate([ups, downs])
    order = np.argsort(moments)
    moments, rising = moments[order], np.concatenate([np.ones(len(ups), bool), np.zeros(len(downs), bool)])[order]
    if not len(moments):
        return np.array([]), np.array([])

    # extremes of the wave between one crossing and the next
    bounds = np.concatenate([[0], np.searchsorted(time, moments), [len(time)]])
    lows = np.array([wave[a:max(b, a + 1)].min() for a, b in zip(bounds[:-1], bounds[1:])])
    highs = np.array([wave[a:max(b, a + 1)].max() for a, b in zip(bounds[:-1], bounds[1:])])
    before_low, before_high, after_low, after_high = lows[:-1], highs[:-1], lows[1:], highs[1:]
    whole = np.where(rising, (before_low <= 0.2 * high) & (after_high >= 0.8 * high),
                     (before_high >= 0.8 * high) & (after_low <= 0.2 * high))
    return moments[rising & whole], moments[~whole]


def runt_pulses(runts, start, stop):
    """Runt pulses from start to stop, two crossings each."""
    return (int(np.sum((runts >= start) & (runts <= stop))) + 1) // 2


def clock_errors(edges, period, start, stop, jumps=()):
    """clk_e intervals from start to stop that are not one period within half a period.

    A missed edge leaves an interval near two periods and a doubled edge one below half a period.
    Each jump is a span between two edges and a delay change, and the longest interval inside it
    may be longer by that change."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise CheckError("fewer than two clk_e edges in the compared span")
    gaps = np.diff(inside)
    longest = 1.5 * period * np.ones(len(gaps))
    for begin, end, change in jumps:
        within = np.flatnonzero((inside[:-1] >= begin) & (inside[1:] <= end))
        if len(within):
            longest[within[np.argmax(gaps[within])]] += abs(change)
    return int(np.sum((gaps < 0.5 * period) | (gaps > longest)))


def word_errors(words, clock, start, stop):
    """Word clock intervals from start to stop that do not span exactly WORD_PERIODS clk_e edges.

    Each word clock edge is referred back to the clk_e edge nearest the median latency before it, and
    an interval counts the clk_e edges between the two it was referred to. Binning by time instead
    would count a close pair of clk_e edges once more in each of two intervals."""
    inside = words[(words >= start) & (words <= stop)]
    if len(inside) < 2:
        raise CheckError("fewer than two word clock edges in the compared span")
    lags = [word - clock[clock < word][-1] for word in inside if np.any(clock < word)]
    if not lags:
        raise CheckError("no clk_e edge before the word clock edges")
    latency = np.median(lags)
    made = np.abs(clock[None, :] - (inside - latency)[:, None]).argmin(axis=1)
    return int(np.sum(np.abs(np.diff(made) - WORD_PERIODS)))


def settings(waves, high, expected, period):
    """Load pulses and the code on the bus at each, checked against the codes the deck set.

    Every bit must be past the middle when load rises and settled one period later, before the
    synchroniser can pass load to the line. At ss and -40 C the small bench inverter on c6 is still
    short of 80% when load rises."""
    time = waves["time"]
    rises = crossings(time, waves["load"], high / 2)
    falls = crossings(time, waves["load"], high / 2, rising=False)
    if len(rises) != len(expected):
        raise CheckError(f"{len(rises)} load pulses where {len(expected)} code settings were expected")
    ends = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise CheckError("a load pulse never ends")
        ends.append(later[0])
    codes = []
    for rise in rises:
        early = [np.interp(rise, time, waves[f"c{bit}"]) for bit in range(7)]
        late = [np.interp(rise + period, time, waves[f"c{bit}"]) for bit in range(7)]
        if any(0.2 * high < level < 0.8 * high for level in late):
            raise CheckError(f"code bus not settled a period after load rises at {rise * 1e9:.3f} ns")
        if any((first > high / 2) != (last > high / 2) for first, last in zip(early, late)):
            raise CheckError(f"code bus still moving when load rises at {rise * 1e9:.3f} ns")
        codes.append(sum(int(level > high / 2) << bit for bit, level in enumerate(late)))
    if codes != expected:
        raise CheckError("the code bus does not carry the codes the deck set")
    return rises, np.array(ends)


def tap_delays(waves, high, start, stop):
    """Delay of each line tap from tap 0, the mean over the edges that leave tap 0 from start and
    reach the tap by stop, each followed along the line to the next stage's first edge after it.

    Each stage is taken to be less than a period behind the one before."""
    edges = [crossings(waves["time"], waves[name], high / 2) for name in TAPS]
    launches = edges[0][edges[0] >= start]
    delays = [0.0]
    for stage in range(1, len(TAPS)):
        lags = []
        for launch in launches:
            moment = launch
            for later in edges[1:stage + 1]:
                after = later[later > moment]
                if not len(after):
                    break
                moment = after[0]
            else:
                if moment <= stop:
                    lags.append(moment - launch)
        if len(lags) < 2:
            raise CheckError(f"{TAPS[stage]} has {len(lags)} edges from tap 0 between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns")
        if np.ptp(lags) > TAP_STEADY:
            raise CheckError(f"{TAPS[stage]} moved by {np.ptp(lags) * 1e12:.2f} ps from tap 0 at code 127")
        delays.append(float(np.mean(lags)))
    return np.array(delays)


def table_steps(taps, fine, measured):
    """Largest and smallest step between adjacent codes of a table built from the tap delays and the
    fine codes of tap 0, with every measured delay of a code taken as well, and the largest residual
    of the measured delays against the table.

    taps holds each tap's delay and fine each fine code's delay from fine code 0, and measured maps a
    code to its delays through clk_e, fine codes 0 and 7 of tap 0 included. The table is placed on
    the first delay of code 0."""
    taps, fine = np.asarray(taps, float), np.asarray(fine, float)
    if taps.size != len(TAPS) or fine.size != CODES_PER_TAP or fine[0] != 0.0:
        raise CheckError("a table needs 16 taps and 8 fine codes from fine code 0")
    codes = np.arange(128)
    table = measured[0][0] + taps[codes // CODES_PER_TAP] - taps[0] + fine[codes % CODES_PER_TAP]
    residual = 0.0
    for code, delays in measured.items():
        for delay in delays:
            error = delay - table[code]
            if abs(error) > RESIDUAL_LIMIT:
                raise CheckError(f"code {code} lies {error * 1e12:+.2f} ps from its tap and fine code, beyond "
                                 f"{RESIDUAL_LIMIT * 1e12:.1f} ps, so the tables do not add up")
            residual = max(residual, abs(error))

    # a code that was measured keeps its table value and each measured one, and a step takes the worst pair
    choices = [[table[code], *measured.get(code, [])] for code in codes]
    steps = [np.subtract.outer(after, before).ravel() for before, after in zip(choices, choices[1:])]
    largest = max(float(np.max(np.abs(step))) for step in steps)
    least = min(float(np.min(step)) for step in steps)
    return largest, least, residual


def check(path):
    path = Path(path)
    codes = read_codes(path.with_name("dline_codes.txt"))
    every = codes == CODES
    waves = read_waves(path, COLUMNS if every else COLUMNS + TAPS)
    time = waves["time"]
    high = float(np.max(waves["in"]))
    if high < 1.0:
        raise CheckError(f"the strobe input swings to {high:.3f} V only")
    strobe = crossings(time, waves["in"], high / 2)
    strobe_falls = crossings(time, waves["in"], high / 2, rising=False)
    if len(strobe) < 4:
        raise CheckError("fewer than four strobe edges")
    period = float(np.median(np.diff(strobe)))
    rises, ends = settings(waves, high, codes, period)
    clock, clock_runts = full_edges(time, waves["clk_e"], high)

    def phase(edge):
        launched = strobe[strobe < edge]
        if not len(launched):
            raise CheckError("a clk_e edge comes before the first strobe edge")
        return (edge - launched[-1]) % period

    # a setting is read on the last clk_e edge of its window. The window opens at the end of its load
    # pulse moved by the code 0 delay, since an edge leaves the tap mux less than that delay before it
    # reaches clk_e, and the line and clock split are taken to be shorter than a period at code 0. It
    # closes one period after the next load rise. The synchroniser raises the enable no sooner than
    # that, so the edges in the window left the mux before the next code could reach it.
    def read(index, lag):
        stop = rises[index + 1] + period if index + 1 < len(codes) else time[-1] - lag
        inside = clock[(clock >= ends[index] + lag) & (clock <= stop)]
        if not len(inside):
            raise CheckError(f"no clk_e edge for setting {index} (code {codes[index]})")
        return inside[-1]

    # a code that the next setting loads again is read on that setting only
    kept = [index for index in range(len(codes)) if index + 1 == len(codes) or codes[index + 1] != codes[index]]
    first = read(0, period)
    delays, chosen = [phase(first)], [first]
    if not every:
        # the short deck's jumps take their whole periods from the selected tap, and the fine section
        # adds less than half a period to it. The taps are read at code 127, where every thermometer
        # flip-flop is set, from the end of its first load pulse until the next code can reach them.
        taps = tap_delays(waves, high, ends[TOP - 1], rises[TOP + 1] + period)
        offset = delays[0]
    for index in kept[1:]:
        edge = read(index, delays[0])
        folded = phase(edge)

        # a jump can move the delay by several periods, so its whole periods come from the sweep's
        # delay at the same code
        if not every:
            guess = taps[codes[index] // CODES_PER_TAP] + offset
        else:
            guess = delays[-1] if index < len(SWEEP) else delays[codes[index]]
        delays.append(folded + period * round((guess - folded) / period))
        chosen.append(edge)
    delays = np.array(delays)
    taken = [codes[index] for index in kept]
    swept = len(SWEEP)

    # edge errors, counted from the end of the first load pulse: runt pulses on clk_e and wclk (a
    # runt is a pair of mid-level crossings that are not part of a full swing), clk_e intervals off one
    # period, and word clock intervals that do not hold four clk_e edges. The sweep's own count stops
    # at its last read edge.
    start, stop = ends[0], time[-1]
    words, word_runts = full_edges(time, waves["wclk"], high)

    # a jump of many codes moves clk_e by more than half a period, and the line then leaves one long
    # interval where it goes up or skips edges where it goes down, so that interval may stretch by
    # the delay change. Steps of one code get no such room.
    jumps = [(chosen[index - 1], chosen[index], delays[index] - delays[index - 1])
             for index in range(1, len(taken)) if abs(taken[index] - taken[index - 1]) > 1]

    def edge_errors(until):
        count = runt_pulses(clock_runts, start, until) + runt_pulses(word_runts, start, until)
        count += word_errors(words, clock, start, until)
        return count + clock_errors(clock, period, start, until, jumps)

    # the short deck's range is code 127 against the later of the code 0 settings around it. It loads
    # 127 twice, because the jump from 0 leaves it on clk_e for about one edge before the next update.
    if not every:
        zeros = [delay for code, delay in zip(taken, delays) if code == 0]
        adjacent = [abs(after - before) for before, after, step in zip(delays, delays[1:], np.diff(taken))
                    if abs(step) == 1]
        if not adjacent:
            raise CheckError("no setting moves the code by one")

        # the step over every code, from the taps and the fine codes of tap 0, which the other
        # settings check
        found = dict(zip(kept, delays))
        fine = [found[FINE + code] - found[FINE] for code in range(CODES_PER_TAP)]
        measured = {0: [found[FINE]]}
        for index in kept:
            if index != FINE:
                measured.setdefault(codes[index], []).append(found[index])
        largest, least, residual = table_steps(taps, fine, measured)
        return {
            "range_ps": (delays[taken.index(127)] - max(zeros)) * 1e12,
            "step_max_ps": largest * 1e12,
            "step_min_ps": least * 1e12,
            "table_residual_ps": residual * 1e12,
            "boundary_step_max_ps": float(max(adjacent)) * 1e12,
            "boundary_edge_errors": edge_errors(stop),
        }

    # range is code 127 against the code 0 settings around it
    sweep_stop = chosen[swept - 1]
    up, down = delays[:128], delays[127:swept][::-1]
    steps = np.concatenate([np.diff(up), np.diff(down)])
    span = min(up[-1] - up[0], down[-1] - down[0])
    figures = {
        "range_ps": span * 1e12,
        "step_max_ps": float(np.max(np.abs(steps))) * 1e12,
        "step_min_ps": float(np.min(steps)) * 1e12,
        "word_edge_errors": edge_errors(sweep_stop),
        "boundary_step_max_ps": float(np.max(np.abs(steps))) * 1e12,
        "boundary_edge_errors": edge_errors(stop),
    }

    # duty error of out against the strobe input, on the pulse that made the chosen clk_e edge
    out_ups, out_downs = crossings(time, waves["out"], high / 2), crossings(time, waves["out"], high / 2, rising=False)
    strobe_widths = [strobe_falls[strobe_falls > rise][0] - rise for rise in strobe if np.any(strobe_falls > rise)]
    for code in DUTY_CODES:
        edge = chosen[taken.index(code)]
        rise = out_ups[(out_ups <= edge + 1e-12) & (out_ups > edge - period / 2)]
        if not len(rise) or not np.any(out_downs > rise[-1]):
            raise CheckError(f"no whole out pulse at code {code}")
        width = out_downs[out_downs > rise[-1]][0] - rise[-1]
        figures[f"duty_error_{code}_ps"] = (width - float(np.median(strobe_widths))) * 1e12
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "dline_waves.txt"
    try:
        figures = check(path)
    except CheckError as error:
        print(f"dline_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
