"""Wake-up after a power-down release: gain against the run's own settled gain, and supply surge."""

from pathlib import Path

import numpy as np

from hohna.errors import MeasurementError
from hohna.tone import GainTrack
from hohna.wrdata import read_table


def mean_over(time, values, start, end):
    """Time average of `values` from `start` to `end`, on the simulator's own steps."""
    grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / (2 * (end - start)))


class Release:
    """One run in which PD is high from `rise` to `release`, then low to the end.

    With `rise` at the start of the run the macro begins in power-down; otherwise it begins
    settled and amplifying, so the gain before the rise must already be the settled gain.
    """

    def __init__(self, table, rise, release, options):
        self.path = table.path
        self.rise = rise
        self.release = release
        time = table.scale
        start, end = float(time[0]), float(time[-1])
        if not start <= rise < release < end - options.tail:
            raise MeasurementError(
                f"{self.path}: PD high from {rise:g} to {release:g} s does not lie between the "
                f"start of the run and its settled part, the last {options.tail:g} s")
        self.track = GainTrack(table, options.output, options.source, options.f0, options.cycles)
        self.gain_db = self.track.settled(options.tail, options.steady_db)

        # Settled before the pulse, since a failed operating point starts elsewhere. The
        # first half is left out, because the output network rings as the tone starts.
        if rise > start:
            before = self.track.within((start + rise) / 2, rise)
            if not before.any():
                raise MeasurementError(f"{self.path}: no whole window before PD rises at {rise:g} s")
            error = np.abs(self.track.gain_db[before] - self.gain_db)
            if not np.all(error <= options.limit_db):
                raise MeasurementError(
                    f"{self.path}: gain is {np.nanmax(error):.3g} dB from its settled value before "
                    "PD rises, so the run did not start settled")

        # PD must switch the gain off, or there is nothing to wake from
        during = self.track.within(rise, release)
        if not during.any():
            raise MeasurementError(f"{self.path}: no whole window while PD is high")
        if np.all(np.abs(self.track.gain_db[during] - self.gain_db) <= options.limit_db):
            raise MeasurementError(
                f"{self.path}: gain stays within {options.limit_db:g} dB of its settled value "
                "while PD is high")

        last = self.track.last_outside(self.gain_db, options.limit_db, after=release)
        self.wake_us = 0.0 if last is None else (last - release) * 1e6

        # Supply current
        current = table.real(options.supply)
        self.settled_ma = 1e3 * mean_over(time, current, end - options.tail, end)
        if not self.settled_ma > 0:
            raise MeasurementError(
                f"{self.path}: settled supply current {self.settled_ma:.3g} mA is not positive")
        self.peak_ma = 1e3 * float(current[time > release].max())
        if rise == start:
            self.off_ua = 1e6 * mean_over(time, current, start, (start + release) / 2)
            if not abs(self.off_ua) <= options.off_ua:
                raise MeasurementError(
                    f"{self.path}: supply current in power-down is {self.off_ua:.3g} uA, "
                    f"more than {options.off_ua:g} uA, so the run did not start in power-down")

    def figures(self):
        return {
            "t_wake_us": self.wake_us,
            "gain_db": self.gain_db,
            "surge_ratio": self.peak_ma / self.settled_ma,
            "i_peak_ma": self.peak_ma,
            "i_settled_ma": self.settled_ma,
        }


def read_release(folder, options):
    """The release run that a wake-up bench wrote in `folder`, with PD high over options.pd."""
    rise, release = options.pd
    return Release(read_table(Path(folder) / options.file, "time"), rise, release, options)
