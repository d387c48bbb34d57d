import numpy as np
import pytest

from conftest import CASES, db, write_s2p

SWEEP = np.linspace(10e6, 10e9, 200)


def carrier_network(s11_db=lambda f: -20 + 0 * f):
    """S-parameters whose magnitudes in dB are straight lines in frequency."""
    f = SWEEP
    x = (f - 1.5e9) / 1e9
    phase = np.exp(-1j * f / 1e9)
    s = np.empty((f.size, 2, 2), complex)
    s[:, 0, 0] = 10 ** (s11_db(f) / 20) * phase
    s[:, 1, 0] = 10 ** ((15 + 2 * x) / 20) * phase
    s[:, 0, 1] = 10 ** ((-30 + 3 * x) / 20) * phase
    s[:, 1, 1] = 10 ** ((-12 - x) / 20) * phase
    return s


def test_resistive_two_port_from_ngspice(post):
    # 50 ohm in series, then 200 ohm to ground, between 50 ohm ports
    figures = post("sparam", "--file", str(CASES / "sparam_resistive.s2p"))
    assert post.code == 0
    assert figures["s21_db"] == pytest.approx(db(4 / 7), abs=1e-4)
    assert figures["s12_db"] == pytest.approx(db(4 / 7), abs=1e-4)
    assert figures["s11_db"] == pytest.approx(db(2 / 7), abs=1e-4)
    assert figures["s22_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert figures["k_min"] == pytest.approx(1.5, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(2 / 7, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(5 / 3, abs=1e-5)

    # 50 ohm plus 200 ohm in parallel with the 50 ohm load
    assert figures["rin_ohm"] == pytest.approx(90, abs=1e-3)
    assert list(figures) == ["s21_db", "s11_db", "rin_ohm", "s22_db", "s12_db", "k_min",
                             "delta_max", "mu_min"]


def test_carrier_figures_are_interpolated(post, tmp_path):
    write_s2p(tmp_path / "sparam.s2p", SWEEP, carrier_network())
    figures = post("sparam")
    assert post.code == 0

    # 1.575 GHz lies between sweep points
    assert figures["s21_db"] == pytest.approx(15.15, abs=1e-4)
    assert figures["s12_db"] == pytest.approx(-29.775, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-4)

    # S22 falls with frequency, so its worst is at the low band edge, 1.559 GHz
    assert figures["s22_db"] == pytest.approx(-12.059, abs=1e-4)


@pytest.mark.parametrize("slope, worst", [(20, -15 + 20 * 0.0235), (-20, -15 + 20 * 0.0235)])
def test_worst_s11_at_either_band_edge(post, tmp_path, slope, worst):
    centre = 1.5825e9
    write_s2p(tmp_path / "sparam.s2p", SWEEP,
              carrier_network(lambda f: -15 + slope * (f - centre) / 1e9))
    figures = post("sparam")
    assert figures["s11_db"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("slope, worst", [(20, -12 + 20 * 0.031), (-20, -12 + 20 * 0.016)])
def test_worst_s22_at_either_band_edge(post, tmp_path, slope, worst):
    # S22 of -12 dB at 1.575 GHz, 0.031 GHz below the top of the band and 0.016 GHz
    # above its bottom, so the carrier value would read 0.3 to 0.6 dB better
    s = carrier_network()
    s[:, 1, 1] = 10 ** ((-12 + slope * (SWEEP - 1.575e9) / 1e9) / 20)
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    assert post("sparam")["s22_db"] == pytest.approx(worst, abs=1e-4)


def test_worst_s22_inside_band(post, tmp_path):
    s = carrier_network()
    inside = np.flatnonzero((SWEEP > 1.559e9) & (SWEEP < 1.606e9))
    s[inside, 1, 1] = 0.5
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    figures = post("sparam")
    assert figures["s22_db"] == pytest.approx(db(0.5), abs=1e-4)
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-4)


def test_s22_band_follows_the_match_band_option(post, tmp_path):
    s = carrier_network()
    s[:, 1, 1] = 10 ** ((-12 + 20 * (SWEEP - 1.575e9) / 1e9) / 20)
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    figures = post("sparam", "--match-band", "1.5e9", "1.575e9")
    assert figures["s22_db"] == pytest.approx(-12, abs=1e-4)


def test_worst_s11_inside_band(post, tmp_path):
    s = carrier_network()
    inside = np.flatnonzero((SWEEP > 1.559e9) & (SWEEP < 1.606e9))
    assert len(inside) == 1
    s[inside, 0, 0] = 0.2
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    assert post("sparam")["s11_db"] == pytest.approx(db(0.2), abs=1e-4)


def stability_network(order):
    """S11 0.5, S22 0.4, S21 2 and S12 rising from 0.05 to 0.1 across the sweep.

    At S12 0.05: det S 0.1, K 0.6 / 0.2 = 3, mu 0.75 / 0.45.
    At S12 0.1: det S 0, K 0.59 / 0.4 = 1.475, mu 0.75 / 0.6 = 1.25.
    """
    s12 = np.linspace(0.05, 0.1, SWEEP.size)[::order]
    s = np.empty((SWEEP.size, 2, 2), complex)
    s[:, 0, 0] = 0.5
    s[:, 1, 1] = 0.4
    s[:, 1, 0] = 2
    s[:, 0, 1] = s12
    return s


@pytest.mark.parametrize("order", [1, -1])
def test_stability_extremes(post, tmp_path, order):
    write_s2p(tmp_path / "sparam.s2p", SWEEP, stability_network(order))
    figures = post("sparam")
    assert post.code == 0
    assert figures["k_min"] == pytest.approx(1.475, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(1.25, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.1, abs=1e-5)


def test_stability_band_option(post, tmp_path):
    write_s2p(tmp_path / "sparam.s2p", SWEEP, stability_network(1))
    figures = post("sparam", "--stability-band", "10e6", "10e6")
    assert figures["k_min"] == pytest.approx(3, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(0.75 / 0.45, abs=1e-5)


def test_potentially_unstable_two_port(post, tmp_path):
    # S11 0.9, S22 0.9, S21 3, S12 0.2: det S 0.21, K 0.2341 / 1.2
    s = np.zeros((SWEEP.size, 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.9
    s[:, 1, 0] = 3
    s[:, 0, 1] = 0.2
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    figures = post("sparam")
    assert figures["k_min"] == pytest.approx((1 - 0.81 - 0.81 + 0.21 ** 2) / 1.2, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(0.19 / (abs(0.9 - 0.21 * 0.9) + 0.6), abs=1e-5)


def test_zero_output_reflection_fails(post, tmp_path):
    s = carrier_network()
    s[:, 1, 1] = 0
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    assert post.failed("sparam")
    assert "s22_db" in post.stderr


@pytest.mark.parametrize("sweep", [np.linspace(10e6, 9e9, 101), np.linspace(20e6, 10e9, 101),
                                   np.linspace(1.6e9, 10e9, 101)])
def test_sweep_short_of_the_bands_fails(post, tmp_path, sweep):
    s = np.zeros((sweep.size, 2, 2), complex) + 0.3
    write_s2p(tmp_path / "sparam.s2p", sweep, s)
    assert post.failed("sparam")


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("# Hz S RI R 50", ""),
    ("# Hz S RI R 50", "# Hz S RI R 50\n# Hz S MA R 50"),
    ("!Title", "1e6 0 0 0 0 0 0 0 0\n!Title"),
    ("# Hz S RI R 50", "# Hz S RI R 75"),
    ("# Hz S RI R 50", "# Hz Y RI R 50"),
    ("   5.714286e-01", ""),
    ("5.714286e-01", "5.7l4286e-01"),
    ("2.857143e-01", "nan"),
    ("1.099000e+08", "1.000000e+06"),
])
def test_garbled_touchstone_fails(post, tmp_path, old, new):
    path = tmp_path / "sparam.s2p"
    path.write_text((CASES / "sparam_resistive.s2p").read_text())
    garble(path, old, new)
    assert post.failed("sparam")


def test_numbers_moved_between_rows_fail(post, tmp_path):
    lines = (CASES / "sparam_resistive.s2p").read_text().splitlines()
    moved = lines[10].split()[-1]
    lines[10] = " ".join(lines[10].split()[:-1])
    lines[11] = lines[11] + " " + moved
    (tmp_path / "sparam.s2p").write_text("\n".join(lines) + "\n")
    assert post.failed("sparam")
    assert "line 11 has 8 numbers" in post.stderr


def test_truncated_touchstone_fails(post, tmp_path):
    lines = (CASES / "sparam_resistive.s2p").read_text().splitlines()
    (tmp_path / "sparam.s2p").write_text("\n".join(lines[:40]) + "\n")
    assert post.failed("sparam")


@pytest.mark.parametrize("text", [None, "", "!2-port S-parameter file\n# Hz S RI R 50\n"])
def test_missing_or_empty_touchstone_fails(post, tmp_path, text):
    if text is not None:
        (tmp_path / "sparam.s2p").write_text(text)
    assert post.failed("sparam")


def test_input_resistance_of_a_complex_load(post, tmp_path):
    # a 35 + 10j ohm input, which reads 35 ohm and not the 50 ohm of a swapped formula
    s = carrier_network()
    z = 35 + 10j
    s[:, 0, 0] = (z - 50) / (z + 50)
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    figures = post("sparam")
    assert post.code == 0
    assert figures["rin_ohm"] == pytest.approx(35, abs=1e-3)
