import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import slicer  # noqa: E402
from lane_decks import Written, cells, deck_bench  # noqa: E402
from lane_waves import Waves, edge_wave  # noqa: E402


def test_decisions_from_the_falling_output():
    time = np.arange(0, 4 * deck.PERIOD, 1e-12)
    clocks = deck.CLOCK_START + deck.PERIOD * np.arange(3)
    waves = {
        "time": time,
        "clk": edge_wave(time, clocks, clocks + deck.UI),
        "outn": 1.8 - edge_wave(time, [clocks[0] + 150e-12], [clocks[0] + deck.UI + 50e-12]),
        "outp": 1.8 - edge_wave(time, [clocks[1] + 190e-12, clocks[2] + 170e-12],
                                [clocks[1] + deck.UI + 50e-12, clocks[2] + deck.UI + 50e-12]),
    }
    found = slicer.decisions(Waves(waves), waves, 3)
    assert [item[2] for item in found] == [1, -1, -1]
    assert [item[1] for item in found] == pytest.approx([150e-12, 190e-12, 170e-12], abs=0.5e-12)


def test_decisions_with_both_outputs_falling_fail():
    time = np.arange(0, 2 * deck.PERIOD, 1e-12)
    clock = deck.CLOCK_START
    low = 1.8 - edge_wave(time, [clock + 150e-12], [clock + deck.UI + 50e-12])
    waves = {"time": time, "clk": edge_wave(time, [clock], [clock + deck.UI]), "outn": low, "outp": low}
    with pytest.raises(deck.LaneError):
        slicer.decisions(Waves(waves), waves, 1)


@pytest.mark.parametrize("latch", [True, False])
def test_tap_dac_only_where_the_latch_is_read(tmp_path, monkeypatch, latch):
    bench, written = deck_bench(tmp_path, monkeypatch)
    with pytest.raises(Written):
        slicer.slicer_deck(bench, 1.4, [20e-3, -20e-3], [0.0, 1e-9], deck.EDGE, "run", latch=latch)
    body, control = written["run"]
    assert ("tapdac" in cells(body)) == latch
    assert ("v(q)" in control[0]) == latch
