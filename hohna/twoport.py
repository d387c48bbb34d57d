"""Gain, match and stability of a two-port."""

import numpy as np

from hohna.errors import MeasurementError
from hohna.sweep import band_values, value_at


def determinant(s):
    """det S at each frequency, for S of shape (points, 2, 2)."""
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = determinant(s)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12 S21 is zero, Rollett K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def edwards_sinsky_mu(s):
    """Input-side mu, above 1 for an unconditionally stable two-port."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = determinant(s)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def input_resistance(s11, z0):
    """Real part of the input impedance for a reflection s11 on z0."""
    return np.real(z0 * (1 + s11) / (1 - s11))


def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def sparam_figures(network, source, f0, match_band, stability_band, z0=50.0):
    """Figures of the sparam bench from a two-port network read from `source`."""
    frequency = network.f
    s = network.s
    figures = {}

    # At the carrier
    figures["s21_db"] = value_at(frequency, magnitude_db(s[:, 1, 0]), f0, source)

    # Worst input match in band
    match = band_values(frequency, magnitude_db(s[:, 0, 0]), *match_band, source)
    figures["s11_db"] = match.max()

    # Input resistance at the carrier, with the output port terminated
    figures["rin_ohm"] = value_at(frequency, input_resistance(s[:, 0, 0], z0), f0, source)

    # Worst output match in band, and isolation at the carrier
    figures["s22_db"] = band_values(frequency, magnitude_db(s[:, 1, 1]), *match_band, source).max()
    figures["s12_db"] = value_at(frequency, magnitude_db(s[:, 0, 1]), f0, source)

    # Stability
    figures["k_min"] = band_values(frequency, rollett_k(s), *stability_band, source).min()
    figures["delta_max"] = band_values(frequency, np.abs(determinant(s)), *stability_band, source).max()
    figures["mu_min"] = band_values(frequency, edwards_sinsky_mu(s), *stability_band, source).min()
    return {name: float(value) for name, value in figures.items()}
