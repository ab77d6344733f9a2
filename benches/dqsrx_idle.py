import os
import sys
from pathlib import Path

import numpy as np

from wrdata import CheckError, read_waves

COLUMNS = ["pad_t", "pad_c", "xrx.strobe", "vdd"]
PERIOD = 1.25e-9
STEADY_FROM = 12e-9
FIRST_EDGES = 4

# a pad crossing counts when the difference goes from beyond one band edge to beyond the other, so the
# pads' few millivolts apart at idle and the preamble's start are not crossings
PAD_BAND = 0.1

# the smallest fine step of the line (ff), taken at every corner, so the bar is never looser than a step
FINE_STEP = 11e-12

# the receiver output follows the pads by far less than this many periods
MOST_PERIODS = 4

def crossings(time, wave, level, rising=True):
    """Times where the wave crosses level in one direction, interpolated."""
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, wave, level):
    """Crossings of level both ways, in time order, with True for a rising one."""
    ups, downs = crossings(time, wave, level), crossings(time, wave, level, rising=False)
    moments = np.concatenate([ups, downs])
    order = np.argsort(moments, kind="stable")
    return moments[order], np.concatenate([np.ones(len(ups), bool), np.zeros(len(downs), bool)])[order]


def pad_crossings(time, difference, band=PAD_BAND):
    """Zero crossings of the pad difference that pass from one side of the band to the other."""
    side = np.where(difference > band, 1, np.where(difference < -band, -1, 0))
    known = np.flatnonzero(side)
    if not len(known):
        return np.array([]), np.array([], bool)
    changes = known[1:][side[known[1:]] != side[known[:-1]]]
    zeros, rising = edges(time, difference, 0.0)
    moments, directions = [], []
    for index in changes:
        up = side[index] > 0
        before = np.flatnonzero((zeros <= time[index]) & (rising == up))
        if not len(before):
            raise CheckError(f"no zero crossing before the pad band edge at {time[index] * 1e9:.3f} ns")
        moments.append(zeros[before[-1]])
        directions.append(up)
    return np.array(moments), np.array(directions, bool)


def grid_phase(moments, label):
    """Phase of a set of edges against the period, and how far the farthest lies from it."""
    if len(moments) < 3:
        raise CheckError(f"fewer than three steady {label}")
    angle = np.angle(np.mean(np.exp(2j * np.pi * moments / PERIOD)))
    phase = angle / (2 * np.pi) * PERIOD
    spread = np.max(np.abs(offset(moments, phase)))
    if spread > 5e-12:
        raise CheckError(f"steady {label} lie up to {spread * 1e12:.1f} ps from their grid, so the path has not settled")
    return phase


def offset(moments, phase):
    """Distance of each moment from the nearest point of the grid phase + k periods."""
    shifted = np.asarray(moments) - phase
    return shifted - PERIOD * np.round(shifted / PERIOD)


def measure(waves):
    time = waves["time"]
    difference = waves["pad_t"] - waves["pad_c"]
    level = float(np.median(waves["vdd"])) / 2
    pads, pad_up = pad_crossings(time, difference)
    clocks, clock_up = edges(time, waves["xrx.strobe"], level)

    # the burst between two idles
    if len(pads) < 2 * FIRST_EDGES:
        raise CheckError(f"fewer than {2 * FIRST_EDGES} pad crossings")
    outside = np.flatnonzero(np.abs(difference) > PAD_BAND)
    if outside[0] == 0:
        raise CheckError("the pads do not start at the idle level")
    departure, last = time[outside[0]], pads[-1]
    if last < STEADY_FROM + 3 * PERIOD:
        raise CheckError("the burst ends before the path has settled")

    # steady grids from the end of the burst
    steady = pads >= STEADY_FROM
    pad_rise = grid_phase(pads[steady & pad_up], "rising pad crossings")
    pad_fall = grid_phase(pads[steady & ~pad_up], "falling pad crossings")
    settled = (clocks >= STEADY_FROM) & (clocks <= last)
    clock_rise = grid_phase(clocks[settled & clock_up], "rising output edges")
    clock_fall = grid_phase(clocks[settled & ~clock_up], "falling output edges")

    # receiver delay: the last pad crossing's own edge is the latest output edge of its direction on the grid
    base = (clock_rise - pad_rise) % PERIOD if pad_up[-1] else (clock_fall - pad_fall) % PERIOD
    delay = None
    for periods in range(MOST_PERIODS + 1):
        expected = last + base + periods * PERIOD
        if np.any((np.abs(clocks - expected) < PERIOD / 4) & (clock_up == pad_up[-1])):
            delay = base + periods * PERIOD
    if delay is None:
        raise CheckError("no output edge follows the last pad crossing")
    if time[-1] < last + delay + 1.5 * PERIOD:
        raise CheckError("the run ends before the idle after the burst shows")

    # output edges while the pads idle, before the preamble and after the edges in flight
    before = clocks < departure + delay - PERIOD / 4
    after = clocks > last + delay + PERIOD / 4
    figures = {"idle_edges": int(np.sum(before) + np.sum(after))}

    # each pad crossing must find its own output edge one path delay later, and the reverse
    clock_times, clock_dirs = clocks[~before & ~after], clock_up[~before & ~after]
    lost = sum(not np.any((np.abs(clock_times - moment - delay) < PERIOD / 4) & (clock_dirs == up))
               for moment, up in zip(pads, pad_up))
    added = sum(not np.any((np.abs(moment - delay - pads) < PERIOD / 4) & (pad_up == up))
                for moment, up in zip(clock_times, clock_dirs))
    figures["edges_lost_added"] = int(lost + added)
    if len(clock_times) < FIRST_EDGES:
        raise CheckError(f"fewer than {FIRST_EDGES} output edges after the idle")

    # first edges against the steady grids
    excess = []
    for number in range(FIRST_EDGES):
        pad_phase = pad_rise if pad_up[number] else pad_fall
        clock_phase = clock_rise if clock_dirs[number] else clock_fall
        pad_distance = float(offset(pads[number], pad_phase))
        clock_distance = float(offset(clock_times[number], clock_phase))
        figures[f"first_pad_{number + 1}_ps"] = pad_distance * 1e12
        figures[f"first_out_{number + 1}_ps"] = clock_distance * 1e12
        excess.append(abs(clock_distance) - abs(pad_distance) - FINE_STEP)
    figures["first_edge_excess_ps"] = max(excess) * 1e12
    figures["path_delay_ps"] = delay * 1e12
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "dqsrx_waves.txt"
    try:
        figures = measure(read_waves(path, COLUMNS))
    except CheckError as error:
        print(f"dqsrx_idle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
