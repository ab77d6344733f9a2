import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import codes  # noqa: E402

GOOD = """# cliveq_model codes at corner tt
strobe_code 73
tap_code 14 16 16 17 17 16 16 16
ref_code 84 83 82 -82 83 82 82 83
pattern_offset 0 47 94 14 61 108 28 75 122 42
lane_dq 3
lane_bits 16 156
lane_eye_height_v 0.776217332
"""


def written(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


def test_good_file_reads(tmp_path):
    values = codes.read(written(tmp_path, GOOD), lane=True)
    chosen = codes.for_dq(values, 3)
    assert chosen == {"strobe": 73, "tap": 17, "ref": -82, "shifts": (14, 94, 61)}
    assert values["lane_bits"] == [16, 156]
    assert values["lane_eye_height_v"] == pytest.approx(0.776217332)


def test_edge_dq_takes_the_streams_outside_the_byte(tmp_path):
    values = codes.read(written(tmp_path, GOOD))
    assert codes.for_dq(values, 0)["shifts"] == (0, 122, 47)
    assert codes.for_dq(values, 7)["shifts"] == (75, 28, 42)
    with pytest.raises(codes.CodesError):
        codes.for_dq(values, 8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.CodesError, match="missing"):
        codes.read(tmp_path / "codes.txt")


@pytest.mark.parametrize("old, new, message", [
    ("tap_code 14 16 16 17 17 16 16 16", "tap_code 14 16 16 17 17 16 16", "takes 8 values"),
    ("strobe_code 73", "strobe_code 7x3", "does not parse"),
    ("strobe_code 73", "strobe_code 73.5", "integers"),
    ("strobe_code 73", "strobe_code 128", "outside"),
    ("ref_code 84", "ref_code -128", "outside"),
    ("lane_eye_height_v 0.776217332", "lane_eye_height_v nan", "not finite"),
    ("lane_bits 16 156", "lane_bits 156 16", "rise"),
    ("lane_dq 3", "lane_dq 3\nlane_dq 3", "twice"),
    ("lane_dq 3", "lane_dq 3\ntap 3", "unknown"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(codes.CodesError, match=message):
        codes.read(written(tmp_path, GOOD.replace(old, new)), lane=True)


def test_missing_rows_fail(tmp_path):
    text = "\n".join(line for line in GOOD.split("\n") if not line.startswith(("ref_code", "lane_eye")))
    with pytest.raises(codes.CodesError, match="missing ref_code"):
        codes.read(written(tmp_path, text))
    with pytest.raises(codes.CodesError, match="lane_eye_height_v"):
        codes.read(written(tmp_path, text.replace("strobe_code", "ref_code 1 2 3 4 5 6 7 8\nstrobe_code")), lane=True)
