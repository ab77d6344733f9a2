from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.spice"

# deck resistor ends for each line of the channel, and the channel's own ports
LINES = {
    ("agg_a_near", "agg_a_far"): ("agg_a_near", "agg_a_far"),
    ("dq_near", "pad"): ("dq_near", "dq_far"),
    ("agg_b_near", "agg_b_far"): ("agg_b_near", "agg_b_far"),
}


def dc_resistance(text, start, end):
    """Resistance between two nodes of a netlist at dc, inductors shorted and capacitors open."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    resistors = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        kind = words[0][0].lower()
        if kind == "l":
            parent[root(words[1])] = root(words[2])
        elif kind == "r":
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise ValueError(f"resistor without a plain value: {line}") from None
            if value <= 0:
                raise ValueError(f"resistor of {value} ohm: {line}")
            resistors.append((words[1], words[2], value))
        elif kind not in "ck":
            raise ValueError(f"element a dc reading cannot take: {line}")

    # conductance matrix of the part that start reaches, with end as its reference
    edges = [(root(a), root(b), 1 / value) for a, b, value in resistors if root(a) != root(b)]
    first, last = root(start), root(end)
    reached, frontier = {first}, [first]
    while frontier:
        node = frontier.pop()
        for a, b, _ in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    if first == last:
        return 0.0
    if last not in reached:
        raise ValueError(f"no dc path from {start} to {end}")
    index = {node: number for number, node in enumerate(sorted(reached - {last}))}
    matrix = np.zeros((len(index), len(index)))
    for a, b, conductance in edges:
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += conductance
                if there in index:
                    matrix[index[here], index[there]] -= conductance
    current = np.zeros(len(index))
    current[index[first]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[first]])


def deck_resistance(deck, ends):
    """Value of the deck's resistor between the two given nodes."""
    found = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "r" and set(words[1:3]) == set(ends):
            found.append(float(words[3]))
    if len(found) != 1:
        raise ValueError(f"{deck.name}: {len(found)} resistors between {ends[0]} and {ends[1]}")
    return found[0]


def test_section_with_skin_and_dielectric_branches():
    text = """* two sections
r1 a m1 0.15
l1 m1 m2 1n
rskin1 m2 m3 1.07
lskin1 m2 m3 17n
rskin2 m3 b 3.26
lskin2 m3 b 2.8n
c1 b 0 0.4p
rdiel b d 2558
cdiel d 0 17f
r2 b c 0.25
"""
    assert dc_resistance(text, "a", "c") == pytest.approx(0.40, rel=1e-9)
    assert dc_resistance(text, "c", "a") == pytest.approx(0.40, rel=1e-9)


def test_parallel_paths():
    text = "ra a b 2\nrb a b 2\nrc b c 1\n"
    assert dc_resistance(text, "a", "c") == pytest.approx(2.0, rel=1e-9)


def test_open_path_fails():
    with pytest.raises(ValueError):
        dc_resistance("r1 a b 1\nc1 b c 1p\n", "a", "c")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        dc_resistance("r1 a b one\n", "a", "b")


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        dc_resistance("r1 a b 1\nd1 b c dmod\n", "a", "c")


@pytest.mark.parametrize("deck", ["tapdac.sp", "summer.sp"])
def test_decks_hold_the_channel_dc_resistance(deck):
    text = CHANNEL.read_text()
    for ends, ports in LINES.items():
        expected = dc_resistance(text, *ports)
        assert 1.0 < expected < 10.0
        assert deck_resistance(ROOT / "benches" / deck, ends) == pytest.approx(expected, rel=1e-6)
