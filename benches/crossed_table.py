import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(
    r"^(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?: (?P<unit>[^\s(]+))? "
    r"\((?P<limit>at (?:most|least) [^)]+)\) at (?P<where>[^;]+)"
    r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>[^,\s]+)(?:, \d+ outside)?)?$")


class TableError(Exception):
    pass


def read_config(path):
    """Corners and rows of a configuration and of every file it includes."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(name)
        corners.update(more_corners)
        rows.update(more_rows)
    return corners, rows


def bench_rows(rows, bench):
    return [name for name, row in rows.items()
            if row["figure"].split(".")[0] == bench and not row.get("samples") and not row.get("stretch")]


def parse_log(text):
    """signoff sim's verdict of each row, by row name."""
    verdicts = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match:
            continue
        status, rest = match["status"], match["rest"]
        figure = FIGURE.match(rest)
        if status.startswith("met"):
            verdict = "met"
        elif status.startswith("missed"):
            verdict = "missed"
        else:
            verdict = None
        if verdict and not figure:
            raise TableError(f"cannot read the figure of row {match['name']}: {line.strip()}")
        verdicts[match["name"]] = {
            "verdict": verdict or "failed",
            "status": status,
            "value": figure["value"] if figure else None,
            "unit": (figure["unit"] or "") if figure else "",
            "limit": figure["limit"] if figure else "",
            "where": figure["where"].strip() if figure else "",
            "detail": "" if figure else rest,
        }
    return verdicts


def read_pending(path):
    """Rows that the sign-off lists as open, by name."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def collect(run_root, corners, benches, rows, pending=frozenset()):
    """Table lines for every crossing and bench, and the problems that void the table.

    A pending row that its bench never prints is shown as not measured, as long as another row of the same
    run has a figure."""
    lines, problems = [], []
    for corner in corners:
        for bench in benches:
            expected = bench_rows(rows, bench)
            if not expected:
                problems.append(f"bench {bench} has no row to judge")
                continue
            log = Path(run_root) / bench / f"{corner}.log"
            folder = Path(run_root) / bench / corner
            if not log.is_file():
                problems.append(f"no run of {bench} at {corner} ({log})")
                verdicts = {}
            else:
                try:
                    verdicts = parse_log(log.read_text())
                except TableError as error:
                    problems.append(f"{bench} at {corner}: {error}")
                    verdicts = {}
            measured = any(found["value"] is not None for found in verdicts.values())
            for name in expected:
                found = verdicts.get(name)
                if found is None:
                    if log.is_file():
                        problems.append(f"row {name} has no verdict in {log}")
                    found = {"verdict": "failed", "value": None, "unit": "", "limit": "", "where": "",
                             "detail": "no verdict"}
                elif found["verdict"] == "failed" and name in pending and measured:
                    found = {**found, "verdict": "not measured (pending)"}
                elif found["verdict"] == "failed":
                    problems.append(f"row {name} at {corner} gave no figure: {found['detail']}")
                lines.append({**found, "corner": corner, "bench": bench, "row": name, "folder": str(folder),
                              "locked_corners": rows[name].get("corners"), "limit": limit_text(rows[name])})
    return lines, problems


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"from {row['min']} to {row['max']}{unit}"
    return f"at least {row['min']}{unit}" if "min" in row else f"at most {row['max']}{unit}"


def where_text(line, corners):
    if line["value"] is None:
        return ""
    temperature = re.search(r"temp=(\S+)", line["where"])
    supply = re.search(r"vdd=(\S+)", line["where"])
    text = f"{float(temperature[1]) if temperature else corners[line['corner']]['temp']:g} °C"
    return f"{text}, {float(supply[1]):g} V" if supply else text


def result_text(line):
    if line["value"] is None:
        return "no figure"
    return f"{float(line['value']):.4g} {line['unit']}".strip()


def simple_table(header, body):
    widths = [max(len(cells[column]) for cells in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule, ""]


def render(corners, corner_names, lines, problems, run_root, locked=("tt", "ss", "ff")):
    text = [".. generated by benches/crossed_table.py from the runs of make crossed; edit the script, not this file",
            "",
            "Crossed corners", "===============", "",
            "The locked corners move devices, passives, supply and temperature together, slow with slow and "
            "fast with fast. The crossed corners below break those pairings. They are defined in "
            "benches/crossed.toml, which includes the sign-off configuration, and are run by ``make crossed`` "
            "on each block's shortest bench without mismatch. The sign-off never runs them, so a miss here "
            "gates nothing until its row is added to the sign-off configuration.", "",
            "A row that the sign-off runs at -40 °C and 105 °C is run at both ends of each crossing whatever "
            "the temperature of its definition, a row without temperature ends (the monitor deck's) runs at the "
            "crossing's own temperature, and a row that sets its own supply also runs at that supply. "
            "Slow devices at -40 °C with high resistance and capacitance at 1.71 V is therefore no crossing "
            "of its own, because the locked ss corner already runs it. Run folders are given relative to the "
            "run folder of ``make crossed`` (``CROSSED_RUN``).", "",
            "Corners", "-------", ""]
    body = []
    for name in corner_names:
        corner = corners[name]
        params = corner.get("params", {})
        body.append([f"``{name}``", corner["process"], f"{corner['vdd']:.2f}",
                     f"{params['vddq']:.2f}" if "vddq" in params else "",
                     f"{corner.get('res', '')} / {corner.get('cap', '')}", f"{corner['temp']}"])
    text += simple_table(["Corner", "Devices", "vdd (V)", "vddq (V)", "Res / cap", "Defined at (°C)"], body)

    text += ["Results", "-------", "",
             "Each line is the worst figure of a row over the temperatures run, with the verdict that signoff "
             "gave it at that crossing. A row that the sign-off holds at named corners only is judged here "
             "too, and its locked corners are given.", ""]
    body = []
    for line in lines:
        scope = ", ".join(line["locked_corners"]) if line["locked_corners"] else "every"
        body.append([f"``{line['corner']}``", line["bench"], f"``{line['row']}``", line["limit"],
                     result_text(line), where_text(line, corners), line["verdict"], scope,
                     f"``{Path(line['folder']).relative_to(run_root)}``"])
    text += simple_table(["Corner", "Bench", "Row", "Limit", "Worst", "At", "Verdict", "Locked at", "Run"], body)

    if problems:
        text += ["Runs without a figure", "---------------------", ""]
        text += [f"* {problem}" for problem in problems] + [""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_root")
    parser.add_argument("--config", default="benches/crossed.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corners", required=True, help="comma-separated crossing names")
    parser.add_argument("--benches", required=True, help="comma-separated bench names")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    corners, rows = read_config(args.config)
    corner_names = [name for name in args.corners.split(",") if name]
    benches = [name for name in args.benches.split(",") if name]
    unknown = [name for name in corner_names if name not in corners]
    if unknown or not corner_names or not benches:
        print(f"crossed_table: unknown or missing corners {unknown}, benches {benches}", file=sys.stderr)
        return 2

    try:
        pending = read_pending(args.pending)
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 2
    lines, problems = collect(args.run_root, corner_names, benches, rows, pending)
    Path(args.out).write_text(render(corners, corner_names, lines, problems, args.run_root))
    for problem in problems:
        print(f"crossed_table: {problem}", file=sys.stderr)
    missed = sum(line["verdict"] == "missed" for line in lines)
    print(f"{len(lines)} rows, {missed} missed, {len(problems)} without a figure")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
