import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import raw  # noqa: E402


def write(path, names, values, flags="real", cut=0):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = values.astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_known_vectors(tmp_path):
    values = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1, -np.arange(5) * 1e-3, np.ones(5)])
    write(tmp_path / "a.raw", ["time", "v(xlane.pad)", "vvdd#branch", "i(vvddq)"], values)
    waves = raw.read(tmp_path / "a.raw")
    assert sorted(waves) == ["i(vvdd)", "i(vvddq)", "time", "xlane.pad"]
    assert waves["xlane.pad"][3] == pytest.approx(0.3)
    assert waves["i(vvdd)"][4] == pytest.approx(-4e-3)


def test_garbled_file_fails(tmp_path):
    values = np.column_stack([np.arange(5) * 1e-12, np.arange(5) * 0.1])
    write(tmp_path / "cut.raw", ["time", "v(a)"], values, cut=8)
    write(tmp_path / "complex.raw", ["time", "v(a)"], values, flags="complex")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    for name in ("cut.raw", "complex.raw", "text.raw"):
        with pytest.raises(ValueError):
            raw.read(tmp_path / name)
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "missing.raw")
