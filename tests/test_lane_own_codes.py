import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import own_codes  # noqa: E402

STEP = {"tap_lsb_mv": 10.0}
TABLE = (1000 + 7.5 * np.arange(128)) * 1e-12


def choose(h1_mv, cursor_ps):
    return own_codes.choose_codes({"h1_mv": h1_mv, "cursor_ps": cursor_ps}, STEP, TABLE)


def test_tap_from_post_cursor():
    assert choose(236.0, 1000.0)[0] == 24
    assert choose(244.0, 1000.0)[0] == 24
    assert choose(900.0, 1000.0)[0] == 63
    assert choose(-20.0, 1000.0)[0] == 0


def test_strobe_window_nearest_mid_range():
    # code 10 hits the cursor exactly, code 93 is 2.5 ps early and nearer mid-range
    for cursor in (1075.0, 1075.0 + 625.0, 1075.0 - 625.0):
        tap, strobe, miss = choose(100.0, cursor)
        assert strobe == 93
        assert miss == pytest.approx(-2.5e-12, abs=1e-15)


def test_single_window():
    assert choose(100.0, 1375.0)[1:] == (50, pytest.approx(0, abs=1e-15))


def test_best_code_within_a_window():
    # codes 88 and 89 both lie within tolerance, 89 is the closer of the two
    tap, strobe, miss = choose(100.0, 1040.0)
    assert strobe == 89
    assert miss == pytest.approx(2.5e-12, abs=1e-15)
