import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import eye  # noqa: E402

UI = 625e-12
RAMP = 100e-12


def summer(seed, level, jitter, bits=120):
    """Bits of +-level with linear edges, each crossing zero at its boundary moved by +-jitter."""
    rng = np.random.default_rng(seed)
    data = rng.integers(0, 2, bits)
    levels = level * (2 * data - 1)
    shifts = jitter * (2 * rng.integers(0, 2, bits + 1) - 1)
    times, values = [0.0], [levels[0]]
    for n in range(1, bits):
        boundary = n * UI + shifts[n]
        times += [boundary - RAMP / 2, boundary + RAMP / 2]
        values += [levels[n - 1], levels[n]]
    times.append(bits * UI)
    values.append(levels[-1])
    time = np.arange(0, bits * UI, 1e-12)
    return time, np.interp(time, times, values), data


def eyes(even, odd, even_late=0.0, odd_late=0.0):
    """Even and odd summers given as (level, jitter), sampled late of the bit centres by the given times."""
    waves, instants, bits = {}, {}, {}
    for side, (level, jitter), seed, late in (("even", even, 1, even_late), ("odd", odd, 2, odd_late)):
        time, waves[side], data = summer(seed, level, jitter)
        index = np.arange(4, data.size - 4)
        instants[side] = (index + 0.5) * UI + late
        bits[side] = data[index]
    return eye.fold_eyes(time, waves, instants, bits, UI)


def test_known_eye():
    found = eyes((0.2, 50e-12), (0.2, 50e-12))
    assert eye.eye_height_mv(found) == pytest.approx(400, abs=0.5)
    assert eye.eye_width_ui(found, UI) == pytest.approx((UI - 100e-12) / UI, abs=0.01)
    assert eye.sample_offset_ps(found) == pytest.approx(0, abs=3)


def test_worse_side_in_both_orders():
    for even, odd in (((0.2, 50e-12), (0.15, 100e-12)), ((0.15, 100e-12), (0.2, 50e-12))):
        found = eyes(even, odd)
        assert eye.eye_height_mv(found) == pytest.approx(300, abs=0.5)
        assert eye.eye_width_ui(found, UI) == pytest.approx((UI - 200e-12) / UI, abs=0.01)


def test_sample_offset_sign_and_worse_side():
    for even_late, odd_late in ((30e-12, -60e-12), (-60e-12, 30e-12)):
        found = eyes((0.2, 50e-12), (0.2, 50e-12), even_late, odd_late)
        assert eye.sample_offset_ps(found) == pytest.approx(-60, abs=3)
    found = eyes((0.2, 50e-12), (0.2, 50e-12), 80e-12, 20e-12)
    assert eye.sample_offset_ps(found) == pytest.approx(80, abs=3)


def test_closed_at_the_instant():
    found = eyes((0.2, 50e-12), (0.2, 50e-12), even_late=0.5 * UI)
    assert eye.eye_height_mv(found) < -300
    assert eye.eye_width_ui(found, UI) == 0
    assert eye.sample_offset_ps(found) == pytest.approx(0.5 * UI * 1e12, abs=3)


def test_missing_or_garbled_input_fails():
    time, wave, data = summer(1, 0.2, 0)
    instants = (np.arange(4, 100) + 0.5) * UI
    waves, bits = {"even": wave, "odd": wave}, {"even": data[4:100], "odd": data[4:100]}
    good = {"even": instants, "odd": instants}
    eye.fold_eyes(time, waves, good, bits, UI)
    with pytest.raises(ValueError):
        eye.fold_eyes(time, {"even": wave}, good, bits, UI)
    with pytest.raises(ValueError):
        eye.fold_eyes(time, {"even": wave, "odd": np.full_like(wave, np.nan)}, good, bits, UI)
    with pytest.raises(ValueError):
        eye.fold_eyes(time, waves, {"even": instants, "odd": instants + 30 * UI}, bits, UI)
    with pytest.raises(ValueError):
        eye.fold_eyes(time, waves, good, {"even": data[4:100], "odd": np.ones(96)}, UI)
    with pytest.raises(ValueError):
        eye.fold_eyes(time, waves, good, {"even": data[4:100], "odd": data[4:90]}, UI)
    with pytest.raises(ValueError):
        eye.eye_height_mv({"even": (np.linspace(-UI, UI, 5), np.ones(5))})
    with pytest.raises(ValueError):
        eye.sample_offset_ps({side: (np.linspace(-UI, UI, 5), -np.ones(5)) for side in eye.SIDES})


def test_model_eye_error_factor_of_two_and_sign():
    assert eye.model_eye_error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert eye.model_eye_error_pct(50.0, 100.0) == pytest.approx(50.0)
    assert eye.model_eye_error_pct(100.0, 200.0) == pytest.approx(50.0)
    assert eye.model_eye_error_pct(-100.0, 100.0) == pytest.approx(200.0)
    assert eye.model_eye_error_pct(110.0, 100.0) == pytest.approx(10.0)


def test_model_eye_error_against_a_closed_eye_fails():
    for transistors in (0.0, -30.0, float("nan")):
        with pytest.raises(ValueError):
            eye.model_eye_error_pct(100.0, transistors)
