import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    """Leaf cells for a lane run by hand: each cell's own file where it exists, its stand-in otherwise."""
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/behavioural/netlist.py OUTPUT")
    bench = next(item for item in tomllib.loads((ROOT / "signoff/cliveq.toml").read_text())["bench"] if item["name"] == "lane")
    standins = (Path(__file__).parent / "cells.spice").read_text()
    parts, missing = [], []
    for cell in bench["cell"]:
        path = ROOT / f"cells/{cell}.spice"
        if path.is_file():
            parts.append(path.read_text())
        else:
            parts.append(re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", standins)[0])
            missing.append(cell)
    helpers = re.findall(r"(?ms)^\.subckt standin_\w+ .*?^\.ends", standins)
    Path(sys.argv[1]).write_text("\n\n".join(parts + helpers) + "\n")
    print("stand-ins: " + (", ".join(missing) or "none"))


if __name__ == "__main__":
    main()
