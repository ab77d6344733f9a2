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
