import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import logic_bench  # noqa: E402


def test_figure_reads_one_line():
    assert logic_bench.figure("case a: pass\nfailures = 3\ncases = 12\n", "failures", "bench") == 3


@pytest.mark.parametrize("text", ["cases = 12\n", "failures = 1\nfailures = 2\n", "failures = two\n",
                                  "failures = -1\n"])
def test_figure_refuses_missing_or_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures", "bench")


def fake_root(tmp_path, monkeypatch, bench_output, reset_test=True):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "top.sv").write_text("module top; endmodule\n")
    (tmp_path / "benches" / "logic").mkdir(parents=True)
    if reset_test:
        (tmp_path / "benches" / "logic" / "reset_test.sv").write_text(
            'module reset_test; initial $display("reset_unknowns = 0"); endmodule\n')
    (tmp_path / "build" / "model").mkdir(parents=True)
    if bench_output is not None:
        bench = tmp_path / "build" / "model" / "cliveq_logic_bench"
        bench.write_text("#!/bin/sh\ncat <<'END'\n" + bench_output + "END\n")
        bench.chmod(0o755)
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--dir", str(tmp_path / "run")])


def test_passing_bench(tmp_path, monkeypatch, capsys):
    fake_root(tmp_path, monkeypatch, "case a: pass\ncase b: miss (no window)\nfailures = 1\ncases = 2\n")
    assert logic_bench.main() == 0
    out = capsys.readouterr().out
    assert "failures = 1\ncases = 2\nreset_unknowns = 0\n" in out
    assert "case b: miss (no window)" in out


@pytest.mark.parametrize("output", [None, "case a: pass\ncases = 1\n", "case a: miss (x)\nfailures = 0\ncases = 1\n"])
def test_missing_binary_or_lines_fail(tmp_path, monkeypatch, output):
    fake_root(tmp_path, monkeypatch, output)
    assert logic_bench.main() == 1


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    fake_root(tmp_path, monkeypatch, "failures = 0\ncases = 0\n", reset_test=False)
    assert logic_bench.main() == 1
