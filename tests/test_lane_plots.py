import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "lane"))
import params  # noqa: E402
import plots  # noqa: E402

CODES = range(20, 61)
REFS = range(-40, 41, 2)
LEVELS_MV = 5.0 * np.arange(-127, 128)
DELAYS_PS = 3000.0 + 12.0 * np.arange(128)


def known_errors(code, ref):
    """Two error-free windows, the first from code 28 to 44 and reference -20 to 12."""
    if 28 <= code <= 44 and -20 <= ref <= 12:
        return 0
    if 50 <= code <= 58 and -30 <= ref <= 30:
        return 0
    return 3 + (code + ref) % 5


def write_scan(path, errors=known_errors, codes=CODES, refs=REFS):
    lines = ["strobe_code,ref_code,errors"]
    lines += [f"{code},{ref},{errors(code, ref)}" for code in codes for ref in refs]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_trace(path, done_at=26.90, fail=False):
    """Cold training from 0.17 us, with phase starts 0.18 (preset), 0.20, 19.76, 23.62 and 26.18 us."""
    header = ",".join(plots.TRACE_COLUMNS)
    steps = [(0.01, 0, 0, 0), (0.17, 0, 1, 0), (0.18, 4, 1, 0), (0.20, 5, 1, 0), (10.0, 5, 1, 0), (19.76, 6, 1, 0),
             (23.62, 7, 1, 0), (26.18, 8, 1, 0)]
    if done_at is not None:
        steps.append((done_at, 8, 0, 0 if fail else 1))
        steps.append((done_at + 0.01, 9, 0, 0 if fail else 1))
    rows = [header]
    for time, phase, busy, done in steps:
        strobe = 50 if time == 10.0 else 73
        codes = [strobe, strobe] + [14] * 8 + [84] * 8 + [0, busy, done, int(fail and time == done_at)]
        rows.append(f"{time},{phase}," + ",".join(str(code) for code in codes))
    path.write_text("\n".join(rows) + "\n")
    return path


def read_known(tmp_path):
    return plots.read_scan(write_scan(tmp_path / "scan_map.csv"))


def test_known_map_gives_its_opening(tmp_path):
    codes, refs, grid = read_known(tmp_path)
    assert grid.shape == (len(REFS), len(CODES))
    found = plots.opening(codes, refs, grid, 36, LEVELS_MV, DELAYS_PS)
    assert (found["first_code"], found["last_code"], found["width_codes"]) == (28, 44, 16)
    assert found["width_ps"] == pytest.approx(16 * 12.0)
    assert (found["low_ref"], found["high_ref"], found["height_codes"]) == (-20, 12, 32)
    assert found["height_mv"] == pytest.approx(32 * 5.0)
    assert found["ref_code"] == 0 and found["strobe_code"] == 36


def test_opening_follows_the_trained_code(tmp_path):
    codes, refs, grid = read_known(tmp_path)
    found = plots.opening(codes, refs, grid, 52, LEVELS_MV, DELAYS_PS)
    assert (found["first_code"], found["last_code"]) == (50, 58)
    assert (found["low_ref"], found["high_ref"]) == (-30, 30)


def test_cut_or_closed_window_fails(tmp_path):
    codes, refs, grid = plots.read_scan(write_scan(tmp_path / "cut.csv", lambda code, ref: 0 if code < 30 else 4))
    with pytest.raises(plots.PlotError, match="end of the"):
        plots.opening(codes, refs, grid, 24, LEVELS_MV, DELAYS_PS)
    codes, refs, grid = read_known(tmp_path)
    with pytest.raises(plots.PlotError, match="no opening"):
        plots.opening(codes, refs, grid, 47, LEVELS_MV, DELAYS_PS)
    with pytest.raises(plots.PlotError, match="does not reach"):
        plots.opening(codes, refs, grid, 70, LEVELS_MV, DELAYS_PS)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n30,0,0\n", "\n30,x,0\n"), "not integers"),
    (lambda text: text.replace("\n30,0,0\n", "\n30,0\n"), "fields"),
    (lambda text: text.replace("\n30,0,0\n", "\n30,0,65535\n"), "words stopped"),
    (lambda text: text.replace("\n30,0,0\n", "\n30,-128,0\n"), "outside"),
    (lambda text: text.replace("\n30,0,0\n", "\n30,2,0\n"), "twice"),
    (lambda text: text.replace("\n30,0,0\n", "\n"), "full grid"),
    (lambda text: text.replace("strobe_code,ref_code", "code,ref"), "starts with"),
    (lambda text: text.split("\n")[0] + "\n", "no point"),
])
def test_garbled_scan_fails(tmp_path, change, message):
    path = write_scan(tmp_path / "scan_map.csv")
    path.write_text(change(path.read_text()))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_scan(path)


def test_missing_files_fail(tmp_path):
    for reader in (plots.read_scan, plots.read_trace, plots.read_figures):
        with pytest.raises(plots.PlotError, match="missing"):
            reader(tmp_path / "absent.csv")


def test_figures_reader(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("corner = ss\nstrobe_code = 65\nui_codes = 29\ncold_train_us = 26.18\n")
    assert plots.read_figures(path) == {"corner": "ss", "strobe_code": 65, "ui_codes": 29, "cold_train_us": 26.18}
    path.write_text("corner = ss\nstrobe_code = 65\nui_codes = 29\n")
    with pytest.raises(plots.PlotError, match="lacks cold_train_us"):
        plots.read_figures(path)
    path.write_text("corner = ss\nstrobe_code: 65\n")
    with pytest.raises(plots.PlotError, match="not 'name = value'"):
        plots.read_figures(path)
    path.write_text("corner = ss\nstrobe_code = nan\nui_codes = 29\ncold_train_us = 26.18\n")
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_figures(path)


def test_trace_phases(tmp_path):
    start, end, spans = plots.cold_phases(plots.read_trace(write_trace(tmp_path / "trace.csv")))
    assert start == pytest.approx(0.17)
    assert end == pytest.approx(26.73)
    assert [phase for phase, _, _ in spans] == [4, 5, 6, 7, 8]
    starts = [begin for _, begin, _ in spans]
    assert starts == pytest.approx([0.01, 0.03, 19.59, 23.45, 26.01])
    assert spans[1][2] == pytest.approx(19.59)
    positions, names = plots.phase_ticks(spans, end)
    assert names == ["preset, search", "adapt", "centre", "verify"]
    assert positions == pytest.approx([0.01, 19.59, 23.45, 26.01])


def test_unfinished_failed_or_garbled_trace_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ends before"):
        plots.cold_phases(plots.read_trace(write_trace(tmp_path / "open.csv", done_at=None)))
    with pytest.raises(plots.PlotError, match="failed in phase 8"):
        plots.cold_phases(plots.read_trace(write_trace(tmp_path / "fail.csv", fail=True)))
    path = write_trace(tmp_path / "garbled.csv")
    path.write_text(path.read_text().replace("19.76,6,", "19.76,six,"))
    with pytest.raises(plots.PlotError, match="does not parse"):
        plots.read_trace(path)
    path = write_trace(tmp_path / "backwards.csv")
    path.write_text(path.read_text().replace("19.76,6,", "9.76,6,"))
    with pytest.raises(plots.PlotError, match="does not follow"):
        plots.read_trace(path)


def model_run(folder, corner="tt", strobe_code=36, cold_train_us=26.73):
    folder.mkdir(exist_ok=True)
    write_scan(folder / "scan_map.csv")
    write_trace(folder / "trace.csv")
    (folder / "model.txt").write_text(f"corner = {corner}\nstrobe_code = {strobe_code}\nui_codes = 41\n"
                                      f"cold_train_us = {cold_train_us}\nref_code_0 = 8\n")
    return folder


def command(*arguments):
    return subprocess.run([sys.executable, "lane/plots.py", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def test_margin_map_is_drawn_on_the_corner_tables(tmp_path):
    table = ROOT / "tests" / "cases" / "params_tt.txt"
    done = command("margin", model_run(tmp_path / "run"), "--params", table, "--out", tmp_path / "map.png")
    assert done.returncode == 0, done.stderr
    assert 1000 < (tmp_path / "map.png").stat().st_size < 60000
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    values = params.read(table)
    delays, levels = np.array(values["strobe_delay_s"]) * 1e12, np.array(values["ref_level_v"]) * 1e3
    assert float(printed["width_ps"]) == pytest.approx(delays[44] - delays[28], abs=0.01)
    assert float(printed["height_mv"]) == pytest.approx(levels[12] - levels[128 + 20], abs=0.01)
    assert printed["width_codes"] == "16" and printed["height_codes"] == "32"


def test_margin_map_refuses_another_corner(tmp_path):
    options = argparse.Namespace(run=model_run(tmp_path / "run", corner="ss"), dq=0, out=tmp_path / "map.png",
                                 params=ROOT / "tests" / "cases" / "params_tt.txt")
    with pytest.raises(plots.PlotError, match="at ss"):
        plots.margin(options)
    assert not (tmp_path / "map.png").exists()


def test_trace_is_drawn_and_checked_against_the_model(tmp_path):
    done = command("trace", model_run(tmp_path / "run"), "--out", tmp_path / "trace.png")
    assert done.returncode == 0, done.stderr
    assert 1000 < (tmp_path / "trace.png").stat().st_size < 60000
    assert "adapt_us = 19.59 23.45" in done.stdout
    options = argparse.Namespace(run=model_run(tmp_path / "late", cold_train_us=27.5), out=tmp_path / "late.png")
    with pytest.raises(plots.PlotError, match="printed 27.5"):
        plots.training(options)
