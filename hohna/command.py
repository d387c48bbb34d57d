"""Pieces shared by the command benches, which run their own ngspice decks."""

import math
import os
from pathlib import Path

from hohna.errors import MeasurementError

# As signoff's own start-up file, so that the decks behave as in its runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set, run this as a signoff command bench")
    return value


def bench_files(folder_option):
    """Run folder, model header and netlist that signoff gives a command bench."""
    folder = Path(folder_option or environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder, header, netlist


def run_parameters(header):
    """The .param lines of signoff's header, to restate after a deck's own defaults."""
    return [line for line in logical_lines(Path(header).read_text())
            if line.split()[:1] and line.split()[0].lower() == ".param"]


def print_figures(figures, notes):
    """Figures as name = value lines, as signoff reads them, then the notes."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)


def require_finite(figures):
    """Raise MeasurementError for a figure that is not a finite number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}, not a finite number")
