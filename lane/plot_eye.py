import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="Folded even and odd summer eyes of a lane run.")
    parser.add_argument("run", help="the lane bench's run folder, or the eye.npz in it")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--stand-ins", action="store_true", help="draw a run that has behavioural stand-ins in it")
    return parser.parse_args()


def load(run):
    """The folded eyes and the run record (lane.json) kept beside them."""
    run = Path(run)
    folder = run.parent if run.suffix == ".npz" else run
    eyes = run if run.suffix == ".npz" else run / "eye.npz"
    for path in (eyes, folder / "lane.json"):
        if not path.is_file():
            raise SystemExit(f"plot_eye: {path} is missing")
    record = json.loads((folder / "lane.json").read_text())
    for key in ("bench", "corner", "transistors", "stand_ins", "figures"):
        if key not in record:
            raise SystemExit(f"plot_eye: {folder / 'lane.json'} has no {key}")
    return np.load(eyes), record


def main():
    options = arguments()
    data, record = load(options.run)
    if not record["transistors"] and not options.stand_ins:
        raise SystemExit(f"plot_eye: the run has behavioural stand-ins ({', '.join(record['stand_ins'])}), "
                         "give --stand-ins to draw it anyway")
    offsets = data["offsets"] / float(data["ui"])

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True, dpi=90)
    for axis, side in zip(axes, ("even", "odd")):
        segments, bits = data[side] * 1e3, data[f"{side}_bits"]
        for segment, bit in zip(segments, bits):
            axis.plot(offsets, segment, color="tab:blue" if bit else "tab:red", linewidth=0.5, antialiased=False)
        axis.axvline(0, color="black", linewidth=0.8, linestyle="--")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(f"{side} summer, {bits.size} bits", fontsize=9)
        axis.set_xlabel("time from sampling instant (UI)", fontsize=8)
        axis.set_xlim(offsets[0], offsets[-1])
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("outp - outn (mV)", fontsize=8)

    values = record["figures"]
    made = "transistor lane" if record["transistors"] else "stand-ins " + ", ".join(record["stand_ins"])
    figure.suptitle(f"bench {record['bench']} at {record['corner']}, {made}\n"
                    f"eye height {values['eye_height_mv']:.0f} mV, width {values['eye_width_ui']:.2f} UI, "
                    f"tap code {values['tap_code']}, strobe code {values['strobe_code']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
