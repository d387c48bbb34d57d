"""Gain compression of a tone, alone and beside a blocker, from transient runs one level each."""

import re

import numpy as np

from hohna.errors import MeasurementError
from hohna.spectrum import EndWindow
from hohna.twotone import available_dbm, dbm

# Resampled points in one cycle of the wanted tone
SAMPLES_PER_CYCLE = 64

# Coarsest simulator step accepted, in periods of the highest tone. The bench steps
# at 1/64, and 1/32 reads the gain 0.02 to 0.04 dB high.
MAX_STEP_CYCLES = 1 / 48

# Least share of the source's AC power that the tones must carry
MIN_TONE_SHARE = 0.99

# Weakest tone accepted, as a share of the source's AC power (-50 dB)
MIN_LINE_SHARE = 1e-5

# Two runs closer than this in level count as one level
LEVEL_TOLERANCE_DB = 0.1

# Figure names hold the level rounded to this many decimals
NAME_DECIMALS = 1
NAME = re.compile(r"^(m?)(\d+)(?:p(\d+))?$")


def level_name(level_dbm):
    """-27.5 as m27p5 and -30 as m30, for figure names."""
    text = f"{abs(level_dbm):.{NAME_DECIMALS}f}".rstrip("0").rstrip(".")
    sign = "m" if round(level_dbm, NAME_DECIMALS) < 0 else ""
    return sign + text.replace(".", "p")


def name_level(name):
    """The level in dBm that level_name wrote as `name`."""
    match = NAME.match(name)
    if not match:
        raise MeasurementError(f"'{name}' does not name a level")
    minus, whole, fraction = match.groups()
    value = float(f"{whole}.{fraction or 0}")
    return -value if minus else value


def compression_level(levels, gain_db, drop_db=1.0):
    """Level at which the gain has fallen `drop_db` below its value at the lowest level.

    The first crossing is interpolated linearly in dB. None when the gain does not
    fall that far within `levels`.
    """
    levels = np.asarray(levels, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if levels.size < 2 or levels.shape != gain_db.shape:
        raise MeasurementError("a compression sweep needs two levels or more, a gain each")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels are not in increasing order")
    target = gain_db[0] - drop_db
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        return None
    index = below[0]
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


class Run:
    """One run: the source's tones and the wanted tone's gain over whole cycles at its end."""

    def __init__(self, table, output, source, wanted, blocker, cycles, rs, rl):
        if rs <= 0 or rl <= 0:
            raise MeasurementError("source and load resistance must be positive")
        if cycles < 2 or cycles % 2:
            raise MeasurementError(f"window of {cycles} cycles must be even, 2 or more")
        self.path = table.path
        tones = [wanted] + ([blocker] if blocker else [])
        window = EndWindow(table, cycles / wanted, SAMPLES_PER_CYCLE * cycles, max(tones),
                           MAX_STEP_CYCLES)

        # Source tones
        emf = window.spectrum(source)
        lines = [abs(emf.line(tone)) for tone in tones]
        power = np.sum(np.abs(emf.lines[1:]) ** 2)
        for tone, line in zip(tones, lines):
            if not line ** 2 > MIN_LINE_SHARE * power:
                raise MeasurementError(f"{emf.source}: no tone at {tone:g} Hz")
        if sum(line ** 2 for line in lines) < MIN_TONE_SHARE * power:
            named = " and ".join(f"{tone:g}" for tone in tones)
            raise MeasurementError(f"{emf.source}: the source holds more than its tones at {named} Hz")
        self.wanted_dbm = available_dbm(lines[0], rs)
        self.blocker_dbm = available_dbm(lines[1], rs) if blocker else None

        # Wanted tone at the output, over the window and its halves
        def gain(output_spectrum, source_spectrum):
            tone = abs(output_spectrum.line(wanted))
            if not tone > 0:
                raise MeasurementError(f"{output_spectrum.source}: no tone at {wanted:g} Hz")
            return dbm(tone, rl) - available_dbm(abs(source_spectrum.line(wanted)), rs)

        self.gain_db = gain(window.spectrum(output), emf)
        first, second = [gain(*pair) for pair in zip(window.halves(output), window.halves(source))]
        self.drift_db = abs(second - first)


def _sweep(runs, level, what):
    """Runs in increasing order of `level`, each at its own level."""
    if len(runs) < 2:
        raise MeasurementError(f"{len(runs)} {what} run given, at least 2 needed")
    runs = sorted(runs, key=level)
    levels = np.array([level(run) for run in runs])
    if np.any(np.diff(levels) < LEVEL_TOLERANCE_DB):
        raise MeasurementError(f"two {what} runs have the same level")
    return runs, levels


def _drop_figures(name, levels, gains, drop_db):
    """Gain at every level, its small-signal value and the level of `drop_db` of loss."""
    figures = {f"gain_{level_name(level)}_db": gain for level, gain in zip(levels, gains)}
    figures["gain_small_db"] = gains[0]
    figures["gain_drop_db"] = gains[0] - min(gains)
    level = compression_level(levels, gains, drop_db)
    figures[f"{name}_in_sweep"] = 0.0 if level is None else 1.0
    if level is not None:
        figures[f"{name}_dbm"] = level
    return figures


def compression_figures(runs, drop_db=1.0):
    """Gain against the input level of one tone, and the input level of `drop_db` of compression."""
    runs, levels = _sweep(runs, lambda run: run.wanted_dbm, "wanted")
    return _drop_figures("ip1db", levels, [run.gain_db for run in runs], drop_db)


def blocking_figures(runs, drop_db=1.0):
    """Gain of the wanted tone against the blocker level, and the blocker level of `drop_db` of loss."""
    runs, levels = _sweep(runs, lambda run: run.blocker_dbm, "blocker")
    wanted = [run.wanted_dbm for run in runs]
    if max(wanted) - min(wanted) > LEVEL_TOLERANCE_DB:
        raise MeasurementError(
            f"the wanted tone moves from {min(wanted):.3g} to {max(wanted):.3g} dBm over the runs")
    figures = {"wanted_dbm": float(np.mean(wanted))}
    figures.update(_drop_figures("blocker_1db", levels, [run.gain_db for run in runs], drop_db))
    return figures


def missing_level_note(figures, name, what, drop_db):
    """A sentence when the sweep never lost `drop_db`, so that no `name`_dbm is given."""
    if figures.get(f"{name}_in_sweep") != 0:
        return []
    return [f"{what} never costs {drop_db:g} dB of gain within the sweep, so {name}_dbm is not given"]
