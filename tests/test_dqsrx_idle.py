import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dqsrx_idle  # noqa: E402
from wrdata import CheckError  # noqa: E402

SCRIPT = Path(dqsrx_idle.__file__)
PERIOD = dqsrx_idle.PERIOD
HIGH = 1.8
PAD_LOW = 0.6
EDGE = 60e-12
FIRST_PAD = 3.7e-9
BURST = 13
DELAY = 2.1e-9
STEP = dqsrx_idle.FINE_STEP * 1e12


def ramp(points, moment, value):
    points.append((moment - EDGE / 2, points[-1][1]))
    points.append((moment + EDGE / 2, value))


def bench(pad_shift=None, clock_shift=None, clock_extra=(), rest_high=False, clock_high=PERIOD / 2, stop=None):
    """Pads and clk_e as piecewise-linear waves: idle, a one-period preamble, a burst and idle again.

    pad_shift and clock_shift move the crossings and edges of the burst by their order; clock_extra adds
    clk_e pulses as (start, width); rest_high leaves clk_e high through both idles."""
    pad_shift, clock_shift = pad_shift or {}, clock_shift or {}
    true_pad, comp_pad = [(0.0, HIGH)], [(0.0, HIGH)]
    clock = [(0.0, HIGH if rest_high else 0.0)]
    ramp(true_pad, FIRST_PAD - PERIOD, PAD_LOW)
    if rest_high:
        ramp(clock, FIRST_PAD - PERIOD + DELAY, 0.0)
    order = 0
    for period in range(BURST):
        for half, level in ((0, HIGH), (1, PAD_LOW)):
            moment = FIRST_PAD + period * PERIOD + half * PERIOD / 2
            ramp(true_pad, moment + pad_shift.get(order, 0.0), level)
            ramp(comp_pad, moment + pad_shift.get(order, 0.0), HIGH + PAD_LOW - level)
            stretch = clock_high - PERIOD / 2 if half else 0.0
            ramp(clock, moment + DELAY + stretch + clock_shift.get(order, 0.0), 0.0 if half else HIGH)
            order += 1
    end = FIRST_PAD + BURST * PERIOD
    ramp(true_pad, end, HIGH)
    if rest_high:
        ramp(clock, end + DELAY, HIGH)
    for begin, width in clock_extra:
        ramp(clock, begin, HIGH)
        ramp(clock, begin + width, 0.0)
    time = np.arange(0.0, stop or end + DELAY + 2 * PERIOD, 5e-12)

    def sample(points):
        points = sorted(points, key=lambda point: point[0])
        return np.interp(time, [point[0] for point in points], [point[1] for point in points])

    return time, sample(true_pad), sample(comp_pad), sample(clock)


def write(path, waves):
    time, true_pad, comp_pad, clock = waves
    lines = ["time v(pad_t) v(pad_c) v(xrx.strobe) v(vdd)"]
    lines += [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e} {HIGH:.6e}" for a, b, c, d in zip(time, true_pad, comp_pad, clock)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(tmp_path, **options):
    path = write(tmp_path / "dqsrx_waves.txt", bench(**options))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, check=True)
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_clean_path_gives_no_idle_edge_and_no_excess(tmp_path):
    found = figures(tmp_path)
    assert found["idle_edges"] == 0
    assert found["edges_lost_added"] == 0
    assert found["path_delay_ps"] == pytest.approx(DELAY * 1e12, abs=1)
    assert found["first_edge_excess_ps"] == pytest.approx(-STEP, abs=0.5)


def test_early_clock_edge_beyond_its_pad(tmp_path):
    found = figures(tmp_path, pad_shift={0: 20e-12}, clock_shift={0: -40e-12})
    assert found["first_out_1_ps"] == pytest.approx(-40, abs=0.5)
    assert found["first_pad_1_ps"] == pytest.approx(20, abs=0.5)
    assert found["first_edge_excess_ps"] == pytest.approx(40 - 20 - STEP, abs=0.5)


def test_twice_the_shift_gives_twice_the_distance(tmp_path):
    found = figures(tmp_path, clock_shift={0: -80e-12})
    assert found["first_edge_excess_ps"] == pytest.approx(80 - STEP, abs=0.5)


def test_pad_late_as_much_as_clock_is_early_passes(tmp_path):
    found = figures(tmp_path, pad_shift={1: 50e-12}, clock_shift={1: -50e-12})
    assert found["first_edge_excess_ps"] == pytest.approx(-STEP, abs=0.5)


@pytest.mark.parametrize("shifts, worst", [({0: -60e-12, 2: 30e-12}, 60), ({0: 30e-12, 2: -60e-12}, 60),
                                           ({1: 25e-12, 3: -45e-12}, 45), ({1: -45e-12, 3: 25e-12}, 45)])
def test_worst_of_the_first_edges_in_either_order(tmp_path, shifts, worst):
    found = figures(tmp_path, clock_shift=shifts)
    assert found["first_edge_excess_ps"] == pytest.approx(worst - STEP, abs=0.5)


def test_fifth_edge_is_not_among_the_first(tmp_path):
    found = figures(tmp_path, clock_shift={4: -80e-12})
    assert found["first_edge_excess_ps"] == pytest.approx(-STEP, abs=0.5)


@pytest.mark.parametrize("moment", [0.5e-9, FIRST_PAD + BURST * PERIOD + DELAY + 0.7 * PERIOD])
def test_pulse_during_either_idle_counts_two_edges(tmp_path, moment):
    found = figures(tmp_path, clock_extra=[(moment, 300e-12)])
    assert found["idle_edges"] == 2
    assert found["edges_lost_added"] == 0


def test_output_resting_high_adds_edges(tmp_path):
    found = figures(tmp_path, rest_high=True)
    assert found["idle_edges"] == 1
    assert found["edges_lost_added"] == 1


def test_pulse_inside_the_burst_is_added(tmp_path):
    found = figures(tmp_path, clock_extra=[(FIRST_PAD + 2 * PERIOD + DELAY + 250e-12, 100e-12)])
    assert found["edges_lost_added"] == 2


def test_run_stopping_with_edges_in_flight_fails(tmp_path):
    time, true_pad, comp_pad, clock = bench(stop=FIRST_PAD + BURST * PERIOD + DELAY)
    with pytest.raises(CheckError, match="ends before the idle"):
        dqsrx_idle.measure({"time": time, "pad_t": true_pad, "pad_c": comp_pad, "xrx.strobe": clock,
                            "vdd": np.full_like(time, HIGH)})


def test_falling_edges_are_measured_on_their_own_grid(tmp_path):
    found = figures(tmp_path, clock_high=PERIOD / 2 + 40e-12, clock_shift={1: -30e-12})
    assert found["first_out_1_ps"] == pytest.approx(0, abs=0.5)
    assert found["first_out_2_ps"] == pytest.approx(-30, abs=0.5)
    assert found["first_edge_excess_ps"] == pytest.approx(30 - STEP, abs=0.5)


def test_falling_edge_first_after_the_idle_is_far_from_its_grid(tmp_path):
    found = figures(tmp_path, rest_high=True)
    assert found["first_out_1_ps"] == pytest.approx(-PERIOD / 2 * 1e12, abs=1) or \
        found["first_out_1_ps"] == pytest.approx(PERIOD / 2 * 1e12, abs=1)
    assert found["first_edge_excess_ps"] > 500


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(pad_t) v(pad_c) v(xrx.strobe) v(vdd)\n0 1.8 1.8 0 1.8\n1e-9 1.8 oops 0 1.8\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(pad_t) v(xrx.strobe) v(vdd)\n0 1.8 0 1.8\n1e-9 1.8 0 1.8\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no column v(pad_c)" in result.stderr


def test_no_idle_fails(tmp_path):
    time = np.arange(0.0, 40e-9, 5e-12)
    true_pad = np.where(np.sin(2 * np.pi * time / PERIOD) >= 0, HIGH, PAD_LOW)
    clock = np.where(np.sin(2 * np.pi * (time - DELAY) / PERIOD) > 0, HIGH, 0.0)
    with pytest.raises(CheckError, match="do not start at the idle level"):
        dqsrx_idle.measure({"time": time, "pad_t": true_pad, "pad_c": HIGH + PAD_LOW - true_pad, "xrx.strobe": clock,
                            "vdd": np.full_like(time, HIGH)})


def test_unsettled_path_fails(tmp_path):
    time, true_pad, comp_pad, clock = bench()
    wobble = np.interp(time, [0, 13e-9, 15e-9, 17e-9, 100e-9], [0, 0, 30e-12, 0, 0])
    moved = np.interp(time - wobble, time, clock)
    with pytest.raises(CheckError, match="has not settled"):
        dqsrx_idle.measure({"time": time, "pad_t": true_pad, "pad_c": comp_pad, "xrx.strobe": moved,
                            "vdd": np.full_like(time, HIGH)})
