"""Spectral lines of a transient over a window of whole periods."""

import numpy as np
from scipy.interpolate import CubicSpline

from hohna.errors import MeasurementError

# A line must fall within this share of a bin from the bin's centre
BIN_TOLERANCE = 1e-6


class WindowSpectrum:
    """One-sided complex amplitudes of `values` between `start` and `stop`.

    The simulator's time points are uneven, so the signal is put on an even grid
    of `count` points by a cubic spline before the FFT. Linear interpolation would
    leave errors that follow the step size, and the step size follows the
    envelope, so those errors would land on the intermodulation lines.
    """

    def __init__(self, time, values, start, stop, count, source="signal"):
        if not time[0] <= start < stop <= time[-1]:
            raise MeasurementError(
                f"{source}: window {start:g} to {stop:g} s lies outside the run "
                f"({time[0]:g} to {time[-1]:g} s)")
        if count < 16:
            raise MeasurementError(f"{source}: {count} points are too few for a spectrum")
        inside = np.flatnonzero((time >= start) & (time <= stop))
        if inside.size < 4:
            raise MeasurementError(f"{source}: {inside.size} time points in the window")
        first = max(inside[0] - 2, 0)
        last = min(inside[-1] + 3, time.size)

        # ngspice repeats the time point of a breakpoint
        time, unique = np.unique(time[first:last], return_index=True)
        spline = CubicSpline(time, values[first:last][unique])
        grid = start + (stop - start) * np.arange(count) / count
        self.source = source
        self.bin_hz = 1 / (stop - start)
        self.lines = 2 * np.fft.rfft(spline(grid)) / count
        self.lines[0] /= 2

    def index(self, frequency):
        """Bin of `frequency`, which must be a whole number of cycles in the window."""
        position = frequency / self.bin_hz
        index = int(round(position))
        if abs(position - index) > BIN_TOLERANCE or not 0 < index < self.lines.size:
            raise MeasurementError(
                f"{self.source}: {frequency:g} Hz is not a whole number of cycles "
                f"in a window of {1 / self.bin_hz:g} s")
        return index

    def line(self, frequency):
        return self.lines[self.index(frequency)]


class EndWindow:
    """The last `length` seconds of a run, with spectra over the whole window and its halves.

    The simulator's step inside the window must be at most `max_step_cycles` periods
    of `frequency`, the highest tone that is read.
    """

    def __init__(self, table, length, count, frequency, max_step_cycles):
        time = table.scale
        self.table = table
        self.count = count
        self.stop = time[-1]
        self.start = self.stop - length
        step = np.max(np.diff(time[time >= self.start])) if self.start >= time[0] else 0
        if step * frequency > max_step_cycles:
            raise MeasurementError(
                f"{table.path}: time step {step:.3g} s is coarser than "
                f"1/{round(1 / max_step_cycles)} of the tone period")

    def _spectrum(self, name, start, stop, count):
        return WindowSpectrum(self.table.scale, self.table.real(name), start, stop, count,
                              f"{self.table.path} {name}")

    def spectrum(self, name):
        return self._spectrum(name, self.start, self.stop, self.count)

    def halves(self, name):
        middle = self.start + (self.stop - self.start) / 2
        return [self._spectrum(name, first, last, self.count // 2)
                for first, last in ((self.start, middle), (middle, self.stop))]
