import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import prbs  # noqa: E402


def test_pattern_is_prbs7():
    period = prbs.prbs7(127)
    assert np.count_nonzero(period) == 64
    assert list(period[:7]) == [0, 0, 0, 0, 0, 0, 1]
    sequence = prbs.prbs7(400)
    assert np.array_equal(sequence[7:], sequence[1:-6] ^ sequence[:-7])
    assert np.array_equal(sequence[127:254], period)
    assert np.array_equal(prbs.prbs7(10, start=42), period[42:52])


def test_aligned_stream_with_known_errors():
    pattern = prbs.prbs7(127)
    received = prbs.prbs7(200, start=42)
    assert prbs.align(received, pattern) == (42, 0)
    received[[5, 77, 190]] ^= 1
    assert prbs.align(received, pattern) == (42, 3)
    assert prbs.prbs_errors(received, pattern) == 3
    assert prbs.prbs_bits(received) == 200


def test_offset_past_the_period_end():
    pattern = prbs.prbs7(127)
    assert prbs.align(prbs.prbs7(130, start=126), pattern) == (126, 0)


@pytest.mark.parametrize("received", [
    np.zeros(160, dtype=int),
    np.ones(160, dtype=int),
    1 - prbs.prbs7(160, start=10),
    np.random.default_rng(7).integers(0, 2, 160),
])
def test_unaligned_stream_fails(received):
    with pytest.raises(prbs.AlignmentError):
        prbs.prbs_errors(received, prbs.prbs7(127))


@pytest.mark.parametrize("received", [[], [0, 1, 2] * 20, [0.5] * 40, np.full(40, np.nan), prbs.prbs7(10)])
def test_garbled_stream_fails(received):
    with pytest.raises(ValueError):
        prbs.prbs_errors(received, prbs.prbs7(127))
