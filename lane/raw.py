import re
from pathlib import Path

import numpy as np


def _name(text):
    text = text.lower()
    if text.endswith("#branch"):
        return f"i({text[:-7]})"
    match = re.fullmatch(r"v\((.*)\)", text)
    return match[1] if match else text


def read(path):
    """{vector name: values} of an ngspice binary raw file with one real plot.

    Node voltages are named by their node (xlane.pad), currents as i(vsource)."""
    data = Path(path).read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path} is not a binary raw file")
    lines = head.decode("ascii", "replace").split("\n")
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    flags = fields.get("Flags", "").split()
    if "complex" in flags or "real" not in flags:
        raise ValueError(f"{path} holds no real plot")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [_name(line.split("\t")[2]) for line in lines[start:start + count]]
    if len(names) != count or len(body) < 8 * count * points:
        raise ValueError(f"{path} is cut short")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}
