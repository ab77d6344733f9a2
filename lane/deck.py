import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

import raw

ROOT = Path(__file__).resolve().parents[1]
COMPOSITES = ["cells/tx.spice", "cells/rx_dq.spice", "cells/rx_dqs.spice", "cells/deser.spice", "cells/lane.spice"]
CHANNEL = "channel/channel.spice"

UI = 625e-12
PERIOD = 2 * UI
CLOCK_START = 0.5e-9
START = CLOCK_START + 3 * PERIOD
LANE_STEP = 10e-12
STROBE_STEP = 10e-12
EDGE = 30e-12
SOURCE_OHMS = 50
IREF = 50e-6
TAP_BITS = 6
STROBE_BITS = 7
REF_BITS = 7

# at most this many ngspice runs at a time in one bench
SPICE_RUNS = 2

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


def behavioural_cells(paths):
    """Subcircuits in the given files that hold a B-source, that is, behavioural stand-ins."""
    found = set()
    for path in paths:
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", Path(path).read_text()):
            if re.search(r"(?im)^\s*b", body) and not name.lower().startswith("standin_"):
                found.add(name.lower())
    return sorted(found)
