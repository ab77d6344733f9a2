import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params  # noqa: E402

SCAN_HEADER = ["strobe_code", "ref_code", "errors"]
WORDS_STOPPED = 0xffff
TRACE_COLUMNS = ["time_us", "phase", "strobe_code", "line_code"] + [f"tap_{dq}" for dq in range(8)] + \
    [f"ref_{dq}" for dq in range(8)] + ["pd", "busy", "done", "fail"]
PHASES = {0: "idle", 1: "wake", 2: "restore", 3: "check", 4: "preset", 5: "search", 6: "adapt", 7: "centre",
          8: "verify", 9: "done"}
FIGURES = ("corner", "strobe_code", "cold_train_us")


class PlotError(ValueError):
    pass


def read_figures(path):
    """The model's printed figures, one 'name = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise PlotError(f"{path} line {number}: {line!r} is not 'name = value'")
        if name == "corner":
            figures[name] = value
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise PlotError(f"{path} line {number}: {value!r} is not a number") from None
        if not np.isfinite(figures[name]):
            raise PlotError(f"{path} line {number}: {name} is not finite")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return figures


def csv_rows(path, header):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        found = next(reader, None)
        if found != header:
            raise PlotError(f"{path} starts with {found}, not {header}")
        for row in reader:
            if len(row) != len(header):
                raise PlotError(f"{path} line {reader.line_num}: {len(row)} fields, not {len(header)}")
            yield reader.line_num, row


def read_scan(path):
    """Strobe codes, signed reference codes and the error grid (reference by strobe) of a scan_map.csv."""
    errors = {}
    for line, row in csv_rows(path, SCAN_HEADER):
        try:
            code, ref, count = (int(field) for field in row)
        except ValueError:
            raise PlotError(f"{path} line {line}: {row} are not integers") from None
        if not 0 <= code <= 127 or not -127 <= ref <= 127 or not 0 <= count <= WORDS_STOPPED:
            raise PlotError(f"{path} line {line}: {row} lies outside the scan registers")
        if count == WORDS_STOPPED:
            raise PlotError(f"{path} line {line}: the words stopped at strobe code {code}, reference {ref}")
        if (code, ref) in errors:
            raise PlotError(f"{path} line {line}: strobe code {code}, reference {ref} given twice")
        errors[code, ref] = count
    if not errors:
        raise PlotError(f"{path} holds no point")
    codes = np.array(sorted({code for code, _ in errors}))
    refs = np.array(sorted({ref for _, ref in errors}))
    if len(errors) != codes.size * refs.size:
        raise PlotError(f"{path} has {len(errors)} points, not the full grid of {codes.size} strobe codes "
                        f"by {refs.size} references")
    grid = np.array([[errors[code, ref] for code in codes] for ref in refs])
    return codes, refs, grid


def ref_levels(values):
    """Monitor threshold in mV for the signed reference codes -127 to 127."""
    table = np.asarray(values["ref_level_v"]) * 1e3
    signed = np.arange(-127, 128)
    levels = table[np.where(signed < 0, 128 - signed, signed)]
    if np.any(np.diff(levels) <= 0):
        raise PlotError("ref_level_v does not rise with the signed reference code")
    return levels


def strobe_delays(values):
    delays = np.asarray(values["strobe_delay_s"]) * 1e12
    if np.any(np.diff(delays) <= 0):
        raise PlotError("strobe_delay_s does not rise with the code")
    return delays


def run_through(passing, start):
    """First and last index of the run of True around start."""
    first = last = start
    while first > 0 and passing[first - 1]:
        first -= 1
    while last < passing.size - 1 and passing[last + 1]:
        last += 1
    return first, last


def opening(codes, refs, grid, strobe_code, levels_mv, delays_ps):
    """Error-free span through the trained strobe code and the reference nearest 0 mV.

    The vertical span is taken at the trained strobe code and the horizontal one at that reference. Both are
    measured between the outermost error-free points, and a span that reaches the end of the scan is refused
    because the window is then cut.
    """
    if not codes[0] <= strobe_code <= codes[-1]:
        raise PlotError(f"the scan ({codes[0]} to {codes[-1]}) does not reach the trained strobe code {strobe_code}")
    column = int(np.argmin(np.abs(codes - strobe_code)))
    row = int(np.argmin(np.abs(levels_mv[refs + 127])))
    if grid[row, column] != 0:
        raise PlotError(f"strobe code {codes[column]} has errors at reference {refs[row]}, so the map has no opening")

    low, high = run_through(grid[:, column] == 0, row)
    if low == 0 or high == refs.size - 1:
        raise PlotError(f"the opening at strobe code {codes[column]} reaches the end of the reference scan")
    early, late = run_through(grid[row] == 0, column)
    if early == 0 or late == codes.size - 1:
        raise PlotError(f"the window at reference {refs[row]} reaches the end of the strobe scan")

    return {
        "strobe_code": int(codes[column]),
        "ref_code": int(refs[row]),
        "first_code": int(codes[early]),
        "last_code": int(codes[late]),
        "width_codes": int(codes[late] - codes[early]),
        "width_ps": float(delays_ps[codes[late]] - delays_ps[codes[early]]),
        "low_ref": int(refs[low]),
        "high_ref": int(refs[high]),
        "height_codes": int(refs[high] - refs[low]),
        "height_mv": float(levels_mv[refs[high] + 127] - levels_mv[refs[low] + 127]),
    }


def read_trace(path):
    columns = {name: [] for name in TRACE_COLUMNS}
    for line, row in csv_rows(path, TRACE_COLUMNS):
        try:
            numbers = [float(row[0])] + [int(field) for field in row[1:]]
        except ValueError:
            raise PlotError(f"{path} line {line}: {row} does not parse") from None
        if not np.isfinite(numbers[0]) or (columns["time_us"] and numbers[0] < columns["time_us"][-1]):
            raise PlotError(f"{path} line {line}: time {row[0]} does not follow the row before")
        for name, number in zip(TRACE_COLUMNS, numbers):
            columns[name].append(number)
    if not columns["time_us"]:
        raise PlotError(f"{path} holds no row")
    return {name: np.array(values) for name, values in columns.items()}


def cold_phases(trace):
    """Start and end of the first cold training, and each phase's span within it, in us from its start."""
    busy = np.flatnonzero(trace["busy"] == 1)
    if busy.size == 0:
        raise PlotError("the trace never shows busy")
    begin = busy[0]
    ends = np.flatnonzero((np.arange(trace["time_us"].size) > begin) &
                          ((trace["done"] == 1) | (trace["fail"] == 1)))
    if ends.size == 0:
        raise PlotError("the trace ends before the cold training does")
    end = ends[0]
    if trace["fail"][end]:
        raise PlotError(f"the cold training failed in phase {trace['phase'][end]}")

    start = trace["time_us"][begin]
    spans = []
    for index in range(begin, end + 1):
        phase = int(trace["phase"][index])
        if phase == 0 or (spans and spans[-1][0] == phase):
            continue
        time = trace["time_us"][index] - start
        if spans:
            spans[-1][2] = time
        spans.append([phase, time, None])
    if not spans:
        raise PlotError("the cold training shows no phase")
    spans[-1][2] = trace["time_us"][end] - start
    return start, trace["time_us"][end] - start, [tuple(span) for span in spans]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output, source):
    plt = pyplot()
    figure.savefig(output, dpi=100, metadata={"Description": f"generated by make plots (lane/plots.py) from {source}"},
                   pil_kwargs={"optimize": True})
    plt.close(figure)


def draw_margin(codes, refs, grid, trained_ref, figures, found, levels_mv, delays_ps, dq, output):
    plt = pyplot()
    from matplotlib.colors import ListedColormap

    def edges(centres):
        middle = (centres[1:] + centres[:-1]) / 2
        return np.concatenate([[2 * centres[0] - middle[0]], middle, [2 * centres[-1] - middle[-1]]])

    x = delays_ps[codes]
    y = levels_mv[refs + 127]
    figure, axis = plt.subplots(figsize=(5.4, 4.0))
    colours = ListedColormap(plt.get_cmap("magma_r")(np.linspace(0.08, 1, 10)))
    colours.set_bad("white")
    mesh = axis.pcolormesh(edges(x), edges(y), np.ma.masked_equal(grid, 0), cmap=colours, vmin=1,
                           vmax=max(int(grid.max()), 2), rasterized=True)
    bar = figure.colorbar(mesh, ax=axis, pad=0.13)
    bar.set_label("monitor errors per point (white: none)", fontsize=8)
    bar.ax.tick_params(labelsize=7)

    axis.hlines(levels_mv[found["ref_code"] + 127], delays_ps[found["first_code"]], delays_ps[found["last_code"]],
                color="tab:cyan", linewidth=1)
    axis.vlines(delays_ps[found["strobe_code"]], levels_mv[found["low_ref"] + 127],
                levels_mv[found["high_ref"] + 127], color="tab:cyan", linewidth=1)
    trained_code = int(figures["strobe_code"])
    axis.plot(delays_ps[trained_code], levels_mv[trained_ref + 127], marker="o", markersize=6,
              markerfacecolor="none", markeredgecolor="tab:blue", markeredgewidth=1.5, linestyle="none",
              label=f"trained point (code {trained_code}, reference {trained_ref})")
    axis.legend(loc="lower right", fontsize=7)

    signed = np.arange(-127, 128)
    code_axis = axis.secondary_xaxis("top", functions=(lambda ps: np.interp(ps, delays_ps, np.arange(128)),
                                                       lambda code: np.interp(code, np.arange(128), delays_ps)))
    ref_axis = axis.secondary_yaxis("right", functions=(lambda mv: np.interp(mv, levels_mv, signed),
                                                        lambda code: np.interp(code, signed, levels_mv)))
    code_axis.set_xticks(range(0, 128, 16))
    ref_axis.set_yticks(range(-120, 121, 40))
    code_axis.set_xlabel("strobe code", fontsize=8)
    ref_axis.set_ylabel("reference code (signed)", fontsize=8)
    axis.set_xlabel("strobe delay (ps)", fontsize=8)
    axis.set_ylabel("monitor threshold at the summer output (mV)", fontsize=8)
    for each in (axis, code_axis, ref_axis):
        each.tick_params(labelsize=7)

    corner = figures["corner"]
    axis.set_title(f"margin scan of DQ {dq} at {corner}, link model on the {corner} block runs\n"
                   f"opening {found['width_codes']} codes ({found['width_ps']:.0f} ps) by "
                   f"{found['height_codes']} reference codes ({found['height_mv']:.0f} mV)", fontsize=9)
    figure.tight_layout()
    save(figure, output, f"the link model's margin scan on the {corner} parameters")


def phase_ticks(spans, end):
    """Tick positions and names for the phase starts."""
    # a phase shorter than 3% of the training shares its label with the next one
    positions, names, pending = [], [], []
    for number, (phase, begin, finish) in enumerate(spans):
        if not pending:
            positions.append(begin)
        pending.append(PHASES.get(phase, str(phase)))
        if finish - begin >= 0.03 * end or number == len(spans) - 1:
            names.append(", ".join(pending))
            pending = []
    return positions, names


def draw_trace(trace, start, end, spans, corner, output):
    plt = pyplot()
    from matplotlib.ticker import MaxNLocator

    time = trace["time_us"] - start
    shown = (time >= -0.5) & (time <= end + 1.0)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True)

    axes[0].step(time[shown], trace["strobe_code"][shown], where="post", color="tab:blue", linewidth=1)
    axes[0].set_ylabel("strobe code", fontsize=8)
    for dq in range(8):
        axes[1].step(time[shown], trace[f"tap_{dq}"][shown], where="post", linewidth=0.8, label=f"DQ {dq}")
        axes[2].step(time[shown], trace[f"ref_{dq}"][shown], where="post", linewidth=0.8)
    axes[1].set_ylabel("tap code", fontsize=8)
    axes[2].set_ylabel("reference code", fontsize=8)
    axes[1].legend(ncol=4, fontsize=6, loc="lower left")
    axes[2].set_xlabel("time from the cold command (us)", fontsize=8)
    axes[2].set_xlim(-0.5, end + 1.0)

    for axis in axes:
        for _, begin, _ in spans:
            axis.axvline(begin, color="grey", linewidth=0.6, linestyle="--")
        axis.axvline(end, color="black", linewidth=0.8)
        axis.yaxis.set_major_locator(MaxNLocator(nbins=5, integer=True))
        axis.tick_params(labelsize=7)
    positions, names = phase_ticks(spans, end)
    top = axes[0].secondary_xaxis("top")
    top.set_xticks(positions + [end], names + ["done"])
    top.tick_params(labelsize=7, rotation=60)
    for text in top.get_xticklabels():
        text.set_horizontalalignment("left")

    figure.suptitle(f"cold training at {corner}, link model on the {corner} block runs "
                    f"({end:.2f} us to done)", fontsize=9)
    figure.tight_layout()
    save(figure, output, f"the link model's training trace on the {corner} parameters")


def margin(options):
    run = Path(options.run)
    figures = read_figures(run / "model.txt")
    values = params.read(options.params)
    if values["corner"] != figures["corner"]:
        raise PlotError(f"the run is at {figures['corner']} but {options.params} is at {values['corner']}")
    trained_ref = f"ref_code_{options.dq}"
    if trained_ref not in figures:
        raise PlotError(f"{run / 'model.txt'} lacks {trained_ref}")

    levels_mv, delays_ps = ref_levels(values), strobe_delays(values)
    codes, refs, grid = read_scan(run / "scan_map.csv")
    found = opening(codes, refs, grid, int(figures["strobe_code"]), levels_mv, delays_ps)
    draw_margin(codes, refs, grid, int(figures[trained_ref]), figures, found, levels_mv, delays_ps, options.dq,
                options.out)

    print(f"corner = {figures['corner']}")
    print(f"scan_points = {grid.size}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def training(options):
    run = Path(options.run)
    figures = read_figures(run / "model.txt")
    trace = read_trace(run / "trace.csv")
    start, end, spans = cold_phases(trace)

    # the trace and the model's own figure must agree to within a controller cycle and a half
    if abs(end - figures["cold_train_us"]) > 0.015:
        raise PlotError(f"the trace gives {end:.4g} us to done but the model printed {figures['cold_train_us']:.4g}")
    draw_trace(trace, start, end, spans, figures["corner"], options.out)

    print(f"corner = {figures['corner']}")
    print(f"cold_train_us = {end:.6g}")
    for phase, begin, finish in spans:
        print(f"{PHASES.get(phase, str(phase))}_us = {begin:.6g} {finish:.6g}")


def arguments():
    parser = argparse.ArgumentParser(description="Margin map and training trace from runs of the link model.")
    commands = parser.add_subparsers(dest="command", required=True)
    scan = commands.add_parser("margin", help="margin map from a run with --scan")
    scan.add_argument("run", help="the model's output folder, with scan_map.csv and the printed figures in model.txt")
    scan.add_argument("--params", required=True, help="the parameter file of the run")
    scan.add_argument("--dq", type=int, default=0, help="the DQ scanned")
    scan.add_argument("--out", required=True, help="PNG to write")
    trace = commands.add_parser("trace", help="training trace from a run with --trace")
    trace.add_argument("run", help="the model's output folder, with trace.csv and the printed figures in model.txt")
    trace.add_argument("--out", required=True, help="PNG to write")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        if options.command == "margin":
            margin(options)
        else:
            training(options)
    except (PlotError, params.ParamsError, OSError) as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
