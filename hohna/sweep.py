"""Figures read off a frequency sweep."""

import numpy as np

from hohna.errors import MeasurementError

# Sweep ends are written with seven significant digits.
EDGE_TOLERANCE = 1e-6


def require_cover(frequency, low, high, source):
    """Fail unless the sweep reaches from `low` to `high`."""
    if low > high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is reversed")
    first = frequency[0] * (1 - EDGE_TOLERANCE)
    last = frequency[-1] * (1 + EDGE_TOLERANCE)
    if low < first or high > last:
        raise MeasurementError(
            f"{source}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
            f"does not cover {low:g} to {high:g} Hz")


def value_at(frequency, values, target, source):
    """Value at `target`, linear between sweep points."""
    require_cover(frequency, target, target, source)
    return float(np.interp(target, frequency, values))


def band_values(frequency, values, low, high, source):
    """Values at the band edges and at every sweep point between them.

    The extremes of these are the extremes over the band of the line drawn
    through the sweep points.
    """
    require_cover(frequency, low, high, source)
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([edges, values[inside]])
