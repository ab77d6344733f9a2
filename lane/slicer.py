import numpy as np

import characterise
from deck import CLOCK_START, EDGE, IREF, PERIOD, REF_BITS, UI, LaneError, crossings, segments_pwl, vector

SLICER_AMPLITUDES = (20e-3, -20e-3, 10e-3, -10e-3, 5e-3, -5e-3, 2.5e-3, -2.5e-3, 1.25e-3, -1.25e-3)
SLICER_WARMUP = (20e-3, -20e-3)
APERTURE_AMPLITUDE = 10e-3
APERTURE_OFFSETS = np.arange(-20e-12, 100.1e-12, 5e-12)
APERTURE_EDGE = 5e-12

# a 4 ps largest step moved the slicer's times by at most 0.1 ps against 2 ps and cost 40% less; 5 ps moved the
# aperture by 0.3 ps
SLICER_STEP = 4e-12


def slicer_deck(bench, common, levels, starts, edge, name, monitor=False, latch=False):
    """Data slicer behind its SR latch and the latch's loads, its inputs stepped through the bench's source
    impedance and its clock through a bench buffer.

    With monitor, the slicer is the monitor slicer, its reference pair on the reference DAC at code 0 and the data
    slicer beside it on the same inputs, and its latch drives the monitor's retiming flip-flop. Only when the latch
    is asked for are its outputs saved and its tap DAC and summer placed."""
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *bench.clock("clk_in"), "vvrefs vref 0 dc 0"]
    for node, sign in (("inp", 1), ("inn", -1)):
        body += segments_pwl(bench, node, [common + sign * level / 2 for level in levels], starts, edge)
    body += [
        "xbias iref 0 nbias pbias vdd 0 bias",
        "xc1p clk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xc1n clk_b clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xc2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xc2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xlat outn outp q qb vdd 0 srlatch",
        "xff q clk_b vdd word vdd 0 dff",
    ]
    nodes = "v(clk) v(outp) v(outn)" + (" v(q) v(qb)" if latch else "")
    if monitor:
        body += bench.code("r", 0, REF_BITS) + bench.level("rs", False)
        body += [
            "xdut inp inn refp refn clk outp outn vdd 0 mslicer",
            "xref rs r0 r1 r2 r3 r4 r5 r6 refp refn pbias vdd 0 refdac",
            "xdata inp inn clk data_p data_n vdd 0 slicer",
            "xlatd data_n data_p qd qdb vdd 0 srlatch",
        ]
        nodes += " v(refp) v(refn)"
    else:
        body += ["xdut inp inn clk outp outn vdd 0 slicer"]

    # the aperture run reads the slicer's outputs alone, so its latch drives no tap DAC, which is half the run's
    # devices and moved the aperture by 0.08 ps
    if latch and not monitor:
        body += [
            f"vcm cm 0 dc {common:.6f}",
            "xsumo cm cm sumo_p sumo_n nbias vdd 0 summer",
            "xtapo q qb vdd vdd vdd vdd vdd vdd sumo_p sumo_n nbias vdd 0 tapdac",
        ]
    stop = starts[-1] + PERIOD
    bench.simulate(name, body, [f"save {nodes}", f"tran {SLICER_STEP:.1e} {stop:.4e}", f"write {name}.raw {nodes}"])
    return bench.read(name)


def decisions(bench, waves, count):
    """Clock edge, resolve time and decision (+1 when outn falls first) of the first count clock periods."""
    moments = vector(waves, "time")
    half = bench.vdd / 2
    edges = crossings(moments, vector(waves, "clk"), half)
    if edges.size < count:
        raise LaneError(f"the slicer clock rose {edges.size} times, not {count}")
    falls = {side: crossings(moments, vector(waves, f"out{side}"), half, rising=False) for side in "pn"}
    found = []
    for edge in edges[:count]:
        first = {side: times[(times > edge) & (times < edge + UI)] for side, times in falls.items()}
        sides = [side for side in "pn" if first[side].size]
        if len(sides) != 1:
            raise LaneError(f"the slicer clock edge at {edge:.4e} s left {len(sides)} outputs falling within its high "
                            "phase, not one")
        side = sides[0]
        found.append((edge, first[side][0] - edge, 1 if side == "n" else -1, first[side][0]))
    return found


def slicer_timing(bench, common):
    """Resolve time at 20 mV, regeneration time constant, offset without mismatch and latch delay, from one run
    with a different input in every clock period, and then sampling instant and aperture from a run with an input
    step placed at a different time about each clock edge."""
    levels = [*SLICER_WARMUP, *SLICER_AMPLITUDES]
    edges = CLOCK_START + PERIOD * np.arange(len(levels))

    # inputs change in the precharge phase, half a UI after the clock falls
    starts = np.concatenate([[0.0], edges[:-1] + 1.5 * UI])
    waves = slicer_deck(bench, common, levels, starts, EDGE, "slicer", latch=True)
    found = decisions(bench, waves, len(levels))[len(SLICER_WARMUP):]
    for (_, _, decision, _), level in zip(found, SLICER_AMPLITUDES):
        if abs(level) >= 5e-3 and decision != np.sign(level):
            raise LaneError(f"the slicer decided {decision:+d} for {1e3 * level:+.2f} mV")
    resolve, tau, offset = characterise.regeneration(SLICER_AMPLITUDES, [item[1] for item in found])
    buffer_delay = float(np.mean(np.array([item[0] for item in found]) - edges[len(SLICER_WARMUP):]))

    # latch output, the later of q and qb through mid-supply, after each decision at 20 mV
    moments = vector(waves, "time")
    half = bench.vdd / 2
    latch = []
    for (edge, _, decision, fall), level in zip(found, SLICER_AMPLITUDES):
        if abs(level) < 20e-3:
            continue
        rises = crossings(moments, vector(waves, "q" if decision > 0 else "qb"), half, rising=True)
        drops = crossings(moments, vector(waves, "qb" if decision > 0 else "q"), half, rising=False)
        later = [times[(times > fall) & (times < fall + UI)] for times in (rises, drops)]
        if any(times.size == 0 for times in later):
            raise LaneError(f"the SR latch did not follow the decision {decision:+d} at {edge:.4e} s")
        latch.append(max(later[0][0], later[1][0]) - fall)

    # aperture, steps from -A to +A and back, alternating, each about its own clock edge
    count = APERTURE_OFFSETS.size
    directions = np.tile([1, -1], count)
    offsets = np.repeat(APERTURE_OFFSETS, 2)
    warm = len(SLICER_WARMUP)
    edges = CLOCK_START + PERIOD * np.arange(warm + 2 * count)
    steps = edges[warm:] + buffer_delay + offsets
    levels = [SLICER_WARMUP[0], -APERTURE_AMPLITUDE, *(direction * APERTURE_AMPLITUDE for direction in directions)]
    starts = np.concatenate([[0.0], edges[:1] + 1.5 * UI, steps])
    waves = slicer_deck(bench, common, levels, starts, APERTURE_EDGE, "aperture")
    found = decisions(bench, waves, warm + 2 * count)[warm:]
    clock = np.array([item[0] for item in found])
    inputs = characterise.effective_input([item[1] for item in found], [item[2] for item in found], resolve, tau)
    placed = steps - clock
    rising = directions > 0
    instant_rise, width_rise = characterise.aperture(placed[rising], inputs[rising], APERTURE_AMPLITUDE, offset)
    instant_fall, width_fall = characterise.aperture(placed[~rising], -inputs[~rising], APERTURE_AMPLITUDE, -offset)
    return {
        "slicer_resolve_s": resolve, "slicer_tau_s": tau, "slicer_offset_v": offset,
        "slicer_sample_offset_s": (instant_rise + instant_fall) / 2, "slicer_aperture_s": (width_rise + width_fall) / 2,
        "latch_delay_s": float(max(latch)),
    }, {"slicer_instant_split_ps": 1e12 * (instant_rise - instant_fall),
        "slicer_aperture_split_ps": 1e12 * (width_rise - width_fall)}
