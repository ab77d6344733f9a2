import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import lane_measure  # noqa: E402
import lane_run  # noqa: E402
from lane_waves import edge_wave  # noqa: E402

UI = deck.UI
WORDS = 16
BENCH = SimpleNamespace(vdd=1.8)
CURSOR = 1.38e-9


class Recorder:
    """Takes the deck that run_lane writes instead of running ngspice."""
    vdd = 1.8
    vddq = 1.8

    def __init__(self):
        self.bench = deck.Bench.__new__(deck.Bench)
        self.bench.vdd, self.bench.vddq = self.vdd, self.vddq
        self.bench.ports = {"lane": ["d_even", "rb", "wclk", "vdd", "vss"]}
        self.bench.simulate = self.simulate

    def simulate(self, name, body, control):
        self.body, self.control = body, control


def written(aggressors=True):
    recorder = Recorder()
    chosen = {"tap": 11, "strobe": 77, "ref": 62, "shifts": (14, 94, 61)}
    schedule = lane_run.reference_schedule(62, CURSOR)
    victim, stop = lane_run.run_lane(recorder.bench, "lane", 1.27, chosen, schedule, WORDS, aggressors)
    return recorder, victim, stop


def pause_time(control):
    return float(re.search(r"stop when time > (\S+)", "\n".join(control)).group(1))


def word_clock(phase, stop):
    """wclk rising every word from phase after START, high for half a word, sampled every 2 ps."""
    time = np.arange(0, stop, 2e-12)
    rises = deck.START + phase + lane_run.WORD_BITS * UI * np.arange(int(stop / (8 * UI)) + 1)
    return time, edge_wave(time, rises, rises + 4 * UI)


def halted(time, wave, pause, level):
    """The run as ngspice pauses it: after the pause instant, at the next point below the level, then at the next
    point above it."""
    index = np.searchsorted(time, pause, side="right")
    index += np.argmax(wave[index:] < level)
    index += np.argmax(wave[index:] > level)
    return time[: index + 1], wave[: index + 1]


@pytest.mark.parametrize("phase", np.linspace(0.05, 7.95, 17) * UI)
def test_halted_run_holds_every_word_at_every_phase(phase):
    recorder, _, stop = written()
    pause = pause_time(recorder.control)
    time, wave = word_clock(phase, stop)
    whole = lane_measure.word_samples(BENCH, {"time": time, "wclk": wave}, WORDS)
    short_time, short_wave = halted(time, wave, pause, 0.9)
    found = lane_measure.word_samples(BENCH, {"time": short_time, "wclk": short_wave}, WORDS)
    assert found == pytest.approx(whole, abs=1e-15)

    # the run stops at the edge just after the last word, within a bit of it, and never past the bound
    assert found[-1] < short_time[-1] < found[-1] + lane_run.WORD_LEAD + UI
    assert short_time[-1] < stop


def test_pause_lies_a_word_before_the_last_word_at_the_latest_phase():
    recorder, victim, stop = written()
    pause = pause_time(recorder.control)
    latest = deck.START + (lane_run.FIRST_WORD_BITS + lane_run.WORD_BITS * WORDS) * UI
    assert latest - pause == pytest.approx(lane_run.WORD_BITS * UI - lane_run.WORD_LEAD, rel=1e-9)
    assert stop == pytest.approx(latest + lane_run.TAIL_BITS * UI, rel=1e-9)
    assert victim.size == lane_run.lane_bits(WORDS)


def test_pause_waits_for_a_fall_then_a_rise_of_wclk():
    recorder, _, _ = written()
    steps = [line for line in recorder.control if line.startswith(("stop", "tran", "resume", "delete", "write"))]
    assert [line.split()[0] for line in steps] == ["stop", "tran", "delete", "stop", "resume", "delete", "stop",
                                                   "resume", "write"]
    assert "v(wclk) < 0.9000" in steps[3] and "v(wclk) > 0.9000" in steps[6]


def test_quiet_aggressors_hold_high():
    recorder, _, _ = written(aggressors=False)
    sources = {line.split()[0]: line for line in recorder.body}
    for name in ("va_even", "va_odd", "vb_even", "vb_odd"):
        levels = sources[name].split("pwl(")[1].rstrip(")").split()[1::2]
        assert levels == ["0", "0", "1.8"]


def clock_edges(settle_tau, step=20e-12, count=160):
    """clk_e edges from the first period on, the phase off by step exp(-t / tau) while it settles."""
    moments = deck.CLOCK_START + 3e-9 + deck.PERIOD * np.arange(count)
    return moments + step * np.exp(-(moments - moments[0]) / settle_tau)


def test_settled_clock_passes():
    assert lane_measure.settle_check(clock_edges(2e-9), CURSOR) == []


def test_clock_still_settling_fails():
    failures = lane_measure.settle_check(clock_edges(8e-9), CURSOR)
    assert len(failures) == 1 and "has not settled" in failures[0]


def test_settle_limit_catches_twice_the_allowed_spread():
    # a phase ramp of twice the limit across the checked bits fails, and half of it passes
    moments = deck.CLOCK_START + 3e-9 + deck.PERIOD * np.arange(160)
    window = deck.START + CURSOR + (lane_run.SETTLE_BITS + np.array([0, lane_run.SETTLE_CHECK_BITS])) * UI
    ramp = np.clip((moments - window[0]) / (window[1] - window[0]), 0, 1)
    assert lane_measure.settle_check(moments + 2 * lane_run.STROBE_SETTLE * (1 - ramp), CURSOR)
    assert lane_measure.settle_check(moments + 0.5 * lane_run.STROBE_SETTLE * (1 - ramp), CURSOR) == []


def test_missing_clock_edge_fails_the_settle_check():
    edges = clock_edges(2e-9)
    first = np.searchsorted(edges, deck.START + CURSOR + lane_run.SETTLE_BITS * UI)
    failures = lane_measure.settle_check(np.delete(edges, first + 2), CURSOR)
    assert len(failures) == 1 and "missing or doubled" in failures[0]


def test_no_clock_fails_the_settle_check():
    assert lane_measure.settle_check(np.array([]), CURSOR)
