import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import deck  # noqa: E402

CELLS = """.subckt rx_dq pad vref iref pd clk_e
+ rs r0 r1 r2 r3 r4 r5 r6 qm vdd vss
xin pad vref out vdd vss summer
.ends
.SUBCKT old pad clk vdd vss
.ends
"""


@pytest.fixture
def bench(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    fake = SimpleNamespace(ports=deck.subckt_ports([path]), vdd=1.8)
    fake.instance = deck.Bench.instance.__get__(fake)
    fake.level = deck.Bench.level.__get__(fake)
    fake.source = deck.Bench.source.__get__(fake)
    fake.reference_code = deck.Bench.reference_code.__get__(fake)
    return fake


def test_ports_joined_over_continuation_lines(bench):
    assert bench.ports["rx_dq"] == ["pad", "vref", "iref", "pd", "clk_e", "rs", "r0", "r1", "r2", "r3", "r4", "r5",
                                    "r6", "qm", "vdd", "vss"]
    assert bench.ports["old"] == ["pad", "clk", "vdd", "vss"]


def test_instance_by_port_name(bench):
    line = bench.instance("rx", "rx_dq", pd="0", iref="iref_dq")
    assert line == "xrx pad vref iref_dq 0 clk_e rs r0 r1 r2 r3 r4 r5 r6 qm vdd 0 rx_dq"
    with pytest.raises(deck.LaneError, match="no port"):
        bench.instance("rx", "rx_dq", clk_o="clk_o")
    with pytest.raises(deck.LaneError, match="no subcircuit"):
        bench.instance("lane", "lane")


def test_reference_code_only_where_the_ports_are(bench):
    lines = bench.reference_code("rx_dq", -5)
    levels = {line.split()[1][:-4]: line.split()[-1] for line in lines if line.startswith("v")}
    assert levels == {"rs": "1.8", "r0": "1.8", "r1": "0", "r2": "1.8", "r3": "0", "r4": "0", "r5": "0", "r6": "0"}
    assert bench.reference_code("old", 5) == []
