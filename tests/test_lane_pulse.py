import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import pulse  # noqa: E402
from lane_decks import Written, deck_bench, stop_time  # noqa: E402


def test_crosstalk_run_ends_just_after_the_last_window(tmp_path, monkeypatch):
    bench, written = deck_bench(tmp_path, monkeypatch)
    with pytest.raises(Written):
        pulse.pulse_response(bench, 1.27, True, {}, 0.75)
    last = 2 * pulse.PULSE_SPAN + pulse.AGGRESSOR_ISOLATED + pulse.PULSE_RUN - pulse.PULSE_ISOLATED
    assert stop_time(written["pulse"][1]) == pytest.approx(deck.START + (last + 1) * deck.UI, abs=1e-13)


def test_victim_run_keeps_the_whole_span(tmp_path, monkeypatch):
    bench, written = deck_bench(tmp_path, monkeypatch)
    with pytest.raises(Written):
        pulse.pulse_response(bench, 1.27)
    assert stop_time(written["pulse"][1]) == pytest.approx(deck.START + pulse.PULSE_SPAN * deck.UI, abs=1e-13)
