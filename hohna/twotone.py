"""Gain, third-order intermodulation and IIP3 from a two-tone transient."""

import math

import numpy as np

from hohna.errors import MeasurementError
from hohna.spectrum import EndWindow

# Resampled points in one period of the tone spacing
SAMPLES_PER_BEAT = 8192

# Coarsest simulator step accepted, in periods of the upper tone
MAX_STEP_CYCLES = 1 / 20

# Tones of the source may differ by this much
TONE_BALANCE_DB = 0.1

# Lines between the products, this many tone spacings either side of the tones, give the floor
FLOOR_SPAN = 10


def dbm(amplitude, resistance):
    """Power in dBm of a sine of peak `amplitude` into `resistance`."""
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_dbm(emf_amplitude, resistance):
    """Available power of an EMF of peak `emf_amplitude` behind `resistance`."""
    return dbm(emf_amplitude / 2, resistance)


def _db(ratio):
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(ratio))


class TwoTone:
    """Tone and IM3 lines at the output, and the source tones, over whole beat periods."""

    def __init__(self, table, output, source, low, high, periods):
        if not 0 < low < high:
            raise MeasurementError(f"tones {low:g} and {high:g} Hz must be positive and in order")
        if periods < 2 or periods % 2:
            raise MeasurementError(f"window of {periods} beat periods must be even, 2 or more")
        beat = high - low
        window = EndWindow(table, periods / beat, SAMPLES_PER_BEAT * periods, high, MAX_STEP_CYCLES)

        # Whole window, and its halves for the drift
        self.low, self.high, self.beat = low, high, beat
        self.output = window.spectrum(output)
        self.source = window.spectrum(source)
        self.halves = window.halves(output)

    def products(self, spectrum):
        """Amplitudes of the low tone, high tone, low IM3 and high IM3."""
        low, high = self.low, self.high
        frequencies = (low, high, 2 * low - high, 2 * high - low)
        return [abs(spectrum.line(frequency)) for frequency in frequencies]

    def floor(self):
        """Largest output line between the products near the tones, as an amplitude."""
        first = self.output.index(self.low - FLOOR_SPAN * self.beat)
        last = self.output.index(self.high + FLOOR_SPAN * self.beat)
        step = self.output.index(self.beat)
        lines = np.abs(self.output.lines[first:last + 1])
        between = np.arange(lines.size) % step != 0
        return float(lines[between].max())


def iip3_figures(run, rs, rl, margin_db):
    """Figures of one two-tone run."""
    if rs <= 0 or rl <= 0:
        raise MeasurementError("source and load resistance must be positive")

    # Source tones
    emf_low, emf_high = run.products(run.source)[:2]
    if min(emf_low, emf_high) <= 0:
        raise MeasurementError(f"{run.source.source}: no source tones")
    balance = _db(emf_high / emf_low)
    if not abs(balance) <= TONE_BALANCE_DB:
        raise MeasurementError(
            f"{run.source.source}: source tones differ by {balance:.3g} dB, "
            f"more than {TONE_BALANCE_DB:g} dB")
    pin = available_dbm(math.sqrt(emf_low * emf_high), rs)

    # Output lines
    lines = run.products(run.output)
    tone_low, tone_high, im3_low, im3_high = lines
    floor = run.floor()
    names = ("low tone", "high tone", "low IM3", "high IM3")
    for name, line in zip(names, lines):
        with np.errstate(divide="ignore", invalid="ignore"):
            margin = _db(line / floor)
        if not margin >= margin_db:
            raise MeasurementError(
                f"{run.output.source}: the {name} lies {margin:.3g} dB above the "
                f"numerical floor, less than {margin_db:g} dB")

    # Each IM3 against the tone that makes it twice
    def iip3(tone, line):
        return pin - _db(line / tone) / 2

    gain = dbm(tone_low, rl) - available_dbm(emf_low, rs)
    figures = {
        "gain_db": gain,
        "pin_dbm": pin,
        "im3_low_dbc": _db(im3_low / tone_low),
        "im3_high_dbc": _db(im3_high / tone_high),
        "iip3_low_dbm": iip3(tone_low, im3_low),
        "iip3_high_dbm": iip3(tone_high, im3_high),
        "floor_dbc": _db(floor / min(tone_low, tone_high)),
    }
    figures["iip3_dbm"] = min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])

    # Settling seen as the change from the first half of the window to the second
    halves = []
    for half in run.halves:
        tone_low, tone_high, im3_low, im3_high = run.products(half)
        halves.append(min(iip3(tone_low, im3_low), iip3(tone_high, im3_high)))
    figures["iip3_drift_db"] = abs(halves[1] - halves[0])
    return figures
