import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402


class Written(Exception):
    pass


def deck_bench(folder, monkeypatch):
    """A bench on the project's composites whose runs stop once their deck is written, and the decks by name."""
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.param vddq=1.5\n")
    netlist = folder / "cells.spice"
    netlist.write_text("")
    bench = deck.Bench(header, netlist, folder, [deck.ROOT / path for path in deck.COMPOSITES], "tt")
    written = {}

    def simulate(name, body, control, options=deck.SPICE_OPTIONS):
        written[name] = (body, control)
        raise Written(name)

    monkeypatch.setattr(bench, "simulate", simulate)
    return bench, written


def stop_time(control):
    return float(next(line for line in control if line.startswith("tran ")).split()[2])


def cells(body):
    """Subcircuit of every instance line."""
    return [line.split()[-1] for line in body if line.lower().startswith("x")]
