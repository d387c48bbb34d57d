"""Gain against time across a mode change: the settled gain on each side and the time to settle."""

from pathlib import Path

import numpy as np

from hohna.errors import MeasurementError
from hohna.tone import GainTrack
from hohna.wrdata import read_table


class Edge:
    """One run whose mode changes at `edge`, settled before it and over the last options.tail."""

    def __init__(self, table, edge, options):
        self.path = table.path
        start, end = float(table.scale[0]), float(table.scale[-1])
        if not start < edge < end - options.tail:
            raise MeasurementError(
                f"{self.path}: the edge at {edge:g} s is not inside the run before its last "
                f"{options.tail:g} s")
        self.track = GainTrack(table, options.output, options.source, options.f0, options.cycles)
        self.after_db = self.track.settled(options.tail, options.steady_db)

        # Settled before the edge. The first half is left out, because the output network
        # rings as the tone starts.
        before = self.track.within((start + edge) / 2, edge)
        if not before.any():
            raise MeasurementError(f"{self.path}: no whole window before the edge at {edge:g} s")
        gain = self.track.gain_db[before]
        if not np.all(np.isfinite(gain)) or gain.max() - gain.min() > options.steady_db:
            raise MeasurementError(
                f"{self.path}: gain moves more than {options.steady_db:g} dB before the edge, "
                "so the run did not start settled")
        self.before_db = float(gain.mean())

        # The edge must change the gain, or there is nothing to time
        if abs(self.before_db - self.after_db) <= options.limit_db:
            raise MeasurementError(
                f"{self.path}: gain is {self.before_db:.3g} dB before the edge and "
                f"{self.after_db:.3g} dB after it, within {options.limit_db:g} dB")
        last = self.track.last_outside(self.after_db, options.limit_db, after=edge)
        self.settle_us = 0.0 if last is None else (last - edge) * 1e6

    def figures(self):
        return {
            "t_switch_us": self.settle_us,
            "gain_before_db": self.before_db,
            "gain_after_db": self.after_db,
        }


def read_edge(folder, options):
    """The run that a mode-change bench wrote in `folder`, with its edge at options.edge."""
    return Edge(read_table(Path(folder) / options.file, "time"), options.edge, options)
