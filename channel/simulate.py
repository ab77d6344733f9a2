"""Run ngspice on a channel deck and read its wrdata tables."""

import math
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

CHANNEL_SPICE = Path(__file__).resolve().parent / "channel.spice"
Z_REF = 40.0
TIMEOUT_SECONDS = 600


class SimulationError(RuntimeError):
    pass


PORTS = ["agg_a_near", "dq_near", "agg_b_near", "agg_a_far", "dq_far", "agg_b_far"]


def terminated_channel(name, driven, source, subckt="dq_channel"):
    """A channel instance driven at one port through Z_REF, every other port terminated in Z_REF.

    Nodes are named NAME_PORT and the source node NAME_source.
    """
    if driven not in PORTS:
        raise ValueError(f"no port {driven}")
    nodes = [f"{name}_{port}" for port in PORTS]
    lines = [f"v{name} {name}_source 0 {source}",
             f"r{name}_source {name}_source {name}_{driven} {Z_REF:g}",
             f"x{name} {' '.join(nodes)} 0 {subckt}"]
    lines += [f"r{name}_{port} {name}_{port} 0 {Z_REF:g}" for port in PORTS if port != driven]
    return lines


def run_ngspice(deck, outputs, workdir=None, timeout=TIMEOUT_SECONDS):
    """Run a deck with plain ngspice -b and return the paths of its output files."""
    with tempfile.TemporaryDirectory(prefix="channel_", dir=workdir) as folder:
        folder = Path(folder)
        (folder / "run.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=timeout)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on the path") from error
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"ngspice ran past {timeout} s") from error

        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
        if result.returncode != 0 or errors:
            raise SimulationError(f"ngspice failed ({result.returncode}): "
                                  + "; ".join(errors[:5] or log.splitlines()[-5:]))

        texts = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise SimulationError(f"ngspice wrote no {name}")
            texts[name] = path.read_text()
        return texts


def parse_table(text, columns, source="table"):
    """Parse a wrdata table with a header line into an array of exactly `columns` columns."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{source}: too few lines")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != columns:
            raise SimulationError(f"{source}: line {number} has {len(fields)} fields, "
                                  f"expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{source}: line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{source}: line {number} is not finite")
        rows.append(values)
    return np.array(rows)


def parse_ac(text, traces=1, source="ac table"):
    """Frequency and complex traces from a wrdata .ac table."""
    table = parse_table(text, 1 + 2 * traces, source)
    freq = table[:, 0]
    values = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(traces)]
    if np.any(np.diff(freq) <= 0):
        raise SimulationError(f"{source}: frequencies not increasing")
    return freq, values


def parse_tran(text, source="tran table"):
    """Time and one waveform from a wrdata .tran table."""
    table = parse_table(text, 2, source)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{source}: time not increasing")
    return table[:, 0], table[:, 1]
