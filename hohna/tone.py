"""Gain of a tone versus time, by I/Q demodulation of a transient run."""

import numpy as np

from hohna.errors import MeasurementError

SAMPLES_PER_CYCLE = 32

# Coarsest simulator step accepted, in tone periods
MAX_STEP_CYCLES = 1 / 8

# Least share of a signal's AC power that must lie in the tone
MIN_TONE_SHARE = 0.5

# Least number of windows in the settled part
MIN_SETTLED_WINDOWS = 3


def _resample(time, values, f0, cycles):
    """Values on a uniform grid, one row per tone cycle."""
    grid = time[0] + np.arange(cycles * SAMPLES_PER_CYCLE) / (f0 * SAMPLES_PER_CYCLE)
    return np.interp(grid, time, values).reshape(cycles, SAMPLES_PER_CYCLE)


def _cycle_sums(rows):
    """I/Q sum of every cycle."""
    phase = 2 * np.pi * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    return rows @ np.exp(-1j * phase)


def _window_amplitudes(sums, window):
    """Tone amplitude in windows of `window` cycles, hopping one cycle."""
    totals = np.convolve(sums, np.ones(window), mode="valid")
    return 2 * np.abs(totals) / (window * SAMPLES_PER_CYCLE)


def tone_share(rows, sums):
    """Share of the AC power in `rows`, taken about a straight-line trend, that lies in the tone."""
    values = rows.ravel()
    index = np.arange(values.size)
    trend = np.polyval(np.polyfit(index, values, 1), index)
    power = np.mean((values - trend) ** 2)
    if power == 0:
        return 0.0
    amplitude = 2 * abs(sums.sum()) / values.size
    return amplitude ** 2 / 2 / power


class GainTrack:
    """Gain 20 log10(2 A_out / A_emf) in windows of whole cycles."""

    def __init__(self, table, output, source, f0, window):
        self.path = table.path
        self.output = output
        self.f0 = f0
        self.window = window
        time = table.scale
        out = table.real(output)
        emf = table.real(source)
        if f0 <= 0 or window < 1:
            raise MeasurementError("tone frequency and window must be positive")

        # Length and resolution
        cycles = int(np.floor((time[-1] - time[0]) * f0 * (1 + 1e-9)))
        if cycles < window + MIN_SETTLED_WINDOWS:
            raise MeasurementError(f"{self.path}: run holds {cycles} tone cycles, too short")
        step = np.max(np.diff(time))
        if step * f0 > MAX_STEP_CYCLES:
            raise MeasurementError(
                f"{self.path}: time step {step:.3g} s is coarser than "
                f"1/{round(1 / MAX_STEP_CYCLES)} of the tone period")

        # Source tone
        emf_rows = _resample(time, emf, f0, cycles)
        emf_sums = _cycle_sums(emf_rows)
        if tone_share(emf_rows, emf_sums) < MIN_TONE_SHARE:
            raise MeasurementError(f"{self.path}: no tone at {f0:g} Hz in {source}")
        emf_amplitude = _window_amplitudes(emf_sums, window)
        typical = np.median(emf_amplitude)
        if emf_amplitude.min() < typical / 2 or emf_amplitude.max() > typical * 2:
            raise MeasurementError(f"{self.path}: tone amplitude in {source} is not steady")

        # Output tone
        self.rows = _resample(time, out, f0, cycles)
        self.sums = _cycle_sums(self.rows)
        out_amplitude = _window_amplitudes(self.sums, window)
        with np.errstate(divide="ignore"):
            self.gain_db = 20 * np.log10(2 * out_amplitude / emf_amplitude)
        self.time = time[0] + (np.arange(self.gain_db.size) + window / 2) / f0

    def settled(self, tail, steady_db):
        """Mean gain over the last `tail` seconds, which must be steady within `steady_db`."""
        if not tail > 0:
            raise MeasurementError(f"settled part of {tail:g} s is not positive")
        first = len(self.rows) - int(np.floor(tail * self.f0 * (1 + 1e-9)))
        if first < 0:
            raise MeasurementError(f"{self.path}: run is too short for a settled part of {tail:g} s")
        gain = self.gain_db[first:]
        if gain.size < MIN_SETTLED_WINDOWS:
            raise MeasurementError(f"{self.path}: run too short for a settled part")
        if (not np.all(np.isfinite(gain))
                or tone_share(self.rows[first:], self.sums[first:]) < MIN_TONE_SHARE):
            raise MeasurementError(f"{self.path}: no tone at {self.f0:g} Hz in {self.output}")
        spread = gain.max() - gain.min()
        if spread > steady_db:
            start = self.time[first] - self.window / (2 * self.f0)
            raise MeasurementError(
                f"{self.path}: gain moves {spread:.3g} dB after {start * 1e6:.4g} us, "
                f"more than {steady_db:g} dB, so it has not settled")
        return float(gain.mean())

    def within(self, low, high):
        """Mask of the windows that lie wholly between `low` and `high` seconds."""
        half_window = self.window / (2 * self.f0)
        return (self.time - half_window >= low) & (self.time + half_window <= high)

    def last_outside(self, reference_db, limit_db, after=None):
        """Time of the last window whose gain is more than `limit_db` from `reference_db`."""
        outside = ~(np.abs(self.gain_db - reference_db) <= limit_db)
        if after is not None:
            outside &= self.time > after
        if not outside.any():
            return None
        return float(self.time[np.flatnonzero(outside)[-1]])
