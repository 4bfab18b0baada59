import math

import numpy


class DataError(Exception):
    pass


class Table:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def __len__(self):
        return len(self.scale)

    def real(self, name):
        values = self._column(name)
        if numpy.iscomplexobj(values):
            raise DataError(f"{self.path}: column {name} is complex, a real vector was expected")
        return values

    def complex(self, name):
        values = self._column(name)
        if not numpy.iscomplexobj(values):
            raise DataError(f"{self.path}: column {name} is real, a complex vector was expected")
        return values

    def _column(self, name):
        if name not in self.columns:
            raise DataError(f"{self.path}: no column {name}")
        return self.columns[name]


def read(path, minimum_rows):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    # Header
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")
    names = lines[0][1].split()

    # Rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields under {len(names)} column names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        rows.append(row)
    if len(rows) < minimum_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")
    data = numpy.array(rows, dtype=float).reshape(len(rows), len(names))

    # Vectors by name
    # ngspice writes a complex vector as two adjacent columns under one name
    # (real, then imaginary); the first column is the scale.
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if name in columns or width > 2:
            raise DataError(f"{path}: column name {name} is ambiguous")
        if width == 1:
            columns[name] = data[:, index]
        else:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        index += width

    return Table(path, names[0], data[:, 0], columns)


def read_time(path, minimum_rows, *names):
    """A transient record: its time scale, which must rise from row to row, and
    the real columns named."""
    data = read(path, minimum_rows)
    columns = tuple(data.real(name) for name in names)
    time = data.scale
    if numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise DataError(f"{path}: time is not increasing")
    return (time,) + columns


def read_point(path):
    """A file of one operating point: exactly one row."""
    data = read(path, 1)
    if len(data) != 1:
        raise DataError(f"{path}: {len(data)} rows, an operating point has one")
    return data
