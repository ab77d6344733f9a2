import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import lane_measure  # noqa: E402
import lane_run  # noqa: E402
import monitor  # noqa: E402
import prbs  # noqa: E402

WORDS = 16
UI = deck.UI
CURSOR = 1.4e-9
STEP_V = 3.6e-3
TRAINED = 96
SHIFT = (47 * lane_run.LANE_DQ) % prbs.PERIOD


def summer_levels(bits, rng):
    """Summer output at each bit's sampling instant: ones about the trained level, zeros about its negative, each
    spread by residual ISI."""
    level = TRAINED * STEP_V
    return np.where(bits == 1, level, -level) + rng.uniform(-0.06, 0.06, bits.size)


def lane_words(first, schedule, settle=lane_run.REF_SETTLE, lag=0.0, swapped=False, seed=3):
    """Data words from the first sent bit on, the monitor's words for the schedule's codes, and the reference code
    in force at each monitor bit. The monitor's threshold is the code's times STEP_V (of the other sign when
    swapped), and for lag after each change it stays at the previous code's."""
    rng = np.random.default_rng(seed)
    bits = prbs.prbs7(first + 8 * WORDS, SHIFT)
    sent = first + 8 * np.arange(WORDS)[:, None] + 2 * np.arange(4)[None, :]
    times = deck.START + sent * UI + CURSOR
    levels = summer_levels(bits, rng)[sent]
    moments = np.array([moment for moment, _ in schedule])
    codes = np.array([code for _, code in schedule])
    index = np.searchsorted(moments, times, side="right") - 1
    lagging = (index > 0) & (times - moments[index] < lag)
    applied = np.where(lagging, codes[np.maximum(index - 1, 0)], codes[index])
    threshold = (-1 if swapped else 1) * applied * STEP_V
    monitor_words = (levels > threshold).astype(int)
    data = bits[first:first + 8 * WORDS].reshape(WORDS, 8)
    return data, monitor_words, monitor.bit_codes(times, schedule, settle)


def test_right_monitor_has_no_errors_and_every_code_is_checked():
    schedule = lane_run.reference_schedule(TRAINED, CURSOR)
    data, words, codes = lane_words(17, schedule)
    errors, decided, counted = monitor.compare(data, words, codes)
    assert errors == 0
    assert sorted(counted) == sorted(lane_run.reference_codes(TRAINED))
    assert decided == sum(count["decided"] for count in counted.values()) > 20
    assert all(count["decided"] >= lane_run.REF_MIN_DECIDED for count in counted.values())


def test_swapped_reference_gives_errors_of_both_kinds():
    schedule = lane_run.reference_schedule(TRAINED, CURSOR)
    data, words, codes = lane_words(17, schedule, swapped=True)
    errors, _, counted = monitor.compare(data, words, codes)
    assert errors >= 10
    assert any(count["errors"] for code, count in counted.items() if code > 0)
    assert any(count["errors"] for code, count in counted.items() if code < 0)


def test_lagging_reference_gives_errors():
    # the threshold keeps the previous code for 5 ns after each change, against a settle time of 1 ns
    schedule = lane_run.reference_schedule(TRAINED, CURSOR)
    data, words, codes = lane_words(17, schedule, lag=5e-9)
    errors, _, counted = monitor.compare(data, words, codes)
    assert errors >= 2
    assert counted[TRAINED]["errors"] == 0
    assert sum(count["errors"] for code, count in counted.items() if code != TRAINED) == errors

    # a lag within the settle time is not counted
    data, words, codes = lane_words(17, schedule, lag=0.8 * lane_run.REF_SETTLE)
    assert monitor.compare(data, words, codes)[0] == 0


@pytest.mark.parametrize("settle", [lane_run.REF_SETTLE, 2e-9])
@pytest.mark.parametrize("first", range(0, 21))
def test_schedule_keeps_enough_bits_at_every_word_phase(first, settle):
    schedule = lane_run.reference_schedule(TRAINED, CURSOR)
    data, words, codes = lane_words(first, schedule, settle=settle)
    _, _, counted = monitor.compare(data, words, codes)
    assert len(counted) == 6
    for code, count in counted.items():
        assert count["bits"] >= 7, code
        assert count["decided"] >= 2, code
    assert min(count["bits"] for count in counted.values()) >= lane_run.REF_MIN_BITS
    assert min(count["decided"] for count in counted.values()) >= lane_run.REF_MIN_DECIDED


def test_reference_codes_alternate_in_sign():
    assert lane_run.reference_codes(96) == [96, -96, 98, -98, 94, -94]
    assert lane_run.reference_codes(-40) == [-40, 40, -42, 42, -38, 38]
    assert lane_run.reference_codes(126) == [126, -126, 127, -127, 124, -124]
    assert lane_run.reference_codes(2) == [2, -2, 4, -4, 1, -1]
    schedule = lane_run.reference_schedule(96, CURSOR)
    moments = [moment for moment, _ in schedule]
    assert moments[0] == 0
    assert moments[1] == pytest.approx(deck.START + lane_run.REF_FIRST_CHANGE_BITS * UI + CURSOR - UI / 2)
    assert all(later - earlier == pytest.approx(lane_run.REF_SEGMENT_BITS * UI)
               for earlier, later in zip(moments[1:], moments[2:]))


def test_rule_of_each_code():
    even = np.array([0, 1, 0, 1])
    assert list(monitor.wrong(even, np.array([1, 1, 0, 0]), 40)) == [True, False, False, False]
    assert list(monitor.wrong(even, np.array([1, 1, 0, 0]), -40)) == [False, False, False, True]
    assert list(monitor.wrong(even, np.array([1, 1, 0, 0]), 0)) == [True, False, False, True]
    assert list(monitor.wrong(even, np.array([0, 0, 0, 1]), 127)) == [False, False, False, True]
    assert list(monitor.decided(even, 40)) == [True, False, True, False]
    assert list(monitor.decided(even, -40)) == [False, True, False, True]
    assert list(monitor.decided(even, -127)) == [True] * 4


def test_monitor_on_the_odd_bits_gives_errors():
    data = prbs.prbs7(8 * WORDS, 5).reshape(-1, 8)
    codes = np.zeros((WORDS, 4), dtype=object)
    errors, decided, _ = monitor.compare(data, data[:, 1::2], codes)
    assert errors == np.count_nonzero(data[:, 1::2] != data[:, ::2]) > 10
    assert decided == 4 * WORDS


def test_unequal_counts_fail_both_orders():
    data = prbs.prbs7(32, 5).reshape(4, 8)
    words = data[:, ::2]
    codes = np.zeros((4, 4), dtype=object)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data[:3], words, codes)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words[:3], codes)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words, codes[:3])


def test_garbled_words_fail():
    data = prbs.prbs7(16, 5).reshape(2, 8)
    words = data[:, ::2]
    codes = np.zeros((2, 4), dtype=object)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words * 2, codes)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data[:, :6], words, codes)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words, np.full((2, 4), 128, dtype=object))
    with pytest.raises(monitor.MonitorError):
        monitor.decided(np.zeros(4), -128)


def test_bits_within_the_settle_time_are_not_compared():
    times = 8 * np.arange(3)[:, None] + 2 * np.arange(4)[None, :]
    changes = [(0.0, 50), (9.5, -50), (19.5, 54)]
    assert monitor.bit_codes(times, changes, 0.0).tolist() == [[50] * 4, [50, -50, -50, -50], [-50, -50, 54, 54]]
    assert monitor.bit_codes(times, changes, 1.0).tolist() == [[50] * 4, [50, None, -50, -50],
                                                              [-50, -50, None, 54]]


def test_unordered_changes_or_garbled_times_fail():
    times = np.zeros((1, 4))
    with pytest.raises(monitor.MonitorError):
        monitor.bit_codes(times, [(0.0, 1), (5.0, 0), (3.0, 127)], 0.0)
    with pytest.raises(monitor.MonitorError):
        monitor.bit_codes(np.zeros((1, 3)), [(0.0, 1)], 0.0)
    with pytest.raises(monitor.MonitorError):
        monitor.bit_codes(np.full((1, 4), np.nan), [(0.0, 1)], 0.0)


def test_first_sent_bit():
    # bit 20 was sent at PRBS phase 20 + 14 and is the first received bit, whose word was sampled late enough
    cursor = 1.4e-9
    sample = deck.START + (20 + 7) * deck.UI + cursor + 3.5 * deck.UI
    assert lane_measure.first_sent_bit((20 + 14) % 127, 14, sample, cursor) == 20
    assert lane_measure.first_sent_bit((20 + 14) % 127, 14, sample + 40 * deck.UI, cursor) == 20
    assert lane_measure.first_sent_bit((23 + 14) % 127, 14, sample, cursor) == 23
    assert lane_measure.first_sent_bit((24 + 14) % 127, 14, sample, cursor) == 24 - 127
