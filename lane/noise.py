import characterise
from deck import IREF, TAP_BITS, vector

NOISE_BAND = (1e6, 20e9)
NOISE_CODE = 24


def summer_noise(bench, vref):
    """Rms noise at the summer's differential output from the pad termination, summer and tap DAC over NOISE_BAND,
    the pad held at VREF through an inductor, so that the bench's source adds no noise of its own in band.

    The channel, which would shunt part of the termination's noise, is left out, so the figure errs high."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad_dc 0 dc {vref:.6f} ac 1", "lpad pad_dc pad 1",
                               *bench.vref(vref)]
    body += bench.code("t", NOISE_CODE, TAP_BITS) + bench.level("q", True) + bench.level("qb", False)
    body += bench.level("clk_e", False)
    body += [
        "xesd pad vddq 0 esd",
        "xterm pad vdd vddq 0 term",
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xsum pad vref sum_p sum_n nbias vdd 0 summer",
        "xtap q qb t0 t1 t2 t3 t4 t5 sum_p sum_n nbias vdd 0 tapdac",
        "xslc sum_p sum_n clk_e slc_p slc_n vdd 0 slicer",
    ]
    low, high = NOISE_BAND
    control = [f"noise v(sum_p,sum_n) vpad dec 20 {low / 1.2:.4e} {1.2 * high:.4e}", "setplot noise1",
               "write noise.raw frequency onoise_spectrum"]

    # KLU breaks .noise, so this run keeps the default solver
    bench.simulate("noise", body, control, options=())
    waves = bench.read("noise")
    return characterise.integrated_noise(vector(waves, "frequency"), vector(waves, "onoise_spectrum"), low, high)
