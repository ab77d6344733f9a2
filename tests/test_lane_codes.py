import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import lane  # noqa: E402

STEP = {"tap_lsb_mv": 10.0}
TABLE = (1000 + 7.5 * np.arange(128)) * 1e-12


def choose(h1_mv, cursor_ps):
    return lane.choose_codes({"h1_mv": h1_mv, "cursor_ps": cursor_ps}, STEP, TABLE)


def test_tap_from_post_cursor():
    assert choose(236.0, 1000.0)[0] == 24
    assert choose(244.0, 1000.0)[0] == 24
    assert choose(900.0, 1000.0)[0] == 63
    assert choose(-20.0, 1000.0)[0] == 0


def test_strobe_window_nearest_mid_range():
    # code 10 hits the cursor exactly, code 93 is 2.5 ps early and nearer mid-range
    for cursor in (1075.0, 1075.0 + 625.0, 1075.0 - 625.0):
        tap, strobe, miss = choose(100.0, cursor)
        assert strobe == 93
        assert miss == pytest.approx(-2.5e-12, abs=1e-15)


def test_single_window():
    assert choose(100.0, 1375.0)[1:] == (50, pytest.approx(0, abs=1e-15))


def test_best_code_within_a_window():
    # codes 88 and 89 both lie within tolerance, 89 is the closer of the two
    tap, strobe, miss = choose(100.0, 1040.0)
    assert strobe == 89
    assert miss == pytest.approx(2.5e-12, abs=1e-15)


def separable(code):
    return 900e-12 + 80e-12 * (code // 8) + 10e-12 * (code % 8)


def test_strobe_table_from_coarse_and_fine_steps():
    measured = {code: separable(code) for code in lane.strobe_codes(False)}
    delays, residual = lane.strobe_relative(measured)
    assert np.allclose(delays, [separable(code) for code in range(128)], rtol=0, atol=1e-16)
    assert residual == pytest.approx(0, abs=1e-16)

    # a fine step that grows with the coarse code shows in the residual at the check codes
    measured[127] += 6e-12
    delays, residual = lane.strobe_relative(measured)
    assert delays[127] == pytest.approx(separable(127) + 6e-12)
    assert residual == pytest.approx(6e-12)


def test_strobe_table_with_a_code_missing_fails():
    measured = {code: separable(code) for code in lane.strobe_codes(False) if code != 24}
    with pytest.raises(KeyError):
        lane.strobe_relative(measured)


def sweep_edges(codes, delay, lag_periods):
    """Rising clk_e edges of a sweep in which a code acts on strobe edges launched lag_periods after its start."""
    starts = lane.START + lane.STROBE_DWELL * np.arange(len(codes))
    launches = lane.CLOCK_START + lane.PERIOD * np.arange(int((starts[-1] + lane.STROBE_DWELL) / lane.PERIOD) + 4)
    edges = []
    for launch in launches:
        acting = np.flatnonzero(starts + lag_periods * lane.PERIOD <= launch)
        edges.append(launch + delay(codes[acting[-1]] if acting.size else codes[0]))
    return np.array(edges), starts


def ramp(code):
    return 1400e-12 + 60e-12 * (code // 8) + 7.5e-12 * (code % 8)


def test_sweep_delays_known_answer():
    codes = lane.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, 1.5)
    delays = lane.code_delays(edges, codes, starts)
    found = np.array([delays[code] for code in codes])
    expected = np.array([ramp(code) for code in codes])
    assert np.allclose(found - found[0], expected - expected[0], rtol=0, atol=1e-15)
    assert found[0] == pytest.approx(expected[0] - lane.PERIOD, abs=1e-15)


def test_code_not_taken_within_dwell_fails():
    codes = lane.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, lane.STROBE_DWELL_PERIODS + 0.5)
    with pytest.raises(lane.LaneError, match="did not take the code"):
        lane.code_delays(edges, codes, starts)


def test_falling_delay_fails():
    codes = lane.strobe_codes(False)
    edges, starts = sweep_edges(codes, lambda code: ramp(code) - (40e-12 if code == 72 else 0.0), 1.5)
    with pytest.raises(lane.LaneError, match="code 72 moved clk_e by -32.50 ps"):
        lane.code_delays(edges, codes, starts)


def test_unsettled_code_fails():
    codes = lane.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, 1.5)
    last = np.flatnonzero(edges < starts[3] + lane.STROBE_DWELL)[-1]
    edges[last] += 2e-12
    with pytest.raises(lane.LaneError, match=f"end of strobe code {codes[3]}"):
        lane.code_delays(edges, codes, starts)


def test_missing_edges_fail():
    codes = lane.strobe_codes(False)
    edges, starts = sweep_edges(codes, ramp, 1.5)
    inside = (edges >= starts[5]) & (edges < starts[5] + lane.STROBE_DWELL)
    with pytest.raises(lane.LaneError, match=f"strobe code {codes[5]} gave"):
        lane.code_delays(edges[~inside], codes, starts)


def reference_edges(delays, launch=2e-9):
    stop = launch + lane.STROBE_REFERENCE_PERIODS * lane.PERIOD
    edges = launch + lane.PERIOD * np.arange(lane.STROBE_REFERENCE_PERIODS) + np.asarray(delays)
    return edges[edges < stop], launch


def test_reference_delay_beyond_a_period():
    edges, launch = reference_edges(np.full(lane.STROBE_REFERENCE_PERIODS, 2.3e-9))
    delay, drift = lane.reference_delay(np.concatenate(([launch - 0.3e-9], edges)), launch)
    assert delay == pytest.approx(2.3e-9, abs=1e-16)
    assert drift == pytest.approx(0, abs=1e-16)


def test_reference_delay_after_a_late_code_change():
    # the first three edges still come from the code held before the strobe started
    delays = np.where(np.arange(lane.STROBE_REFERENCE_PERIODS) < 3, 1.0e-9, 1.6e-9)
    edges, launch = reference_edges(delays)
    assert lane.reference_delay(edges, launch)[0] == pytest.approx(1.6e-9, abs=1e-16)


def test_unsettled_reference_fails():
    delays = 1.2e-9 + 6e-12 * np.arange(lane.STROBE_REFERENCE_PERIODS)
    edges, launch = reference_edges(delays)
    with pytest.raises(lane.LaneError, match="end of the reference run"):
        lane.reference_delay(edges, launch)


def test_reference_without_edges_fails():
    edges, launch = reference_edges(np.full(lane.STROBE_REFERENCE_PERIODS, 1.2e-9))
    with pytest.raises(lane.LaneError, match="clk_e rose 2 times"):
        lane.reference_delay(edges[:2], launch)
