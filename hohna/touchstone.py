"""Reader for the two-port Touchstone files that ngspice's wrs2p writes."""

from pathlib import Path

import numpy as np
import skrf

from hohna.errors import MeasurementError

UNITS = ("hz", "khz", "mhz", "ghz")
FORMATS = ("ri", "ma", "db")


def _check_option_line(path, fields, z0):
    # Expected form: "# Hz S RI R 50"
    words = [field.lower() for field in fields]
    if (len(words) != 5 or words[0] not in UNITS or words[1] != "s"
            or words[2] not in FORMATS or words[3] != "r"):
        raise MeasurementError(f"{path}: option line {' '.join(fields)!r} is not '# unit S format R z0'")
    try:
        reference = float(words[4])
    except ValueError as error:
        raise MeasurementError(f"{path}: reference impedance {fields[4]!r} is not a number") from error
    if reference != z0:
        raise MeasurementError(f"{path}: reference impedance is {reference:g} ohm, expected {z0:g}")


def _check_layout(path, text, z0):
    """Count the data rows after checking every line's form."""
    options = 0
    rows = 0
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("!", 1)[0]
        fields = content.split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            if options:
                raise MeasurementError(f"{path}: line {number} is a second option line")
            fields[0] = fields[0][1:]
            _check_option_line(path, [field for field in fields if field], z0)
            options += 1
            continue
        if not options:
            raise MeasurementError(f"{path}: line {number}: data before the option line")
        if len(fields) != 9:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} numbers, a two-port row has 9")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number}: {error}") from error
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}: line {number} holds non-finite values")
        rows += 1
    if not options:
        raise MeasurementError(f"{path}: no option line")
    return rows


def read_s2p(path, z0=50.0, min_points=2):
    """Two-port network from `path`, with its S-parameters referred to `z0`."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: a two-port Touchstone file must end in .s2p")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    rows = _check_layout(path, text, z0)
    if rows < min_points:
        raise MeasurementError(f"{path}: {rows} frequency points, at least {min_points} needed")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from error
    if network.nports != 2 or len(network.f) != rows:
        raise MeasurementError(f"{path}: scikit-rf read {len(network.f)} points of a "
                               f"{network.nports}-port, the file has {rows} rows")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies are not in increasing order")
    return network
