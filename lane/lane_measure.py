import numpy as np

import energy
import eye
import monitor
import prbs
import strobe_drift
from deck import PERIOD, START, UI, LaneError, crossings, vector
from lane_run import (ENERGY_BLOCKS, EYE_MIN_BITS, FIRST_WORD_BITS, MONITOR_WORD, REF_MIN_BITS, REF_MIN_DECIDED,
                      REF_SETTLE, SETTLE_BITS, SETTLE_CHECK_BITS, STROBE_SETTLE, WORD_BITS, WORD_LEAD)


def word_samples(bench, waves, words):
    """Instants just before each rising edge of wclk after the first, from the end of the settling time."""
    edges = crossings(vector(waves, "time"), vector(waves, "wclk"), bench.vdd / 2)
    samples = edges[1:] - WORD_LEAD
    samples = samples[samples > START + FIRST_WORD_BITS * UI][:words]
    if samples.size < words:
        raise LaneError(f"only {samples.size} of {words} words arrived before the end of the run")
    return samples


def sampled_bits(bench, waves, samples, nodes):
    moments = vector(waves, "time")
    levels = np.array([np.interp(samples, moments, vector(waves, node)) for node in nodes])
    return (levels > bench.vdd / 2).astype(int).T


def compare(bench, waves, words, name):
    """Word instants, received stream, alignment offset and error count (None when the stream does not align), and
    failures of one lane run."""
    samples = word_samples(bench, waves, words)
    stream = sampled_bits(bench, waves, samples, [f"w{bit}" for bit in range(WORD_BITS)]).reshape(-1)
    np.savetxt(bench.folder / f"{name}_received.txt", stream.reshape(-1, WORD_BITS), fmt="%d")
    try:
        offset, errors = prbs.align(stream, prbs.prbs7(prbs.PERIOD))
        print(f"note: the {name} run's stream matches the sent PRBS7 from bit {offset} of its period")
        return samples, stream, offset, errors, []
    except prbs.AlignmentError as error:
        for label, trial in (("inverted", 1 - stream), ("pair-swapped", stream.reshape(-1, 2)[:, ::-1].reshape(-1))):
            try:
                found = prbs.align(trial, prbs.prbs7(prbs.PERIOD))
                print(f"note: the {name} run's {label} stream would align with {found[1]} errors")
            except prbs.AlignmentError:
                pass
        return samples, stream, None, None, [f"{name} run: {error}"]


def first_sent_bit(offset, shift, first_sample, cursor):
    """Index of the sent bit that the first received bit holds.

    The received stream sits at PRBS7 phase offset and the sent bit n at phase n + shift, which fixes n modulo the
    period. The last bit of the first word was sampled before that word was, which picks the latest such n."""
    newest = int(np.floor((first_sample - START - cursor) / UI)) - (WORD_BITS - 1)
    return newest - (newest - (offset - shift)) % prbs.PERIOD


def monitor_check(bench, waves, samples, stream, first_bit, cursor, schedule):
    """Monitor errors, monitor bits whose outcome the code's rule fixes, the counts of each code, and the sent bit,
    code, even data decision and monitor decision of every monitor bit with a code in force, over the compared
    words."""
    if not set(MONITOR_WORD) <= set(bench.ports["lane"]):
        raise LaneError("the lane has no monitor words m0 to m3, so the monitor cannot be checked")
    words = samples.size
    monitor_words = sampled_bits(bench, waves, samples, MONITOR_WORD)
    np.savetxt(bench.folder / "monitor_received.txt", monitor_words, fmt="%d")
    sent = first_bit + WORD_BITS * np.arange(words)[:, None] + 2 * np.arange(len(MONITOR_WORD))[None, :]
    in_force = monitor.bit_codes(START + sent * UI + cursor, schedule, REF_SETTLE)
    errors, bits, counted = monitor.compare(stream.reshape(words, WORD_BITS), monitor_words, in_force)
    for _, code in schedule:
        count = counted.get(code, {"bits": 0, "decided": 0})
        if count["bits"] < REF_MIN_BITS or count["decided"] < REF_MIN_DECIDED:
            raise LaneError(f"reference code {code:+d} holds {count['bits']} monitor bits after its settle time, "
                            f"{count['decided']} of them fixed by its rule, against at least {REF_MIN_BITS} and "
                            f"{REF_MIN_DECIDED}")
    even = stream.reshape(words, WORD_BITS)[:, ::2]
    kept = [(int(sent[index]), int(in_force[index]), int(even[index]), int(monitor_words[index]))
            for index in np.ndindex(in_force.shape) if in_force[index] is not None]
    return errors, bits, counted, kept


def measure(bench, waves, victim, stop, words, cursor, schedule, shift, sample_delay):
    moments = vector(waves, "time")
    results, monitor_bits = {}, None
    samples, stream, offset, errors, failures = compare(bench, waves, words, "lane")
    results["prbs_bits"] = prbs.prbs_bits(stream)

    # monitor words against the data words, over the reference segments
    if offset is None:
        failures.append("the monitor check needs the data stream aligned")
    else:
        first_bit = first_sent_bit(offset, shift, samples[0], cursor)
        try:
            monitor_errors, decided, counted, monitor_bits = monitor_check(bench, waves, samples, stream, first_bit,
                                                                           cursor, schedule)
        except (LaneError, monitor.MonitorError) as error:
            failures.append(str(error))
        else:
            results["monitor_errors"] = monitor_errors
            results["monitor_bits"] = decided
            results["prbs_errors"] = errors + monitor_errors
            print("note: monitor bits compared " + ", ".join(f"{count['decided']} of {count['bits']} at code "
                                                                f"{code:+d} ({count['errors']} wrong)"
                                                                for code, count in counted.items())
                  + f"; the data words hold {errors} PRBS errors")

    # eyes over the bits sent after settling, each labelled by the bit whose main cursor it samples, both sides kept
    # to one range of bits. The slicer samples sample_delay after its clock's crossing, which the block runs measure.
    # The run may end before stop, where it pauses after the last word.
    end = min(stop, moments[-1])
    instants, labels = {}, {}
    for side, clock in (("even", "clk_e"), ("odd", "clk_o")):
        edges = crossings(moments, vector(waves, clock), bench.vdd / 2) + sample_delay
        index = np.rint((edges - START - cursor) / UI).astype(int)
        keep = (index >= SETTLE_BITS) & (index < victim.size) & (edges < end - 1.5 * UI)
        instants[side], labels[side] = edges[keep], index[keep]
    if min(labels[side].size for side in eye.SIDES) == 0:
        raise LaneError("no clock edge falls within the folded bits")
    last = min(labels[side].max() for side in eye.SIDES) + 1
    if last - SETTLE_BITS < EYE_MIN_BITS:
        failures.append(f"the eyes fold bits {SETTLE_BITS} to {last - 1} only, fewer than {EYE_MIN_BITS}")
    bits = {}
    for side in eye.SIDES:
        keep = labels[side] < last
        instants[side], bits[side] = instants[side][keep], victim[labels[side][keep]]
    waves_by_side = {"even": vector(waves, "sume_p") - vector(waves, "sume_n"),
                     "odd": vector(waves, "sumo_p") - vector(waves, "sumo_n")}
    eyes = eye.fold_eyes(moments, waves_by_side, instants, bits, UI)
    results["eye_height_mv"] = eye.eye_height_mv(eyes)
    results["eye_width_ui"] = eye.eye_width_ui(eyes, UI)
    results["sample_offset_ps"] = eye.sample_offset_ps(eyes)

    # clk_e phase over the same bits, and settled from the first of them
    window = START + cursor + (np.array([SETTLE_BITS, last]) - 0.5) * UI
    clock_edges = crossings(moments, vector(waves, "clk_e"), bench.vdd / 2) + sample_delay
    results["strobe_phase_drift_ps"] = 1e12 * strobe_drift.phase_drift(clock_edges, PERIOD, *window)
    failures += settle_check(clock_edges, cursor)

    segments = {side: eye.fold(moments, waves_by_side[side], instants[side], UI)[1] for side in eye.SIDES}
    np.savez_compressed(bench.folder / "eye.npz", offsets=eyes["even"][0], even=segments["even"], odd=segments["odd"],
                        even_bits=bits["even"], odd_bits=bits["odd"], ui=UI)

    results["energy_pj_per_bit"] = lane_energy(bench, waves, samples)
    for block in ENERGY_BLOCKS:
        results[f"energy_{block}_pj_per_bit"] = lane_energy(bench, waves, samples, (block,))
    return results, failures, (SETTLE_BITS, int(last)), (samples, offset), monitor_bits


def settle_check(clock_edges, cursor):
    """Failures when clk_e still moves over the first folded bits, which would put the eye on a lane not settled."""
    window = START + cursor + (np.array([SETTLE_BITS, SETTLE_BITS + SETTLE_CHECK_BITS]) - 0.5) * UI
    try:
        spread = strobe_drift.phase_drift(clock_edges, PERIOD, *window)
    except ValueError as error:
        return [f"clk_e over the first folded bits: {error}"]
    if spread > STROBE_SETTLE:
        return [f"clk_e moves by {1e12 * spread:.2f} ps over bits {SETTLE_BITS} to {SETTLE_BITS + SETTLE_CHECK_BITS - 1}, "
                f"more than {1e12 * STROBE_SETTLE:g} ps, so the lane has not settled before the first folded bit"]
    return []


def lane_energy(bench, waves, samples, blocks=tuple(ENERGY_BLOCKS)):
    """Energy over the compared words drawn by the given blocks, the bench's own supplies left out.

    ngspice gives a source's current from its positive node through the source, so a supply that delivers
    current shows a negative i(v...)."""
    time = vector(waves, "time")
    drawn = {rail: np.zeros_like(time) for rail in ("vdd", "vddq", "iref")}
    for block in blocks:
        for name, rail in ENERGY_BLOCKS[block]:
            drawn[rail] = drawn[rail] - vector(waves, name)
    volts = {"vdd": bench.vdd, "vddq": bench.vddq, "iref": bench.vdd}
    return energy.energy_pj_per_bit(time, drawn, volts, samples[0] - WORD_BITS * UI, samples[-1],
                                    WORD_BITS * samples.size)
