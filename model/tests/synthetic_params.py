import argparse
import math
from pathlib import Path

import numpy as np

UI = 625e-12
STEP = 10e-12
SPAN = 20 * UI
DELAY = 780e-12
FAST_TAU, SLOW_TAU, SLOW_SHARE = 200e-12, 1.5e-9, 0.2
EDGE_TAU = 30e-12
CROSSTALK_TAU = 60e-12
CROSSTALK = (0.25, 0.2)

# pad levels and the summer
VREF = 1.28
PAD_SWING = 0.5
PAD_ZERO = VREF - PAD_SWING / 2
SUMMER_TAU = 80e-12
LIMIT, KNEE = 0.45, 0.2
LINEAR_GAIN = 1.6

# the chain is integrated on a fine step, so its answer does not depend on the model's own grid
FINE = 0.5e-12


# each pole of the channel is preceded by the driver's edge, so the pulse and its slope are continuous
def settle(age, tau):
    return 1 - (tau * math.exp(-age / tau) - EDGE_TAU * math.exp(-age / EDGE_TAU)) / (tau - EDGE_TAU)


def step_response(t):
    if t <= DELAY:
        return 0.0
    age = t - DELAY
    return (1 - SLOW_SHARE) * settle(age, FAST_TAU) + SLOW_SHARE * settle(age, SLOW_TAU)


def pad_pulse(t):
    return PAD_SWING * (step_response(t) - step_response(t - UI))


# far-end crosstalk follows the time derivative of the neighbour's pulse
def pad_crosstalk(share):
    return lambda t: share * CROSSTALK_TAU * (pad_pulse(t + STEP / 2) - pad_pulse(t - STEP / 2)) / STEP


def transfer_table(linear):
    if linear:
        inputs = [-4.0, 4.0]
        return inputs, [LINEAR_GAIN * x for x in inputs]
    inputs = [round(-0.6 + 0.01 * n, 6) for n in range(121)]
    return inputs, [LIMIT * math.tanh(x / KNEE) for x in inputs]


# summer output for a pad pulse over PAD_ZERO, through the DC transfer and the pole, on the STEP grid
def summer_response(pad, table):
    inputs, outputs = table
    fine = np.arange(0.0, SPAN + FINE / 2, FINE)
    drive = np.interp(np.array([PAD_ZERO - VREF + pad(t) for t in fine]), inputs, outputs)

    # exact pole step for an input linear between fine points
    decay = math.exp(-FINE / SUMMER_TAU)
    lag = SUMMER_TAU / FINE * (1 - decay)
    output = np.empty_like(drive)
    output[0] = y = float(np.interp(PAD_ZERO - VREF, inputs, outputs))
    for n in range(len(fine) - 1):
        y = drive[n + 1] + (y - drive[n]) * decay - (drive[n + 1] - drive[n]) * lag
        output[n + 1] = y
    every = int(round(STEP / FINE))
    return output[::every]


def rows(dead, linear):
    table = transfer_table(linear)
    zero = float(np.interp(PAD_ZERO - VREF, *table))
    times = [n * STEP for n in range(int(round(SPAN / STEP)) + 1)]
    pads = [pad_pulse] + [pad_crosstalk(share) for share in CROSSTALK]
    if dead:
        pad_rows = [[0.0] * len(times) for _ in pads]
        summer_rows = [[0.0] * len(times) for _ in pads]
    else:
        pad_rows = [[pad(t) for t in times] for pad in pads]
        summer_rows = [list(summer_response(pad, table) - zero) for pad in pads]

    tap = [code * 4.3e-3 for code in range(64)]
    ref = [(-1 if code & 128 else 1) * (code & 127) * 3.8e-3 for code in range(256)]
    strobe = [640e-12 + (code >> 3) * 86e-12 + (code & 7) * 11.2e-12 for code in range(128)]
    return [
        ("corner", ["synthetic"]),
        ("ui_s", [UI]),
        ("vdd_v", [1.8]),
        ("vref_v", [VREF]),
        ("pulse_step_s", [STEP]),
        ("pulse_victim_v", summer_rows[0]),
        ("pulse_aggressor_a_v", summer_rows[1]),
        ("pulse_aggressor_b_v", summer_rows[2]),
        ("summer_zero_v", [zero]),
        ("pad_zero_v", [PAD_ZERO]),
        ("pad_victim_v", pad_rows[0]),
        ("pad_aggressor_a_v", pad_rows[1]),
        ("pad_aggressor_b_v", pad_rows[2]),
        ("summer_input_v", table[0]),
        ("summer_output_v", table[1]),
        ("tap_swing_v", tap),
        ("ref_level_v", ref),
        ("strobe_delay_s", strobe),
        ("clk_o_offset_s", [627e-12]),
        ("slicer_offset_v", [0.6e-3]),
        ("slicer_resolve_s", [200e-12]),
        ("slicer_tau_s", [30e-12]),
        ("slicer_sample_offset_s", [15e-12]),
        ("slicer_aperture_s", [20e-12]),
        ("latch_delay_s", [70e-12]),
        ("tap_settle_tau_s", [60e-12]),
        ("noise_v_rms", [2e-3]),
        ("monitor_offset_v", [-0.4e-3]),
        ("monitor_kick_v", [3.1e-3]),
        ("monitor_noise_v_rms", [2.3e-3]),
        ("bias_wake_s", [150e-9]),
    ]


def write(path, what, dead=False, linear=False):
    lines = [f"# hand-made test input, not a block run: {what} from closed-form shapes, "
             f"summer pole {SUMMER_TAU * 1e12:.0f} ps, written by model/tests/synthetic_params.py"]
    for name, values in rows(dead, linear):
        lines.append(" ".join([name] + [v if isinstance(v, str) else f"{v:.6e}" for v in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", default="tests/cases")
    args = parser.parse_args()
    cases = Path(args.cases)
    write(cases / "model_synthetic.txt", "link model parameters with a limiting summer")
    write(cases / "model_synthetic_linear.txt", "link model parameters with a linear summer", linear=True)
    write(cases / "model_dead_channel.txt", "dead channel with zero pulse responses", dead=True)


if __name__ == "__main__":
    main()
