"""Helpers that write bench data files and run the post command."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Plain `pytest` puts only tests/ on the path, so the package root is added here.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hohna.post import main  # noqa: E402

CASES = Path(__file__).parent / "cases"
CARRIER = 1.575e9


def write_wrdata(path, names, columns):
    """Table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_s2p(path, frequency, s):
    """Touchstone file in the layout of ngspice's wrs2p."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for point, matrix in zip(frequency, s):
        values = [point]
        for entry in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            values += [entry.real, entry.imag]
        lines.append(" " + "".join(f"{value: .6e}  " for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_time(duration, step=10e-12, seed=3):
    """Time points 0.6 to 1 `step` apart, as the simulator leaves them."""
    steps = step * (0.6 + 0.4 * np.random.default_rng(seed).random(int(duration / (0.6 * step))))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= duration]


def tone_run(path, duration, gain_db, emf_amplitude=0.02, f0=CARRIER,
             points_per_cycle=16, offset=None, extra=None):
    """Transient file of a tone whose gain follows `gain_db(time)`.

    The output amplitude is half the EMF's times the gain, as across a matched load.
    `extra` maps more vector names to functions of time.
    """
    time = np.arange(0, duration, 1 / (f0 * points_per_cycle))
    phase = 2 * np.pi * f0 * time
    emf = emf_amplitude * np.sin(phase)
    gain = 10 ** (np.asarray(gain_db(time), dtype=float) / 20)
    output = 0.5 * emf_amplitude * gain * np.sin(phase + 0.7)
    if offset is not None:
        output = output + offset(time)
    extra = extra or {}
    write_wrdata(path, ["time", "v(rfout)", "v(emf)", *extra],
                 [time, output, emf, *(column(time) for column in extra.values())])


def db(value):
    return 20 * math.log10(value)


class Post:
    """Runs the post command in-process and keeps what it printed."""

    def __init__(self, capsys, folder):
        self.capsys = capsys
        self.folder = folder

    def __call__(self, *args):
        self.capsys.readouterr()
        try:
            self.code = main([*args, "--dir", str(self.folder)])
        except SystemExit as stop:
            self.code = stop.code
        captured = self.capsys.readouterr()
        self.stdout = captured.out
        self.stderr = captured.err
        self.figures = {}
        self.notes = []
        for line in self.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                self.figures[name] = float(value)
            else:
                self.notes.append(line)
        return self.figures

    def failed(self, *args):
        """True when the command exits non-zero, says why and prints no figure."""
        self(*args)
        return self.code != 0 and self.stdout == "" and self.stderr.strip() != ""


@pytest.fixture
def post(capsys, tmp_path):
    return Post(capsys, tmp_path)
