import numpy as np

from deck import EDGE, IREF, SPICE_OPTIONS, START, TAP_BITS, UI, LaneError, crossings, vector

# a 7 ps largest step moved the cursor by 0.17 ps and the written shapes by at most 0.7 mV against 5 ps, below the
# summer's noise, and cost 25% less; 10 ps moved them by 0.64 ps and 2.2 mV
STEP = 7e-12
PULSE_STEP = 5e-12

# an absolute tolerance of 1 nA and 100 uV takes a tenth of the iterations and moved the responses by 0.1 mV,
# where a 6.8 ps ceiling moved them by 0.26 mV
PULSE_OPTIONS = (*SPICE_OPTIONS, "option abstol=1e-9 vntol=1e-4")

# pulse response, in bits, with an isolated one and then a run of ones
PULSE_ISOLATED = 6
PULSE_RUN = 12
PULSE_RUN_LENGTH = 6
PULSE_SPAN = 22
AGGRESSOR_ISOLATED = 12


def pulse_response(bench, vref, crosstalk=False, shapes=None, balance=None):
    """Summer output for an isolated one and a run of ones on the victim, tap at code 0, slicers idle.

    With crosstalk, each aggressor then sends an isolated one for the link model, and shapes, when given, receives
    the responses on a PULSE_STEP grid, at the summer's output and at the pad, and both levels with every bit zero.
    For the aggressors VREF moves to balance, the pad's level with every bit zero, so that the summer passes their
    crosstalk in its linear range."""
    count = PULSE_SPAN + (2 * PULSE_SPAN if crosstalk else 0)
    patterns = [np.zeros(count, dtype=int) for _ in range(3)]
    patterns[0][PULSE_ISOLATED] = 1
    patterns[0][PULSE_RUN:PULSE_RUN + PULSE_RUN_LENGTH] = 1
    aggressor_bits = (PULSE_SPAN + AGGRESSOR_ISOLATED, 2 * PULSE_SPAN + AGGRESSOR_ISOLATED)
    if crosstalk:
        patterns[1][aggressor_bits[0]] = 1
        patterns[2][aggressor_bits[1]] = 1
    references = bench.vref(vref)
    if crosstalk and balance is not None:
        switch = START + (PULSE_RUN + 2 * PULSE_RUN_LENGTH + 1) * UI
        references[0] = (f"vvref vref_src 0 pwl(0 {vref:.6f} {switch - EDGE / 2:.5e} {vref:.6f} "
                         f"{switch + EDGE / 2:.5e} {balance:.6f})")
    body = bench.supplies() + [f"iiref iref_supply iref {IREF}", *references, *bench.clock()]
    body += bench.data("d", patterns[0]) + bench.data("a", patterns[1]) + bench.data("b", patterns[2])
    body += bench.level("clk_e", False) + bench.level("clk_o", False) + bench.code("t", 0, TAP_BITS)
    body += [*bench.reference_code("dq_link"), bench.instance("dq", "dq_link", vdd_tx="vdd")]
    # with crosstalk the run ends a UI after the last aggressor's window
    window = PULSE_RUN - PULSE_ISOLATED
    stop = START + (aggressor_bits[1] + window + 1 if crosstalk else count) * UI
    nodes = "v(sume_p) v(sume_n) v(pad)"
    control = [f"save {nodes}", f"tran {STEP:.1e} {stop:.4e}", f"write pulse.raw {nodes}"]
    bench.simulate("pulse", body, control, PULSE_OPTIONS)
    waves = bench.read("pulse")
    grid = np.arange(0, stop, 1e-12)
    summed = np.interp(grid, vector(waves, "time"), vector(waves, "sume_p") - vector(waves, "sume_n"))
    pad = np.interp(grid, vector(waves, "time"), vector(waves, "pad"))

    def response(wave, bit):
        launch = START + bit * UI
        baseline = wave[(grid > launch - 2 * UI) & (grid <= launch)].mean()
        inside = (grid >= launch) & (grid < launch + window * UI)
        return grid[inside] - launch, wave[inside] - baseline

    # the summer limits, so the eye centre is taken midway between the threshold crossings of the isolated one
    delay, victim = response(summed, PULSE_ISOLATED)
    absolute = summed[(grid >= START + PULSE_ISOLATED * UI)][:delay.size]
    rises = crossings(delay, absolute, 0.0)
    falls = crossings(delay, absolute, 0.0, rising=False)
    if victim.max() <= 0.02 or rises.size == 0 or falls[falls > rises[0]].size == 0:
        raise LaneError(f"the isolated one peaks at {1e3 * victim.max():.1f} mV over its baseline and never crosses the "
                        "threshold, so the data path is broken or inverted")
    cursor = (rises[0] + falls[falls > rises[0]][0]) / 2

    def level(bit, offset=0.0):
        return float(np.interp(START + bit * UI + cursor + offset, grid, summed))

    # the first post-cursor as the summer passes it, from ones and zeros after each other value
    after_zero = level(PULSE_RUN)
    after_one = level(PULSE_RUN + 1)
    zero_after_one = level(PULSE_RUN + PULSE_RUN_LENGTH)
    zero_after_zero = level(PULSE_RUN + PULSE_RUN_LENGTH + 1)
    post = ((after_one - after_zero) + (zero_after_one - zero_after_zero)) / 2

    columns = [delay, victim, np.interp(delay, *response(pad, PULSE_ISOLATED))]
    names = ["delay_s", "summer_v", "pad_v"]
    if crosstalk:
        # the pad still creeps on the victim's long tail, so each aggressor's baseline is the line through its
        # levels before the one and at the end of its window, where the crosstalk has died away
        def detrended(source, bit):
            moments, wave = response(source, bit)
            wave = np.interp(delay, moments, wave)
            tail = wave[delay >= delay[-1] - UI].mean()
            return wave - tail * (delay + UI) / (delay[-1] + UI / 2)

        for side, bit in zip("ab", aggressor_bits):
            columns.append(detrended(summed, bit))
            if shapes is not None:
                shapes[f"pad_aggressor_{side}_v"] = detrended(pad, bit)[::int(round(PULSE_STEP / 1e-12))]
            names.append(f"summer_aggressor_{side}_v")
    np.savetxt(bench.folder / "pulse.csv", np.column_stack(columns)[::5], delimiter=",", fmt="%.6e",
               header=",".join(names), comments="")
    if shapes is not None:
        launch = START + PULSE_ISOLATED * UI
        shapes["summer_zero_v"] = float(summed[(grid > launch - 2 * UI) & (grid <= launch)].mean())
        shapes["pad_zero_v"] = float(pad[(grid > launch - 2 * UI) & (grid <= launch)].mean())
        for name, column in zip(names[1:], columns[1:]):
            shapes[name] = column[::int(round(PULSE_STEP / 1e-12))]
    return {"cursor_ps": 1e12 * cursor, "h0_mv": 1e3 * float(np.interp(cursor, delay, victim)), "h1_mv": 1e3 * post,
            "h1_pulse_mv": 1e3 * float(np.interp(cursor + UI, delay, victim)),
            "hm1_mv": 1e3 * float(np.interp(cursor - UI, delay, victim))}
