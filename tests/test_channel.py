import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))

import gen_channel  # noqa: E402
import plot_loss  # noqa: E402
import pulse_check  # noqa: E402
from simulate import SimulationError, parse_ac, parse_tran, run_ngspice  # noqa: E402

RC_CASE = ROOT / "tests" / "cases" / "channel_rc.spice"
RC_GAIN = 1 / 3
RC_TAU = 200e-12


def rc_transfer(freq, gain=RC_GAIN, tau=RC_TAU):
    return gain / (1 + 2j * np.pi * freq * tau)


def rc_pulse(time, gain=RC_GAIN, tau=RC_TAU):
    # trapezoid as four ramps, each through the first-order low-pass
    def ramp(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))

    slope = pulse_check.PULSE_HIGH / pulse_check.EDGE
    start = pulse_check.PULSE_DELAY
    fall = start + pulse_check.UI
    return gain * slope * (ramp(time - start) - ramp(time - start - pulse_check.EDGE)
                           - ramp(time - fall) + ramp(time - fall - pulse_check.EDGE))


@pytest.fixture(scope="module")
def grid():
    return np.arange(0, pulse_check.FREQ_MAX + 1, pulse_check.FREQ_STEP)


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    return pulse_check.simulate(workdir=tmp_path_factory.mktemp("channel"))


@pytest.fixture(scope="module")
def built():
    return gen_channel.build()


# known answers of the comparison

def test_rc_pulse_formula():
    time = np.arange(0, 3e-9, 1e-13)
    wave = rc_pulse(time)
    rectangle_peak = RC_GAIN * (1 - math.exp(-pulse_check.UI / RC_TAU))
    assert wave.max() == pytest.approx(rectangle_peak, rel=0.01)
    assert wave[-1] == pytest.approx(0, abs=1e-4)


def test_inverse_fft_of_rc_matches_formula(grid):
    time, wave = pulse_check.pulse_from_transfer(grid, rc_transfer(grid))
    comparison = pulse_check.compare(time, rc_pulse(time), time, wave)
    assert comparison.failures() == []
    assert comparison.rms_error < 0.002


def rejected(simulated_time, simulated, predicted_time, predicted):
    try:
        return bool(pulse_check.compare(simulated_time, simulated, predicted_time,
                                        predicted).failures())
    except pulse_check.PulseCheckError:
        return True


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_scaled_rc_transfer_fails(grid, scale):
    time, wave = pulse_check.pulse_from_transfer(grid, scale * rc_transfer(grid))
    simulated = np.arange(0, 10e-9, 1e-12)
    assert rejected(simulated, rc_pulse(simulated), time, wave)
    assert rejected(time, wave, simulated, rc_pulse(simulated))


def test_wrong_time_constant_fails(grid):
    time, wave = pulse_check.pulse_from_transfer(grid, rc_transfer(grid, tau=2 * RC_TAU))
    comparison = pulse_check.compare(time, rc_pulse(time), time, wave)
    assert comparison.failures()


def test_rc_deck_matches_formula(tmp_path):
    freq, transfer, time, wave = pulse_check.simulate(RC_CASE, tmp_path)
    picked = [0, 32, 400]
    assert np.allclose(transfer[picked], rc_transfer(freq[picked]), rtol=1e-4, atol=1e-7)
    comparison = pulse_check.check(freq, transfer, time, wave)
    assert comparison.failures() == []
    assert comparison.peak_simulated == pytest.approx(rc_pulse(np.array([comparison.peak_time_simulated]))[0],
                                                      rel=0.005)


# the real channel

def test_channel_pulse_matches_s21(channel_run):
    comparison = pulse_check.check(*channel_run)
    assert comparison.failures() == []
    assert 0.1 < comparison.peak_simulated < 0.5


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_channel_scaled_s21_fails(channel_run, scale):
    freq, transfer, time, wave = channel_run
    assert pulse_check.check(freq, scale * transfer, time, wave).failures()
    assert pulse_check.check(freq, transfer, time, scale * wave).failures()


def test_channel_negated_s21_fails(channel_run):
    freq, transfer, time, wave = channel_run
    predicted_time, predicted = pulse_check.pulse_from_transfer(freq, transfer)
    negated_time, negated = pulse_check.pulse_from_transfer(freq, -transfer)
    assert rejected(time, wave, negated_time, negated)
    assert rejected(time, -wave, predicted_time, predicted)


def test_channel_late_pulse_fails(channel_run):
    freq, transfer, time, wave = channel_run
    comparison = pulse_check.check(freq, transfer, time + 20e-12, wave)
    assert any("peak time" in failure for failure in comparison.failures())


def test_netlist_matches_cascade(channel_run, built):
    freq, transfer, _, _ = channel_run
    section = built[0]
    for index in [4, 32, 80, 200]:
        abcd = gen_channel.line_abcd(freq[index], section, gen_channel.DQ_LINES,
                                     gen_channel.DQ_NEIGHBOURS)
        expected = gen_channel.far_end_waves(abcd, 1)[1]
        assert 2 * transfer[index] == pytest.approx(expected, rel=1e-3)


def test_crosstalk_matches_cascade(tmp_path, built):
    freq, s21, fext_a, fext_b = plot_loss.simulate(workdir=tmp_path)
    section = built[0]
    for index in [20, 80, 300]:
        abcd = gen_channel.line_abcd(freq[index], section, gen_channel.DQ_LINES,
                                     gen_channel.DQ_NEIGHBOURS)
        assert s21[index] == pytest.approx(gen_channel.far_end_waves(abcd, 1)[1], rel=1e-3)
        assert fext_a[index] == pytest.approx(gen_channel.far_end_waves(abcd, 0)[1], rel=1e-3)
        assert fext_b[index] == pytest.approx(fext_a[index], rel=1e-6)
        assert abs(fext_a[index]) > 1e-3


def test_strobe_pair_matches_cascade(tmp_path, built):
    deck = "\n".join([
        "strobe pair",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        "vsource source 0 dc 0 ac 1",
        "rsource source t_near 40",
        "xpair t_near c_near t_far c_far 0 dqs_channel",
        "rc_near c_near 0 40", "rt_far t_far 0 40", "rc_far c_far 0 40",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        "ac lin 3 100meg 2.1g", "wrdata pair.txt v(t_far) v(c_far)", ".endc", ".end", ""])
    texts = run_ngspice(deck, ["pair.txt"], tmp_path)
    freq, (through, coupled) = parse_ac(texts["pair.txt"], 2)
    for index, value in enumerate(freq):
        abcd = gen_channel.line_abcd(value, built[0], gen_channel.DQS_LINES,
                                     gen_channel.DQS_NEIGHBOURS)
        waves = gen_channel.far_end_waves(abcd, 0)
        assert 2 * through[index] == pytest.approx(waves[0], rel=1e-3)
        assert 2 * coupled[index] == pytest.approx(waves[1], rel=1e-3)


# generator

def test_generated_netlist_is_current(tmp_path, capsys):
    output = tmp_path / "channel.spice"
    assert gen_channel.main(["--output", str(output)]) == 0
    assert output.read_text() == (ROOT / "channel" / "channel.spice").read_text()
    assert "computed loss" in capsys.readouterr().out


def test_cascade_series_resistor():
    waves = gen_channel.far_end_waves(gen_channel.series_abcd(np.array([[20.0]])), 0)
    assert waves[0] == pytest.approx(2 * 40 / (80 + 20))


def test_cascade_shunt_capacitor():
    admittance = 2j * np.pi * 1e9 * 1e-12
    waves = gen_channel.far_end_waves(gen_channel.shunt_abcd(np.array([[admittance]])), 0)
    assert waves[0] == pytest.approx(2 / (2 + 40 * admittance))


def test_loss_solver_meets_other_target(built):
    _, _, skin, dielectric, _ = built
    r_s = gen_channel.solve_r_s(skin, dielectric, target_db=6.0)
    section = gen_channel.make_section(r_s, skin, dielectric)
    assert gen_channel.insertion_loss_db(800e6, section) == pytest.approx(6.0, abs=1e-3)


def test_fits(built):
    _, _, skin, dielectric, _ = built
    assert skin.max_error < 0.11 and np.all(skin.weights > 0)
    assert dielectric.max_error < 0.07 and np.all(dielectric.weights > 0)
    freq = np.array([100e6, 1e9])
    ratio = (gen_channel.skin_basis(freq, skin.poles) @ skin.weights) / np.sqrt(freq)
    assert np.allclose(ratio, 1, atol=skin.max_error)


# missing or garbled output

def test_missing_output_raises(tmp_path):
    deck = "no output\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run_ngspice(deck, ["ac.txt"], tmp_path)


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(SimulationError):
        pulse_check.simulate(tmp_path / "absent.spice", tmp_path)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(x) v(x)\n",
    " frequency v(x) v(x)\n 0 1 0\n 1e6 1 nan\n",
    " frequency v(x) v(x)\n 0 1 0\n 1e6 0.9\n",
    " frequency v(x) v(x)\n 0 1 0\n 1e6 0.9 abc\n",
    " frequency v(x) v(x)\n 0 1 0\n 0 0.9 0.1\n",
])
def test_garbled_ac_raises(text):
    with pytest.raises(SimulationError):
        parse_ac(text)


def test_garbled_tran_raises():
    with pytest.raises(SimulationError):
        parse_tran(" time v(x)\n 0 0\n 1e-12 0.1\n 2e-12 **\n")


def test_short_transfer_raises():
    with pytest.raises(pulse_check.PulseCheckError):
        pulse_check.pulse_from_transfer(np.arange(1, 100) * 25e6, np.ones(99))
