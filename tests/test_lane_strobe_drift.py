import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
from strobe_drift import phase_drift  # noqa: E402

PERIOD = 1.25e-9
COUNT = 80
START = 10e-9
STOP = START + COUNT * PERIOD


def clock(phase, delay=0.3e-9):
    """Rising edges from before the window to after it, each shifted by phase(n) seconds."""
    index = np.arange(-4, COUNT + 4)
    return START + delay + index * PERIOD + np.array([phase(n) for n in index])


def test_steady_phase_gives_near_zero():
    jitter = np.random.default_rng(5).normal(0, 0.1e-12, COUNT + 8)
    assert phase_drift(clock(lambda n: jitter[n + 4]), PERIOD, START, STOP) < 0.8e-12
    assert phase_drift(clock(lambda n: 0.0, delay=1.2e-9), PERIOD, START, STOP) == pytest.approx(0, abs=1e-15)


def test_settling_phase_of_known_size():
    # 21 ps settling with a 20 ns time constant, read from the first to the last edge of the window
    tau = 20e-9
    edges = clock(lambda n: -21e-12 * np.exp(-n * PERIOD / tau))
    expected = 21e-12 * (1 - np.exp(-(COUNT - 1) * PERIOD / tau))
    assert phase_drift(edges, PERIOD, START, STOP) == pytest.approx(expected, rel=1e-6)


def test_ramp_twice_as_large_reads_twice():
    single = phase_drift(clock(lambda n: 10e-12 * n / COUNT), PERIOD, START, STOP)
    double = phase_drift(clock(lambda n: 20e-12 * n / COUNT), PERIOD, START, STOP)
    assert single == pytest.approx(10e-12 * (COUNT - 1) / COUNT, rel=1e-6)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_phase_across_the_period_boundary():
    edges = clock(lambda n: 6e-12 * n / (COUNT - 1), delay=PERIOD - 3e-12)
    assert phase_drift(edges, PERIOD, START, STOP) == pytest.approx(6e-12, rel=1e-6)


def test_worst_in_both_orders():
    # up by 12 ps then down to -5 ps, and the mirror image in time
    def rise_then_fall(n):
        return 12e-12 * n / 40 if n < 40 else 12e-12 - 17e-12 * (n - 40) / (COUNT - 41)

    forward = phase_drift(clock(rise_then_fall), PERIOD, START, STOP)
    backward = phase_drift(clock(lambda n: rise_then_fall(COUNT - 1 - n)), PERIOD, START, STOP)
    assert forward == pytest.approx(17e-12, rel=1e-6)
    assert backward == pytest.approx(17e-12, rel=1e-6)
    assert phase_drift(clock(lambda n: -rise_then_fall(n)), PERIOD, START, STOP) == pytest.approx(17e-12, rel=1e-6)


def test_edges_outside_the_window_are_left_out():
    edges = clock(lambda n: 40e-12 if n < 0 or n >= COUNT else 0.0)
    assert phase_drift(edges, PERIOD, START, STOP) == pytest.approx(0, abs=1e-15)


def test_missing_or_garbled_edges_fail():
    edges = clock(lambda n: 0.0)
    with pytest.raises(ValueError, match="missing or doubled"):
        phase_drift(np.delete(edges, 30), PERIOD, START, STOP)
    with pytest.raises(ValueError, match="missing or doubled"):
        phase_drift(np.sort(np.append(edges, edges[30] + PERIOD / 2)), PERIOD, START, STOP)
    with pytest.raises(ValueError, match="do not rise"):
        phase_drift(edges[::-1], PERIOD, START, STOP)
    with pytest.raises(ValueError, match="finite"):
        phase_drift(np.where(np.arange(edges.size) == 9, np.nan, edges), PERIOD, START, STOP)
    with pytest.raises(ValueError, match="do not cover"):
        phase_drift(edges[edges < START + 40 * PERIOD], PERIOD, START, STOP)
    with pytest.raises(ValueError, match="do not cover"):
        phase_drift(edges[edges > START + 40 * PERIOD], PERIOD, START, STOP)
    with pytest.raises(ValueError, match="only"):
        phase_drift(np.array([]), PERIOD, START, STOP)
    with pytest.raises(ValueError):
        phase_drift(edges.reshape(2, -1), PERIOD, START, STOP)
    with pytest.raises(ValueError, match="not valid"):
        phase_drift(edges, 0.0, START, STOP)
    with pytest.raises(ValueError, match="not valid"):
        phase_drift(edges, PERIOD, STOP, START)
