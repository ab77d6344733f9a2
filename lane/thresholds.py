import numpy as np

import characterise
from deck import IREF, REF_BITS, SOURCE_OHMS, LaneError, vector
from noise import NOISE_BAND


def gray_pins(bits):
    """Bench sources for the reference code pins, rs the sign and r0 to r6 the magnitude, set to the Gray code of
    the swept value of vstep, so that each step of a DC sweep over 0 to 2^bits - 1 moves one pin."""
    count = "floor(v(step) + 0.5)"

    def bit(k):
        return f"(floor({count} / {1 << k}) - 2 * floor({count} / {1 << (k + 1)}))"

    lines = []
    for k, pin in enumerate([*(f"r{k}" for k in range(bits - 1)), "rs"]):
        level = bit(k) if k == bits - 1 else f"abs({bit(k)} - {bit(k + 1)})"
        lines += [f"b{pin} {pin}_src 0 v = {{vdd}} * {level}", f"r{pin} {pin}_src {pin} {SOURCE_OHMS}"]
    return lines


def reference_thresholds(bench):
    """Monitor threshold for every reference code, as the reference DAC's differential output at DC on its own
    loads, by one DC sweep of the codes in Gray order, and the output's rms noise over NOISE_BAND at full scale.

    The monitor slicer balances where its signal pair's input equals its reference pair's, so the threshold at the
    summer output is refp - refn. The slicer's reference pair adds no DC load and is left out. At full scale the
    bias's noise reaches the output through every unit on one side, so the noise figure errs high."""
    for cell in ("refdac", "mslicer"):
        if cell not in bench.ports:
            raise LaneError(f"the netlist holds no {cell} subcircuit, so the reference thresholds cannot be run")
    size = 1 << (REF_BITS + 1)
    full = [n ^ (n >> 1) for n in range(size)].index((1 << REF_BITS) - 1)
    body = bench.supplies() + [f"iiref iref_supply iref dc {IREF} ac 1", "vstep step 0 dc 0", *gray_pins(REF_BITS + 1)]
    body += ["xbias iref 0 nbias pbias vdd 0 bias", "xref rs r0 r1 r2 r3 r4 r5 r6 refp refn pbias vdd 0 refdac"]

    # under the hsa setting every point of the sweep starts from the junction guesses, and about a third of them
    # took gmin stepping until the dac's loads and output network started near their levels
    body += [f".nodeset v(xref.loadp)={bench.vdd - 0.17:.4f} v(xref.loadn)={bench.vdd - 0.17:.4f} "
             f"v(xref.dacp)={bench.vdd - 0.35:.4f} v(xref.dacn)={bench.vdd - 0.35:.4f}"]
    nodes = "v(step) v(refp) v(refn) v(rs) " + " ".join(f"v(r{k})" for k in range(REF_BITS))
    low, high = NOISE_BAND
    control = [f"dc vstep 0 {size - 1} 1", f"write thresholds.raw {nodes}", f"alter vstep dc={full}",
               f"noise v(refp,refn) iiref dec 20 {low / 1.2:.4e} {1.2 * high:.4e}", "setplot noise1",
               "write refnoise.raw frequency onoise_spectrum"]

    # KLU breaks .noise, so this run keeps the default solver
    bench.simulate("thresholds", body, control, options=())
    levels, figures = threshold_table(bench.read("thresholds"), bench.vdd)
    waves = bench.read("refnoise")
    noise = characterise.integrated_noise(vector(waves, "frequency"), vector(waves, "onoise_spectrum"), low, high)
    return levels, noise, figures


def threshold_table(waves, vdd):
    """Threshold table, indexed by code with bit 7 the sign, and its figures from the Gray-ordered sweep.

    Every point must hold the code that the sweep meant, read back from the pins, and a positive code must raise the
    threshold."""
    size = 1 << (REF_BITS + 1)
    half = size // 2
    step = vector(waves, "step")
    if step.size != size or np.any(np.abs(step - np.arange(size)) > 1e-6):
        raise LaneError(f"the reference sweep gave {step.size} points, not the {size} codes in order")
    want = np.arange(size) ^ (np.arange(size) >> 1)
    for k, name in enumerate([*(f"r{k}" for k in range(REF_BITS)), "rs"]):
        ratio = vector(waves, name) / vdd
        wrong = (np.abs(ratio - np.round(ratio)) > 0.01) | ((ratio > 0.5) != ((want >> k) & 1).astype(bool))
        if wrong.any():
            raise LaneError(f"pin {name} does not hold code {want[np.argmax(wrong)]} of the reference sweep")
    positive, negative = vector(waves, "refp"), vector(waves, "refn")
    levels = np.empty(size)
    levels[want] = positive - negative
    common = np.empty(size)
    common[want] = (positive + negative) / 2
    if not levels[half - 1] > 0 > levels[-1]:
        raise LaneError(f"reference full scale is {1e3 * levels[half - 1]:.1f} mV at code +{half - 1} and "
                        f"{1e3 * levels[-1]:.1f} mV at code -{half - 1}, so the sign or the outputs are swapped")
    steps = np.concatenate([np.diff(levels[:half]), -np.diff(levels[half:])])
    figures = {"ref_full_pos_mv": 1e3 * levels[half - 1], "ref_full_neg_mv": 1e3 * levels[-1],
               "ref_step_min_mv": 1e3 * steps.min(), "ref_step_max_mv": 1e3 * steps.max(),
               "ref_zero_split_mv": 1e3 * (levels[half] - levels[0]), "ref_common_min_v": float(common.min()),
               "ref_common_max_v": float(common.max())}
    return levels, figures
