import math
from pathlib import Path


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read a whitespace table whose first line names its columns (ngspice wrdata with wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for name in columns:
            try:
                value = float(fields[header.index(name)])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} is {value}")
            table[name].append(value)
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no rows")
    return table
