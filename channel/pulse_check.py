"""Check the channel's transient pulse response against the inverse FFT of its S21."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulate import CHANNEL_SPICE, SimulationError, parse_ac, parse_tran, run_ngspice, \
    terminated_channel  # noqa: E402

UI = 625e-12
EDGE = 30e-12
PULSE_DELAY = 100e-12
PULSE_HIGH = 1.0

FREQ_STEP = 25e6
FREQ_MAX = 20e9
TIME_STEP = 1e-12
TRAN_STOP = 10e-9
WINDOW_UI = 10

PEAK_TOLERANCE = 0.02
PEAK_TIME_TOLERANCE = 5e-12
RMS_TOLERANCE = 0.01


class PulseCheckError(RuntimeError):
    pass


@dataclass
class Comparison:
    peak_simulated: float
    peak_predicted: float
    peak_time_simulated: float
    peak_time_predicted: float
    rms_error: float

    @property
    def peak_error(self):
        return self.peak_simulated / self.peak_predicted - 1

    @property
    def peak_time_error(self):
        return self.peak_time_simulated - self.peak_time_predicted

    def failures(self):
        found = []
        if not abs(self.peak_error) <= PEAK_TOLERANCE:
            found.append(f"peak differs by {100 * self.peak_error:.2f} %")
        if not abs(self.peak_time_error) <= PEAK_TIME_TOLERANCE:
            found.append(f"peak time differs by {self.peak_time_error * 1e12:.1f} ps")
        if not self.rms_error <= RMS_TOLERANCE:
            found.append(f"rms error {100 * self.rms_error:.2f} % of peak")
        return found


def pulse_spectrum(freq, width=UI, edge=EDGE, delay=PULSE_DELAY, high=PULSE_HIGH):
    """Spectrum of a trapezoid pulse whose width is taken at half height."""
    centre = delay + edge / 2 + width / 2
    return (high * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_source(width=UI, edge=EDGE, delay=PULSE_DELAY, high=PULSE_HIGH):
    return f"dc 0 ac 1 pulse(0 {high:g} {delay:g} {edge:g} {edge:g} {width - edge:g} 1)"


def pulse_from_transfer(freq, transfer, time_step=TIME_STEP, **pulse):
    """Time response to the pulse from a transfer function sampled on 0, df, 2 df, ..."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or len(freq) < 16 or freq.shape != transfer.shape:
        raise PulseCheckError("transfer function needs matching 1-d frequency and value arrays")
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise PulseCheckError("frequencies must start at 0 on a uniform grid")
    if not np.all(np.isfinite(transfer)):
        raise PulseCheckError("transfer function is not finite")

    # pad to the requested time step, then scale the discrete sum to the continuous integral
    points = max(2 * (len(freq) - 1), int(round(1 / (step * time_step))))
    spectrum = transfer * pulse_spectrum(freq, **pulse)
    spectrum[-1] = spectrum[-1].real
    wave = np.fft.irfft(spectrum, points) * points * step
    time = np.arange(points) / (points * step)
    return time, wave


def compare(time_simulated, wave_simulated, time_predicted, wave_predicted,
            window=WINDOW_UI * UI):
    """Compare a simulated pulse response with a predicted one from t = 0 to window after its peak."""
    time_simulated = np.asarray(time_simulated, dtype=float)
    time_predicted = np.asarray(time_predicted, dtype=float)
    peak_index = int(np.argmax(wave_predicted))
    peak_predicted = float(wave_predicted[peak_index])
    if not peak_predicted > 0:
        raise PulseCheckError("predicted response has no positive peak")
    stop = time_predicted[peak_index] + window
    if time_simulated[-1] < stop or time_predicted[-1] < stop:
        raise PulseCheckError(f"responses end before {stop * 1e9:.2f} ns")

    grid = time_predicted[time_predicted <= stop]
    simulated = np.interp(grid, time_simulated, wave_simulated)
    predicted = np.asarray(wave_predicted)[:len(grid)]
    simulated_index = int(np.argmax(simulated))
    rms = float(np.sqrt(np.mean((simulated - predicted) ** 2))) / peak_predicted
    return Comparison(float(simulated[simulated_index]), peak_predicted,
                      float(grid[simulated_index]), float(grid[peak_index]), rms)


def channel_deck(include):
    lines = [
        "channel pulse check",
        f".include {Path(include).resolve()}",
        *terminated_channel("victim", "dq_near", pulse_source()),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin {int(round(FREQ_MAX / FREQ_STEP)) + 1} 0 {FREQ_MAX:g}",
        "wrdata ac.txt v(victim_dq_far)",
        f"tran {TIME_STEP:g} {TRAN_STOP:g} 0 {TIME_STEP:g}",
        "wrdata tran.txt v(victim_dq_far)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(include=CHANNEL_SPICE, workdir=None):
    """Transfer function dq_far / source and the pulse response of a dq_channel subcircuit."""
    texts = run_ngspice(channel_deck(include), ["ac.txt", "tran.txt"], workdir)
    freq, (transfer,) = parse_ac(texts["ac.txt"], 1, "ac.txt")
    expected = int(round(FREQ_MAX / FREQ_STEP)) + 1
    if len(freq) != expected or abs(freq[-1] - FREQ_MAX) > 1:
        raise SimulationError(f"ac.txt has {len(freq)} points, expected {expected}")
    time, wave = parse_tran(texts["tran.txt"], "tran.txt")
    if time[-1] < TRAN_STOP * (1 - 1e-6):
        raise SimulationError(f"tran.txt stops at {time[-1] * 1e9:.3f} ns")
    return freq, transfer, time, wave


def check(freq, transfer, time, wave):
    predicted_time, predicted = pulse_from_transfer(freq, transfer)
    return compare(time, wave, predicted_time, predicted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", type=Path, default=CHANNEL_SPICE,
                        help="file holding the dq_channel subcircuit")
    parser.add_argument("--workdir", type=Path, help="parent folder of the run folder")
    args = parser.parse_args(argv)

    try:
        comparison = check(*simulate(args.include, args.workdir))
    except (SimulationError, PulseCheckError) as error:
        print(f"pulse check could not run: {error}", file=sys.stderr)
        return 2

    print(f"peak_mv_tran = {comparison.peak_simulated * 1e3:.3f}")
    print(f"peak_mv_ifft = {comparison.peak_predicted * 1e3:.3f}")
    print(f"peak_error_pct = {100 * comparison.peak_error:.3f}")
    print(f"peak_time_ns = {comparison.peak_time_predicted * 1e9:.4f}")
    print(f"peak_time_error_ps = {comparison.peak_time_error * 1e12:.2f}")
    print(f"rms_error_pct = {100 * comparison.rms_error:.3f}")
    failures = comparison.failures()
    for failure in failures:
        print(f"pulse check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
