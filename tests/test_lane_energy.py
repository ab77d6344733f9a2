import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
from energy import energy_pj_per_bit  # noqa: E402

UI = 625e-12
TIME = np.linspace(0, 200 * UI, 4001)


def rails(**overrides):
    currents = {"vdd": np.full_like(TIME, 10e-3), "vddq": np.full_like(TIME, 5e-3), "iref": np.full_like(TIME, 100e-6)}
    currents.update(overrides)
    return currents


VOLTS = {"vdd": 1.8, "vddq": 1.7, "iref": 1.8, "vddq_agg": 1.7, "vddq_dqs": 1.7}


def test_constant_currents():
    energy = energy_pj_per_bit(TIME, rails(), VOLTS, 50 * UI, 150 * UI, 100)
    assert energy == pytest.approx((10e-3 * 1.8 + 5e-3 * 1.7 + 100e-6 * 1.8) * UI * 1e12, rel=1e-9)


def test_bench_supplies_left_out():
    busy = rails(vddq_agg=np.full_like(TIME, 0.5), vddq_dqs=np.full_like(TIME, 0.5))
    assert energy_pj_per_bit(TIME, busy, VOLTS, 50 * UI, 150 * UI, 100) == pytest.approx(
        energy_pj_per_bit(TIME, rails(), VOLTS, 50 * UI, 150 * UI, 100))


def test_window_edges():
    # 20 mA on vddq only in the second half of the window and after it
    step = np.where(TIME >= 100 * UI, 20e-3, 0.0)
    energy = energy_pj_per_bit(TIME, rails(vdd=np.zeros_like(TIME), vddq=step, iref=np.zeros_like(TIME)),
                               VOLTS, 50 * UI, 150 * UI, 100)
    assert energy == pytest.approx(20e-3 * 1.7 * 50 * UI / 100 * 1e12, rel=2e-3)


def test_missing_or_garbled_input_fails():
    currents = rails()
    del currents["iref"]
    with pytest.raises(ValueError):
        energy_pj_per_bit(TIME, currents, VOLTS, 50 * UI, 150 * UI, 100)
    with pytest.raises(ValueError):
        energy_pj_per_bit(TIME, rails(vdd=np.full(10, 1e-3)), VOLTS, 50 * UI, 150 * UI, 100)
    with pytest.raises(ValueError):
        energy_pj_per_bit(TIME, rails(vddq=np.full_like(TIME, np.nan)), VOLTS, 50 * UI, 150 * UI, 100)
    with pytest.raises(ValueError):
        energy_pj_per_bit(TIME, rails(), VOLTS, 150 * UI, 250 * UI, 100)
    with pytest.raises(ValueError):
        energy_pj_per_bit(TIME, rails(), VOLTS, 50 * UI, 150 * UI, 0)
    with pytest.raises(ValueError):
        energy_pj_per_bit(TIME, rails(), {"vdd": 1.8, "vddq": 1.7}, 50 * UI, 150 * UI, 100)


def test_zero_or_negative_energy_fails():
    with pytest.raises(ValueError, match="not a positive energy"):
        energy_pj_per_bit(TIME, rails(vdd=np.zeros_like(TIME), vddq=np.zeros_like(TIME), iref=np.zeros_like(TIME)),
                          VOLTS, 50 * UI, 150 * UI, 100)
    with pytest.raises(ValueError, match="not a positive energy"):
        energy_pj_per_bit(TIME, rails(vdd=np.full_like(TIME, -20e-3)), VOLTS, 50 * UI, 150 * UI, 100)
