import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Folded even and odd summer eyes of a lane run.")
    parser.add_argument("run", help="the lane bench's run folder")
    parser.add_argument("output", help="PNG to write")
    options = parser.parse_args()
    run = Path(options.run)
    data = np.load(run / "eye.npz")
    figures = json.loads((run / "lane.json").read_text())
    offsets = data["offsets"] / float(data["ui"])

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), sharey=True, dpi=90)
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
    values = figures["figures"]
    where = figures["corner"] + "".join(f", {name} stand-in" for name in figures.get("stand_ins", []))
    figure.suptitle(f"lane at {where}: eye height {values['eye_height_mv']:.0f} mV, width {values['eye_width_ui']:.2f} UI, "
                    f"tap code {values['tap_code']}, strobe code {values['strobe_code']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=90)


if __name__ == "__main__":
    main()
