import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import kick  # noqa: E402
import params  # noqa: E402

VDD = 1.8
CODES = (kick.KICK_CODE, -kick.KICK_CODE)
REFERENCES = (0.348, -0.347)


def waves(thresholds, data=(1, 0), monitor=None, step=5e-12):
    """A kick run's waves: clk_e edges at the search's times, the summer's output at each segment's threshold
    before its last edge, the monitor alternating through each search and the data latch at each segment's value."""
    stop = kick.edge_times(len(CODES) - 1)[-1] + deck.PERIOD
    time = np.arange(0.0, stop, step)
    phase = (time - deck.CLOCK_START) % deck.PERIOD
    clock = np.where(phase < deck.UI, VDD, 0.0)
    summed = np.zeros_like(time)
    monitor_wave = np.zeros_like(time)
    data_wave = np.zeros_like(time)
    for segment, threshold in enumerate(thresholds):
        edges = kick.edge_times(segment)
        inside = (time >= edges[0] - deck.PERIOD / 2) & (time < edges[-1] + deck.PERIOD / 2)
        summed[inside] = threshold
        data_wave[inside] = VDD * data[segment]
        cycle = np.floor((time - edges[0]) / deck.PERIOD)
        pattern = cycle % 2 if monitor is None or monitor[segment] is None else np.full(time.shape, monitor[segment])
        monitor_wave[inside] = VDD * pattern[inside]
    return {"time": time, "clk_e": clock, "sume_p": summed / 2, "sume_n": -summed / 2, "qm": monitor_wave,
            "qe": data_wave}


def test_known_term_and_common_offset():
    found, figures = kick.kick_balance(waves((0.348 + 0.003 + 0.020, -0.347 + 0.003 - 0.020)), VDD, CODES,
                                       REFERENCES)
    assert found == pytest.approx(0.020, abs=1e-6)
    assert figures["monitor_kick_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["monitor_kick_common_mv"] == pytest.approx(3.0, abs=1e-3)


def test_term_of_the_other_sign_is_kept():
    found, figures = kick.kick_balance(waves((0.348 - 0.010, -0.347 + 0.010)), VDD, CODES, REFERENCES)
    assert found == pytest.approx(-0.010, abs=1e-6)
    assert figures["monitor_kick_common_mv"] == pytest.approx(0.0, abs=1e-3)


def test_data_decision_of_the_wrong_sign_fails():
    with pytest.raises(deck.LaneError, match="data slicer decided 0 at code \\+64"):
        kick.kick_balance(waves((0.37, -0.37), data=(0, 0)), VDD, CODES, REFERENCES)
    with pytest.raises(deck.LaneError, match="data slicer decided 1 at code -64"):
        kick.kick_balance(waves((0.37, -0.37), data=(1, 1)), VDD, CODES, REFERENCES)


def test_search_that_never_balances_fails():
    with pytest.raises(deck.LaneError, match="decided 1 throughout its search at code -64"):
        kick.kick_balance(waves((0.37, -0.37), monitor=(None, 1)), VDD, CODES, REFERENCES)


def test_missing_or_short_waves_fail():
    found = waves((0.37, -0.37))
    del found["qe"]
    with pytest.raises(deck.LaneError, match="qe is missing"):
        kick.kick_balance(found, VDD, CODES, REFERENCES)
    found = waves((0.37, -0.37))
    cut = found["time"] < kick.edge_times(1)[5]
    with pytest.raises(deck.LaneError, match="clk_e rose"):
        kick.kick_balance({name: wave[cut] for name, wave in found.items()}, VDD, CODES, REFERENCES)
    found = waves((0.37, -0.37))
    found["sume_p"][100] = np.nan
    with pytest.raises(deck.LaneError, match="not finite"):
        kick.kick_balance(found, VDD, CODES, REFERENCES)


def test_pad_guess_follows_the_transfer_and_fails_beyond_it():
    inputs = np.linspace(-0.7, 0.7, 141)
    outputs = 0.5 * np.tanh(inputs / 0.2)
    assert kick.pad_guess(inputs, outputs, 0.5 * np.tanh(0.15 / 0.2)) == pytest.approx(0.15, abs=1e-3)
    with pytest.raises(deck.LaneError, match="cannot reach"):
        kick.pad_guess(inputs, outputs, 0.55)


def test_parameter_file_without_the_term_fails(tmp_path):
    path = tmp_path / "params.txt"
    lines = (Path(__file__).resolve().parent / "cases/params_tt.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("monitor_kick_v")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(params.ParamsError, match="missing: \\['monitor_kick_v'\\]"):
        params.read(path)
    path.write_text("\n".join(kept + ["monitor_kick_v 17e-3x"]) + "\n")
    with pytest.raises(params.ParamsError, match="does not parse"):
        params.read(path)
    path.write_text("\n".join(kept + ["monitor_kick_v 0.017 0.018"]) + "\n")
    with pytest.raises(params.ParamsError, match="monitor_kick_v has 2 values"):
        params.read(path)
    path.write_text("\n".join(kept + ["monitor_kick_v 0.017"]) + "\n")
    assert params.read(path)["monitor_kick_v"] == [0.017]
