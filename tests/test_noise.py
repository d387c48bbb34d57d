import math

import numpy as np
import pytest

from conftest import CASES, write_wrdata

BOLTZMANN = 1.380649e-23


def excess_noise(path, frequency, excess, resistance=50, temperature=290):
    """Noise file whose F - 1 at each frequency is `excess`."""
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance * np.asarray(excess))
    write_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [frequency, density, 10 * density])


def test_series_resistor_from_ngspice(post):
    # 25 ohm after a noiseless 50 ohm source at 290 K: F = 1.5
    figures = post("noise", "--file", str(CASES / "noise_resistor.txt"))
    assert post.code == 0
    assert figures == {"nf_db": pytest.approx(10 * math.log10(1.5), abs=1e-4)}


def test_noise_power_is_interpolated(post, tmp_path):
    # F - 1 rises from 1 at 1.5 GHz to 2 at 1.6 GHz, so F is 2.75 at 1.575 GHz
    frequency = np.array([1.4e9, 1.5e9, 1.6e9, 1.7e9])
    excess_noise(tmp_path / "noise.txt", frequency, [0, 1, 2, 3])
    assert post("noise")["nf_db"] == pytest.approx(10 * math.log10(2.75), abs=1e-5)


def test_source_resistance_and_temperature_options(post, tmp_path):
    excess_noise(tmp_path / "noise.txt", np.array([1e9, 2e9]), [1, 1])
    assert post("noise")["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)
    assert post("noise", "--rs", "100")["nf_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-5)
    assert post("noise", "--t0", "580")["nf_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-5)


def test_carrier_option(post, tmp_path):
    excess_noise(tmp_path / "noise.txt", np.array([1e9, 2e9]), [0, 4])
    assert post("noise", "--f0", "1.25e9")["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)


@pytest.mark.parametrize("text", [
    "",
    " frequency inoise_spectrum onoise_spectrum\n",
    " frequency inoise_spectrum onoise_spectrum\n 1e9 1e-9 1e-9\n 2e9 1e-9\n",
    " frequency inoise_spectrum onoise_spectrum\n 1e9 1e-9 1e-9\n 2e9 l.0e-9 1e-9\n",
    " frequency inoise_spectrum onoise_spectrum\n 1e9 1e-9 1e-9\n 2e9 nan 1e-9\n",
    " frequency inoise_spectrum onoise_spectrum\n 1e9 1e-9 1e-9\n 2e9 -1e-9 1e-9\n",
    " frequency onoise_spectrum\n 1e9 1e-9\n 2e9 1e-9\n",
    " time inoise_spectrum\n 1e9 1e-9\n 2e9 1e-9\n",
    " 1e9 1e-9 1e-9\n 2e9 1e-9 1e-9\n",
    " frequency inoise_spectrum onoise_spectrum\n 1e9 1e-9 1e-9\n 1.5e9 1e-9 1e-9\n",
])
def test_garbled_or_short_noise_file_fails(post, tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    assert post.failed("noise")


def test_missing_noise_file_fails(post):
    assert post.failed("noise")
