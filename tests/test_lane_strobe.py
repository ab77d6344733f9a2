import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import strobe  # noqa: E402


def separable(code):
    return 900e-12 + 80e-12 * (code // 8) + 10e-12 * (code % 8)


def test_strobe_table_from_coarse_and_fine_steps():
    measured = {code: separable(code) for code in strobe.strobe_codes(False)}
    delays, residual = strobe.strobe_relative(measured)
    assert np.allclose(delays, [separable(code) for code in range(128)], rtol=0, atol=1e-16)
    assert residual == pytest.approx(0, abs=1e-16)

    # a fine step that grows with the coarse code shows in the residual at the check codes
    measured[127] += 6e-12
    delays, residual = strobe.strobe_relative(measured)
    assert delays[127] == pytest.approx(separable(127) + 6e-12)
    assert residual == pytest.approx(6e-12)


def test_strobe_table_with_a_code_missing_fails():
    measured = {code: separable(code) for code in strobe.strobe_codes(False) if code != 24}
    with pytest.raises(KeyError):
        strobe.strobe_relative(measured)


def sweep_edges(codes, delay, lag_periods):
    """Rising clk_e edges of a sweep in which a code acts on strobe edges launched lag_periods after its start."""
    starts = deck.START + strobe.STROBE_DWELL * np.arange(len(codes))
    launches = deck.CLOCK_START + deck.PERIOD * np.arange(int((starts[-1] + strobe.STROBE_DWELL) / deck.PERIOD) + 4)
    edges = []
    for launch in launches:
        acting = np.flatnonzero(starts + lag_periods * deck.PERIOD <= launch)
        edges.append(launch + delay(codes[acting[-1]] if acting.size else codes[0]))
    return np.array(edges), starts


def ramp(code):
    return 1400e-12 + 60e-12 * (code // 8) + 7.5e-12 * (code % 8)


def test_sweep_delays_known_answer():
    codes = strobe.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, 1.5)
    delays = strobe.code_delays(edges, codes, starts)
    found = np.array([delays[code] for code in codes])
    expected = np.array([ramp(code) for code in codes])
    assert np.allclose(found - found[0], expected - expected[0], rtol=0, atol=1e-15)
    assert found[0] == pytest.approx(expected[0] - deck.PERIOD, abs=1e-15)


def test_code_not_taken_within_dwell_fails():
    codes = strobe.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, strobe.STROBE_DWELL_PERIODS + 0.5)
    with pytest.raises(deck.LaneError, match="did not take the code"):
        strobe.code_delays(edges, codes, starts)


def test_falling_delay_fails():
    codes = strobe.strobe_codes(False)
    edges, starts = sweep_edges(codes, lambda code: ramp(code) - (40e-12 if code == 72 else 0.0), 1.5)
    with pytest.raises(deck.LaneError, match="code 72 moved clk_e by -32.50 ps"):
        strobe.code_delays(edges, codes, starts)


def test_unsettled_code_fails():
    codes = strobe.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, 1.5)
    last = np.flatnonzero(edges < starts[3] + strobe.STROBE_DWELL)[-1]
    edges[last] += 2e-12
    with pytest.raises(deck.LaneError, match=f"end of strobe code {codes[3]}"):
        strobe.code_delays(edges, codes, starts)


def test_missing_edges_fail():
    codes = strobe.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, 1.5)
    inside = (edges >= starts[5]) & (edges < starts[5] + strobe.STROBE_DWELL)
    with pytest.raises(deck.LaneError, match=f"strobe code {codes[5]} gave"):
        strobe.code_delays(edges[~inside], codes, starts)


def reference_edges(delays, launch=2e-9):
    stop = launch + strobe.STROBE_REFERENCE_PERIODS * deck.PERIOD
    edges = launch + deck.PERIOD * np.arange(strobe.STROBE_REFERENCE_PERIODS) + np.asarray(delays)
    return edges[edges < stop], launch


def test_reference_delay_beyond_a_period():
    edges, launch = reference_edges(np.full(strobe.STROBE_REFERENCE_PERIODS, 2.3e-9))
    delay, drift = strobe.reference_delay(np.concatenate(([launch - 0.3e-9], edges)), launch)
    assert delay == pytest.approx(2.3e-9, abs=1e-16)
    assert drift == pytest.approx(0, abs=1e-16)


def test_reference_delay_after_a_late_code_change():
    # the first three edges still come from the code held before the strobe started
    delays = np.where(np.arange(strobe.STROBE_REFERENCE_PERIODS) < 3, 1.0e-9, 1.6e-9)
    edges, launch = reference_edges(delays)
    assert strobe.reference_delay(edges, launch)[0] == pytest.approx(1.6e-9, abs=1e-16)


def test_unsettled_reference_fails():
    delays = 1.2e-9 + 6e-12 * np.arange(strobe.STROBE_REFERENCE_PERIODS)
    edges, launch = reference_edges(delays)
    with pytest.raises(deck.LaneError, match="end of the reference run"):
        strobe.reference_delay(edges, launch)


def test_reference_without_edges_fails():
    edges, launch = reference_edges(np.full(strobe.STROBE_REFERENCE_PERIODS, 1.2e-9))
    with pytest.raises(deck.LaneError, match="clk_e rose 2 times"):
        strobe.reference_delay(edges[:2], launch)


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


def test_clk_o_offset_after_clk_e():
    time = np.arange(0, 12 * deck.PERIOD, 1e-12)
    rises = 0.3e-9 + deck.PERIOD * np.arange(10)
    waves = {"time": time, "clk_e": edge_wave(time, rises, rises + deck.UI),
             "clk_o": edge_wave(time, rises + deck.UI + 7e-12, rises + deck.PERIOD + 7e-12)}
    assert strobe.clk_o_offset(Waves(waves)) == pytest.approx(deck.UI + 7e-12, abs=0.5e-12)

    # clk_o in phase with clk_e is a swapped or stuck split
    waves["clk_o"] = waves["clk_e"]
    with pytest.raises(deck.LaneError):
        strobe.clk_o_offset(Waves(waves))


def test_fine_step_of_the_trained_group():
    table = 1e-9 + 80e-12 * (np.arange(128) // 8) + 10e-12 * (np.arange(128) % 8)
    assert strobe.fine_step(table, 73) == pytest.approx(10e-12)
    assert strobe.fine_step(table, 127) == pytest.approx(10e-12)
    table[72:80] = table[72]
    with pytest.raises(deck.LaneError):
        strobe.fine_step(table, 75)
