import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import characterise  # noqa: E402
from characterise import MeasureError  # noqa: E402


def test_superposition_table():
    swings = {0: 0.001, 1: 0.011, 2: 0.021, 4: 0.042, 8: 0.081, 16: 0.161, 32: 0.322}
    table = characterise.superpose(swings, 6)
    assert table.size == 64
    assert table[0] == pytest.approx(0.001)
    assert table[5] == pytest.approx(0.001 + 0.010 + 0.041)
    assert table[63] == pytest.approx(0.001 + 0.010 + 0.020 + 0.041 + 0.080 + 0.160 + 0.321)


def test_superposition_missing_bit_fails():
    with pytest.raises(KeyError):
        characterise.superpose({0: 0.0, 1: 0.01, 2: 0.02}, 3)


def resolve_times(amplitudes, resolve, tau, offset):
    return resolve + tau * np.log(0.02 / np.abs(np.asarray(amplitudes) - offset))


AMPLITUDES = np.array([20e-3, -20e-3, 10e-3, -10e-3, 5e-3, -5e-3, 2.5e-3, -2.5e-3, 1.25e-3, -1.25e-3])


@pytest.mark.parametrize("offset", [0.0, 0.3e-3, -0.3e-3])
def test_regeneration_from_known_exponential(offset):
    resolve, tau, found = characterise.regeneration(AMPLITUDES, resolve_times(AMPLITUDES, 180e-12, 35e-12, offset))
    assert resolve == pytest.approx(180e-12, abs=0.05e-12)
    assert tau == pytest.approx(35e-12, abs=0.05e-12)
    assert found == pytest.approx(offset, abs=2e-6)


def test_regeneration_with_shrinking_resolve_time_fails():
    with pytest.raises(MeasureError):
        characterise.regeneration(AMPLITUDES, resolve_times(AMPLITUDES, 180e-12, -35e-12, 0.0))


def test_regeneration_needs_both_signs_and_enough_points():
    with pytest.raises(MeasureError):
        characterise.regeneration(np.abs(AMPLITUDES), resolve_times(np.abs(AMPLITUDES), 180e-12, 35e-12, 0.0))
    with pytest.raises(MeasureError):
        characterise.regeneration(AMPLITUDES[:3], resolve_times(AMPLITUDES[:3], 180e-12, 35e-12, 0.0))
    with pytest.raises(MeasureError):
        characterise.regeneration(AMPLITUDES, [np.nan] * AMPLITUDES.size)


def test_effective_input_inverts_the_resolve_time():
    times = resolve_times([0.004, -0.001], 180e-12, 35e-12, 0.0)
    found = characterise.effective_input(times, [1, -1], 180e-12, 35e-12)
    assert found == pytest.approx([0.004, -0.001])


def window_inputs(steps, centre, width, amplitude, offset):
    """Input left at the decision by a step from -amplitude to +amplitude, for a rectangular sampling window."""
    share = np.clip((steps - (centre - width / 2)) / width, 0, 1)
    return amplitude * (1 - 2 * share) - offset


@pytest.mark.parametrize("centre, width, spacing", [(12e-12, 30e-12, 2.5e-12), (-8e-12, 14e-12, 2.5e-12),
                                                    (34e-12, 40e-12, 5e-12)])
def test_aperture_from_known_window(centre, width, spacing):
    steps = np.arange(-50e-12, 100.1e-12, spacing)
    inputs = window_inputs(steps, centre, width, 0.01, 0.0002)
    instant, aperture = characterise.aperture(steps, inputs, 0.01, 0.0002)
    assert instant == pytest.approx(centre, abs=0.2e-12)
    assert aperture == pytest.approx(width, abs=0.5e-12)


def test_aperture_falling_steps_by_sign():
    steps = np.arange(-50e-12, 50.1e-12, 2.5e-12)
    falling = -window_inputs(steps, 5e-12, 20e-12, 0.01, 0.0) - 0.0003
    instant, aperture = characterise.aperture(steps, -falling, 0.01, -0.0003)
    assert instant == pytest.approx(5e-12, abs=0.2e-12)
    assert aperture == pytest.approx(20e-12, abs=0.5e-12)


def test_aperture_in_any_order():
    steps = np.arange(-50e-12, 50.1e-12, 2.5e-12)
    inputs = window_inputs(steps, 12e-12, 30e-12, 0.01, 0.0)
    order = np.random.default_rng(3).permutation(steps.size)
    assert characterise.aperture(steps[order], inputs[order], 0.01) == pytest.approx(
        characterise.aperture(steps, inputs, 0.01))


def test_aperture_window_outside_the_steps_fails():
    steps = np.arange(-50e-12, 50.1e-12, 2.5e-12)
    with pytest.raises(MeasureError):
        characterise.aperture(steps, window_inputs(steps, 45e-12, 30e-12, 0.01, 0.0), 0.01)


def test_settle_tau_from_known_exponential():
    time = np.arange(0, 2e-9, 1e-12)
    start = 0.3e-9
    for tau, initial, final in ((60e-12, 0.16, -0.16), (25e-12, -0.1, 0.2)):
        wave = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
        assert characterise.settle_tau(time, wave, start) == pytest.approx(tau, rel=0.01)


def test_settle_tau_counts_a_late_overshoot():
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.where(time < 0.3e-9, 0.0, 1 - np.exp(-(time - 0.3e-9) / 20e-12))
    wave = wave + 0.08 * np.exp(-((time - 0.6e-9) / 30e-12) ** 2)
    assert characterise.settle_tau(time, wave, 0.3e-9) > 2 * 20e-12


def test_settle_tau_flat_wave_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        characterise.settle_tau(time, np.full(time.size, 0.3), 0.3e-9)


def test_settle_time_of_known_curve():
    time = np.arange(0, 400e-9, 0.1e-9)
    release, tau = 2e-9, 20e-9
    wave = np.where(time < release, 0.0, 0.62 * (1 - np.exp(-(time - release) / tau)))
    assert characterise.settle_time(time, wave, release) == pytest.approx(tau * np.log(100), rel=0.005)

    # from above the final value as well
    wave = np.where(time < release, 1.8, 0.62 + 1.18 * np.exp(-(time - release) / tau))
    expected = tau * np.log(1.18 / (0.01 * 0.62))
    assert characterise.settle_time(time, wave, release) == pytest.approx(expected, rel=0.005)


def test_settle_time_still_moving_fails():
    time = np.arange(0, 100e-9, 0.1e-9)
    wave = 0.6 * (1 - np.exp(-time / 60e-9))
    with pytest.raises(MeasureError):
        characterise.settle_time(time, wave, 0.0)


def test_noise_of_white_density():
    frequency = np.logspace(5, 11, 121)
    density = np.full(frequency.size, 10e-9)
    found = characterise.integrated_noise(frequency, density, 1e6, 20e9)
    assert found == pytest.approx(10e-9 * np.sqrt(20e9 - 1e6), rel=1e-6)


def test_noise_of_single_pole():
    frequency = np.logspace(5, 12, 1401)
    corner = 2e9
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    found = characterise.integrated_noise(frequency, density, 1e6, 1e11)
    expected = 10e-9 * np.sqrt(corner * (np.arctan(1e11 / corner) - np.arctan(1e6 / corner)))
    assert found == pytest.approx(expected, rel=2e-3)


def test_noise_outside_the_band_or_garbled_fails():
    frequency = np.logspace(6, 10, 81)
    density = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency, density, 1e6, 20e9)
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency[::-1], density, 1e6, 1e9)
    density[5] = np.nan
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency, density, 1e6, 1e9)
