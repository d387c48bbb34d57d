"""Noise figure from an input-referred noise spectrum."""

import numpy as np

from hohna.errors import MeasurementError
from hohna.sweep import value_at

BOLTZMANN = 1.380649e-23


def source_noise_psd(resistance, temperature):
    """4 k T R, the source resistance's own noise voltage density squared."""
    return 4 * BOLTZMANN * temperature * resistance


def noise_figure_db(density, resistance, temperature):
    """NF of a noise voltage density `density` (V/sqrt(Hz)) referred to the source EMF."""
    factor = 1 + density ** 2 / source_noise_psd(resistance, temperature)
    return 10 * np.log10(factor)


def input_noise_power(table):
    """Input-referred noise power density (V^2/Hz) at each frequency of a wrdata table."""
    density = table.real("inoise_spectrum")
    if np.any(density < 0):
        raise MeasurementError(f"{table.path}: inoise_spectrum is negative")
    return density ** 2


def noise_figures(table, f0, resistance, temperature):
    """Figures of the noise bench from a wrdata table of inoise_spectrum."""
    if resistance <= 0 or temperature <= 0:
        raise MeasurementError("source resistance and temperature must be positive")

    # Interpolate the noise power, which adds linearly
    power = value_at(table.scale, input_noise_power(table), f0, table.path)
    return {"nf_db": float(noise_figure_db(np.sqrt(power), resistance, temperature))}


def noise_excess(table, f0, nf_db):
    """Transducer gain from the EMF's ac 1 to the output, 2 onoise / inoise, and NF above its loss."""
    inoise = value_at(table.scale, input_noise_power(table), f0, table.path)
    onoise = table.real("onoise_spectrum")
    if np.any(onoise < 0):
        raise MeasurementError(f"{table.path}: onoise_spectrum is negative")
    onoise = value_at(table.scale, onoise ** 2, f0, table.path)
    if not inoise > 0:
        raise MeasurementError(f"{table.path}: inoise_spectrum is zero at {f0:g} Hz")
    gain_db = float(10 * np.log10(4 * onoise / inoise))
    return {"s21_db": gain_db, "nf_excess_db": nf_db + gain_db}


def passive_noise_figure_db(s21_power, s22_power, temperature, reference):
    """NF of a passive two-port at `temperature` K from a matched source.

    Its available gain is |S21|^2 / (1 - |S22|^2), and F = 1 + (T / T0)(1 / Ga - 1).
    """
    if not 0 < s21_power <= 1 or not 0 <= s22_power < 1:
        raise MeasurementError(
            f"|S21|^2 of {s21_power:.3g} and |S22|^2 of {s22_power:.3g} are not a passive two-port's")
    if temperature <= 0 or reference <= 0:
        raise MeasurementError("temperatures must be positive")
    available = s21_power / (1 - s22_power)
    if available > 1:
        raise MeasurementError(f"available gain {available:.4g} is above 1, so the two-port is not passive")
    return float(10 * np.log10(1 + temperature / reference * (1 / available - 1)))
