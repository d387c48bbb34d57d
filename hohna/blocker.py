"""Peak device voltages under a blocker, and the largest input that keeps them in range."""

import math
import re

import numpy as np

from hohna.errors import MeasurementError
from hohna.spectrum import WindowSpectrum
from hohna.twotone import available_dbm

# Terminal voltages that the bench writes, as vds_m1, vgs_sink and so on
VOLTAGE = re.compile(r"^v(ds|gs|gd)_[a-z0-9]+$")

# Resampled points in one blocker cycle
SAMPLES_PER_CYCLE = 32

# A level named on the command line must match a run within this much
LEVEL_TOLERANCE_DB = 0.1


def blocker_emf(table, source, frequency):
    """Blocker amplitude in `source` over the last half of the run, in whole cycles."""
    time = table.scale
    cycles = math.floor((time[-1] - time[0]) * frequency / 2)
    if cycles < 4:
        raise MeasurementError(f"{table.path}: run holds too few blocker cycles")
    start = time[-1] - cycles / frequency
    spectrum = WindowSpectrum(time, table.real(source), start, time[-1],
                              cycles * SAMPLES_PER_CYCLE, f"{table.path} {source}")
    emf = abs(spectrum.line(frequency))
    if emf <= 0:
        raise MeasurementError(f"{table.path}: no blocker at {frequency:g} Hz in {source}")
    return emf


class Level:
    """One blocker run: its available power and the peak of every terminal voltage."""

    def __init__(self, table, source, frequency, rs):
        self.path = table.path
        names = [name for name in table.names[1:] if VOLTAGE.match(name)]
        if not names:
            raise MeasurementError(f"{table.path}: no vds_, vgs_ or vgd_ vectors")
        self.peaks = {name: float(np.max(np.abs(table.real(name)))) for name in names}
        self.emf = blocker_emf(table, source, frequency)
        self.dbm = available_dbm(self.emf, rs)

    def worst(self):
        """Name and value of the largest peak."""
        name = max(self.peaks, key=self.peaks.get)
        return name, self.peaks[name]


def safe_level(levels, limit):
    """Largest available power below the first level whose worst peak exceeds `limit`.

    The peak is interpolated linearly in the EMF amplitude, since a swing that is
    still linear grows in proportion to it. Returns the power in dBm, whether a
    level above the limit was found at all, and the name of the peak that passed it
    there (None when none did).
    """
    levels = sorted(levels, key=lambda level: level.emf)
    for index, level in enumerate(levels):
        if level.worst()[1] <= limit:
            continue
        if index == 0:
            name, value = level.worst()
            raise MeasurementError(
                f"{level.path}: {name} reaches {value:.3g} V at the lowest level, "
                f"{level.dbm:.3g} dBm, above {limit:g} V")
        below = levels[index - 1]
        low, high = below.worst()[1], level.worst()[1]
        emf = below.emf + (limit - low) * (level.emf - below.emf) / (high - low)
        return below.dbm + 20 * math.log10(emf / below.emf), True, level.worst()[0]
    return levels[-1].dbm, False, None


def nominal_level(levels, nominal_dbm):
    """The run at `nominal_dbm` among at least two runs of distinct levels."""
    if len(levels) < 2:
        raise MeasurementError(f"{len(levels)} blocker level given, at least 2 needed")
    powers = sorted(level.dbm for level in levels)
    if np.any(np.diff(powers) < LEVEL_TOLERANCE_DB):
        raise MeasurementError("two blocker runs have the same level")
    nominal = min(levels, key=lambda level: abs(level.dbm - nominal_dbm))
    if abs(nominal.dbm - nominal_dbm) > LEVEL_TOLERANCE_DB:
        raise MeasurementError(f"no run at {nominal_dbm:g} dBm (nearest {nominal.dbm:.3g} dBm)")
    return nominal


def blocker_figures(levels, nominal_dbm, limit):
    """Peaks at the level nearest `nominal_dbm`, and the safe input power."""
    nominal = nominal_level(levels, nominal_dbm)
    names = set(levels[0].peaks)
    for level in levels[1:]:
        if set(level.peaks) != names:
            raise MeasurementError(f"{level.path}: not the voltages of {levels[0].path}")

    figures = {f"{name}_v": value for name, value in sorted(nominal.peaks.items())}
    figures["worst_v"] = nominal.worst()[1]
    safe, found, limiting = safe_level(levels, limit)
    figures["safe_dbm"] = safe
    figures["safe_is_bound"] = 0.0 if found else 1.0
    if found:
        figures[f"limited_by_{limiting}"] = 1.0
    return figures
