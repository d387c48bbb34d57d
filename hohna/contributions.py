"""Shares of F - 1 from the per-device output noise that ngspice's .noise prints."""

import re
from pathlib import Path

from hohna.errors import MeasurementError

# Instance paths of the blocks that the breakdown names, below the macro
GROUPS = (
    ("m1", r"\.xcore\.xm1\."),
    ("m2", r"\.xcore\.xm2\."),
    ("coils", r"\.xcoils\."),
    ("d2_shunt", r"\.xcore\.xrsh\."),
    ("follower", r"\.xbuf\."),
)

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_printout(path):
    """Name and value of every `name = value` line of an ngspice `print all`."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return values


def device_totals(values):
    """Output noise density of each device, without its components.

    A name that continues another name (X.id, X.1overf, X_thermal) is a
    component of X and is left out."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        parts = [other for other in names
                 if other != name and (name.startswith(other + ".") or name.startswith(other + "_"))]
        if not parts:
            totals[name] = values[name]
    return totals


def noise_shares(path, source_psd):
    """F - 1 and its share per block, from a printout of one noise frequency.

    `source_psd` is 4 k T0 Rs, the source's own noise at the input."""
    values = read_printout(path)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
    output = values["onoise_spectrum"] ** 2
    if output <= 0:
        raise MeasurementError(f"{path}: onoise_spectrum is not positive")

    # Output noise power per unit of F - 1
    excess = values["inoise_spectrum"] ** 2 / source_psd
    scale = excess / output

    totals = device_totals(values)
    listed = sum(density ** 2 for density in totals.values())
    if abs(listed - output) > 0.02 * output:
        raise MeasurementError(f"{path}: the devices' noise adds up to {listed:.4g} V^2/Hz, "
                               f"not the total {output:.4g}")

    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    found = set()
    for name, density in totals.items():
        group = next((group for group, pattern in GROUPS if re.search(pattern, name + ".")), "other")
        shares[group] += density ** 2 * scale
        found.add(group)

    # An extracted core renumbers its devices, and a block that matches nothing is not silent
    missing = [group for group in ("m1", "m2") if group not in found]
    if missing:
        raise MeasurementError(f"{path}: no device of {', '.join(missing)}; "
                               "the split needs the schematic's instance names")

    figures = {"f_minus_1": excess}
    figures.update({f"share_{group}": value for group, value in shares.items()})
    return figures
