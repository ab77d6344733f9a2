import argparse
import json
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import characterise
import codes
import energy
import eye
import monitor
import params
import prbs
import raw
import strobe_drift

ROOT = Path(__file__).resolve().parents[1]
COMPOSITES = ["cells/tx.spice", "cells/rx_dq.spice", "cells/rx_dqs.spice", "cells/deser.spice", "cells/lane.spice"]
CHANNEL = "channel/channel.spice"

UI = 625e-12
PERIOD = 2 * UI
CLOCK_START = 0.5e-9
START = CLOCK_START + 3 * PERIOD
STEP = 5e-12
PULSE_STEP = 5e-12
LANE_STEP = 10e-12
STROBE_STEP = 10e-12
EDGE = 30e-12
SOURCE_OHMS = 50
IREF = 50e-6
TAP_BITS = 6
STROBE_BITS = 7

# lane run, counted in bits from START
RESET_BITS = 2
SETTLE_BITS = 16
FIRST_WORD_BITS = 24
TAIL_BITS = 4
WORD_BITS = 8

# the lane carries the model's DQ 3, an inner bit with both neighbours in the byte, and its aggressors a and b are
# the model's DQ 2 and DQ 4
LANE_DQ = 3

# reference code segments over the compared words: the trained code and its negative, then REF_STEPS codes outside
# and inside each, the sign changing at every change, so that a swapped reference or one still near the last code
# decides wrong. Each change is placed half a UI before the cursor of its bit and taken as settled one settle time
# later. The changes were placed so that every segment keeps at least 7 monitor bits, 2 of them fixed by the code's
# rule, with the first compared bit anywhere from 0 to 20 (5 in the lane at tt) and a settle time up to 2 ns.
REF_FIRST_CHANGE_BITS = 35
REF_SEGMENT_BITS = 17
REF_STEPS = 4
REF_SETTLE = 1e-9
REF_MIN_BITS = 6
REF_MIN_DECIDED = 2

# at most this many ngspice runs at a time in one bench
SPICE_RUNS = 2

# pulse response, in bits, with an isolated one and then a run of ones
PULSE_ISOLATED = 6
PULSE_RUN = 12
PULSE_RUN_LENGTH = 6
PULSE_SPAN = 22
AGGRESSOR_ISOLATED = 12

# strobe table: with load held high the line takes a new code in the next low phase of its tap mux, and an edge
# shows the whole new delay once it entered the line after that, which takes up to about four periods at ss for
# the long codes, so each code is held five periods and judged on its last two edges
STROBE_DWELL_PERIODS = 5
STROBE_DWELL = STROBE_DWELL_PERIODS * PERIOD
STROBE_STEADY = 0.5e-12
STROBE_MOVED = 0.2e-12
STROBE_REFERENCE = 64
STROBE_FINE_BITS = 3
STROBE_CHECKS = (7, 127)
# the reference strobe starts from idle, and the line's load synchroniser needs a few edges of its own output
STROBE_REFERENCE_PERIODS = STROBE_DWELL_PERIODS + 7

# the strobe pair leaves its idle levels through the channel's long tail, so the reference run's edges still
# creep by a few ps a period when it ends, while a code not taken or a coarse change moves them by a step or more
REFERENCE_STEADY = 5e-12

# the largest step of the lane and the strobe runs stays at 10 ps, because 25 ps moved clk_e edges by up to 12 ps
# against a run at 2 ps, and 50 ps moved the sweep's delays by 11 to 20 ps. Bypass is left off, because it
# started clk_e from a wrong operating point.
SPICE_OPTIONS = ("option klu",)

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|not a valid|unable to open|"
                     r"no such (vector|command)|undefined parameter|too (few|many) parameters", re.I | re.M)


class LaneError(RuntimeError):
    pass


def param(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise LaneError(f"the header sets no .param {name}")
    return float(found[-1])


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


class Bench:
    def __init__(self, header, netlist, folder, composites, corner, strobe_step=STROBE_STEP):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.corner = corner
        if not self.header.is_file():
            raise LaneError(f"{self.header} is missing")
        text = self.header.read_text()
        self.vdd = param(text, "vdd")
        self.vddq = param(text, "vddq")
        self.includes = [self.header, self.netlist, *composites, (ROOT / CHANNEL).resolve()]
        for path in self.includes:
            if not path.is_file():
                raise LaneError(f"{path} is missing")
        self.strobe_step = strobe_step
        self.cpu = {}
        self.running = set()
        self.slots = threading.BoundedSemaphore(SPICE_RUNS)
        self.ports = subckt_ports(self.includes)

    def stop(self):
        for process in list(self.running):
            process.kill()

    def instance(self, name, cell, **nets):
        """An instance line with every port on the net of its own name, vss on ground, unless given."""
        if cell not in self.ports:
            raise LaneError(f"no subcircuit {cell} in the composites and cells")
        unknown = set(nets) - set(self.ports[cell])
        if unknown:
            raise LaneError(f"{cell} has no port {', '.join(sorted(unknown))}")
        nets = {"vss": "0", **nets}
        return f"x{name} " + " ".join(nets.get(port, port) for port in self.ports[cell]) + f" {cell}"

    def reference_code(self, cell, value=0):
        """Bench levels for the monitor's reference code, where the cell has those ports."""
        names = ["rs", *(f"r{bit}" for bit in range(REF_BITS))]
        if not set(names) <= set(self.ports.get(cell, ())):
            return []
        magnitude = abs(value)
        lines = self.level("rs", value < 0)
        for bit in range(REF_BITS):
            lines += self.level(f"r{bit}", (magnitude >> bit) & 1)
        return lines

    def supplies(self):
        return [
            "vvdd vdd 0 {vdd}",
            "vvddq vddq 0 {vddq}",
            "vvddqa vddq_agg 0 {vddq}",
            "vvddqs vddq_dqs 0 {vddq}",
            "viref iref_supply 0 {vdd}",
        ]

    def source(self, node, wave):
        """A bench source behind its source impedance."""
        return [f"v{node} {node}_src 0 {wave}", f"r{node} {node}_src {node} {SOURCE_OHMS}"]

    def clock(self, node="clk"):
        shape = f"{EDGE:.4e} {EDGE:.4e} {UI - EDGE:.4e} {PERIOD:.4e}"
        return self.source(node, f"pulse(0 {self.vdd} {CLOCK_START - EDGE / 2:.4e} {shape})")

    def level(self, node, high):
        return self.source(node, f"dc {self.vdd if high else 0}")

    def pwl(self, node, changes):
        """A source stepping to each (time, level) in turn, with one bench edge centred on each time."""
        points = [(0.0, changes[0][1])]
        for moment, value in changes[1:]:
            if value != points[-1][1]:
                points += [(moment - EDGE / 2, points[-1][1]), (moment + EDGE / 2, value)]
        text = " ".join(f"{moment:.5e} {value:g}" for moment, value in points)
        return self.source(node, f"pwl({text})")

    def data(self, prefix, bits):
        """Mux inputs for a serial pattern whose bit n leaves on the clock edge at START + n UI.

        txmux takes both bits of a pair at the falling edge before the even bit leaves, so both inputs
        change on the rising edge a UI earlier. The inputs are low until the first pair."""
        bits = np.asarray(bits)
        lines = []
        for name, first in ((f"{prefix}_even", 0), (f"{prefix}_odd", 1)):
            changes = [(START + (n - first - 2) * UI, self.vdd * bits[n]) for n in range(first, bits.size, 2)]
            lines += self.pwl(name, [(0.0, 0.0), *changes])
        return lines

    def code(self, prefix, value, width):
        return [line for bit in range(width) for line in self.level(f"{prefix}{bit}", (value >> bit) & 1)]

    def vref(self, volts):
        return [f"vvref vref_src 0 dc {volts:.6f}", f"rvref vref_src vref {SOURCE_OHMS}", "cvref vref 0 10p"]

    def simulate(self, name, body, control, options=SPICE_OPTIONS):
        deck = self.folder / f"{name}.sp"
        lines = [f"cliveq lane, {name} at {self.corner}", *(f".include {path}" for path in self.includes), "", *body, "",
                 ".control", "set num_threads=1", "set filetype=binary", *options, *control,
                 "rusage traniter tranpoints", ".endc", ".end", ""]
        deck.write_text("\n".join(lines))
        for line in control:
            if line.startswith("write "):
                (self.folder / line.split()[1]).unlink(missing_ok=True)
        with self.slots, open(self.folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
            self.running.add(process)
            _, status, usage = os.wait4(process.pid, 0)
            code = process.returncode = os.waitstatus_to_exitcode(status)
            self.running.discard(process)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        failures = FAILURE.findall(text)
        if code != 0 or failures:
            first = next((line.strip() for line in text.split("\n") if FAILURE.search(line)), f"exit code {code}")
            raise LaneError(f"ngspice failed in {name}: {first} (see {self.folder / name}.log)")

    def read(self, name):
        path = self.folder / f"{name}.raw"
        if not path.is_file():
            raise LaneError(f"{name}.raw was not written")
        return raw.read(path)


def subckt_ports(paths):
    """{name: ports} of every subcircuit in the given files, continuation lines joined."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.split("\n"):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def vector(waves, name):
    if name not in waves:
        raise LaneError(f"vector {name} is missing")
    values = waves[name]
    if not np.all(np.isfinite(values)):
        raise LaneError(f"vector {name} holds values that are not finite")
    return values


# block characterisation

def operating_point(bench):
    """Pad DC levels with the victim driver held high, then low, and VREF at their mid-level."""
    body = bench.supplies() + [
        f"va a 0 dc {bench.vdd}",
        f"vquiet quiet 0 dc {bench.vdd}",
        "xdrv a dq_near vddq vdd 0 txdrv",
        "xesdn dq_near vddq 0 esd",
        "xdrva quiet agg_a_near vddq_agg vddq_agg 0 txdrv",
        "xdrvb quiet agg_b_near vddq_agg vddq_agg 0 txdrv",
        "xchannel agg_a_near dq_near agg_b_near agg_a_far pad agg_b_far 0 dq_channel",
        "xesd pad vddq 0 esd",
        "xterm pad vdd vddq 0 term",
        "xterma agg_a_far vddq_agg vddq_agg 0 term",
        "xtermb agg_b_far vddq_agg vddq_agg 0 term",
    ]
    control = ["op", "write op_high.raw v(pad)", "alter va dc=0", "op", "write op_low.raw v(pad)"]
    bench.simulate("op", body, control)
    high = float(vector(bench.read("op_high"), "pad")[0])
    low = float(vector(bench.read("op_low"), "pad")[0])
    if not 0 < low < high:
        raise LaneError(f"pad levels {low:.3f} V and {high:.3f} V make no eye")
    return {"pad_high_v": high, "pad_low_v": low, "vref_v": (high + low) / 2}


def tap_step(bench, vref):
    """Summer output change per tap code between the two states of the opposite latch."""
    full = (1 << TAP_BITS) - 1
    body = bench.supplies() + [
        f"iiref iref_supply iref {IREF}",
        f"vpad pad 0 dc {vref:.6f}",
        f"vvref vref 0 dc {vref:.6f}",
        "vclke clk_e 0 dc 0",
        "vclko clk_o 0 dc 0",
        *(f"vt{bit} t{bit} 0 dc 0" for bit in range(TAP_BITS)),
        f"vqe qe 0 dc {bench.vdd}", "vqeb qeb 0 dc 0", f"vqo qo 0 dc {bench.vdd}", "vqob qob 0 dc 0",
        *bench.reference_code("rx_dq"), bench.instance("rx", "rx_dq", pd="0"),
    ]
    outputs = "v(sume_p) v(sume_n) v(sumo_p) v(sumo_n)"
    control = ["op", f"write tap_off.raw {outputs}"]
    control += [f"alter vt{bit} dc={bench.vdd}" for bit in range(TAP_BITS)]
    control += ["op", f"write tap_one.raw {outputs}"]
    control += ["alter vqe dc=0", f"alter vqeb dc={bench.vdd}", "alter vqo dc=0", f"alter vqob dc={bench.vdd}"]
    control += ["op", f"write tap_zero.raw {outputs}"]
    bench.simulate("tap", body, control)
    out = {}
    for state in ("off", "one", "zero"):
        waves = bench.read(f"tap_{state}")
        out[state] = {side: float(vector(waves, f"sum{side}_p")[0] - vector(waves, f"sum{side}_n")[0]) for side in "eo"}

    # the decision at 1 pulls its summer down, the decision at 0 pushes it up
    steps = [(out["zero"][side] - out["one"][side]) / full for side in "eo"]
    if min(steps) <= 0:
        raise LaneError(f"tap steps {steps} V are not positive, so the tap polarity is reversed")
    return {"tap_lsb_mv": 1e3 * sum(steps) / 2, "tap_lsb_even_mv": 1e3 * steps[0], "tap_lsb_odd_mv": 1e3 * steps[1],
            "tap_off_offset_mv": 1e3 * (out["off"]["e"] + out["off"]["o"]) / 2}


def pulse_response(bench, vref, crosstalk=False, shapes=None, balance=None):
    """Summer output for an isolated one and a run of ones on the victim, tap at code 0, slicers idle.

    With crosstalk, each aggressor then sends an isolated one for the link model, and shapes, when given, receives
    the responses on a PULSE_STEP grid, at the summer's output and at the pad, and both levels with every bit zero.
    For the aggressors VREF moves to balance, the pad's level with every bit zero, so that the summer passes their
    crosstalk in its linear range."""
    count = PULSE_SPAN + (2 * PULSE_SPAN if crosstalk else 0)
    patterns = [np.zeros(count, dtype=int) for _ in range(3)]
    patterns[0][PULSE_ISOLATED] = 1
    patterns[0][PULSE_RUN:PULSE_RUN + PULSE_RUN_LENGTH] = 1
    aggressor_bits = (PULSE_SPAN + AGGRESSOR_ISOLATED, 2 * PULSE_SPAN + AGGRESSOR_ISOLATED)
    if crosstalk:
        patterns[1][aggressor_bits[0]] = 1
        patterns[2][aggressor_bits[1]] = 1
    references = bench.vref(vref)
    if crosstalk and balance is not None:
        switch = START + (PULSE_RUN + 2 * PULSE_RUN_LENGTH + 1) * UI
        references[0] = (f"vvref vref_src 0 pwl(0 {vref:.6f} {switch - EDGE / 2:.5e} {vref:.6f} "
                         f"{switch + EDGE / 2:.5e} {balance:.6f})")
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *references, *bench.clock()]
    body += bench.data("d", patterns[0]) + bench.data("a", patterns[1]) + bench.data("b", patterns[2])
    body += bench.level("clk_e", False) + bench.level("clk_o", False) + bench.code("t", 0, TAP_BITS)
    body += [*bench.reference_code("dq_link"), bench.instance("dq", "dq_link", vdd_tx="vdd")]
    stop = START + count * UI
    nodes = "v(sume_p) v(sume_n) v(pad)"
    control = [f"save {nodes}", f"tran {STEP:.1e} {stop:.4e}", f"write pulse.raw {nodes}"]
    bench.simulate("pulse", body, control)
    waves = bench.read("pulse")
    grid = np.arange(0, stop, 1e-12)
    summed = np.interp(grid, vector(waves, "time"), vector(waves, "sume_p") - vector(waves, "sume_n"))
    pad = np.interp(grid, vector(waves, "time"), vector(waves, "pad"))

    def response(wave, bit):
        launch = START + bit * UI
        baseline = wave[(grid > launch - 2 * UI) & (grid <= launch)].mean()
        window = (grid >= launch) & (grid < launch + (PULSE_RUN - PULSE_ISOLATED) * UI)
        return grid[window] - launch, wave[window] - baseline

    # the summer limits, so the eye centre is taken midway between the threshold crossings of the isolated one
    delay, victim = response(summed, PULSE_ISOLATED)
    absolute = summed[(grid >= START + PULSE_ISOLATED * UI)][:delay.size]
    rises = crossings(delay, absolute, 0.0)
    falls = crossings(delay, absolute, 0.0, rising=False)
    if victim.max() <= 0.02 or rises.size == 0 or falls[falls > rises[0]].size == 0:
        raise LaneError(f"the isolated one peaks at {1e3 * victim.max():.1f} mV over its baseline and never crosses the "
                        "threshold, so the data path is broken or inverted")
    cursor = (rises[0] + falls[falls > rises[0]][0]) / 2

    def level(bit, offset=0.0):
        return float(np.interp(START + bit * UI + cursor + offset, grid, summed))

    # the first post-cursor as the summer passes it, from ones and zeros after each other value
    after_zero = level(PULSE_RUN)
    after_one = level(PULSE_RUN + 1)
    zero_after_one = level(PULSE_RUN + PULSE_RUN_LENGTH)
    zero_after_zero = level(PULSE_RUN + PULSE_RUN_LENGTH + 1)
    post = ((after_one - after_zero) + (zero_after_one - zero_after_zero)) / 2

    columns = [delay, victim, np.interp(delay, *response(pad, PULSE_ISOLATED))]
    names = ["delay_s", "summer_v", "pad_v"]
    if crosstalk:
        # the pad still creeps on the victim's long tail, so each aggressor's baseline is the line through its
        # levels before the one and at the end of its window, where the crosstalk has died away
        def detrended(source, bit):
            moments, wave = response(source, bit)
            wave = np.interp(delay, moments, wave)
            tail = wave[delay >= delay[-1] - UI].mean()
            return wave - tail * (delay + UI) / (delay[-1] + UI / 2)

        for side, bit in zip("ab", aggressor_bits):
            columns.append(detrended(summed, bit))
            if shapes is not None:
                shapes[f"pad_aggressor_{side}_v"] = detrended(pad, bit)[::int(round(PULSE_STEP / 1e-12))]
            names.append(f"summer_aggressor_{side}_v")
    np.savetxt(bench.folder / "pulse.csv", np.column_stack(columns)[::5], delimiter=",", fmt="%.6e",
               header=",".join(names), comments="")
    if shapes is not None:
        launch = START + PULSE_ISOLATED * UI
        shapes["summer_zero_v"] = float(summed[(grid > launch - 2 * UI) & (grid <= launch)].mean())
        shapes["pad_zero_v"] = float(pad[(grid > launch - 2 * UI) & (grid <= launch)].mean())
        for name, column in zip(names[1:], columns[1:]):
            shapes[name] = column[::int(round(PULSE_STEP / 1e-12))]
    return {"cursor_ps": 1e12 * cursor, "h0_mv": 1e3 * float(np.interp(cursor, delay, victim)), "h1_mv": 1e3 * post,
            "h1_pulse_mv": 1e3 * float(np.interp(cursor + UI, delay, victim)),
            "hm1_mv": 1e3 * float(np.interp(cursor - UI, delay, victim))}


def strobe_sweep(bench, codes):
    """Delay of receiver, delay line and clock split for the given codes, from a strobe at the receiver's input.

    The codes are stepped without the drivers and channel, whose delay does not depend on them."""
    starts = START + STROBE_DWELL * np.arange(len(codes))
    stop = starts[-1] + STROBE_DWELL
    low, high, swing = 0.42 * bench.vddq, bench.vddq, 100e-12
    shape = f"{swing:.3e} {swing:.3e} {UI - swing:.4e} {PERIOD:.4e}"
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}"]
    body += bench.source("strobe_t", f"pulse({low:.4f} {high:.4f} {CLOCK_START - swing / 2:.4e} {shape})")
    body += bench.source("strobe_c", f"pulse({high:.4f} {low:.4f} {CLOCK_START - swing / 2:.4e} {shape})")
    for bit in range(STROBE_BITS):
        steps = [(moment, bench.vdd * ((code >> bit) & 1)) for code, moment in zip(codes, starts)]
        body += bench.pwl(f"c{bit}", [(0.0, 0.0), *steps])
    body += bench.level("load", True)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xrx strobe_t strobe_c nbias strobe vdd 0 dqsrx",
        "xdelay strobe delayed c0 c1 c2 c3 c4 c5 c6 load vdd 0 dline",
        "xsplit delayed clk_e clk_o vdd 0 clksplit",
        f"vsum_p sum_p 0 dc {bench.vdd - 0.40:.4f}",
        f"vsum_n sum_n 0 dc {bench.vdd - 0.45:.4f}",
        "xslce sum_p sum_n clk_e slce_p slce_n vdd 0 slicer",
        "xslco sum_p sum_n clk_o slco_p slco_n vdd 0 slicer",
    ]
    control = ["save v(clk_e)", f"tran {bench.strobe_step:.1e} {stop:.4e}", "write sweep.raw v(clk_e)"]
    bench.simulate("sweep", body, control)
    waves = bench.read("sweep")
    return code_delays(crossings(vector(waves, "time"), vector(waves, "clk_e"), bench.vdd / 2), codes, starts)


def code_delays(edges, codes, starts):
    """Delay of each code from the rising clk_e edges of a sweep whose codes start at the given times.

    The last two edges of a code must agree, and its delay must lie beyond the lower code's before it, or else
    the line had not taken the code by the end of its dwell."""
    delays, previous = {}, None
    for code, moment in zip(codes, starts):
        inside = edges[(edges >= moment) & (edges < moment + STROBE_DWELL)]
        if inside.size < STROBE_DWELL_PERIODS - 1:
            raise LaneError(f"strobe code {code} gave {inside.size} clk_e edges in {STROBE_DWELL_PERIODS} periods")
        drift = inside[-1] - inside[-2] - PERIOD
        if abs(drift) > STROBE_STEADY:
            raise LaneError(f"clk_e still moved by {1e12 * drift:.2f} ps a period at the end of strobe code {code}, "
                            "so the line had not settled on the code")
        folded = (inside[-1] - CLOCK_START) % PERIOD
        delay = folded if previous is None else folded + PERIOD * round((previous[1] - folded) / PERIOD)
        if previous is not None and delay - previous[1] < STROBE_MOVED:
            raise LaneError(f"strobe code {code} moved clk_e by {1e12 * (delay - previous[1]):.2f} ps from code "
                            f"{previous[0]}, so the line did not take the code or its delay is not monotonic")
        delays[code] = delay
        previous = code, delay
    return delays


def strobe_codes(every):
    """Codes to step in rising order, so that each delay unwraps against the one before.

    Either every code, or each coarse code at fine code 0 and each fine code at the reference."""
    fine = 1 << STROBE_FINE_BITS
    if every:
        return list(range(1 << STROBE_BITS))
    coarse = range(0, 1 << STROBE_BITS, fine)
    return sorted({*coarse, *(STROBE_REFERENCE + step for step in range(1, fine)), *STROBE_CHECKS})


def strobe_relative(measured):
    """Delays of every code, each measured or built from its coarse part and the fine step at the reference."""
    fine = 1 << STROBE_FINE_BITS
    delays = np.array([measured[code] if code in measured else
                       measured[code - code % fine] + measured[STROBE_REFERENCE + code % fine] - measured[STROBE_REFERENCE]
                       for code in range(1 << STROBE_BITS)])
    residual = max((abs(delays[code] - (measured[code - code % fine] + measured[STROBE_REFERENCE + code % fine]
                                         - measured[STROBE_REFERENCE])) for code in STROBE_CHECKS), default=0.0)
    return delays, residual


def strobe_reference(bench):
    """Delay from the clock edge that launches a DQS rising edge to the rising edge of clk_e, at one code,
    through drivers, channel, receiver and the lane's own clock loads, and its change over the last period."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *bench.clock()]

    # the strobe idles until its first launch, one period after the clock starts
    launch = CLOCK_START + PERIOD
    body += bench.pwl("dqs_t_even", [(0.0, 0.0), (launch - 2 * UI, bench.vdd)]) + bench.level("dqs_t_odd", False)
    body += bench.pwl("dqs_c_even", [(0.0, bench.vdd), (launch - 2 * UI, 0.0)]) + bench.level("dqs_c_odd", True)
    body += bench.code("c", STROBE_REFERENCE, STROBE_BITS) + bench.level("load", True)
    body += bench.pwl("rb", [(0.0, 0.0), (launch, bench.vdd)])
    body += [
        "xdqs clk dqs_t_even dqs_t_odd dqs_c_even dqs_c_odd iref c0 c1 c2 c3 c4 c5 c6 load clk_e clk_o vddq_dqs vdd 0 "
        "dqs_link",
        f"vsum_p sum_p 0 dc {bench.vdd - 0.40:.4f}",
        f"vsum_n sum_n 0 dc {bench.vdd - 0.45:.4f}",
        "xslce sum_p sum_n clk_e slce_p slce_n vdd 0 slicer",
        "xslco sum_p sum_n clk_o slco_p slco_n vdd 0 slicer",
        "xlate slce_n slce_p qe qeb vdd 0 srlatch",
        "xlato slco_n slco_p qo qob vdd 0 srlatch",
        "xdeser qe qo clk_e clk_o rb w0 w1 w2 w3 w4 w5 w6 w7 wclk vdd 0 deser28",
    ]

    # the monitor's slicer and deserialiser load the clocks too, and without them the table ran about 10 ps early.
    # Discrete slicers stand for rx_dq, because the whole receiver's operating point failed in this run at ff.
    body += ["xslcm sum_p sum_n sum_n sum_p clk_e slcm_p slcm_n vdd 0 mslicer", "xlatm slcm_n slcm_p qm qmb vdd 0 srlatch",
             bench.instance("monitor", "deser_monitor", dm="qm")]
    stop = launch + STROBE_REFERENCE_PERIODS * PERIOD
    nodes = "v(clk_e) v(clk_o)"
    control = [f"save {nodes}", f"tran {bench.strobe_step:.1e} {stop:.4e}", f"write reference.raw {nodes}"]
    bench.simulate("reference", body, control)
    waves = bench.read("reference")
    return reference_delay(crossings(vector(waves, "time"), vector(waves, "clk_e"), bench.vdd / 2), launch)


def reference_delay(edges, launch):
    """Delay of the last clk_e edge from the clock edge that launched it, and its change over the last period.

    The n-th edge after the first launch belongs to the n-th launch. The line may take the code only after the
    strobe has started, but it neither drops nor adds an edge on a code change, so the count holds. The run outlasts
    the sweep's dwell, which has shown that a code is taken by then, and its last two edges must agree."""
    edges = edges[edges > launch]
    if not STROBE_REFERENCE_PERIODS - 4 <= edges.size <= STROBE_REFERENCE_PERIODS:
        raise LaneError(f"clk_e rose {edges.size} times in the {STROBE_REFERENCE_PERIODS} periods after the strobe "
                        "started")
    drift = edges[-1] - edges[-2] - PERIOD
    if abs(drift) > REFERENCE_STEADY:
        raise LaneError(f"clk_e still moved by {1e12 * drift:.2f} ps a period at the end of the reference run, so "
                        "the line had not settled on the code")
    return float(edges[-1] - launch - (edges.size - 1) * PERIOD), float(drift)


def strobe_table(bench, reference, relative):
    """Delay from the DQS launch to clk_e for every code, the sweep placed on the reference run."""
    delays = reference + relative - relative[STROBE_REFERENCE]
    np.savetxt(bench.folder / "strobe.csv", np.column_stack([np.arange(delays.size), delays]), delimiter=",",
               fmt=["%d", "%.6e"], header="code,delay_s", comments="")
    return delays


def choose_codes(pulse, step, delays):
    """Tap from the first post-cursor, strobe code putting the clk_e edge on the main cursor modulo one UI.

    Every window of codes within half a mean step of the best offers its best code, and the one nearest
    mid-range is taken, as the training does."""
    tap = int(np.clip(round(pulse["h1_mv"] / step["tap_lsb_mv"]), 0, (1 << TAP_BITS) - 1))
    signed = (delays - pulse["cursor_ps"] * 1e-12 + UI / 2) % UI - UI / 2
    error = np.abs(signed)
    candidates = np.flatnonzero(error <= error.min() + abs(delays[-1] - delays[0]) / (delays.size - 1) / 2)
    windows = np.split(candidates, np.flatnonzero(np.diff(candidates) > 1) + 1)
    best = [int(window[np.argmin(error[window])]) for window in windows]
    strobe = min(best, key=lambda code: abs(code - delays.size / 2))
    return tap, strobe, float(signed[strobe])


# block runs of the link model

TAP_SEGMENT = 3e-9
REF_BITS = 7
TRANSFER_SPAN = 0.7
TRANSFER_STEP = 0.01
SLICER_AMPLITUDES = (20e-3, -20e-3, 10e-3, -10e-3, 5e-3, -5e-3, 2.5e-3, -2.5e-3, 1.25e-3, -1.25e-3)
SLICER_WARMUP = (20e-3, -20e-3)
APERTURE_AMPLITUDE = 10e-3
APERTURE_OFFSETS = np.arange(-20e-12, 100.1e-12, 5e-12)
APERTURE_EDGE = 5e-12
SETTLE_CODE = 32
SETTLE_HOLD = 2.5e-9
NOISE_BAND = (1e6, 20e9)
NOISE_CODE = 24
WAKE_RELEASE = 2e-9
WAKE_STOP = 300e-9
WAKE_TOLERANCE = 0.01


def segments_pwl(bench, node, levels, starts, edge=EDGE):
    """A source holding levels[k] from starts[k], with an edge of the given width centred on each change."""
    points = [(0.0, levels[0])]
    for moment, value in zip(starts[1:], levels[1:]):
        if value != points[-1][1]:
            points += [(moment - edge / 2, points[-1][1]), (moment + edge / 2, value)]
    text = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
    return bench.source(node, f"pwl({text})")


def segment_ends(waves, name, starts, length):
    """Mean of a vector over the last tenth of each segment."""
    moments = vector(waves, "time")
    wave = vector(waves, name)
    values = []
    for start in starts:
        window = (moments >= start + 0.9 * length) & (moments <= start + length)
        if window.sum() < 2:
            raise LaneError(f"too few points of {name} at the end of the segment from {start:.3e} s")
        values.append(float(wave[window].mean()))
    return np.array(values)


def tap_table(bench, vref):
    """Summer output with the previous decision 0 less that with it 1, for every tap code, from code 0, each
    single-bit code and code 63, which checks the superposition."""
    full = (1 << TAP_BITS) - 1
    codes = [0, *(1 << bit for bit in range(TAP_BITS)), full]
    states = [(code, decision) for code in codes for decision in (1, 0)]
    starts = START + TAP_SEGMENT * np.arange(len(states))
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.level("clk_e", False) + bench.level("clk_o", False)
    for bit in range(TAP_BITS):
        body += segments_pwl(bench, f"t{bit}", [bench.vdd * ((code >> bit) & 1) for code, _ in states], starts)
    for nodes, high in ((("qe", "qo"), True), (("qeb", "qob"), False)):
        levels = [bench.vdd * (decision if high else 1 - decision) for _, decision in states]
        for node in nodes:
            body += segments_pwl(bench, node, levels, starts)
    body += [*bench.reference_code("rx_dq"), bench.instance("rx", "rx_dq", pd="0")]
    stop = starts[-1] + TAP_SEGMENT
    nodes = "v(sume_p) v(sume_n) v(sumo_p) v(sumo_n)"
    bench.simulate("taps", body, [f"save {nodes}", f"tran {LANE_STEP:.1e} {stop:.4e}", f"write taps.raw {nodes}"])
    waves = bench.read("taps")
    ends = {f"{side}{pole}": segment_ends(waves, f"sum{side}_{pole}", starts, TAP_SEGMENT) for side in "eo" for pole in "pn"}
    output = (ends["ep"] - ends["en"] + ends["op"] - ends["on"]) / 2
    common = float((ends["ep"][0] + ends["en"][0] + ends["op"][0] + ends["on"][0]) / 4)
    swings = {code: float(output[2 * index + 1] - output[2 * index]) for index, code in enumerate(codes)}
    table = characterise.superpose(swings, TAP_BITS)
    error = table[full] - swings[full]
    if swings[full] <= 0:
        raise LaneError(f"tap swing at code {full} is {1e3 * swings[full]:.1f} mV, so the tap polarity is reversed")
    if abs(error) > swings[full] / full:
        raise LaneError(f"the tap bits add up to {1e3 * table[full]:.1f} mV at code {full} against "
                        f"{1e3 * swings[full]:.1f} mV measured")
    return table, common, {"tap_swing_full_mv": 1e3 * swings[full], "tap_superposition_error_mv": 1e3 * error}


def summer_transfer(bench, vref):
    """DC transfer of a data summer with its tap DAC at code 0 and its slicer's input as load, the pad swept through
    TRANSFER_SPAN either side of VREF."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.code("t", 0, TAP_BITS) + bench.level("q", True) + bench.level("qb", False)
    body += bench.level("clk_e", False)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xsum pad vref sum_p sum_n nbias vdd 0 summer",
        "xtap q qb t0 t1 t2 t3 t4 t5 sum_p sum_n nbias vdd 0 tapdac",
        "xslc sum_p sum_n clk_e slc_p slc_n vdd 0 slicer",
    ]
    nodes = "v(pad) v(vref) v(sum_p) v(sum_n)"
    control = [f"dc vpad {vref - TRANSFER_SPAN:.6f} {vref + TRANSFER_SPAN + TRANSFER_STEP / 2:.6f} {TRANSFER_STEP}",
               f"write transfer.raw {nodes}"]
    bench.simulate("transfer", body, control)
    waves = bench.read("transfer")
    inputs = vector(waves, "pad") - vector(waves, "vref")
    outputs = vector(waves, "sum_p") - vector(waves, "sum_n")
    if inputs.size < 3 or np.any(np.diff(inputs) <= 0):
        raise LaneError("the summer's transfer sweep did not step the pad upwards")
    if np.any(np.diff(outputs) < 0) or outputs[-1] - outputs[0] <= 0:
        raise LaneError("the summer's DC transfer does not rise with the pad")
    gain = float(np.interp(0.0, inputs[1:], np.diff(outputs) / np.diff(inputs)))
    return inputs, outputs, {"summer_dc_gain": gain, "summer_out_low_mv": 1e3 * outputs[0],
                             "summer_out_high_mv": 1e3 * outputs[-1]}


def gray_pins(bits):
    """Bench sources for the reference code pins, rs the sign and r0 to r6 the magnitude, set to the Gray code of
    the swept value of vstep, so that each step of a DC sweep over 0 to 2^bits - 1 moves one pin."""
    count = "floor(v(step) + 0.5)"

    def bit(k):
        return f"(floor({count} / {1 << k}) - 2 * floor({count} / {1 << (k + 1)}))"

    lines = []
    for k, pin in enumerate([*(f"r{k}" for k in range(bits - 1)), "rs"]):
        level = bit(k) if k == bits - 1 else f"abs({bit(k)} - {bit(k + 1)})"
        lines += [f"b{pin} {pin}_src 0 v = {{vdd}} * {level}", f"r{pin} {pin}_src {pin} {SOURCE_OHMS}"]
    return lines


def reference_thresholds(bench):
    """Monitor threshold for every reference code, as the reference DAC's differential output at DC on its own
    loads, by one DC sweep of the codes in Gray order, and the output's rms noise over NOISE_BAND at full scale.

    The monitor slicer balances where its signal pair's input equals its reference pair's, so the threshold at the
    summer output is refp - refn. The slicer's reference pair adds no DC load and is left out. At full scale the
    bias's noise reaches the output through every unit on one side, so the noise figure errs high."""
    for cell in ("refdac", "mslicer"):
        if cell not in bench.ports:
            raise LaneError(f"the netlist holds no {cell} subcircuit, so the reference thresholds cannot be run")
    size = 1 << (REF_BITS + 1)
    full = [n ^ (n >> 1) for n in range(size)].index((1 << REF_BITS) - 1)
    body = bench.supplies() + [f"iiref iref_supply iref dc {IREF} ac 1", "vstep step 0 dc 0", *gray_pins(REF_BITS + 1)]
    body += ["xbias iref 0 nbias pbias vdd 0 bias", "xref rs r0 r1 r2 r3 r4 r5 r6 refp refn pbias vdd 0 refdac"]
    nodes = "v(step) v(refp) v(refn) v(rs) " + " ".join(f"v(r{k})" for k in range(REF_BITS))
    low, high = NOISE_BAND
    control = [f"dc vstep 0 {size - 1} 1", f"write thresholds.raw {nodes}", f"alter vstep dc={full}",
               f"noise v(refp,refn) iiref dec 20 {low / 1.2:.4e} {1.2 * high:.4e}", "setplot noise1",
               "write refnoise.raw frequency onoise_spectrum"]

    # KLU breaks .noise, so this run keeps the default solver
    bench.simulate("thresholds", body, control, options=())
    levels, figures = threshold_table(bench.read("thresholds"), bench.vdd)
    waves = bench.read("refnoise")
    noise = characterise.integrated_noise(vector(waves, "frequency"), vector(waves, "onoise_spectrum"), low, high)
    return levels, noise, figures


def threshold_table(waves, vdd):
    """Threshold table, indexed by code with bit 7 the sign, and its figures from the Gray-ordered sweep.

    Every point must hold the code that the sweep meant, read back from the pins, and a positive code must raise the
    threshold."""
    size = 1 << (REF_BITS + 1)
    half = size // 2
    step = vector(waves, "step")
    if step.size != size or np.any(np.abs(step - np.arange(size)) > 1e-6):
        raise LaneError(f"the reference sweep gave {step.size} points, not the {size} codes in order")
    want = np.arange(size) ^ (np.arange(size) >> 1)
    for k, name in enumerate([*(f"r{k}" for k in range(REF_BITS)), "rs"]):
        ratio = vector(waves, name) / vdd
        wrong = (np.abs(ratio - np.round(ratio)) > 0.01) | ((ratio > 0.5) != ((want >> k) & 1).astype(bool))
        if wrong.any():
            raise LaneError(f"pin {name} does not hold code {want[np.argmax(wrong)]} of the reference sweep")
    positive, negative = vector(waves, "refp"), vector(waves, "refn")
    levels = np.empty(size)
    levels[want] = positive - negative
    common = np.empty(size)
    common[want] = (positive + negative) / 2
    if not levels[half - 1] > 0 > levels[-1]:
        raise LaneError(f"reference full scale is {1e3 * levels[half - 1]:.1f} mV at code +{half - 1} and "
                        f"{1e3 * levels[-1]:.1f} mV at code -{half - 1}, so the sign or the outputs are swapped")
    steps = np.concatenate([np.diff(levels[:half]), -np.diff(levels[half:])])
    figures = {"ref_full_pos_mv": 1e3 * levels[half - 1], "ref_full_neg_mv": 1e3 * levels[-1],
               "ref_step_min_mv": 1e3 * steps.min(), "ref_step_max_mv": 1e3 * steps.max(),
               "ref_zero_split_mv": 1e3 * (levels[half] - levels[0]), "ref_common_min_v": float(common.min()),
               "ref_common_max_v": float(common.max())}
    return levels, figures


def slicer_deck(bench, common, levels, starts, edge, name, monitor=False):
    """Data slicer behind its SR latch and the latch's loads, its inputs stepped through the bench's source
    impedance and its clock through a bench buffer.

    With monitor, the slicer is the monitor slicer, its reference pair on the reference DAC at code 0 and the data
    slicer beside it on the same inputs, and its latch drives the monitor's retiming flip-flop."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *bench.clock("clk_in"), "vvrefs vref 0 dc 0"]
    for node, sign in (("inp", 1), ("inn", -1)):
        body += segments_pwl(bench, node, [common + sign * level / 2 for level in levels], starts, edge)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xc1p clk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xc1n clk_b clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xc2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xc2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xlat outn outp q qb vdd 0 srlatch",
        "xff q clk_b vdd word vdd 0 dff",
    ]
    nodes = "v(clk) v(inp) v(inn) v(outp) v(outn) v(q) v(qb)"
    if monitor:
        body += bench.code("r", 0, REF_BITS) + bench.level("rs", False)
        body += [
            "xdut inp inn refp refn clk outp outn vdd 0 mslicer",
            "xref rs r0 r1 r2 r3 r4 r5 r6 refp refn pbias vdd 0 refdac",
            "xdata inp inn clk data_p data_n vdd 0 slicer",
            "xlatd data_n data_p qd qdb vdd 0 srlatch",
        ]
        nodes += " v(refp) v(refn)"
    else:
        body += [
            "xdut inp inn clk outp outn vdd 0 slicer",
            f"vcm cm 0 dc {common:.6f}",
            "xsumo cm cm sumo_p sumo_n nbias vdd 0 summer",
            "xtapo q qb vdd vdd vdd vdd vdd vdd sumo_p sumo_n nbias vdd 0 tapdac",
        ]
    stop = starts[-1] + PERIOD
    bench.simulate(name, body, [f"save {nodes}", f"tran 2e-12 {stop:.4e}", f"write {name}.raw {nodes}"])
    return bench.read(name)


def decisions(bench, waves, count):
    """Clock edge, resolve time and decision (+1 when outn falls first) of the first count clock periods."""
    moments = vector(waves, "time")
    half = bench.vdd / 2
    edges = crossings(moments, vector(waves, "clk"), half)
    if edges.size < count:
        raise LaneError(f"the slicer clock rose {edges.size} times, not {count}")
    falls = {side: crossings(moments, vector(waves, f"out{side}"), half, rising=False) for side in "pn"}
    found = []
    for edge in edges[:count]:
        first = {side: times[(times > edge) & (times < edge + UI)] for side, times in falls.items()}
        sides = [side for side in "pn" if first[side].size]
        if len(sides) != 1:
            raise LaneError(f"the slicer clock edge at {edge:.4e} s left {len(sides)} outputs falling within its high "
                            "phase, not one")
        side = sides[0]
        found.append((edge, first[side][0] - edge, 1 if side == "n" else -1, first[side][0]))
    return found


def slicer_timing(bench, common):
    """Resolve time at 20 mV, regeneration time constant, offset without mismatch and latch delay, from one run
    with a different input in every clock period, and then sampling instant and aperture from a run with an input
    step placed at a different time about each clock edge."""
    levels = [*SLICER_WARMUP, *SLICER_AMPLITUDES]
    edges = CLOCK_START + PERIOD * np.arange(len(levels))

    # inputs change in the precharge phase, half a UI after the clock falls
    starts = np.concatenate([[0.0], edges[:-1] + 1.5 * UI])
    waves = slicer_deck(bench, common, levels, starts, EDGE, "slicer")
    found = decisions(bench, waves, len(levels))[len(SLICER_WARMUP):]
    for (_, _, decision, _), level in zip(found, SLICER_AMPLITUDES):
        if abs(level) >= 5e-3 and decision != np.sign(level):
            raise LaneError(f"the slicer decided {decision:+d} for {1e3 * level:+.2f} mV")
    resolve, tau, offset = characterise.regeneration(SLICER_AMPLITUDES, [item[1] for item in found])
    buffer_delay = float(np.mean(np.array([item[0] for item in found]) - edges[len(SLICER_WARMUP):]))

    # latch output, the later of q and qb through mid-supply, after each decision at 20 mV
    moments = vector(waves, "time")
    half = bench.vdd / 2
    latch = []
    for (edge, _, decision, fall), level in zip(found, SLICER_AMPLITUDES):
        if abs(level) < 20e-3:
            continue
        rises = crossings(moments, vector(waves, "q" if decision > 0 else "qb"), half, rising=True)
        drops = crossings(moments, vector(waves, "qb" if decision > 0 else "q"), half, rising=False)
        later = [times[(times > fall) & (times < fall + UI)] for times in (rises, drops)]
        if any(times.size == 0 for times in later):
            raise LaneError(f"the SR latch did not follow the decision {decision:+d} at {edge:.4e} s")
        latch.append(max(later[0][0], later[1][0]) - fall)

    # aperture, steps from -A to +A and back, alternating, each about its own clock edge
    count = APERTURE_OFFSETS.size
    directions = np.tile([1, -1], count)
    offsets = np.repeat(APERTURE_OFFSETS, 2)
    warm = len(SLICER_WARMUP)
    edges = CLOCK_START + PERIOD * np.arange(warm + 2 * count)
    steps = edges[warm:] + buffer_delay + offsets
    levels = [SLICER_WARMUP[0], -APERTURE_AMPLITUDE, *(direction * APERTURE_AMPLITUDE for direction in directions)]
    starts = np.concatenate([[0.0], edges[:1] + 1.5 * UI, steps])
    waves = slicer_deck(bench, common, levels, starts, APERTURE_EDGE, "aperture")
    found = decisions(bench, waves, warm + 2 * count)[warm:]
    clock = np.array([item[0] for item in found])
    inputs = characterise.effective_input([item[1] for item in found], [item[2] for item in found], resolve, tau)
    placed = steps - clock
    rising = directions > 0
    instant_rise, width_rise = characterise.aperture(placed[rising], inputs[rising], APERTURE_AMPLITUDE, offset)
    instant_fall, width_fall = characterise.aperture(placed[~rising], -inputs[~rising], APERTURE_AMPLITUDE, -offset)
    return {
        "slicer_resolve_s": resolve, "slicer_tau_s": tau, "slicer_offset_v": offset,
        "slicer_sample_offset_s": (instant_rise + instant_fall) / 2, "slicer_aperture_s": (width_rise + width_fall) / 2,
        "latch_delay_s": float(max(latch)),
    }, {"slicer_instant_split_ps": 1e12 * (instant_rise - instant_fall),
        "slicer_aperture_split_ps": 1e12 * (width_rise - width_fall)}


def monitor_offset(bench, common, threshold):
    """Input-referred offset of the monitor slicer without mismatch, as its balance less the threshold at code 0,
    from one run as the first of slicer_timing's with the inputs about that threshold, and the reference's mean at
    the clock edges less its DC value."""
    levels = [threshold + level for level in (*SLICER_WARMUP, *SLICER_AMPLITUDES)]
    edges = CLOCK_START + PERIOD * np.arange(len(levels))
    starts = np.concatenate([[0.0], edges[:-1] + 1.5 * UI])
    waves = slicer_deck(bench, common, levels, starts, EDGE, "mslicer", monitor=True)
    found = decisions(bench, waves, len(levels))[len(SLICER_WARMUP):]
    for (_, _, decision, _), level in zip(found, SLICER_AMPLITUDES):
        if abs(level) >= 5e-3 and decision != np.sign(level):
            raise LaneError(f"the monitor slicer decided {decision:+d} for {1e3 * level:+.2f} mV about its threshold "
                            "at code 0")
    _, _, offset = characterise.regeneration(SLICER_AMPLITUDES, [item[1] for item in found])

    # the fit searches the offset within the smallest input only
    reach = 0.8 * min(abs(level) for level in SLICER_AMPLITUDES)
    if abs(offset) > reach:
        raise LaneError(f"the monitor slicer's offset fit gave {1e3 * offset:+.3f} mV, at the edge of its "
                        f"{1e3 * reach:.2f} mV reach")
    moments = vector(waves, "time")
    reference = np.interp([item[0] for item in found], moments, vector(waves, "refp") - vector(waves, "refn"))
    return offset, {"monitor_offset_mv": 1e3 * offset, "monitor_ref_moved_mv": 1e3 * (reference.mean() - threshold)}


def tap_settle(bench, vref):
    """Time constant of the summing node after the tap DAC switches, driven by its SR latch from bench pulses,
    with the slicer's input on the node; the worse of the two directions.

    It is the time from the latch output's crossing until the node stays within 5% of its step, divided by ln 20,
    because the node follows the DAC's switching edge and then overshoots by a few percent as the bias recovers,
    and a fit to the exponential part alone gave a third of that at tt."""
    set_at, reset_at = START + SETTLE_HOLD, START + 2 * SETTLE_HOLD
    pulse = 200e-12

    def low_pulses(moments):
        changes = [(0.0, bench.vdd)]
        for moment in moments:
            changes += [(moment, 0.0), (moment + pulse, bench.vdd)]
        return changes

    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.pwl("sb", low_pulses([set_at])) + bench.pwl("rb", low_pulses([START, reset_at]))
    body += bench.code("t", SETTLE_CODE, TAP_BITS) + bench.level("clk_e", False)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xsum pad vref sum_p sum_n nbias vdd 0 summer",
        "xlat sb rb q qb vdd 0 srlatch",
        "xtap q qb t0 t1 t2 t3 t4 t5 sum_p sum_n nbias vdd 0 tapdac",
        "xslc sum_p sum_n clk_e slc_p slc_n vdd 0 slicer",
    ]
    stop = reset_at + SETTLE_HOLD
    nodes = "v(sum_p) v(sum_n) v(q) v(qb)"
    bench.simulate("settle", body, [f"save {nodes}", f"tran 2e-12 {stop:.4e}", f"write settle.raw {nodes}"])
    waves = bench.read("settle")
    moments = vector(waves, "time")
    output = vector(waves, "sum_p") - vector(waves, "sum_n")
    taus = []
    for moment, node in ((set_at, "q"), (reset_at, "qb")):
        switched = crossings(moments, vector(waves, node), bench.vdd / 2)
        switched = switched[(switched > moment) & (switched < moment + SETTLE_HOLD / 2)]
        if switched.size == 0:
            raise LaneError(f"the SR latch's {node} did not rise after the pulse at {moment:.3e} s")
        window = (moments >= moment) & (moments < moment + SETTLE_HOLD)
        taus.append(characterise.settle_tau(moments[window], output[window], switched[0]))
    return max(taus), {"tap_settle_tau_set_ps": 1e12 * taus[0], "tap_settle_tau_reset_ps": 1e12 * taus[1]}


def summer_noise(bench, vref):
    """Rms noise at the summer's differential output from the pad termination, summer and tap DAC over NOISE_BAND,
    the pad held at VREF through an inductor, so that the bench's source adds no noise of its own in band.

    The channel, which would shunt part of the termination's noise, is left out, so the figure errs high."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad_dc 0 dc {vref:.6f} ac 1", "lpad pad_dc pad 1",
                               *bench.vref(vref)]
    body += bench.code("t", NOISE_CODE, TAP_BITS) + bench.level("q", True) + bench.level("qb", False)
    body += bench.level("clk_e", False)
    body += [
        "xesd pad vddq 0 esd",
        "xterm pad vdd vddq 0 term",
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xsum pad vref sum_p sum_n nbias vdd 0 summer",
        "xtap q qb t0 t1 t2 t3 t4 t5 sum_p sum_n nbias vdd 0 tapdac",
        "xslc sum_p sum_n clk_e slc_p slc_n vdd 0 slicer",
    ]
    low, high = NOISE_BAND
    control = [f"noise v(sum_p,sum_n) vpad dec 20 {low / 1.2:.4e} {1.2 * high:.4e}", "setplot noise1",
               "write noise.raw frequency onoise_spectrum"]

    # KLU breaks .noise, so this run keeps the default solver
    bench.simulate("noise", body, control, options=())
    waves = bench.read("noise")
    return characterise.integrated_noise(vector(waves, "frequency"), vector(waves, "onoise_spectrum"), low, high)


def bias_wake(bench, vref):
    """Time from the release of power-down until the DQ receiver's nbias and its summers' load current, each seen
    as the drop across the loads, stay within 1% of their final values; the later of the two."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.level("clk_e", False) + bench.level("clk_o", False) + bench.code("t", NOISE_CODE, TAP_BITS)
    body += bench.level("qe", True) + bench.level("qeb", False) + bench.level("qo", False) + bench.level("qob", True)
    body += bench.pwl("pd", [(0.0, bench.vdd), (WAKE_RELEASE, 0.0)])
    body += [*bench.reference_code("rx_dq"), bench.instance("rx", "rx_dq")]
    nodes = "v(xrx.nbias) v(sume_p) v(sume_n)"
    bench.simulate("wake", body, [f"save {nodes}", f"tran 50e-12 {WAKE_STOP:.4e}", f"write wake.raw {nodes}"])
    waves = bench.read("wake")
    moments = vector(waves, "time")
    drop = bench.vdd - (vector(waves, "sume_p") + vector(waves, "sume_n")) / 2
    times = {name: characterise.settle_time(moments, wave, WAKE_RELEASE, WAKE_TOLERANCE)
             for name, wave in (("nbias", vector(waves, "xrx.nbias")), ("load", drop))}
    return max(times.values()), {f"bias_wake_{name}_ns": 1e9 * value for name, value in times.items()}


def clk_o_offset(bench):
    """Rising edge of clk_o less the rising edge of clk_e before it, over the reference run's last two periods."""
    waves = bench.read("reference")
    moments = vector(waves, "time")
    rises = {name: crossings(moments, vector(waves, name), bench.vdd / 2) for name in ("clk_e", "clk_o")}
    offsets = []
    for edge in rises["clk_e"][-3:-1]:
        after = rises["clk_o"][(rises["clk_o"] > edge) & (rises["clk_o"] < edge + PERIOD)]
        if after.size != 1:
            raise LaneError(f"clk_o rose {after.size} times in the period after the clk_e edge at {edge:.4e} s")
        offsets.append(after[0] - edge)
    offset = float(np.mean(offsets))
    if not 0.25 * PERIOD < offset < 0.75 * PERIOD:
        raise LaneError(f"clk_o rises {1e12 * offset:.1f} ps after clk_e, not near half a period")
    return offset


# transistor lane

def reference_codes(trained):
    """The trained code and its negative, then REF_STEPS codes outside and inside each, alternating in sign."""
    full = (1 << REF_BITS) - 1
    sign = -1 if trained < 0 else 1
    magnitude = abs(trained)
    levels = (magnitude, min(magnitude + REF_STEPS, full), max(magnitude - REF_STEPS, 1))
    return [code for level in levels for code in (sign * level, -sign * level)]


def reference_schedule(trained, cursor):
    """(time, code) of each reference segment."""
    codes = reference_codes(trained)
    moments = [START + (REF_FIRST_CHANGE_BITS + k * REF_SEGMENT_BITS) * UI + cursor - UI / 2
               for k in range(len(codes) - 1)]
    return list(zip([0.0, *moments], codes))


def reference_sources(bench, schedule):
    starts = [moment for moment, _ in schedule]
    lines = segments_pwl(bench, "rs", [bench.vdd * (code < 0) for _, code in schedule], starts)
    for bit in range(REF_BITS):
        lines += segments_pwl(bench, f"r{bit}", [bench.vdd * ((abs(code) >> bit) & 1) for _, code in schedule], starts)
    return lines


def lane_bits(words):
    return FIRST_WORD_BITS + WORD_BITS * words + TAIL_BITS


def run_lane(bench, name, vref, chosen, schedule, words, aggressors=True):
    count = lane_bits(words)
    victim_shift, *aggressor_shifts = chosen["shifts"]
    victim = prbs.prbs7(count, victim_shift)
    shifted = [prbs.prbs7(count, shift) if aggressors else np.ones(count, dtype=int) for shift in aggressor_shifts]
    body = bench.supplies() + [f"v{name} {name} 0 {{vdd}}" for name in OWN_SUPPLIES]
    body += ["vrefdqs iref_dqs_supply 0 {vdd}", f"iirefdq iref_supply iref_dq {IREF}",
             f"iirefdqs iref_dqs_supply iref_dqs {IREF}"]
    body += [*bench.vref(vref), *bench.clock()]
    body += bench.data("d", victim) + bench.data("a", shifted[0]) + bench.data("b", shifted[1])
    body += bench.code("t", chosen["tap"], TAP_BITS) + bench.code("c", chosen["strobe"], STROBE_BITS)
    body += bench.level("load", True) + reference_sources(bench, schedule)
    body += bench.pwl("rb", [(0.0, 0.0), (START + RESET_BITS * UI, bench.vdd)])
    body += [bench.instance("lane", "lane")]
    stop = START + count * UI
    nodes = " ".join(f"v({node})" for node in ["sume_p", "sume_n", "sumo_p", "sumo_n", "clk_e", "clk_o", "wclk", "pad",
                                              "qe", "qo", *(f"w{bit}" for bit in range(WORD_BITS)), "qm", "refm_p",
                                              "refm_n", *MONITOR_WORD])
    currents = " ".join(LANE_CURRENTS)
    control = [f"save {nodes} {currents}", f"tran {LANE_STEP:.1e} {stop:.4e}", f"write {name}.raw {nodes} {currents}"]
    bench.simulate(name, body, control)
    return victim, stop


MONITOR_WORD = ("m0", "m1", "m2", "m3")


def word_samples(bench, waves, words):
    """Instants just before each rising edge of wclk after the first, from the end of the settling time."""
    edges = crossings(vector(waves, "time"), vector(waves, "wclk"), bench.vdd / 2)
    samples = edges[1:] - 0.1 * WORD_BITS * UI
    samples = samples[samples > START + FIRST_WORD_BITS * UI][:words]
    if samples.size < words:
        raise LaneError(f"only {samples.size} of {words} words arrived before the end of the run")
    return samples


def sampled_bits(bench, waves, samples, nodes):
    moments = vector(waves, "time")
    levels = np.array([np.interp(samples, moments, vector(waves, node)) for node in nodes])
    return (levels > bench.vdd / 2).astype(int).T


def compare(bench, waves, words, name):
    """Word instants, received stream, alignment offset and error count (None when the stream does not align), and
    failures of one lane run."""
    samples = word_samples(bench, waves, words)
    stream = sampled_bits(bench, waves, samples, [f"w{bit}" for bit in range(WORD_BITS)]).reshape(-1)
    np.savetxt(bench.folder / f"{name}_received.txt", stream.reshape(-1, WORD_BITS), fmt="%d")
    try:
        offset, errors = prbs.align(stream, prbs.prbs7(prbs.PERIOD))
        print(f"note: the {name} run's stream matches the sent PRBS7 from bit {offset} of its period")
        return samples, stream, offset, errors, []
    except prbs.AlignmentError as error:
        for label, trial in (("inverted", 1 - stream), ("pair-swapped", stream.reshape(-1, 2)[:, ::-1].reshape(-1))):
            try:
                found = prbs.align(trial, prbs.prbs7(prbs.PERIOD))
                print(f"note: the {name} run's {label} stream would align with {found[1]} errors")
            except prbs.AlignmentError:
                pass
        return samples, stream, None, None, [f"{name} run: {error}"]


def first_sent_bit(offset, shift, first_sample, cursor):
    """Index of the sent bit that the first received bit holds.

    The received stream sits at PRBS7 phase offset and the sent bit n at phase n + shift, which fixes n modulo the
    period. The last bit of the first word was sampled before that word was, which picks the latest such n."""
    newest = int(np.floor((first_sample - START - cursor) / UI)) - (WORD_BITS - 1)
    return newest - (newest - (offset - shift)) % prbs.PERIOD


def monitor_check(bench, waves, samples, stream, first_bit, cursor, schedule):
    """Monitor errors, monitor bits whose outcome the code's rule fixes, and the counts of each code, over the
    compared words."""
    if not set(MONITOR_WORD) <= set(bench.ports["lane"]):
        raise LaneError("the lane has no monitor words m0 to m3, so the monitor cannot be checked")
    words = samples.size
    monitor_words = sampled_bits(bench, waves, samples, MONITOR_WORD)
    np.savetxt(bench.folder / "monitor_received.txt", monitor_words, fmt="%d")
    sent = first_bit + WORD_BITS * np.arange(words)[:, None] + 2 * np.arange(len(MONITOR_WORD))[None, :]
    in_force = monitor.bit_codes(START + sent * UI + cursor, schedule, REF_SETTLE)
    errors, bits, counted = monitor.compare(stream.reshape(words, WORD_BITS), monitor_words, in_force)
    for _, code in schedule:
        count = counted.get(code, {"bits": 0, "decided": 0})
        if count["bits"] < REF_MIN_BITS or count["decided"] < REF_MIN_DECIDED:
            raise LaneError(f"reference code {code:+d} holds {count['bits']} monitor bits after its settle time, "
                            f"{count['decided']} of them fixed by its rule, against at least {REF_MIN_BITS} and "
                            f"{REF_MIN_DECIDED}")
    return errors, bits, counted


def measure(bench, waves, victim, stop, words, cursor, schedule, shift, sample_delay):
    moments = vector(waves, "time")
    results = {}
    samples, stream, offset, errors, failures = compare(bench, waves, words, "lane")
    results["prbs_bits"] = prbs.prbs_bits(stream)

    # monitor words against the data words, over the reference segments
    if offset is None:
        failures.append("the monitor check needs the data stream aligned")
    else:
        first_bit = first_sent_bit(offset, shift, samples[0], cursor)
        try:
            monitor_errors, monitor_bits, counted = monitor_check(bench, waves, samples, stream, first_bit, cursor,
                                                                  schedule)
        except (LaneError, monitor.MonitorError) as error:
            failures.append(str(error))
        else:
            results["monitor_errors"] = monitor_errors
            results["monitor_bits"] = monitor_bits
            results["prbs_errors"] = errors + monitor_errors
            print("note: monitor bits compared " + ", ".join(f"{count['decided']} of {count['bits']} at code "
                                                                f"{code:+d} ({count['errors']} wrong)"
                                                                for code, count in counted.items())
                  + f"; the data words hold {errors} PRBS errors")

    # eyes over the bits sent after settling, each labelled by the bit whose main cursor it samples, both sides kept
    # to one range of bits. The slicer samples sample_delay after its clock's crossing, which the block runs measure.
    instants, labels = {}, {}
    for side, clock in (("even", "clk_e"), ("odd", "clk_o")):
        edges = crossings(moments, vector(waves, clock), bench.vdd / 2) + sample_delay
        index = np.rint((edges - START - cursor) / UI).astype(int)
        keep = (index >= SETTLE_BITS) & (index < victim.size) & (edges < stop - 1.5 * UI)
        instants[side], labels[side] = edges[keep], index[keep]
    if min(labels[side].size for side in eye.SIDES) == 0:
        raise LaneError("no clock edge falls within the folded bits")
    last = min(labels[side].max() for side in eye.SIDES) + 1
    bits = {}
    for side in eye.SIDES:
        keep = labels[side] < last
        instants[side], bits[side] = instants[side][keep], victim[labels[side][keep]]
    waves_by_side = {"even": vector(waves, "sume_p") - vector(waves, "sume_n"),
                     "odd": vector(waves, "sumo_p") - vector(waves, "sumo_n")}
    eyes = eye.fold_eyes(moments, waves_by_side, instants, bits, UI)
    results["eye_height_mv"] = eye.eye_height_mv(eyes)
    results["eye_width_ui"] = eye.eye_width_ui(eyes, UI)
    results["sample_offset_ps"] = eye.sample_offset_ps(eyes)

    # clk_e phase over the same bits
    window = START + cursor + (np.array([SETTLE_BITS, last]) - 0.5) * UI
    clock_edges = crossings(moments, vector(waves, "clk_e"), bench.vdd / 2) + sample_delay
    results["strobe_phase_drift_ps"] = 1e12 * strobe_drift.phase_drift(clock_edges, PERIOD, *window)

    segments = {side: eye.fold(moments, waves_by_side[side], instants[side], UI)[1] for side in eye.SIDES}
    np.savez_compressed(bench.folder / "eye.npz", offsets=eyes["even"][0], even=segments["even"], odd=segments["odd"],
                        even_bits=bits["even"], odd_bits=bits["odd"], ui=UI)

    results["energy_pj_per_bit"] = lane_energy(bench, waves, samples)
    for block in ENERGY_BLOCKS:
        results[f"energy_{block}_pj_per_bit"] = lane_energy(bench, waves, samples, (block,))
    return results, failures, (SETTLE_BITS, int(last))


# supply pins of the lane composite beside the receiver's vdd
OWN_SUPPLIES = ("vdd_tx", "vdd_dqs", "vdd_deser")

# energy by block, from the supply currents in ngspice's names and the rail each is counted on
ENERGY_BLOCKS = {
    "driver": (("i(vvddq)", "vddq"),),
    "txmux": (("i(vvdd_tx)", "vdd"),),
    "receiver": (("i(vvdd)", "vdd"), ("i(viref)", "iref")),
    "strobe": (("i(vvdd_dqs)", "vdd"), ("i(vrefdqs)", "iref")),
    "deser": (("i(vvdd_deser)", "vdd"),),
}
LANE_CURRENTS = (*(name for parts in ENERGY_BLOCKS.values() for name, _ in parts), "i(vvddqa)", "i(vvddqs)")


def lane_energy(bench, waves, samples, blocks=tuple(ENERGY_BLOCKS)):
    """Energy over the compared words drawn by the given blocks, the bench's own supplies left out.

    ngspice gives a source's current from its positive node through the source, so a supply that delivers
    current shows a negative i(v...)."""
    time = vector(waves, "time")
    drawn = {rail: np.zeros_like(time) for rail in ("vdd", "vddq", "iref")}
    for block in blocks:
        for name, rail in ENERGY_BLOCKS[block]:
            drawn[rail] = drawn[rail] - vector(waves, name)
    volts = {"vdd": bench.vdd, "vddq": bench.vddq, "iref": bench.vdd}
    return energy.energy_pj_per_bit(time, drawn, volts, samples[0] - WORD_BITS * UI, samples[-1],
                                    WORD_BITS * samples.size)


def behavioural_cells(paths):
    """Subcircuits in the given files that hold a B-source, that is, behavioural stand-ins."""
    found = set()
    for path in paths:
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", Path(path).read_text()):
            if re.search(r"(?im)^\s*b", body) and not name.lower().startswith("standin_"):
                found.add(name.lower())
    return sorted(found)


# link model

MODEL = ROOT / "build/model/cliveq_model"


def block_runs(bench):
    """Every block run of the link model at the bench's corner."""
    figures, shapes = {}, {}
    pool = ThreadPoolExecutor(max_workers=3)
    try:
        sweep = pool.submit(strobe_sweep, bench, strobe_codes(False))
        reference = pool.submit(strobe_reference, bench)
        figures.update(operating_point(bench))
        vref = figures["vref_v"]
        taps = pool.submit(tap_table, bench, vref)
        pulse = pool.submit(pulse_response, bench, vref, True, shapes, figures["pad_low_v"])
        slicer = pool.submit(lambda: slicer_timing(bench, taps.result()[1]))
        settle = pool.submit(tap_settle, bench, vref)
        noise = pool.submit(summer_noise, bench, vref)
        wake = pool.submit(bias_wake, bench, vref)
        levels = pool.submit(reference_thresholds, bench)
        transfer = pool.submit(summer_transfer, bench, vref)
        monitor_slicer = pool.submit(lambda: monitor_offset(bench, taps.result()[1], levels.result()[0][0]))

        absolute, drift = reference.result()
        relative, residual = strobe_relative(sweep.result())
        delays = strobe_table(bench, absolute, relative)
        tap_swing, common, tap_figures = taps.result()
        figures.update(pulse.result())
        timing, timing_figures = slicer.result()
        settle_tau, settle_figures = settle.result()
        noise_rms = noise.result()
        wake_time, wake_figures = wake.result()
        ref_level, ref_noise, ref_figures = levels.result()
        transfer_in, transfer_out, transfer_figures = transfer.result()
        monitor_offset_v, monitor_figures = monitor_slicer.result()
        offset = clk_o_offset(bench)
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        bench.stop()
        raise
    pool.shutdown()

    for part in (tap_figures, timing_figures, settle_figures, wake_figures, ref_figures, transfer_figures,
                 monitor_figures):
        figures.update(part)
    figures.update({
        "summer_common_v": common, "strobe_range_ps": 1e12 * (delays.max() - delays.min()),
        "strobe_fine_residual_ps": 1e12 * residual, "strobe_reference_drift_ps": 1e12 * drift,
        "clk_o_offset_ps": 1e12 * offset, "summer_zero_mv": 1e3 * shapes["summer_zero_v"],
        "slicer_resolve_ps": 1e12 * timing["slicer_resolve_s"], "slicer_tau_ps": 1e12 * timing["slicer_tau_s"],
        "slicer_offset_mv": 1e3 * timing["slicer_offset_v"],
        "slicer_sample_offset_ps": 1e12 * timing["slicer_sample_offset_s"],
        "slicer_aperture_ps": 1e12 * timing["slicer_aperture_s"], "latch_delay_ps": 1e12 * timing["latch_delay_s"],
        "tap_settle_tau_ps": 1e12 * settle_tau, "noise_mv_rms": 1e3 * noise_rms, "bias_wake_ns": 1e9 * wake_time,
        "ref_noise_mv_rms": 1e3 * ref_noise, "monitor_noise_mv_rms": 1e3 * np.hypot(noise_rms, ref_noise),
    })
    values = {
        "corner": bench.corner, "ui_s": [UI], "vdd_v": [bench.vdd], "vref_v": [vref], "pulse_step_s": [PULSE_STEP],
        "pulse_victim_v": shapes["summer_v"], "pulse_aggressor_a_v": shapes["summer_aggressor_a_v"],
        "pulse_aggressor_b_v": shapes["summer_aggressor_b_v"], "summer_zero_v": [shapes["summer_zero_v"]],
        "pad_zero_v": [shapes["pad_zero_v"]], "pad_victim_v": shapes["pad_v"],
        "pad_aggressor_a_v": shapes["pad_aggressor_a_v"], "pad_aggressor_b_v": shapes["pad_aggressor_b_v"],
        "summer_input_v": transfer_in, "summer_output_v": transfer_out,
        "tap_swing_v": tap_swing, "ref_level_v": ref_level, "strobe_delay_s": delays, "clk_o_offset_s": [offset],
        **{name: [value] for name, value in timing.items()},
        "tap_settle_tau_s": [settle_tau], "noise_v_rms": [noise_rms],
        "monitor_offset_v": [monitor_offset_v], "monitor_noise_v_rms": [float(np.hypot(noise_rms, ref_noise))],
        "bias_wake_s": [wake_time],
    }
    return values, figures


def run_model(folder, parameters, *extra, prefix=""):
    """The C++ link model on the parameter file, its figures printed as this bench's under the prefix, and its exit
    status."""
    if not MODEL.is_file():
        raise LaneError(f"the link model {MODEL.relative_to(ROOT)} is not built (make model), so the model bench "
                        "cannot run")
    done = subprocess.run([str(MODEL), "--params", str(parameters), "--out", str(folder), *extra], capture_output=True,
                          text=True)
    sys.stdout.write(re.sub(r"(?m)^(\w+ = )", rf"{prefix}\1", done.stdout) if prefix else done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        print(f"model failed: cliveq_model exited with status {done.returncode}", file=sys.stderr)
    return done.returncode


def link_steps(options, bench, folder):
    """Block runs, the parameter file and its figures, and the CPU seconds of the block runs."""
    values, figures = block_runs(bench)
    parameters = folder / "params.txt"
    params.write(parameters, values, "lane/lane.py model")
    return values, figures, dict(bench.cpu), parameters, [f"block parameters written to {parameters}"]


def report(bench, folder, name, figures, cpu, notes=()):
    """Figures printed as name = value, the run's record written beside them."""
    stand_ins = behavioural_cells(bench.includes)
    cpu = {**cpu, "script": sum(os.times()[:2])}
    record = {"bench": name, "corner": bench.corner, "transistors": not stand_ins, "stand_ins": stand_ins,
              "figures": figures, "cpu_seconds": cpu}
    (folder / ("characterise.json" if name == "model" else f"{name}.json")).write_text(json.dumps(record, indent=1))
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    if stand_ins:
        print(f"note: behavioural stand-ins in this run: {', '.join(stand_ins)}")
    for note in notes:
        print(f"note: {note}")
    print("note: cpu seconds " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in cpu.items())
          + f", total {sum(cpu.values()):.1f}")


def model_main(options, bench, folder):
    _, figures, cpu, parameters, notes = link_steps(options, bench, folder)
    report(bench, folder, "model", figures, {**cpu, **bench.cpu}, notes)
    if options.params_only:
        print("note: stopped after the block runs, the link model was not run")
        return 0
    return run_model(folder, parameters)


# lane

def model_codes(folder, parameters):
    """Codes that the logic trained on the model, the model's figures printed with the prefix model_."""
    status = run_model(folder, parameters, prefix="model_")
    if status != 0:
        raise LaneError(f"the link model exited with status {status}, so there are no trained codes")
    values = codes.read(folder / "codes.txt")
    chosen = codes.for_dq(values, LANE_DQ)
    print(f"note: codes of DQ {LANE_DQ} trained by the logic on the model (tap {chosen['tap']}, reference "
          f"{chosen['ref']:+d}, strobe {chosen['strobe']}), and its pattern with DQ {LANE_DQ - 1} and DQ {LANE_DQ + 1} "
          "as aggressors a and b")
    return chosen


def model_eye_mv(folder, parameters, chosen, eye_bits):
    """The model's eye of the lane's DQ over the bits that the lane folded, from a second model run, which must
    train to the same codes."""
    again = folder / "model_eye"
    done = subprocess.run([str(MODEL), "--params", str(parameters), "--out", str(again), "--lane-dq", str(LANE_DQ),
                           "--lane-bits", f"{eye_bits[0]}:{eye_bits[1]}"], capture_output=True, text=True)
    if again.is_dir():
        (again / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LaneError(f"the link model's eye run exited with status {done.returncode}: {done.stderr.strip()}")
    values = codes.read(again / "codes.txt", lane=True)
    if codes.for_dq(values, LANE_DQ) != chosen:
        raise LaneError("the link model's eye run trained other codes than its first run")
    if values["lane_dq"] != LANE_DQ or tuple(values["lane_bits"]) != tuple(eye_bits):
        raise LaneError("the link model's eye run names another DQ or other bits")
    return 1e3 * values["lane_eye_height_v"]


def fine_step(delays, code):
    """Mean fine step of the coarse group that holds the code."""
    fine = 1 << STROBE_FINE_BITS
    first = code - code % fine
    step = (delays[first + fine - 1] - delays[first]) / (fine - 1)
    if not step > 0:
        raise LaneError(f"the strobe table's fine steps about code {code} do not rise")
    return float(step)


def own_codes(options, bench, figures):
    """The script's own code choice from a pulse response, for debugging only."""
    if options.codes:
        if options.vref is None:
            figures.update(operating_point(bench))
        vref = options.vref if options.vref is not None else figures["vref_v"]
        if options.cursor_ps is None:
            raise LaneError("--codes needs --cursor-ps to label the eye's bits")
        tap, strobe = options.codes
        print("note: tap and strobe codes given on the command line")
        return vref, tap, strobe, options.cursor_ps * 1e-12, None
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(strobe_sweep, bench, strobe_codes(options.strobe_all))
        try:
            figures.update(operating_point(bench))
            vref = figures["vref_v"]
            step = tap_step(bench, vref)
            pulse = pulse_response(bench, vref)
            reference, drift = strobe_reference(bench)
        except Exception:
            bench.stop()
            raise
        relative, residual = strobe_relative(sweep.result())
        delays = strobe_table(bench, reference, relative)
    figures.update(step)
    figures.update(pulse)
    tap, strobe, miss = choose_codes(pulse, step, delays)
    figures.update({"strobe_delay_ps": 1e12 * delays[strobe], "strobe_range_ps": 1e12 * (delays.max() - delays.min()),
                    "strobe_miss_ps": 1e12 * miss, "strobe_fine_residual_ps": 1e12 * residual,
                    "strobe_reference_drift_ps": 1e12 * drift})
    print("note: tap and strobe codes chosen from this corner's pulse response, not by the training logic")
    return vref, tap, strobe, pulse["cursor_ps"] * 1e-12, delays


def lane_main(options, bench, folder):
    figures, cpu, notes = {}, {}, []
    parameters = None
    if options.own_codes or options.codes:
        vref, tap, strobe, cursor, delays = own_codes(options, bench, figures)
        shifts = tuple((47 * stream) % prbs.PERIOD for stream in (LANE_DQ, LANE_DQ - 1, LANE_DQ + 1))
        chosen = {"strobe": strobe, "tap": tap, "ref": options.ref_code, "shifts": shifts}
        sample_delay = 0.0
        notes.append("eyes folded about the clock crossings, because the slicer's sampling instant is not measured "
                     "without the block runs")
    else:
        values, block_figures, cpu, parameters, notes = link_steps(options, bench, folder)
        figures.update(block_figures)
        chosen = model_codes(folder, parameters)
        vref, cursor = values["vref_v"][0], block_figures["cursor_ps"] * 1e-12
        delays = np.asarray(values["strobe_delay_s"])
        sample_delay = values["slicer_sample_offset_s"][0]
    figures.update({"vref_v": vref, "tap_code": chosen["tap"], "ref_code": chosen["ref"],
                    "strobe_code": chosen["strobe"]})
    schedule = reference_schedule(chosen["ref"], cursor)

    # transistor lane, and at tt the same lane with the aggressors held for the energy comparison
    quiet = options.quiet == "yes" or (options.quiet == "auto" and options.corner == "tt")
    names = ["lane", "lane_quiet"] if quiet else ["lane"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_lane, bench, name, vref, chosen, schedule, options.words, name == "lane")
                for name in names]
        try:
            victim, stop = [run.result() for run in runs][0]
        except Exception:
            bench.stop()
            raise
    results, failures, eye_bits = measure(bench, bench.read("lane"), victim, stop, options.words, cursor, schedule,
                                          chosen["shifts"][0], sample_delay)
    figures.update(results)
    if quiet:
        waves = bench.read("lane_quiet")
        samples, stream, _, errors, missed = compare(bench, waves, options.words, "lane_quiet")
        failures += missed
        if errors is not None:
            figures["prbs_errors_quiet"] = errors
        figures["prbs_bits_quiet"] = prbs.prbs_bits(stream)
        figures["energy_quiet_pj_per_bit"] = lane_energy(bench, waves, samples)
        delta = figures["energy_pj_per_bit"] - figures["energy_quiet_pj_per_bit"]
        figures["energy_quiet_delta_pj_per_bit"] = abs(delta)

    # sampling instant in fine steps, and the model's eye on the same bits
    if delays is not None:
        step = fine_step(delays, chosen["strobe"])
        figures["strobe_fine_step_ps"] = 1e12 * step
        figures["sample_offset_steps"] = abs(figures["sample_offset_ps"]) * 1e-12 / step
        figures["strobe_phase_drift_steps"] = figures["strobe_phase_drift_ps"] * 1e-12 / step
    if parameters is not None:
        figures["model_eye_mv"] = model_eye_mv(folder, parameters, chosen, eye_bits)
        try:
            figures["model_eye_error_pct"] = eye.model_eye_error_pct(figures["model_eye_mv"], figures["eye_height_mv"])
        except ValueError as error:
            failures.append(str(error))
        notes.append(f"eyes compared over bits {eye_bits[0]} to {eye_bits[1] - 1} of DQ {LANE_DQ}")

    report(bench, folder, "lane", figures, {**cpu, **bench.cpu}, notes)
    for failure in failures:
        print(f"lane failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


# running by hand

def hand_header(folder, corner):
    if corner != "tt":
        raise LaneError("by hand, only tt can be run without --header, because the other corners swap the passive models")
    limits = tomllib.loads((ROOT / "signoff/cliveq.limits.toml").read_text())
    entry = next(item for item in limits["corner"] if item["name"] == corner)
    path = folder / "header.spice"
    path.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    f".temp {entry['temp']}\n.param vdd={entry['vdd']}\n.param vddq={entry['params']['vddq']}\n")
    return path


def hand_netlist(folder):
    benches = tomllib.loads((ROOT / "signoff/cliveq.toml").read_text())["bench"]
    cells = next(item for item in benches if item["name"] == "lane")["cell"]
    missing = [cell for cell in cells if not (ROOT / f"cells/{cell}.spice").is_file()]
    if missing:
        raise LaneError(f"no schematic yet for {', '.join(missing)}")
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in cells))
    return path


def arguments():
    parser = argparse.ArgumentParser(description="Cliveq lane bench: the link model's block runs and the C++ model, "
                                     "then the transistor lane on the codes that the logic trained on the model. In "
                                     "model mode, the block runs and the model only.")
    parser.add_argument("mode", nargs="?", choices=("lane", "model"), default="lane")
    parser.add_argument("--params-only", action="store_true", default=os.environ.get("CLIVEQ_PARAMS_ONLY") == "1",
                        help="model mode: stop after writing params.txt (also CLIVEQ_PARAMS_ONLY=1)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, .temp and .param vdd, vddq")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the leaf cells")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--composite", action="append", default=[], help="replaces the composite file of the same name")
    parser.add_argument("--words", type=int, default=16, help="8-bit words compared")
    parser.add_argument("--quiet", choices=("auto", "yes", "no"), default="auto",
                        help="also run the lane with the aggressors held high, for the energy comparison (auto: at tt)")
    parser.add_argument("--strobe-step", type=float, default=STROBE_STEP,
                        help="largest step of the strobe sweep and reference runs, s (stand-in delay lines need 5e-12)")
    debug = parser.add_argument_group("debugging, without the model's codes")
    debug.add_argument("--own-codes", action="store_true",
                       help="tap and strobe codes chosen by this script from a pulse response")
    debug.add_argument("--strobe-all", action="store_true", help="with --own-codes, step every strobe code")
    debug.add_argument("--codes", type=int, nargs=2, metavar=("TAP", "STROBE"), help="tap and strobe codes as given")
    debug.add_argument("--cursor-ps", type=float, help="with --codes, main cursor delay from the launching clock edge")
    debug.add_argument("--vref", type=float, help="with --codes, skip the operating point")
    debug.add_argument("--ref-code", type=int, default=0, help="with --own-codes or --codes, the trained reference code")
    return parser.parse_args()


def main():
    options = arguments()
    if not options.dir:
        raise LaneError("no run folder: give --dir or run under signoff")
    folder = Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    header = options.header or hand_header(folder, options.corner)
    netlist = options.netlist or hand_netlist(folder)
    replaced = {Path(path).name: Path(path).resolve() for path in options.composite}
    composites = [replaced.get(Path(path).name, (ROOT / path).resolve()) for path in COMPOSITES]
    bench = Bench(header, netlist, folder, composites, options.corner, options.strobe_step)
    if options.mode == "model":
        return model_main(options, bench, folder)
    return lane_main(options, bench, folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ValueError) as error:
        print(f"{sys.argv[1] if sys.argv[1:2] == ['model'] else 'lane'} failed: {error}", file=sys.stderr)
        sys.exit(1)
