import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import thresholds  # noqa: E402
from lane_decks import Written, deck_bench  # noqa: E402

VDD = 1.8
CODES = 1 << (deck.REF_BITS + 1)


def compressive_levels():
    """Slightly compressive levels with a different gain for each sign and a small split at code 0."""
    magnitude = np.arange(CODES // 2)
    positive = 2e-4 + 3.8e-3 * magnitude * (1 - 4e-4 * magnitude)
    negative = -1e-4 - 3.7e-3 * magnitude * (1 - 3e-4 * magnitude)
    return np.concatenate([positive, negative])


def sweep_waves(levels, common=1.32):
    """Points of the Gray-ordered DC sweep, each holding its code on the pins and the levels about a common mode
    that moves a little with the code."""
    step = np.arange(CODES, dtype=float)
    codes = np.arange(CODES) ^ (np.arange(CODES) >> 1)
    middle = common + 1e-4 * (codes & 127)
    waves = {"step": step, "refp": middle + levels[codes] / 2, "refn": middle - levels[codes] / 2,
             "rs": VDD * (codes >> deck.REF_BITS & 1)}
    for k in range(deck.REF_BITS):
        waves[f"r{k}"] = VDD * (codes >> k & 1)
    return waves


def point(waves, code):
    """Index of the sweep point that holds the code."""
    return int(np.flatnonzero((np.arange(CODES) ^ (np.arange(CODES) >> 1)) == code)[0])


def test_known_levels():
    levels = compressive_levels()
    found, figures = thresholds.threshold_table(sweep_waves(levels), VDD)
    assert found == pytest.approx(levels, abs=1e-12)
    steps = np.concatenate([np.diff(levels[:128]), -np.diff(levels[128:])])
    assert figures["ref_full_pos_mv"] == pytest.approx(1e3 * levels[127], abs=1e-9)
    assert figures["ref_full_neg_mv"] == pytest.approx(1e3 * levels[255], abs=1e-9)
    assert figures["ref_step_min_mv"] == pytest.approx(1e3 * steps.min(), abs=1e-9)
    assert figures["ref_step_max_mv"] == pytest.approx(1e3 * steps.max(), abs=1e-9)
    assert figures["ref_zero_split_mv"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["ref_common_min_v"] == pytest.approx(1.32, abs=1e-9)
    assert figures["ref_common_max_v"] == pytest.approx(1.32 + 127e-4, abs=1e-9)


@pytest.mark.parametrize("code", [40, 200])
def test_largest_and_smallest_step_on_either_sign(code):
    levels = compressive_levels()
    levels[code:code + 128 - code % 128] += 0.003 if code < 128 else -0.003
    _, figures = thresholds.threshold_table(sweep_waves(levels), VDD)
    assert figures["ref_step_max_mv"] == pytest.approx(1e3 * abs(levels[code] - levels[code - 1]), abs=1e-9)

    levels = compressive_levels()
    levels[code:code + 128 - code % 128] -= 0.003 if code < 128 else -0.003
    _, figures = thresholds.threshold_table(sweep_waves(levels), VDD)
    assert figures["ref_step_min_mv"] == pytest.approx(1e3 * abs(levels[code] - levels[code - 1]), abs=1e-9)


def test_swapped_outputs_fail():
    waves = sweep_waves(compressive_levels())
    waves["refp"], waves["refn"] = waves["refn"], waves["refp"]
    with pytest.raises(deck.LaneError, match="swapped"):
        thresholds.threshold_table(waves, VDD)


def test_swapped_sign_fails():
    levels = compressive_levels()
    with pytest.raises(deck.LaneError, match="swapped"):
        thresholds.threshold_table(sweep_waves(np.concatenate([levels[128:], levels[:128]])), VDD)


@pytest.mark.parametrize("name, code, value", [("r3", 24, 0.0), ("rs", 200, 0.0), ("r0", 2, VDD), ("r6", 70, 0.9)])
def test_code_not_held_fails(name, code, value):
    waves = sweep_waves(compressive_levels())
    waves[name][point(waves, code)] = value
    with pytest.raises(deck.LaneError, match=f"pin {name} does not hold code {code}"):
        thresholds.threshold_table(waves, VDD)


def test_short_or_unordered_sweep_fails():
    waves = sweep_waves(compressive_levels())
    with pytest.raises(deck.LaneError, match="255 points"):
        thresholds.threshold_table({name: wave[:-1] for name, wave in waves.items()}, VDD)
    waves["step"] = waves["step"][::-1].copy()
    with pytest.raises(deck.LaneError, match="not the 256 codes in order"):
        thresholds.threshold_table(waves, VDD)


def test_missing_or_garbled_vector_fails():
    waves = sweep_waves(compressive_levels())
    del waves["refn"]
    with pytest.raises(deck.LaneError, match="refn is missing"):
        thresholds.threshold_table(waves, VDD)
    waves = sweep_waves(compressive_levels())
    waves["refp"][100] = np.nan
    with pytest.raises(deck.LaneError, match="not finite"):
        thresholds.threshold_table(waves, VDD)


def evaluate(expression, step):
    """A bench B-source expression of gray_pins, evaluated in Python at one sweep value."""
    text = expression.replace("{vdd}", str(VDD)).replace("v(step)", repr(step))
    return eval(text, {"floor": math.floor, "abs": abs, "__builtins__": {}})


def test_gray_pins_step_one_pin_at_a_time():
    lines = thresholds.gray_pins(deck.REF_BITS + 1)
    sources = dict(re.fullmatch(r"b(\w+) \1_src 0 v = (.*)", line).groups() for line in lines if line.startswith("b"))
    assert sorted(sources) == sorted(["rs", *(f"r{k}" for k in range(deck.REF_BITS))])
    assert all(f"r{pin} {pin}_src {pin} {deck.SOURCE_OHMS}" in lines for pin in sources)
    previous = None
    for step in range(CODES):
        # the sweep's own rounding may leave the value a little off the integer
        levels = {pin: evaluate(text, step + (1e-9 if step % 2 else -1e-9)) for pin, text in sources.items()}
        code = sum(round(levels[f"r{k}"] / VDD) << k for k in range(deck.REF_BITS)) + (round(levels["rs"] / VDD) << 7)
        assert code == step ^ (step >> 1)
        assert all(level in (0.0, VDD) for level in levels.values())
        if previous is not None:
            assert bin(code ^ previous).count("1") == 1
        previous = code


def test_nodeset_names_nodes_of_the_reference_dac(tmp_path, monkeypatch):
    bench, written = deck_bench(tmp_path, monkeypatch)
    bench.ports.update({"refdac": [], "mslicer": []})
    with pytest.raises(Written):
        thresholds.reference_thresholds(bench)
    nodeset = next(line for line in written["thresholds"][0] if line.startswith(".nodeset"))
    names = re.findall(r"v\(xref\.(\w+)\)", nodeset)
    cell = (deck.ROOT / "cells/refdac.spice").read_text()
    assert len(names) == 4
    for name in names:
        assert re.search(rf"(?m)^\S+\s.*\b{name}\b", cell), name
