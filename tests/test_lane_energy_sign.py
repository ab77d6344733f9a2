import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402
import lane_measure  # noqa: E402
import lane_run  # noqa: E402

UI = deck.UI
BENCH = SimpleNamespace(vdd=1.8, vddq=1.7)
TIME = np.linspace(0, 200 * UI, 4001)

# 16 words sampled from 28 UI on, so the energy window runs from 20 UI to 148 UI
SAMPLES = 20 * UI + lane_run.WORD_BITS * UI * np.arange(1, 17)
BITS = lane_run.WORD_BITS * SAMPLES.size

VOLTS = {"i(vvdd)": 1.8, "i(vvddq)": 1.7, "i(viref)": 1.8, "i(vvdd_tx)": 1.8, "i(vvdd_dqs)": 1.8, "i(vrefdqs)": 1.8,
         "i(vvdd_deser)": 1.8}
DRAWN = {"i(vvdd)": 12e-3, "i(vvddq)": 7e-3, "i(viref)": 50e-6, "i(vvdd_tx)": 2e-3, "i(vvdd_dqs)": 3e-3,
         "i(vrefdqs)": 50e-6, "i(vvdd_deser)": 1e-3}


def waves(delivered):
    """Supply currents in ngspice's convention, where a supply that delivers current shows a negative i(v...)."""
    return {"time": TIME, **{name: np.full_like(TIME, -delivered.get(name, 0.0)) for name in VOLTS}}


def expected(delivered):
    return sum(current * VOLTS[name] for name, current in delivered.items()) * 128 * UI / BITS * 1e12


@pytest.mark.parametrize("rail", sorted(VOLTS))
def test_each_delivering_supply_counts_positive(rail):
    delivered = {rail: DRAWN[rail]}
    assert lane_measure.lane_energy(BENCH, waves(delivered), SAMPLES) == pytest.approx(expected(delivered), rel=1e-9)


def test_all_supplies_together():
    assert lane_measure.lane_energy(BENCH, waves(DRAWN), SAMPLES) == pytest.approx(expected(DRAWN), rel=1e-9)
    assert expected(DRAWN) == pytest.approx((18.1e-3 * 1.8 + 7e-3 * 1.7) * UI * 1e12, rel=1e-9)


def test_bench_supplies_left_out():
    busy = waves({"i(vvdd)": 12e-3})
    busy["i(vvddqa)"] = np.full_like(TIME, -40e-3)
    busy["i(vvddqs)"] = np.full_like(TIME, -40e-3)
    assert lane_measure.lane_energy(BENCH, busy, SAMPLES) == pytest.approx(expected({"i(vvdd)": 12e-3}), rel=1e-9)


@pytest.mark.parametrize("rail", sorted(VOLTS))
def test_supply_taking_current_back_fails(rail):
    with pytest.raises(ValueError, match="not a positive energy"):
        lane_measure.lane_energy(BENCH, waves({rail: -1e-3}), SAMPLES)


def test_missing_current_fails():
    partial = waves(DRAWN)
    del partial["i(viref)"]
    with pytest.raises(deck.LaneError):
        lane_measure.lane_energy(BENCH, partial, SAMPLES)


@pytest.mark.parametrize("block, rails", [("driver", ["i(vvddq)"]), ("txmux", ["i(vvdd_tx)"]),
                                          ("receiver", ["i(vvdd)", "i(viref)"]),
                                          ("strobe", ["i(vvdd_dqs)", "i(vrefdqs)"]), ("deser", ["i(vvdd_deser)"])])
def test_each_block_counts_its_own_supplies(block, rails):
    own = {rail: DRAWN[rail] for rail in rails}
    assert lane_measure.lane_energy(BENCH, waves(DRAWN), SAMPLES, (block,)) == pytest.approx(expected(own), rel=1e-9)


def test_blocks_add_up_to_the_whole():
    parts = [lane_measure.lane_energy(BENCH, waves(DRAWN), SAMPLES, (block,)) for block in lane_run.ENERGY_BLOCKS]
    assert sum(parts) == pytest.approx(lane_measure.lane_energy(BENCH, waves(DRAWN), SAMPLES), rel=1e-9)


def test_block_that_draws_nothing_fails():
    quiet = dict(DRAWN, **{"i(vvdd_deser)": 0.0})
    with pytest.raises(ValueError, match="not a positive energy"):
        lane_measure.lane_energy(BENCH, waves(quiet), SAMPLES, ("deser",))
