import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run(folder, *options):
    return subprocess.run([sys.executable, "lane/lane.py", "--dir", str(folder), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_missing_cells_fail(tmp_path):
    done = run(tmp_path, "--header", str(CASES / "lane_header.spice"), "--netlist", str(CASES / "lane_no_cells.spice"))
    assert done.returncode != 0
    assert "lane failed" in done.stderr
    assert "prbs_errors" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, "--header", str(CASES / "lane_header.spice"), "--netlist", str(tmp_path / "none.spice"))
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_header_without_supplies_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    done = run(tmp_path, "--header", str(header), "--netlist", str(CASES / "lane_no_cells.spice"))
    assert done.returncode != 0
    assert "vdd" in done.stderr


def test_behavioural_cells_found(tmp_path):
    sys.path.insert(0, str(ROOT / "lane"))
    import deck

    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dline in out vdd vss\nbout out vss v = v(in,vss)\n.ends\n"
                     ".subckt standin_delay in out vdd vss\nbrc vss out i = v(in,vss)\n.ends\n"
                     ".subckt esd pad vddq vss\n* bare pad\n"
                     "xm pad vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert deck.behavioural_cells([cells]) == ["dline"]
    assert deck.behavioural_cells([CASES / "lane_no_cells.spice"]) == []
