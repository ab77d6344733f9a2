import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import balance  # noqa: E402
import deck  # noqa: E402
import lane_run  # noqa: E402
import monitor  # noqa: E402
import prbs  # noqa: E402

STEP_V = 5.44e-3
TRAINED = 58
CURSOR = 1.38e-9
OFFSET_V = 1e-3
KICK_V = 17e-3
SHIFT = (47 * lane_run.LANE_DQ) % prbs.PERIOD
LEVELS = np.concatenate([STEP_V * np.arange(128), -STEP_V * np.arange(128)])


def reference(code):
    return STEP_V * code


def monitor_bits(first=5, words=16):
    """Sent bit, code in force and sent value of every monitor bit of the lane's schedule with a code in force, and
    each change of the schedule."""
    schedule = lane_run.reference_schedule(TRAINED, CURSOR)
    sent = first + 8 * np.arange(words)[:, None] + 2 * np.arange(4)[None, :]
    codes = monitor.bit_codes(deck.START + sent * deck.UI + CURSOR, schedule, lane_run.REF_SETTLE)
    bits = prbs.prbs7(first + 8 * words, SHIFT)
    kept = [(int(sent[index]), int(codes[index]), int(bits[sent[index]])) for index in np.ndindex(codes.shape)
            if codes[index] is not None]
    return kept, schedule


def own_balances(bits, seed=5):
    """Each bit's own balance magnitude: the ones spread over 3 codes about the trained code, most zeros within a
    tenth of a code of one level, as the summer's limit leaves them, the rest far beyond."""
    rng = np.random.default_rng(seed)
    own = []
    for index, (_, _, data) in enumerate(bits):
        if data:
            own.append(TRAINED + 1.2 + rng.uniform(-3, 3))
        else:
            own.append(TRAINED + 0.7 + rng.uniform(-0.05, 0.05) if index % 3 else TRAINED + 20)
    return own


def model_rows(bits, own, kick=KICK_V):
    """The model's bits: the level at which each bit's own balance lies, and the threshold at its code."""
    rows = []
    for (bit, code, data), magnitude in zip(bits, own):
        rest = OFFSET_V + (kick if data else -kick)
        level = (reference(magnitude) if data else -reference(magnitude)) + rest
        rows.append((bit, code, data, level, reference(code) + rest))
    return rows


def lane_rows(bits, rows, schedule, shift=0.0, kick=KICK_V, lag=0.0, tau=0.0, swapped=False):
    """The lane's decisions on the model's levels: the balance moved by shift codes away from zero and the
    threshold's term kick. For lag after each change the previous code stays, and with tau the reference settles
    from it with that time constant; swapped, the reference's outputs are crossed."""
    moments = np.array([moment for moment, _ in schedule])
    codes = [code for _, code in schedule]
    found = []
    for (bit, code, data), (_, _, _, level, _) in zip(bits, rows):
        moment = deck.START + bit * deck.UI + CURSOR
        index = int(np.searchsorted(moments, moment, side="right")) - 1
        applied = codes[index - 1] if index > 0 and moment - moments[index] < lag else code
        applied = -applied if swapped else applied
        magnitude = abs(applied) - shift
        threshold = np.sign(applied) * reference(magnitude) + OFFSET_V + (kick if data else -kick)
        if tau > 0 and index > 0:
            earlier = -codes[index - 1] if swapped else codes[index - 1]
            threshold += (reference(earlier) - reference(applied)) * np.exp(-(moment - moments[index]) / tau)
        found.append((bit, code, data, int(level > threshold)))
    return found


def measure(shift=0.0, **faults):
    bits, schedule = monitor_bits()
    rows = model_rows(bits, own_balances(bits))
    if isinstance(shift, tuple):
        ones = lane_rows(bits, rows, schedule, shift[0], **faults)
        zeros = lane_rows(bits, rows, schedule, shift[1], **faults)
        lane = [one if data else zero for one, zero, (_, _, data) in zip(ones, zeros, bits)]
    else:
        lane = lane_rows(bits, rows, schedule, shift, **faults)
    return balance.monitor_balance(lane, rows, LEVELS)


def test_lane_matching_the_model_balances_where_it_does():
    results, failures = measure()
    assert failures == []
    figures = balance.balance_figures(results)
    assert figures["monitor_balance_error_codes"] < 1.5
    assert figures["monitor_balance_width_codes"] <= 2
    assert results["ones"]["bits"] >= 10 and results["zeros"]["bits"] >= 8
    assert results["zeros"]["model_code"] == pytest.approx(TRAINED + 0.7, abs=0.1)
    for level in balance.LEVELS:
        assert results[level]["low"] <= 0 < results[level]["high"]


@pytest.mark.parametrize("shift", [1.0, -1.0, -2.0])
def test_known_shift_is_found_on_both_levels(shift):
    results, failures = measure(shift)
    assert failures == []
    for level in balance.LEVELS:
        found = results[level]
        assert found["low"] <= shift <= found["high"]
        assert found["high"] - found["low"] <= 2.1
        assert found["error"] == pytest.approx(abs(shift), abs=1)
    figures = balance.balance_figures(results)
    assert figures["monitor_balance_ones_code"] - figures["model_monitor_balance_ones_code"] == pytest.approx(
        shift, abs=1)


@pytest.mark.parametrize("shifts", [(0.0, -2.2), (-2.2, 0.0)])
def test_worst_level_is_taken_in_both_orders(shifts):
    results, failures = measure(shifts)
    assert failures == []
    worse = 0 if abs(shifts[0]) > abs(shifts[1]) else 1
    error = balance.balance_figures(results)["monitor_balance_error_codes"]
    assert error == results[balance.LEVELS[worse]]["error"] == pytest.approx(2.2, abs=1)
    assert results[balance.LEVELS[1 - worse]]["error"] < 0.8


def test_balance_beyond_the_codes_is_not_located():
    results, failures = measure(2.5)
    assert len(failures) == 1 and "on all the" in failures[0] and "zeros within reach" in failures[0]
    assert results["zeros"]["high"] == np.inf
    figures = balance.balance_figures(results)
    assert "monitor_balance_error_codes" not in figures and "monitor_balance_zeros_code" not in figures
    assert "monitor_balance_ones_code" in figures


def test_bits_far_from_their_codes_are_left_out():
    # the zeros beyond the summer's limit agree at every code, so they neither count nor move the model's balance
    bits, schedule = monitor_bits()
    own = own_balances(bits)
    rows = model_rows(bits, own)
    results, _ = balance.monitor_balance(lane_rows(bits, rows, schedule), rows, LEVELS)
    near = [magnitude for (_, code, data), magnitude in zip(bits, own) if code < 0 and not data
            and abs(magnitude - abs(code)) <= balance.REACH]
    assert results["zeros"]["bits"] == len(near) < sum(1 for _, code, data in bits if code < 0 and not data)
    assert results["zeros"]["model_code"] == pytest.approx(np.median(near))


def test_term_that_the_model_lacks_fails():
    bits, schedule = monitor_bits()
    rows = model_rows(bits, own_balances(bits), kick=0.0)
    results, failures = balance.monitor_balance(lane_rows(bits, rows, schedule), rows, LEVELS)
    assert failures and "monitor_balance_error_codes" not in balance.balance_figures(results)
    assert results["ones"]["high"] <= 0 and results["zeros"]["high"] <= 0
    assert results["ones"]["shift"] == pytest.approx(-KICK_V / STEP_V, abs=1)


def test_offset_that_the_model_lacks_fails():
    bits, schedule = monitor_bits()
    rows = model_rows(bits, own_balances(bits))
    lane = lane_rows(bits, rows, schedule, shift=3.0)
    results, failures = balance.monitor_balance(lane, rows, LEVELS)
    assert failures and "monitor_balance_error_codes" not in balance.balance_figures(results)
    assert results["ones"]["low"] >= 1.5


def test_swapped_reference_fails():
    results, failures = measure(swapped=True)
    assert len(failures) == 2
    assert all("agreed with the data on all the" in failure for failure in failures)
    assert "monitor_balance_error_codes" not in balance.balance_figures(results)
    assert all(results[level]["agree"] == results[level]["bits"] for level in balance.LEVELS)


@pytest.mark.parametrize("faults", [{"lag": 8e-9}, {"tau": 2e-9}])
def test_reference_lagging_over_much_of_each_segment_fails(faults):
    # a hard lag of 8 ns, or a reference settling with 2 ns, holds the previous code's sign over about half a segment
    results, failures = measure(**faults)
    assert "monitor_balance_error_codes" not in balance.balance_figures(results)
    assert len(failures) == 1 and "on all the" in failures[0] and "zeros" in failures[0]
    assert results["ones"]["agree"] > measure()[0]["ones"]["agree"]


def test_short_lag_moves_the_balance_outwards():
    # a lag confined to the first bits after the settle time raises the agreement on both levels
    unmoved = measure()[0]
    results, _ = measure(lag=5e-9)
    for level in balance.LEVELS:
        assert results[level]["agree"] > unmoved[level]["agree"]
        assert results[level]["shift"] > unmoved[level]["shift"]


def test_reference_settling_within_its_time_passes():
    for faults in ({"lag": lane_run.REF_SETTLE - 0.2e-9}, {"tau": 0.1e-9}):
        results, failures = measure(**faults)
        assert failures == []
        assert balance.balance_figures(results)["monitor_balance_error_codes"] < 1


def test_judged_levels():
    assert balance.judged(10, 1) == "ones"
    assert balance.judged(-10, 0) == "zeros"
    assert balance.judged(10, 0) is None and balance.judged(-10, 1) is None
    assert balance.judged(0, 1) is None and balance.judged(127, 1) is None and balance.judged(None, 1) is None


def test_table_inverse_and_its_ends():
    assert balance.balance_magnitude(LEVELS, reference(40.25), "ones") == pytest.approx(40.25)
    assert balance.balance_magnitude(LEVELS, -reference(40.25), "zeros") == pytest.approx(40.25)
    assert balance.balance_magnitude(LEVELS, reference(130), "ones") == pytest.approx(130)
    assert balance.balance_magnitude(LEVELS, reference(-2), "ones") == pytest.approx(-2)
    with pytest.raises(monitor.MonitorError, match="256"):
        balance.balance_magnitude(LEVELS[:200], 0.1, "ones")
    dipped = LEVELS.copy()
    dipped[140] = dipped[138]
    with pytest.raises(monitor.MonitorError, match="does not rise over the zeros"):
        balance.balance_magnitude(dipped, 0.1, "zeros")


def test_mismatched_or_garbled_bits_fail():
    bits, schedule = monitor_bits()
    rows = model_rows(bits, own_balances(bits))
    lane = lane_rows(bits, rows, schedule)
    with pytest.raises(monitor.MonitorError, match="against"):
        balance.monitor_balance(lane[:-1], rows, LEVELS)
    with pytest.raises(monitor.MonitorError, match="at code"):
        balance.monitor_balance(lane[1:] + lane[:1], rows, LEVELS)
    wrong = list(lane)
    wrong[3] = (*wrong[3][:3], 2)
    with pytest.raises(monitor.MonitorError, match="other than 0 and 1"):
        balance.monitor_balance(wrong, rows, LEVELS)
    judged = next(n for n, (_, code, data, _) in enumerate(lane) if balance.judged(code, data))
    flipped = list(rows)
    flipped[judged] = (*rows[judged][:2], 1 - rows[judged][2], *rows[judged][3:])
    with pytest.raises(monitor.MonitorError, match="the model"):
        balance.monitor_balance(lane, flipped, LEVELS)
    flipped[judged] = (*rows[judged][:3], float("nan"), rows[judged][4])
    with pytest.raises(monitor.MonitorError, match="not finite"):
        balance.monitor_balance(lane, flipped, LEVELS)
    ones_only = [(bit, code, data, monitor) for bit, code, data, monitor in lane if code > 0]
    with pytest.raises(monitor.MonitorError, match="zeros"):
        balance.monitor_balance(ones_only, [row for row in rows if row[1] > 0], LEVELS)


def test_model_file_is_read_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "lane_monitor.txt"
    path.write_text("# cliveq_model lane monitor bits of DQ 3 at corner tt\n# bit code data level_v threshold_v\n"
                    "16 58 1 0.33 0.335\n18 -58 0 -0.31 -0.33\n")
    assert balance.read_model_bits(path) == [(16, 58, 1, 0.33, 0.335), (18, -58, 0, -0.31, -0.33)]
    for text in ("16 58 1 0.33\n", "16 58 1 0.33 x\n", "16 58.5 1 0.33 0.3\n", "16 58 1 0.33 0.3 7\n"):
        path.write_text(text)
        with pytest.raises(monitor.MonitorError, match="line 1"):
            balance.read_model_bits(path)
    path.write_text("# nothing\n")
    with pytest.raises(monitor.MonitorError, match="no monitor bit"):
        balance.read_model_bits(path)
