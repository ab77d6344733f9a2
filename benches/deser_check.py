import os
import sys
from pathlib import Path

import numpy as np

from wrdata import CheckError, read_waves

COLUMNS = ["clk_e", "clk_o", "rb", "de", "do", "wclk"] + [f"w{i}" for i in range(8)]
WORD = 8

# waves and compared words of each case, None for the whole stream
# the late run, with late data and reset released near a clk_e edge, ends after a few words, so a lost word must
# fail
CASES = {
    "nominal": ("deser_waves.txt", None),
    "late": ("deser_waves_late.txt", 4),
}

# designed word boundary in clk_e edges, where pair j is launched on clk_e edge j and on the clk_o edge after it
# the synchroniser lets the divider go on the second clk_o edge after rb rises, so the word clock first rises on
# the third clk_e edge after the first of those clk_o edges and then on every fourth one, and the word that it
# captures holds the pairs of the fifth to the second clk_e edge before its own
FIRST_CAPTURE = 3
WORD_START = 5


def rising(time, wave, level):
    """Times where the wave crosses level upwards, interpolated."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling(time, wave, level):
    return rising(time, -wave, -level)


def crossings(time, wave, level):
    return np.sort(np.concatenate([rising(time, wave, level), falling(time, wave, level)]))


def sample(time, wave, at):
    return np.interp(at, time, wave)


def prbs7_ok(bits):
    bits = np.asarray(bits)
    return len(bits) > 7 and np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def sent_bits(waves, high):
    """The serial stream, the clock edge that launched each bit, the clock period and the clk_e edges.

    Pair j is launched on clk_e edge j and the clk_o edge after it. A bit is read 0.75 of a clock
    period after its edge, the middle of the window from 500 ps to 1500 ps after the edge where the
    data holds.
    """
    time, half = waves["time"], high / 2
    edges_e = rising(time, waves["clk_e"], half)
    edges_o = rising(time, waves["clk_o"], half)
    if len(edges_e) < 4 or len(edges_o) < 4:
        raise CheckError("fewer than four clock edges")
    period = float(np.median(np.diff(edges_e)))
    bits, decided = [], []
    for edge in edges_e:
        later = edges_o[edges_o > edge]
        at_e, at_o = edge + 0.75 * period, (later[0] + 0.75 * period) if len(later) else np.inf
        if at_o > time[-1]:
            break
        bits += [sample(time, waves["de"], at_e) > half, sample(time, waves["do"], at_o) > half]
        decided += [edge, later[0]]
    bits = np.array(bits, dtype=int)
    if not prbs7_ok(bits):
        raise CheckError("the bits on de and do are not PRBS7")
    return bits, np.array(decided), period, edges_e


def received_words(waves, high):
    """Each word after the first after reset, read at the wclk falling edge that follows its capture.

    Returns the levels, the wclk rising edges that captured them and the release of rb.
    """
    time, half = waves["time"], high / 2
    released = rising(time, waves["rb"], half)
    if len(released) != 1 or np.any(waves["rb"][time > released[0]] < half):
        raise CheckError("rb is not released exactly once")
    ups = rising(time, waves["wclk"], half)
    downs = falling(time, waves["wclk"], half)
    ups = ups[ups > released[0]][1:]
    levels, captured = [], []
    for up in ups:
        later = downs[downs > up]
        if not len(later):
            break
        levels.append([sample(time, waves[f"w{i}"], later[0]) / high for i in range(WORD)])
        captured.append(up)
    return np.array(levels).reshape(-1, WORD), np.array(captured), released[0]


def designed_edges(waves, high, edges_e, released, count):
    """Index of the clk_e edge that must raise wclk for each compared word."""
    edges_o = rising(waves["time"], waves["clk_o"], high / 2)
    after = edges_o[edges_o > released]
    if not len(after):
        raise CheckError("no clk_o edge after the release of rb")
    first = np.nonzero(edges_e > after[0])[0]
    if not len(first):
        raise CheckError("no clk_e edge after the release of rb")
    # the first capture is not compared, so the compared words start one word later
    return first[0] + FIRST_CAPTURE - 1 + 4 + 4 * np.arange(count)


def compare(levels, captured, bits, edges_e, capture_edges):
    """Bit errors against the designed word boundary.

    A level between 20% and 80% of the supply is an error whatever the bit, and a word whose wclk
    edge does not follow its designed clk_e edge counts all its bits as errors.
    """
    if len(levels) == 0:
        raise CheckError("no word received after the first")
    errors = 0
    for word, capture, edge in zip(levels, captured, capture_edges):
        start = 2 * (edge - WORD_START)
        if start < 0 or start + WORD > len(bits) or edge + 1 >= len(edges_e):
            raise CheckError(f"the word captured at {capture * 1e9:.3f} ns lies outside the stream sent")
        received, unclean = (word > 0.5).astype(int), (word > 0.2) & (word < 0.8)
        if not edges_e[edge] < capture < edges_e[edge + 1]:
            errors += WORD
        else:
            errors += int(np.sum((received != bits[start:start + WORD]) | unclean))
    return errors


def check(path):
    waves = read_waves(path, COLUMNS)
    high = float(np.max(waves["clk_e"]))
    bits, decided, period, edges_e = sent_bits(waves, high)
    levels, captured, released = received_words(waves, high)

    # words whose designed pairs were all sent
    capture_edges = designed_edges(waves, high, edges_e, released, len(levels))
    inside = (2 * (capture_edges - WORD_START) + WORD <= len(bits)) & (capture_edges + 1 < len(edges_e))
    levels, captured, capture_edges = levels[inside], captured[inside], capture_edges[inside]
    errors = compare(levels, captured, bits, edges_e, capture_edges)

    # newest bit of each word against its capture edge
    newest = decided[2 * (capture_edges - WORD_START) + WORD - 1]
    latency = float(np.mean(captured - newest))

    # data edges after the clock edge that launched them
    delays = []
    for data, clock in (("de", "clk_e"), ("do", "clk_o")):
        edges = rising(waves["time"], waves[clock], high / 2)
        for change in crossings(waves["time"], waves[data], high / 2):
            before = edges[edges < change]
            if len(before):
                delays.append(change - before[-1])
    gap = edges_e[np.argmin(np.abs(edges_e - released))] - released
    return {
        "bit_errors": errors,
        "bits": levels.size,
        "word_latency_ps": latency * 1e12,
        "data_delay_min_ps": min(delays) * 1e12,
        "data_delay_max_ps": max(delays) * 1e12,
        "clock_period_ps": period * 1e12,
        "reset_to_clk_e_ps": gap * 1e12,
    }


def check_case(path, words):
    """Figures of one case, which must compare at least its given number of words."""
    figures = check(path)
    if words is not None and figures["bits"] < words * WORD:
        raise CheckError(f"{path}: {figures['bits'] // WORD} words compared, {words} expected")
    return figures


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cases = {"nominal": (Path(argv[1]), None)} if len(argv) > 1 else {case: (folder / name, words) for case, (name, words) in CASES.items()}
    results = {}
    try:
        for case, (path, words) in cases.items():
            results[case] = check_case(path, words)
    except CheckError as error:
        print(f"deser_check: {error}", file=sys.stderr)
        return 1
    for case, figures in results.items():
        for name, value in figures.items():
            print(f"{case}_{name} = {value:.6g}" if isinstance(value, float) else f"{case}_{name} = {value}")
    print(f"bit_errors = {sum(figures['bit_errors'] for figures in results.values())}")

    # only the nominal case runs the whole stream
    print(f"bits = {results['nominal']['bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
