import math
from pathlib import Path

DQ_BITS = 8
BELOW_BYTE = DQ_BITS
ABOVE_BYTE = DQ_BITS + 1

# name: (values, lowest, highest), None for no bound
TRAINED = {
    "strobe_code": (1, 0, 127),
    "tap_code": (DQ_BITS, 0, 63),
    "ref_code": (DQ_BITS, -127, 127),
    "pattern_offset": (DQ_BITS + 2, 0, 126),
}
LANE = {
    "lane_dq": (1, 0, DQ_BITS - 1),
    "lane_bits": (2, 0, None),
    "lane_eye_height_v": (1, None, None),
}


class CodesError(ValueError):
    pass


def read(path, lane=False):
    """Values of the link model's codes file, the lane's eye rows required when lane is set."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"{path} is missing, so the model's codes cannot be read")
    known = {**TRAINED, **LANE}
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, *items = line.split()
        where = f"{path.name}:{number}"
        if name not in known:
            raise CodesError(f"{where}: unknown name {name}")
        if name in values:
            raise CodesError(f"{where}: {name} given twice")
        count, lowest, highest = known[name]
        if len(items) != count:
            raise CodesError(f"{where}: {name} takes {count} values, found {len(items)}")
        try:
            numbers = [float(item) for item in items]
        except ValueError:
            raise CodesError(f"{where}: {line!r} does not parse") from None
        if not all(math.isfinite(value) for value in numbers):
            raise CodesError(f"{where}: {name} holds a value that is not finite")
        if name != "lane_eye_height_v":
            if any(value != int(value) for value in numbers):
                raise CodesError(f"{where}: {name} takes integers")
            numbers = [int(value) for value in numbers]
        if (lowest is not None and min(numbers) < lowest) or (highest is not None and max(numbers) > highest):
            raise CodesError(f"{where}: {name} lies outside {lowest} to {highest}")
        values[name] = numbers if count > 1 else numbers[0]
    required = [*TRAINED, *(LANE if lane else ())]
    missing = [name for name in required if name not in values]
    if missing:
        raise CodesError(f"{path.name}: missing {', '.join(missing)}")
    if "lane_bits" in values and values["lane_bits"][1] <= values["lane_bits"][0]:
        raise CodesError(f"{path.name}: lane_bits must rise")
    return values


def for_dq(values, dq):
    """Codes of one DQ and the pattern offsets of it and its aggressors a (the DQ below) and b (the DQ above)."""
    if not 0 <= dq < DQ_BITS:
        raise CodesError(f"there is no DQ {dq}")
    offsets = values["pattern_offset"]
    below = BELOW_BYTE if dq == 0 else dq - 1
    above = ABOVE_BYTE if dq == DQ_BITS - 1 else dq + 1
    return {"strobe": values["strobe_code"], "tap": values["tap_code"][dq], "ref": values["ref_code"][dq],
            "shifts": (offsets[dq], offsets[below], offsets[above])}
