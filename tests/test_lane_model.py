import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import lane  # noqa: E402


class Waves:
    vdd = 1.8

    def __init__(self, waves):
        self.waves = waves

    def read(self, name):
        return self.waves


def edge_wave(time, rises, falls, width=20e-12):
    """A 0 to 1.8 V wave with linear edges centred on the given times."""
    wave = np.zeros(time.size)
    for rise in rises:
        wave += np.clip((time - rise) / width + 0.5, 0, 1)
    for fall in falls:
        wave -= np.clip((time - fall) / width + 0.5, 0, 1)
    return 1.8 * wave


def test_decisions_from_the_falling_output():
    time = np.arange(0, 4 * lane.PERIOD, 1e-12)
    clocks = lane.CLOCK_START + lane.PERIOD * np.arange(3)
    waves = {
        "time": time,
        "clk": edge_wave(time, clocks, clocks + lane.UI),
        "outn": 1.8 - edge_wave(time, [clocks[0] + 150e-12], [clocks[0] + lane.UI + 50e-12]),
        "outp": 1.8 - edge_wave(time, [clocks[1] + 190e-12, clocks[2] + 170e-12],
                                [clocks[1] + lane.UI + 50e-12, clocks[2] + lane.UI + 50e-12]),
    }
    found = lane.decisions(Waves(waves), waves, 3)
    assert [item[2] for item in found] == [1, -1, -1]
    assert [item[1] for item in found] == pytest.approx([150e-12, 190e-12, 170e-12], abs=0.5e-12)


def test_decisions_with_both_outputs_falling_fail():
    time = np.arange(0, 2 * lane.PERIOD, 1e-12)
    clock = lane.CLOCK_START
    low = 1.8 - edge_wave(time, [clock + 150e-12], [clock + lane.UI + 50e-12])
    waves = {"time": time, "clk": edge_wave(time, [clock], [clock + lane.UI]), "outn": low, "outp": low}
    with pytest.raises(lane.LaneError):
        lane.decisions(Waves(waves), waves, 1)


def test_clk_o_offset_after_clk_e():
    time = np.arange(0, 12 * lane.PERIOD, 1e-12)
    rises = 0.3e-9 + lane.PERIOD * np.arange(10)
    waves = {"time": time, "clk_e": edge_wave(time, rises, rises + lane.UI),
             "clk_o": edge_wave(time, rises + lane.UI + 7e-12, rises + lane.PERIOD + 7e-12)}
    assert lane.clk_o_offset(Waves(waves)) == pytest.approx(lane.UI + 7e-12, abs=0.5e-12)

    # clk_o in phase with clk_e is a swapped or stuck split
    waves["clk_o"] = waves["clk_e"]
    with pytest.raises(lane.LaneError):
        lane.clk_o_offset(Waves(waves))


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "MODEL", lane.ROOT / "build/model/none_such")
    with pytest.raises(lane.LaneError, match="not built"):
        lane.run_model(tmp_path, tmp_path / "params.txt")


def test_model_status_passes_through(tmp_path, monkeypatch, capsys):
    model = tmp_path / "cliveq_model"
    model.write_text("#!/bin/sh\necho cold_train_us = 12.5\nexit 3\n")
    model.chmod(0o755)
    monkeypatch.setattr(lane, "MODEL", model)
    assert lane.run_model(tmp_path, tmp_path / "params.txt") == 3
    assert "cold_train_us = 12.5" in capsys.readouterr().out
