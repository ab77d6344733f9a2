"""Plot the channel's insertion loss and far-end crosstalk from an ngspice .ac run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulate import CHANNEL_SPICE, SimulationError, parse_ac, run_ngspice, \
    terminated_channel  # noqa: E402

FREQ_STEP = 10e6
FREQ_MAX = 5e9
MARK_FREQUENCY = 800e6
DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "channel_loss.png"


def sweep_deck(include):
    # one instance per driven port, so that a single .ac gives all three responses
    lines = ["channel loss and crosstalk", f".include {Path(include).resolve()}"]
    for name, driven in [("victim", "dq_near"), ("agg_a", "agg_a_near"), ("agg_b", "agg_b_near")]:
        lines += terminated_channel(name, driven, "dc 0 ac 1")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin {int(round(FREQ_MAX / FREQ_STEP)) + 1} 0 {FREQ_MAX:g}",
        "wrdata sweep.txt v(victim_dq_far) v(agg_a_dq_far) v(agg_b_dq_far)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(include=CHANNEL_SPICE, workdir=None):
    """Frequency, S21 of dq, and far-end crosstalk from aggressor A and B to dq_far."""
    texts = run_ngspice(sweep_deck(include), ["sweep.txt"], workdir)
    freq, (victim, agg_a, agg_b) = parse_ac(texts["sweep.txt"], 3, "sweep.txt")
    expected = int(round(FREQ_MAX / FREQ_STEP)) + 1
    if len(freq) != expected:
        raise SimulationError(f"sweep.txt has {len(freq)} points, expected {expected}")
    return freq, 2 * victim, 2 * agg_a, 2 * agg_b


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12))


def plot(freq, s21, fext, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mark = int(np.argmin(np.abs(freq - MARK_FREQUENCY)))
    shown = freq > 0
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.plot(freq[shown] / 1e9, db(s21[shown]), label="dq insertion (S21)")
    axes.plot(freq[shown] / 1e9, db(fext[shown]), label="far-end crosstalk, one aggressor to dq")
    axes.plot(freq[mark] / 1e9, db(s21[mark]), "o", color="black")
    axes.annotate(f"{-db(s21[mark]):.2f} dB loss at {MARK_FREQUENCY / 1e6:.0f} MHz",
                  (freq[mark] / 1e9, db(s21[mark])), xytext=(12, 8), textcoords="offset points")
    axes.set_xlim(0, FREQ_MAX / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("dq_channel, ngspice .ac, 40 ohm ports", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", type=Path, default=CHANNEL_SPICE)
    parser.add_argument("--output", "--out", type=Path, default=DEFAULT_OUTPUT)
    parser.add_argument("--workdir", type=Path, help="parent folder of the run folder")
    args = parser.parse_args(argv)

    try:
        freq, s21, fext_a, fext_b = simulate(args.include, args.workdir)
    except SimulationError as error:
        print(f"plot could not run: {error}", file=sys.stderr)
        return 2

    args.output.parent.mkdir(parents=True, exist_ok=True)
    plot(freq, s21, fext_a, args.output)
    mark = int(np.argmin(np.abs(freq - MARK_FREQUENCY)))
    print(f"loss_db_800mhz = {-db(s21[mark]):.3f}")
    print(f"fext_db_800mhz = {db(fext_a[mark]):.2f} (agg_a), {db(fext_b[mark]):.2f} (agg_b)")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
