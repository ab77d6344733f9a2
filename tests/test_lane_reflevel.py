import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import lane  # noqa: E402

VDD = 1.8
VREF = 1.27
CODES = 1 << (lane.REF_BITS + 1)


def thresholds():
    """Slightly compressive levels with a different gain for each sign and a small split at code 0."""
    magnitude = np.arange(CODES // 2)
    positive = 2e-4 + 3.8e-3 * magnitude * (1 - 4e-4 * magnitude)
    negative = -1e-4 - 3.7e-3 * magnitude * (1 - 3e-4 * magnitude)
    return np.concatenate([positive, negative])


def reference_waves(levels, up=0.0103, down=-0.0095, slope=0.6, edge=1e-10):
    """Waves held at one value over each half dwell, the monitor near its targets and the data summer
    levels + slope * monitor, so that the monitor balances exactly at the given levels."""
    half = lane.REF_DWELL / 2
    count = 2 * CODES
    monitor = np.tile([up, down], CODES).astype(float)
    data = np.repeat(levels, 2) + slope * monitor
    drive = 0.2 * np.repeat(levels, 2) - 0.1 * monitor
    codes = np.repeat(np.arange(CODES), 2)
    values = {
        "mon_p": 0.9 + monitor / 2, "mon_n": 0.9 - monitor / 2,
        "dat_p": 0.9 + data / 2, "dat_n": 0.9 - data / 2,
        "dq": VREF + drive, "vref": np.full(count, VREF),
        "sign": VDD * (codes >> lane.REF_BITS & 1),
        **{f"r{k}": VDD * (codes >> k & 1) for k in range(lane.REF_BITS)},
    }

    # each held value runs from just after its start to exactly its end
    starts = half * np.arange(count)
    moments = np.concatenate([[0.0], np.column_stack([starts + edge, starts + half]).reshape(-1)])
    waves = {"time": moments}
    for name, held in values.items():
        held = np.asarray(held, dtype=float)
        waves[name] = np.concatenate([[held[0]], np.repeat(held, 2)])
    return waves


def hold(waves, name, index, value):
    """Replace the value that vector name holds over half dwell index."""
    waves[name][1 + 2 * index:3 + 2 * index] = value


def test_known_levels():
    levels = thresholds()
    found, figures = lane.balanced_levels(reference_waves(levels), VDD)
    assert found == pytest.approx(levels, abs=1e-9)
    steps = np.concatenate([np.diff(levels[:128]), -np.diff(levels[128:])])
    assert figures["ref_full_pos_mv"] == pytest.approx(1e3 * levels[127], abs=1e-6)
    assert figures["ref_full_neg_mv"] == pytest.approx(1e3 * levels[255], abs=1e-6)
    assert figures["ref_step_min_mv"] == pytest.approx(1e3 * steps.min(), abs=1e-6)
    assert figures["ref_step_max_mv"] == pytest.approx(1e3 * steps.max(), abs=1e-6)
    assert figures["ref_zero_split_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["ref_servo_miss_uv"] == pytest.approx(500, abs=1e-3)
    reach = max(abs(0.2 * levels - 0.1 * 0.0103).max(), abs(0.2 * levels + 0.1 * 0.0095).max())
    assert figures["ref_dq_reach_mv"] == pytest.approx(1e3 * reach, abs=1e-6)


def test_level_at_balance_with_the_other_half_worst():
    levels = thresholds()
    found, figures = lane.balanced_levels(reference_waves(levels, up=0.0092, down=-0.0104, slope=1.5), VDD)
    assert found == pytest.approx(levels, abs=1e-9)
    assert figures["ref_servo_miss_uv"] == pytest.approx(800, abs=1e-3)


@pytest.mark.parametrize("code", [40, 200])
def test_largest_and_smallest_step_on_either_sign(code):
    levels = thresholds()
    levels[code:code + 128 - code % 128] += 0.003 if code < 128 else -0.003
    _, figures = lane.balanced_levels(reference_waves(levels), VDD)
    step = abs(levels[code] - levels[code - 1])
    assert figures["ref_step_max_mv"] == pytest.approx(1e3 * step, abs=1e-6)

    levels = thresholds()
    levels[code:code + 128 - code % 128] -= 0.003 if code < 128 else -0.003
    _, figures = lane.balanced_levels(reference_waves(levels), VDD)
    step = abs(levels[code] - levels[code - 1])
    assert figures["ref_step_min_mv"] == pytest.approx(1e3 * step, abs=1e-6)


@pytest.mark.parametrize("index", [11, 400])
def test_servo_off_target_in_either_half_fails(index):
    waves = reference_waves(thresholds())
    target = lane.REF_TARGET if index % 2 == 0 else -lane.REF_TARGET
    hold(waves, "mon_p", index, 0.9 + (target + 0.0015) / 2)
    hold(waves, "mon_n", index, 0.9 - (target + 0.0015) / 2)
    with pytest.raises(lane.LaneError, match=f"misses its target.*code {index // 2}"):
        lane.balanced_levels(waves, VDD)


@pytest.mark.parametrize("index", [6, 301])
def test_dq_at_its_limit_in_either_half_fails(index):
    waves = reference_waves(thresholds())
    hold(waves, "dq", index, VREF - 0.6)
    with pytest.raises(lane.LaneError, match=f"DQ reaches 600 mV.*code {index // 2}"):
        lane.balanced_levels(waves, VDD)


def test_swapped_monitor_outputs_fail():
    waves = reference_waves(thresholds())
    waves["mon_p"], waves["mon_n"] = waves["mon_n"], waves["mon_p"]
    with pytest.raises(lane.LaneError, match="misses its target"):
        lane.balanced_levels(waves, VDD)


def test_swapped_sign_fails():
    with pytest.raises(lane.LaneError, match="swapped"):
        lane.balanced_levels(reference_waves(-thresholds()), VDD)


def test_data_summer_that_does_not_follow_fails():
    with pytest.raises(lane.LaneError, match="do not follow"):
        lane.balanced_levels(reference_waves(thresholds(), slope=0.1), VDD)


@pytest.mark.parametrize("name, index, value", [("r3", 17, 0.0), ("sign", 300, 0.0), ("r0", 2, 1.0)])
def test_code_not_followed_fails(name, index, value):
    waves = reference_waves(thresholds())
    hold(waves, name, index, value)
    with pytest.raises(lane.LaneError, match=f"pin {name} does not follow.*code {index // 2}"):
        lane.balanced_levels(waves, VDD)


def test_missing_vector_fails():
    waves = reference_waves(thresholds())
    del waves["dat_n"]
    with pytest.raises(lane.LaneError, match="dat_n is missing"):
        lane.balanced_levels(waves, VDD)


def test_values_not_finite_fail():
    waves = reference_waves(thresholds())
    waves["mon_p"][100] = np.nan
    with pytest.raises(lane.LaneError, match="not finite"):
        lane.balanced_levels(waves, VDD)


def test_short_run_fails():
    waves = reference_waves(thresholds())
    keep = waves["time"] < 0.9 * waves["time"][-1]
    with pytest.raises(lane.LaneError, match="covers"):
        lane.balanced_levels({name: wave[keep] for name, wave in waves.items()}, VDD)
