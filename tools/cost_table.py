#!/usr/bin/env python3
"""CPU seconds of every bench run in a sign-off folder, by bench and corner, against the cost budget."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# architecture, cost of the sign-off
BUDGET = 5000
GUIDE = {"lane": 2200, "model": 700, "dline": 700}
OTHERS_GUIDE = 1400

DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
SCRIPT_CPU = re.compile(r"^note: cpu seconds .*\btotal (\S+)\s*$", re.M)


class CostError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{where}: '{text}' is not a number of seconds") from None
    if not value >= 0:
        raise CostError(f"{where}: {value} is not a number of seconds")
    return value


def run_seconds(folder):
    """CPU seconds that one run folder's log gives: ngspice's analysis time for a deck, the script's own total for
    a command bench."""
    deck, command = folder / "run.log", folder / "command.log"
    if deck.is_file():
        found = DECK_CPU.findall(deck.read_text(errors="replace"))
        if not found:
            raise CostError(f"{deck}: the deck printed no analysis time (rusage time)")
        return number(found[-1], deck)
    if command.is_file():
        found = SCRIPT_CPU.findall(command.read_text(errors="replace"))
        if not found:
            raise CostError(f"{command}: the command printed no 'note: cpu seconds ... total' line")
        return number(found[-1], command)
    raise CostError(f"{folder}: neither run.log nor command.log")


def corner_of(point):
    corner = point.split("_")[0]
    if corner not in CORNERS:
        raise CostError(f"run folder {point} names no corner of {', '.join(CORNERS)}")
    return corner


def bench_costs(spec):
    """{bench: {corner: (seconds, runs)}} over every run folder under spec/."""
    if not spec.is_dir():
        raise CostError(f"{spec} is not a folder of bench runs")
    costs = defaultdict(lambda: defaultdict(lambda: [0.0, 0]))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise CostError(f"{bench} holds no run folder")
        for point in points:
            cell = costs[bench.name][corner_of(point.name)]
            cell[0] += run_seconds(point)
            cell[1] += 1
    if not costs:
        raise CostError(f"{spec} holds no bench")
    return costs


def fault_costs(faults):
    """{fault: seconds} over the benches that each planted fault reran."""
    if not faults.is_dir():
        return {}
    costs = {}
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        costs[fault.name] = sum(seconds for corners in bench_costs(spec).values()
                                for seconds, _ in corners.values())
    return costs


def table(folder):
    costs = bench_costs(folder / "spec")
    faults = fault_costs(folder / "faults")
    lines = ["| bench | runs | tt | ss | ff | all | guide |", "|---|---|---:|---:|---:|---:|---:|"]
    total = others = 0.0
    for bench, corners in sorted(costs.items(), key=lambda item: -sum(s for s, _ in item[1].values())):
        seconds = sum(s for s, _ in corners.values())
        runs = sum(n for _, n in corners.values())
        cells = [f"{corners[c][0]:.0f}" if c in corners else "" for c in CORNERS]
        guide = GUIDE.get(bench)
        lines.append(f"| {bench} | {runs} | {' | '.join(cells)} | {seconds:.0f} | {guide or ''} |")
        total += seconds
        if guide is None:
            others += seconds
    for fault, seconds in faults.items():
        lines.append(f"| fault {fault} | | | | | {seconds:.0f} | |")
        total += seconds
        others += seconds
    lines.append(f"| other decks and faults | | | | | {others:.0f} | {OTHERS_GUIDE} |")
    lines.append(f"| **sign-off** | | | | | **{total:.0f}** | **{BUDGET}** |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a signoff run's folder, e.g. build/signoff/cliveq")
    args = parser.parse_args(argv)
    try:
        text, total = table(args.folder)
    except CostError as error:
        print(f"cost table: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\ntotal = {total:.0f} CPU s against {BUDGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
