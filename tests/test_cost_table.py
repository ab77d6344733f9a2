import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cost_table  # noqa: E402


def deck_run(folder, *seconds):
    folder.mkdir(parents=True)
    lines = ["No. of Data Rows : 100"] + [f"Total analysis time (seconds) = {value}" for value in seconds]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def command_run(folder, total):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"prbs_errors = 0\nnote: cpu seconds taps 4.0, lane 6.0, total {total}\n")


def test_known_seconds_by_bench_and_corner(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec / "slicer" / "tt_temp_-40", 1.5, 12.0)
    deck_run(spec / "slicer" / "ss_temp_105", 30.0)
    deck_run(spec / "slicer" / "ss_sample_1", 20.0)
    command_run(spec / "lane" / "ff", 900.0)
    costs = cost_table.bench_costs(spec)
    assert costs["slicer"]["tt"] == [12.0, 1]
    assert costs["slicer"]["ss"] == [50.0, 2]
    assert costs["lane"]["ff"] == [900.0, 1]
    text, total = cost_table.table(tmp_path)
    assert total == pytest.approx(962.0)
    assert "| lane | 1 |  |  | 900 | 900 | 2200 |" in text
    assert "| other decks and faults | | | | | 62 | 1400 |" in text


def test_benches_listed_costliest_first_in_either_order(tmp_path):
    for first, second in ((10.0, 40.0), (40.0, 10.0)):
        folder = tmp_path / f"{first}"
        deck_run(folder / "spec" / "alpha" / "tt", first)
        deck_run(folder / "spec" / "beta" / "tt", second)
        text, total = cost_table.table(folder)
        rows = [line.split("|")[1].strip() for line in text.splitlines()[2:4]]
        assert rows == (["beta", "alpha"] if second > first else ["alpha", "beta"])
        assert total == pytest.approx(50.0)


def test_fault_reruns_count_in_the_total(tmp_path):
    deck_run(tmp_path / "spec" / "monitor" / "tt", 100.0)
    deck_run(tmp_path / "faults" / "swapped" / "run" / "spec" / "monitor" / "tt", 80.0)
    deck_run(tmp_path / "faults" / "swapped" / "run" / "spec" / "monitor" / "ss", 70.0)
    text, total = cost_table.table(tmp_path)
    assert total == pytest.approx(250.0)
    assert "| fault swapped | | | | | 150 | |" in text


def test_deck_without_its_time_fails(tmp_path):
    folder = tmp_path / "spec" / "dfe" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("settle_ps = 500\n")
    with pytest.raises(cost_table.CostError, match="no analysis time"):
        cost_table.table(tmp_path)


def test_garbled_seconds_fail(tmp_path):
    folder = tmp_path / "spec" / "dfe" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = nan\n")
    with pytest.raises(cost_table.CostError):
        cost_table.table(tmp_path)
    (folder / "run.log").write_text("Total analysis time (seconds) = 1O.5\n")
    with pytest.raises(cost_table.CostError, match="not a number"):
        cost_table.table(tmp_path)


def test_command_without_its_note_fails(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("prbs_errors = 0\n")
    with pytest.raises(cost_table.CostError, match="cpu seconds"):
        cost_table.table(tmp_path)


def test_missing_folder_or_corner_fails(tmp_path):
    with pytest.raises(cost_table.CostError, match="not a folder"):
        cost_table.table(tmp_path / "none")
    deck_run(tmp_path / "spec" / "dfe" / "typical_temp_25", 5.0)
    with pytest.raises(cost_table.CostError, match="names no corner"):
        cost_table.table(tmp_path)
    assert cost_table.main([str(tmp_path)]) == 1
