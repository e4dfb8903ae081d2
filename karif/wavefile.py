"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np

from karif.errors import MeasurementError


class Table:
    def __init__(self, path, scale, columns):
        self.path = path
        self.scale = scale
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasurementError(f"{self.path}: no column {name!r} (has {', '.join(self.columns)})") from None

    def __contains__(self, name):
        return name in self.columns


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: nan or inf in the data")

    # wrdata writes a complex vector as two columns under one name
    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasurementError(f"{path}: column {name!r} written twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, names[0], columns)
