"""Reader for tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np

from hohna.errors import MeasurementError


class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self.columns = columns
        self.scale = columns[names[0]]

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            known = ", ".join(self.names)
            raise MeasurementError(f"{self.path}: no vector {name} (has {known})")
        values = self.columns[key]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{self.path}: {name} holds non-finite values")
        return values

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.path}: {name} is complex, expected a real vector")
        return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _group_names(path, header, scale):
    # A complex vector is written as two columns under one name, real part first.
    names = []
    spans = []
    index = 1
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name == scale:
            raise MeasurementError(
                f"{path}: scale {scale} repeats in the header, "
                "the file was written without wr_singlescale")
        if name in names:
            raise MeasurementError(f"{path}: vector {name} appears more than once")
        names.append(name)
        spans.append((index, width))
        index += width
    return names, spans


def read_table(path, scale, min_rows=2):
    """Read a wrdata file whose first column is the scale named `scale`."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    # Header
    header = [name.lower() for name in lines[0][1]]
    if _is_number(header[0]):
        raise MeasurementError(
            f"{path}: no header of vector names, the file was written without wr_vecnames")
    if header[0] != scale:
        raise MeasurementError(f"{path}: scale is {header[0]}, expected {scale}")
    names, spans = _group_names(path, header, scale)

    # Rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number}: {error}") from error

    # Scale
    values = data[:, 0]
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: {scale} holds non-finite values")
    if np.any(np.diff(values) < 0):
        raise MeasurementError(f"{path}: {scale} is not in increasing order")
    if len(values) > 1 and values[-1] <= values[0]:
        raise MeasurementError(f"{path}: {scale} does not advance")

    columns = {scale: values}
    for name, (index, width) in zip(names, spans):
        if width == 2:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            columns[name] = data[:, index]
    return Table(path, [scale] + names, columns)
