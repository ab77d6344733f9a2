import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["clk_e", "clk_o", "rb", "de", "do", "wclk"] + [f"w{i}" for i in range(8)]
WORD = 8


class CheckError(Exception):
    pass


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    wanted = ["time"] + [f"v({name})" for name in COLUMNS]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise CheckError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise CheckError(f"{path}: rows do not match the header")
    if np.any(np.diff(data[:, names.index("time")]) <= 0) or not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: time does not rise or a value is not finite")
    return {name: data[:, names.index(f"v({name})")] for name in COLUMNS} | {"time": data[:, names.index("time")]}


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
    """The serial stream and the clock edge that decided each bit.

    A bit is read 0.75 of a clock period after its edge, the middle of the window from 500 ps to
    1500 ps after the edge where the data holds.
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
    return bits, np.array(decided), period


def received_words(waves, high):
    """Each word after the first after reset, read at the wclk falling edge that follows its capture."""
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
    return np.array(levels).reshape(-1, WORD), np.array(captured)


def align(levels, bits):
    """The offset of the first word in the stream with the fewest errors, and that count.

    A level between 20% and 80% of the supply is an error whatever the bit.
    """
    levels = levels.reshape(-1)
    received, unclean = (levels > 0.5).astype(int), (levels > 0.2) & (levels < 0.8)
    if len(received) == 0 or len(received) > len(bits):
        raise CheckError(f"{len(received)} bits received against {len(bits)} sent")
    counts = [int(np.sum((received != bits[start:start + len(received)]) | unclean)) for start in range(len(bits) - len(received) + 1)]
    start = int(np.argmin(counts))
    return start, counts[start]


def check(path):
    waves = read_waves(path)
    high = float(np.max(waves["clk_e"]))
    bits, decided, period = sent_bits(waves, high)
    levels, captured = received_words(waves, high)
    start, errors = align(levels, bits)

    # newest bit of each word against its capture edge
    newest = decided[start + WORD - 1::WORD][:len(captured)]
    latency = float(np.mean(captured[:len(newest)] - newest))

    # data edges after the clock edge that launched them
    delays = []
    for data, clock in (("de", "clk_e"), ("do", "clk_o")):
        edges = rising(waves["time"], waves[clock], high / 2)
        for change in crossings(waves["time"], waves[data], high / 2):
            before = edges[edges < change]
            if len(before):
                delays.append(change - before[-1])
    return {
        "bit_errors": errors,
        "bits": levels.size,
        "word_latency_ps": latency * 1e12,
        "data_delay_min_ps": min(delays) * 1e12,
        "data_delay_max_ps": max(delays) * 1e12,
        "clock_period_ps": period * 1e12,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "deser_waves.txt"
    try:
        figures = check(path)
    except CheckError as error:
        print(f"deser_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
