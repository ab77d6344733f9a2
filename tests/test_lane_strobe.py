import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import strobe  # noqa: E402
from lane_decks import Written, cells, deck_bench  # noqa: E402
from lane_waves import Waves, edge_wave  # noqa: E402

PERIOD = deck.PERIOD
COARSE = 124e-12
FINE = 15e-12


def separable(code):
    return 3.0e-9 + COARSE * (code // 8) + FINE * (code % 8)


def phases(delay=separable, codes=None):
    """Phases of clk_e that a line of the given delays shows at the sweep's codes."""
    codes = [code for code, _, _ in strobe.sweep_schedule()] if codes is None else codes
    return {code: delay(code) % PERIOD for code in codes}


def taps(step=COARSE):
    return step * (np.arange(strobe.COARSE_TAPS) - strobe.STROBE_REFERENCE // 8)


def test_strobe_table_from_taps_and_fine_bits():
    delays, residual = strobe.strobe_relative(phases(), taps())
    expected = [separable(code) - separable(strobe.STROBE_REFERENCE) for code in range(128)]
    assert np.allclose(delays, expected, rtol=0, atol=1e-16)
    assert residual == pytest.approx(0, abs=1e-16)


def test_table_spans_more_than_a_period():
    delays, _ = strobe.strobe_relative(phases(), taps())
    assert delays[127] - delays[0] == pytest.approx(15 * COARSE + 7 * FINE, abs=1e-16)
    assert delays[127] - delays[0] > PERIOD


def test_fine_steps_unlike_the_reference_tap_fail_with_the_residual():
    def uneven(code):
        return separable(code) + (9e-12 if code % 8 == 7 and code // 8 != 8 else 0.0)

    with pytest.raises(deck.LaneError, match=r"strobe code 7 .* residual of \+9.00 ps"):
        strobe.strobe_relative(phases(uneven), taps())


def test_tap_unlike_the_others_fails_with_the_residual():
    def slow_top(code):
        return separable(code) + (-9e-12 if code >= 120 else 0.0)

    with pytest.raises(deck.LaneError, match=r"strobe code 127 .* residual of -9.00 ps"):
        strobe.strobe_relative(phases(slow_top), taps())


def test_small_residual_is_kept_and_measured_code_used():
    def slightly(code):
        return separable(code) + (2e-12 if code == 63 else 0.0)

    delays, residual = strobe.strobe_relative(phases(slightly), taps())
    assert residual == pytest.approx(2e-12, abs=1e-16)
    assert delays[63] - delays[62] == pytest.approx(FINE + 2e-12, abs=1e-16)


def test_code_not_taken_fails():
    found = phases()
    found[127] = found[8]
    with pytest.raises(deck.LaneError, match="strobe code 127"):
        strobe.strobe_relative(found, taps())


def test_falling_fine_step_fails():
    found = phases()
    found[66] = found[64] - 5e-12
    with pytest.raises(deck.LaneError, match="strobe code 66 moved clk_e by -20.00 ps from code 65"):
        strobe.strobe_relative(found, taps())


def test_taps_out_of_order_fail():
    order = taps()
    order[[3, 4]] = order[[4, 3]]
    with pytest.raises(deck.LaneError, match="do not rise"):
        strobe.strobe_relative(phases(), order)


def test_strobe_table_with_a_code_missing_fails():
    found = phases()
    del found[68]
    with pytest.raises(deck.LaneError, match="no phase for code 68"):
        strobe.strobe_relative(found, taps())


def line_taps(first=1.0e-9, count=12, step=COARSE, jitter=None):
    """Rising edges of every tap for count periods, tap k a coarse step after tap k - 1."""
    launches = first + PERIOD * np.arange(count)
    edges = [launches + step * (k + 1) for k in range(strobe.COARSE_TAPS)]
    if jitter is not None:
        edges[jitter] = edges[jitter] + 1e-12 * np.arange(count)
    return edges


def test_tap_delays_known_answer():
    found = strobe.tap_delays(line_taps(), 8, 10e-9)
    assert np.allclose(found, taps(), rtol=0, atol=1e-16)


def test_tap_delays_pair_across_period_boundaries():
    # tap 15 rises after the next launch's tap 0 does, which pairing by order of edges would get wrong
    found = strobe.tap_delays(line_taps(step=160e-12), 8, 10e-9)
    assert found[15] - found[0] == pytest.approx(15 * 160e-12, abs=1e-16)


def test_moving_taps_fail():
    with pytest.raises(deck.LaneError, match="still moved"):
        strobe.tap_delays(line_taps(jitter=12), 8, 10e-9)


def test_missing_tap_edges_fail():
    edges = line_taps()
    edges[11] = edges[11][:3]
    with pytest.raises(deck.LaneError, match="tap 11 of the delay line rose nowhere"):
        strobe.tap_delays(edges, 8, 10e-9)


def sweep_edges(delay, lag_periods=1.0):
    """Rising clk_e edges of the sweep, the line passing each code's edges from lag_periods after its start on."""
    schedule = strobe.sweep_schedule()
    stop = schedule[-1][1] + schedule[-1][2]
    launches = deck.CLOCK_START + PERIOD * np.arange(int(stop / PERIOD) + 6)
    switches = [0.0, *(start + lag_periods * PERIOD for _, start, _ in schedule[1:]), np.inf]
    edges = []
    for (code, _, _), begin, end in zip(schedule, switches[:-1], switches[1:]):
        times = launches + delay(code)
        edges += list(times[(times >= begin) & (times < end)])
    return np.array(edges), schedule


def test_sweep_phases_known_answer():
    edges, schedule = sweep_edges(separable)
    found = {code: strobe.code_phase(edges, code, start, dwell) for code, start, dwell in schedule}
    assert found == pytest.approx(phases(), abs=1e-16)


def test_code_not_taken_within_dwell_fails():
    edges, schedule = sweep_edges(separable, 1000)
    found = {code: strobe.code_phase(edges, code, start, dwell) for code, start, dwell in schedule}
    with pytest.raises(deck.LaneError, match="strobe code 65 moved clk_e by 0.00 ps from code 64"):
        strobe.strobe_relative(found, taps())


def test_unsettled_code_fails():
    edges, schedule = sweep_edges(separable)
    code, start, dwell = schedule[3]
    last = np.flatnonzero(edges < start + dwell)[-1]
    edges[last] += 2e-12
    with pytest.raises(deck.LaneError, match=f"end of strobe code {code}"):
        strobe.code_phase(edges, code, start, dwell)


def test_missing_edges_fail():
    edges, schedule = sweep_edges(separable)
    code, start, dwell = schedule[5]
    inside = (edges >= start) & (edges < start + dwell)
    with pytest.raises(deck.LaneError, match=f"strobe code {code} gave"):
        strobe.code_phase(edges[~inside], code, start, dwell)


LAUNCH = 1.75e-9
CHAIN_HOPS = (250e-12, 120e-12, *([124e-12] * 8), 300e-12, 350e-12, 150e-12)


def strobe_path(taken=0, lost=(), extra=(), count=strobe.STROBE_REFERENCE_PERIODS, hops=CHAIN_HOPS):
    """Pad edges and the edges of each node from the receiver output to clk_e, for launches from LAUNCH.

    The pads lag each launch by 900 ps. Until the launch numbered taken, the tap mux passes tap 0, eight coarse
    steps early, and lost and extra name clk_e edges (by launch) dropped or doubled."""
    launches = LAUNCH + PERIOD * np.arange(count)
    pads = launches + 900e-12
    chain, edge = [], pads
    for hop in hops:
        edge = edge + hop
        chain.append(edge)
    early = np.where(np.arange(count) < taken, -8 * 124e-12, 0.0)
    for k in range(len(hops) - 3, len(hops)):
        chain[k] = chain[k] + early
    clk_e = [time for n, time in enumerate(chain[-1]) if n not in lost]
    clk_e += [chain[-1][n] + 40e-12 for n in extra]
    chain[-1] = np.sort(np.array(clk_e))
    return pads, chain


def test_reference_delay_beyond_a_period():
    pads, chain = strobe_path()
    delay, drift, lost = strobe.reference_delay(pads, chain, LAUNCH)
    assert delay == pytest.approx(900e-12 + sum(CHAIN_HOPS), abs=1e-16)
    assert delay > 2 * PERIOD
    assert drift == pytest.approx(0, abs=1e-16)
    assert lost == 0


def test_reference_with_the_first_edge_lost():
    pads, chain = strobe_path(lost=(0,))
    delay, _, lost = strobe.reference_delay(pads, chain, LAUNCH)
    assert delay == pytest.approx(900e-12 + sum(CHAIN_HOPS), abs=1e-16)
    assert lost == 1


def test_reference_with_an_extra_edge():
    pads, chain = strobe_path(extra=(1,))
    delay, _, lost = strobe.reference_delay(pads, chain, LAUNCH)
    assert delay == pytest.approx(900e-12 + sum(CHAIN_HOPS), abs=1e-16)
    assert lost == -1


def test_reference_delay_after_a_late_code_change():
    # the line takes the code at the fourth launch, so a gap of nearly two periods opens in clk_e
    pads, chain = strobe_path(taken=3)
    delay, drift, lost = strobe.reference_delay(pads, chain, LAUNCH)
    assert delay == pytest.approx(900e-12 + sum(CHAIN_HOPS), abs=1e-16)
    assert drift == pytest.approx(0, abs=1e-16)
    assert lost == 0


def test_unsettled_reference_fails():
    pads, chain = strobe_path()
    chain[-1] = chain[-1] + 6e-12 * np.arange(chain[-1].size)
    with pytest.raises(deck.LaneError, match="end of the reference run"):
        strobe.reference_delay(pads, chain, LAUNCH)


def test_reference_without_edges_fails():
    pads, chain = strobe_path()
    chain[-1] = chain[-1][:1]
    with pytest.raises(deck.LaneError, match="clk_e rose 1 times"):
        strobe.reference_delay(pads, chain, LAUNCH)


def test_reference_with_a_hop_beyond_half_a_period_fails():
    pads, chain = strobe_path(hops=(*CHAIN_HOPS[:-1], 700e-12))
    with pytest.raises(deck.LaneError, match="could not be traced"):
        strobe.reference_delay(pads, chain, LAUNCH)


def test_reference_with_irregular_pads_fails():
    pads, chain = strobe_path()
    with pytest.raises(deck.LaneError, match="pads crossed"):
        strobe.reference_delay(np.delete(pads, 4), chain, LAUNCH)


def test_clk_o_offset_after_clk_e():
    time = np.arange(0, 12 * deck.PERIOD, 1e-12)
    rises = 0.3e-9 + deck.PERIOD * np.arange(10)
    waves = {"time": time, "clk_e": edge_wave(time, rises, rises + deck.UI),
             "clk_o": edge_wave(time, rises + deck.UI + 7e-12, rises + deck.PERIOD + 7e-12)}
    assert strobe.clk_o_offset(Waves(waves)) == pytest.approx(deck.UI + 7e-12, abs=0.5e-12)

    # clk_o in phase with clk_e is a swapped or stuck split
    waves["clk_o"] = waves["clk_e"]
    with pytest.raises(deck.LaneError):
        strobe.clk_o_offset(Waves(waves))


def test_fine_step_of_the_trained_group():
    table = 1e-9 + 80e-12 * (np.arange(128) // 8) + 10e-12 * (np.arange(128) % 8)
    assert strobe.fine_step(table, 73) == pytest.approx(10e-12)
    assert strobe.fine_step(table, 127) == pytest.approx(10e-12)
    table[72:80] = table[72]
    with pytest.raises(deck.LaneError):
        strobe.fine_step(table, 75)


def test_reference_run_loads_the_clocks_with_the_deserialisers_clock_pins(tmp_path, monkeypatch):
    bench, written = deck_bench(tmp_path, monkeypatch)
    with pytest.raises(Written):
        strobe.strobe_reference(bench)
    body = written["reference"][0]
    assert f".include {strobe.CLOCK_LOADS}" in body
    assert {"deser28_clocks", "deser_monitor_clocks"} <= set(cells(body))
    assert not {"deser28", "deser_monitor"} & set(cells(body))
    ports = deck.subckt_ports([strobe.CLOCK_LOADS])
    for line in body:
        if line.startswith("x") and line.split()[-1] in ports:
            assert len(line.split()) - 2 == len(ports[line.split()[-1]])


def test_reference_run_without_the_clock_loads_fails(tmp_path, monkeypatch):
    bench, _ = deck_bench(tmp_path, monkeypatch)
    monkeypatch.setattr(strobe, "CLOCK_LOADS", tmp_path / "missing.spice")
    with pytest.raises(deck.LaneError, match="clock loads"):
        strobe.strobe_reference(bench)


def test_fine_codes_that_turn_a_bit_off_are_held_longer():
    dwells = {code: round(dwell / PERIOD) for code, _, dwell in strobe.sweep_schedule()}
    assert [dwells[code] for code in strobe.STROBE_FINE_CODES] == [3, 4, 3, 4, 3, 4, 3]
    assert [dwells[code] for code in strobe.STROBE_CHECKS] == [6, 5, 5, 5]
