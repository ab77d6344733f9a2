import characterise
from deck import IREF, TAP_BITS, vector
from noise import NOISE_CODE

WAKE_RELEASE = 2e-9
WAKE_STOP = 300e-9
WAKE_TOLERANCE = 0.01

# the bias settles over tens of ns, and a 200 ps largest step moved the wake times by 0.3 ns against 50 ps
WAKE_STEP = 200e-12


def bias_wake(bench, vref):
    """Time from the release of power-down until the DQ receiver's nbias and its summers' load current, each seen
    as the drop across the loads, stay within 1% of their final values; the later of the two."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", f"vpad pad 0 dc {vref:.6f}", *bench.vref(vref)]
    body += bench.level("clk_e", False) + bench.level("clk_o", False) + bench.code("t", NOISE_CODE, TAP_BITS)
    body += bench.level("qe", True) + bench.level("qeb", False) + bench.level("qo", False) + bench.level("qob", True)
    body += bench.pwl("pd", [(0.0, bench.vdd), (WAKE_RELEASE, 0.0)])
    body += [*bench.reference_code("rx_dq"), bench.instance("rx", "rx_dq")]
    nodes = "v(xrx.nbias) v(sume_p) v(sume_n)"
    bench.simulate("wake", body, [f"save {nodes}", f"tran {WAKE_STEP:.1e} {WAKE_STOP:.4e}", f"write wake.raw {nodes}"])
    waves = bench.read("wake")
    moments = vector(waves, "time")
    drop = bench.vdd - (vector(waves, "sume_p") + vector(waves, "sume_n")) / 2
    times = {name: characterise.settle_time(moments, wave, WAKE_RELEASE, WAKE_TOLERANCE)
             for name, wave in (("nbias", vector(waves, "xrx.nbias")), ("load", drop))}
    return max(times.values()), {f"bias_wake_{name}_ns": 1e9 * value for name, value in times.items()}
