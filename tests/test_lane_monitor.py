import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import lane  # noqa: E402
import monitor  # noqa: E402
import prbs  # noqa: E402

WORDS = 16


def streams(codes, rng=np.random.default_rng(7)):
    """Data words and the monitor words that a correct monitor gives at each word's code."""
    data = prbs.prbs7(8 * len(codes), 5).reshape(-1, 8)
    even = data[:, ::2]
    words = []
    for index, code in enumerate(codes):
        if code == 0:
            words.append(even[index])
        elif code == 127:
            words.append(np.zeros(4, dtype=int))
        elif code == -127:
            words.append(np.ones(4, dtype=int))
        elif code > 0:
            words.append(even[index] & rng.integers(0, 2, 4))
        else:
            words.append(even[index] | rng.integers(0, 2, 4))
    return data, np.array(words)


CODES = [40] * 4 + [None] + [0] * 3 + [None] + [127] * 3 + [None] + [-127] * 3


def test_right_monitor_has_no_errors():
    data, words = streams([0 if code is None else code for code in CODES])
    errors, bits, counted = monitor.compare(data, words, CODES)
    assert errors == 0
    assert bits == 4 * 13
    assert counted == {40: 4, 0: 3, 127: 3, -127: 3}


def test_full_scale_segments_swapped_give_errors():
    # a reference DAC with its outputs swapped moves the threshold the other way
    swapped = [None if code is None else -code for code in CODES]
    data, words = streams([0 if code is None else code for code in swapped])
    errors, _, _ = monitor.compare(data, words, CODES)
    assert errors >= 24 - 1


def test_monitor_on_the_odd_bits_gives_errors():
    data, _ = streams([0] * len(CODES))
    words = data[:, 1::2]
    errors, _, _ = monitor.compare(data, words, [0] * len(CODES))
    assert errors == np.count_nonzero(data[:, 1::2] != data[:, ::2]) > 10


def test_positive_code_needs_a_data_one():
    data = np.zeros((1, 8), dtype=int)
    assert monitor.compare(data, np.array([[1, 0, 0, 0]]), [40])[0] == 1
    assert monitor.compare(data, np.array([[0, 0, 0, 0]]), [40])[0] == 0
    ones = np.ones((1, 8), dtype=int)
    assert monitor.compare(ones, np.array([[1, 0, 1, 1]]), [-40])[0] == 1
    assert monitor.compare(ones, np.array([[1, 1, 1, 1]]), [-40])[0] == 0


def test_unequal_counts_fail_both_orders():
    data, words = streams([0] * 4)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data[:3], words, [0] * 4)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words[:3], [0] * 4)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words, [0] * 3)


def test_garbled_words_fail():
    data, words = streams([0] * 2)
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data, words * 2, [0, 0])
    with pytest.raises(monitor.MonitorError):
        monitor.compare(data[:, :6], words, [0, 0])
    with pytest.raises(monitor.MonitorError):
        monitor.wrong(np.zeros(4), np.zeros(4), 128)


def test_words_across_a_change_are_not_compared():
    ui = 1.0
    times = 8 * ui * np.arange(4)[:, None] + 2 * ui * np.arange(4)[None, :]
    changes = [(0.0, 50), (15.5 * ui, 0), (23.5 * ui, 127)]
    assert monitor.word_codes(times, changes, 0.0) == [50, 50, 0, 127]
    assert monitor.word_codes(times, changes, 1.0 * ui) == [50, 50, None, None]
    assert monitor.word_codes(times, [(0.0, 50), (13.0 * ui, 0)], 0.0) == [50, None, 0, 0]


def test_unordered_changes_fail():
    times = np.zeros((1, 4))
    with pytest.raises(monitor.MonitorError):
        monitor.word_codes(times, [(0.0, 1), (5.0, 0), (3.0, 127)], 0.0)
    with pytest.raises(monitor.MonitorError):
        monitor.word_codes(np.zeros((1, 3)), [(0.0, 1)], 0.0)


def test_first_sent_bit():
    # bit 20 was sent at PRBS phase 20 + 14 and is the first received bit, whose word was sampled late enough
    cursor = 1.4e-9
    sample = lane.START + (20 + 7) * lane.UI + cursor + 3.5 * lane.UI
    assert lane.first_sent_bit((20 + 14) % 127, 14, sample, cursor) == 20
    assert lane.first_sent_bit((20 + 14) % 127, 14, sample + 40 * lane.UI, cursor) == 20
    assert lane.first_sent_bit((23 + 14) % 127, 14, sample, cursor) == 23
    assert lane.first_sent_bit((24 + 14) % 127, 14, sample, cursor) == 24 - 127


def test_reference_schedule_order():
    schedule = lane.reference_schedule(40, 1.4e-9)
    assert [code for _, code in schedule] == [40, 0, 127, -127]
    moments = [moment for moment, _ in schedule]
    assert moments[0] == 0 and all(later - earlier == pytest.approx(32 * lane.UI)
                                   for earlier, later in zip(moments[1:], moments[2:]))
