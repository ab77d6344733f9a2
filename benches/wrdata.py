from pathlib import Path

import numpy as np


class CheckError(Exception):
    pass


def read_waves(path, columns):
    """Vectors of an ngspice wrdata file with a header line, by node name, and its time axis."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    wanted = ["time"] + [f"v({name})" for name in columns]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise CheckError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise CheckError(f"{path}: rows do not match the header")
    time = data[:, names.index("time")]
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: time does not rise or a value is not finite")
    return {name: data[:, names.index(f"v({name})")] for name in columns} | {"time": time}
