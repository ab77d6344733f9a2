import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WORDS = 4


@pytest.mark.xfail(reason="listed miss: the lane needs the transistor strobe path (dqsrx, dline, clksplit, rx_dqs), "
                          "which is not in the repository yet", strict=False)
def test_aggressor_supplies_left_out(tmp_path):
    done = subprocess.run([sys.executable, "lane/lane.py", "--corner", "tt", "--dir", str(tmp_path), "--words", str(WORDS),
                           "--quiet-too"], cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert figures["prbs_bits"] == 8 * WORDS
    assert 10 < figures["energy_pj_per_bit"] < 45
    assert abs(figures["energy_pj_per_bit"] - figures["energy_quiet_pj_per_bit"]) < 1.0
