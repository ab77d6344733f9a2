import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import link_model  # noqa: E402


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(link_model, "MODEL", deck.ROOT / "build/model/none_such")
    with pytest.raises(deck.LaneError, match="not built"):
        link_model.run_model(tmp_path, tmp_path / "params.txt")


def test_model_status_passes_through(tmp_path, monkeypatch, capsys):
    model = tmp_path / "cliveq_model"
    model.write_text("#!/bin/sh\necho cold_train_us = 12.5\nexit 3\n")
    model.chmod(0o755)
    monkeypatch.setattr(link_model, "MODEL", model)
    assert link_model.run_model(tmp_path, tmp_path / "params.txt") == 3
    assert "cold_train_us = 12.5" in capsys.readouterr().out


def test_lane_model_gives_the_monitor_on_the_lane_bits(tmp_path, capsys):
    if not link_model.MODEL.is_file():
        pytest.fail("build/model/cliveq_model is missing; make model builds it")
    parameters = deck.ROOT / "tests/cases/model_synthetic.txt"
    chosen = link_model.model_codes(tmp_path, parameters)
    capsys.readouterr()
    for parity in (0, 1):
        requests = [(bit, 40 if bit % 4 < 2 else -40) for bit in range(16 + parity, 60, 2)]
        try:
            eye_mv, rows = link_model.lane_model(tmp_path, parameters, chosen, (16, 150), requests)
        except deck.LaneError as error:
            assert "not sampled by clk_e" in str(error)
            continue
        assert eye_mv > 0
        assert [(bit, code) for bit, code, *_ in rows] == requests
        eye_again, none = link_model.lane_model(tmp_path, parameters, chosen, (16, 150))
        assert none is None and eye_again == eye_mv
        break
    else:
        pytest.fail("the model sampled neither the even nor the odd bits with clk_e")
