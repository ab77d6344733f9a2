import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
UI = 625e-12


def write_run(folder, stand_ins):
    offsets = np.linspace(-UI, UI, 9)
    segment = np.cos(np.pi * offsets / UI) * 0.3
    np.savez_compressed(folder / "eye.npz", offsets=offsets, even=np.array([segment, -segment]),
                        odd=np.array([segment, -segment]), even_bits=np.array([1, 0]), odd_bits=np.array([1, 0]), ui=UI)
    record = {"bench": "lane", "corner": "tt", "transistors": not stand_ins, "stand_ins": stand_ins,
              "figures": {"eye_height_mv": 600.0, "eye_width_ui": 0.5, "tap_code": 12, "strobe_code": 70}}
    (folder / "lane.json").write_text(json.dumps(record))


def plot(*arguments):
    return subprocess.run([sys.executable, "lane/plot_eye.py", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def test_transistor_run_is_drawn(tmp_path):
    write_run(tmp_path, [])
    done = plot(tmp_path, "--out", tmp_path / "eye.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "eye.png").stat().st_size > 1000
    assert plot(tmp_path / "eye.npz", "--out", tmp_path / "again.png").returncode == 0


def test_stand_in_run_needs_the_option(tmp_path):
    write_run(tmp_path, ["dline"])
    done = plot(tmp_path, "--out", tmp_path / "eye.png")
    assert done.returncode != 0
    assert "stand-ins" in done.stderr
    assert not (tmp_path / "eye.png").exists()
    assert plot(tmp_path, "--out", tmp_path / "eye.png", "--stand-ins").returncode == 0


def test_missing_record_fails(tmp_path):
    write_run(tmp_path, [])
    (tmp_path / "lane.json").unlink()
    done = plot(tmp_path, "--out", tmp_path / "eye.png")
    assert done.returncode != 0
    assert "lane.json is missing" in done.stderr
