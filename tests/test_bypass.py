import math

import numpy as np
import pytest

from conftest import db, tone_run, write_s2p, write_wrdata

HOP_US = 1e6 / 1.575e9
BOLTZMANN = 1.380649e-23


def flat(frequency, s21, s11, s22):
    s = np.zeros((frequency.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s21, s22
    return s


def pad_files(folder, high_gain_db=14.0):
    # bypass: a matched 6 dB pad with S11 of -20 dB and S22 of -15 dB
    sweep = np.linspace(10e6, 10e9, 400)
    write_s2p(folder / "bypass.s2p", sweep, flat(sweep, 0.5, 0.1, 10 ** (-15 / 20)))
    band = np.linspace(1.55e9, 1.61e9, 13)
    write_s2p(folder / "highgain.s2p", band, flat(band, 10 ** (high_gain_db / 20), 0.2, 0.1))


ROOM = ["--temperature", "16.85"]


def test_bypass_figures_and_step(post, tmp_path):
    pad_files(tmp_path)
    figures = post("bypass", *ROOM)
    assert post.code == 0
    assert figures["s21_db"] == pytest.approx(db(0.5), abs=1e-4)
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-4)
    assert figures["s22_db"] == pytest.approx(-15, abs=1e-4)
    # high gain less bypass, so a step down is positive
    assert figures["step_db"] == pytest.approx(14 - db(0.5), abs=1e-4)


def test_step_follows_the_high_gain_file(post, tmp_path):
    pad_files(tmp_path, high_gain_db=-10.0)
    assert post("bypass", *ROOM)["step_db"] == pytest.approx(-10 - db(0.5), abs=1e-4)


def test_missing_high_gain_file_fails(post, tmp_path):
    pad_files(tmp_path)
    (tmp_path / "highgain.s2p").unlink()
    assert post.failed("bypass", *ROOM)


def test_high_gain_file_that_misses_the_carrier_fails(post, tmp_path):
    pad_files(tmp_path)
    band = np.linspace(1.6e9, 1.7e9, 5)
    write_s2p(tmp_path / "highgain.s2p", band, flat(band, 5, 0.1, 0.1))
    assert post.failed("bypass", *ROOM)


@pytest.mark.parametrize("celsius, factor", [(16.85, 1.0), (306.85, 2.0)])
def test_passive_noise_from_available_gain(post, tmp_path, celsius, factor):
    # |S21|^2 = 0.25 and |S22|^2 = 10^-1.5 give Ga = 0.25 / (1 - 0.03162) = 0.25817,
    # so F = 1 + (T / 290 K) (1 / Ga - 1)
    pad_files(tmp_path)
    figures = post("bypass", "--temperature", str(celsius))
    available = 0.25 / (1 - 10 ** -1.5)
    expected = 10 * math.log10(1 + factor * (1 / available - 1))
    assert figures["nf_passive_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["nf_passive_excess_db"] == pytest.approx(expected + db(0.5), abs=1e-4)


def test_passive_noise_needs_a_temperature(post, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    pad_files(tmp_path)
    assert post.failed("bypass")
    assert "temperature" in post.stderr


def test_gain_above_unity_is_not_a_passive_path(post, tmp_path):
    sweep = np.linspace(10e6, 10e9, 400)
    write_s2p(tmp_path / "bypass.s2p", sweep, flat(sweep, 1.2, 0.1, 0.1))
    band = np.linspace(1.55e9, 1.61e9, 13)
    write_s2p(tmp_path / "highgain.s2p", band, flat(band, 5, 0.2, 0.1))
    assert post.failed("bypass", *ROOM)
    assert "passive" in post.stderr


def attenuator_noise(path, loss_db, temperature_ratio):
    """Matched passive loss L at T: F = 1 + (L - 1) T / 290, output = input / sqrt(L) / 2."""
    loss = 10 ** (loss_db / 10)
    excess = (loss - 1) * temperature_ratio
    density = np.sqrt(4 * BOLTZMANN * 290 * 50 * excess)
    frequency = np.array([1.5e9, 1.6e9])
    write_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [frequency, density + 0 * frequency, density / math.sqrt(loss) / 2 + 0 * frequency])


@pytest.mark.parametrize("ratio, excess_db", [(1.0, 0.0), (2.0, 10 * math.log10(7 / 4))])
def test_noise_above_the_loss(post, tmp_path, ratio, excess_db):
    # a 6.02 dB pad at 290 K has NF = loss, and at 580 K F = 1 + 3 * 2 = 7 against L = 4
    attenuator_noise(tmp_path / "noise.txt", 10 * math.log10(4), ratio)
    figures = post("noise", "--excess")
    assert post.code == 0
    assert figures["s21_db"] == pytest.approx(-10 * math.log10(4), abs=1e-4)
    assert figures["nf_excess_db"] == pytest.approx(excess_db, abs=1e-4)


def test_noise_without_output_spectrum_fails_with_excess(post, tmp_path):
    write_wrdata(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                 [np.array([1.5e9, 1.6e9]), np.array([1e-9, 1e-9])])
    assert post("noise")["nf_db"] > 0
    assert post.failed("noise", "--excess")


def edge_run(folder, before, after, edge, tau, duration=0.6e-6):
    """Gain `before` until `edge`, then an exponential approach in amplitude to `after`."""
    def gain(time):
        start, end = 10 ** (before / 20), 10 ** (after / 20)
        weight = np.where(time < edge, 0, 1 - np.exp(-np.maximum(time - edge, 0) / tau))
        return 20 * np.log10(start + (end - start) * weight)
    tone_run(folder / "gs_enter.txt", duration, gain)


@pytest.mark.parametrize("before, after", [(14.0, -3.0), (-3.0, 14.0)])
def test_switch_time_in_either_direction(post, tmp_path, before, after):
    tau, edge = 40e-9, 0.1e-6
    edge_run(tmp_path, before, after, edge, tau)
    figures = post("edge", "--file", "gs_enter.txt", "--edge", "100e-9")
    assert post.code == 0
    start, end = 10 ** (before / 20), 10 ** (after / 20)
    # the amplitude reaches the 1 dB line on the side it comes from
    line = end * 10 ** ((1 if before > after else -1) / 20)
    expected = tau * math.log((start - end) / (line - end))
    assert figures["t_switch_us"] == pytest.approx(expected * 1e6, abs=3 * HOP_US)
    assert figures["gain_before_db"] == pytest.approx(before, abs=0.01)
    assert figures["gain_after_db"] == pytest.approx(after, abs=0.01)


def test_edge_that_leaves_the_gain_fails(post, tmp_path):
    edge_run(tmp_path, 14.0, 13.5, 0.1e-6, 10e-9)
    assert post.failed("edge", "--file", "gs_enter.txt", "--edge", "100e-9")
    assert "within 1 dB" in post.stderr


def test_run_that_starts_unsettled_fails(post, tmp_path):
    tone_run(tmp_path / "gs_enter.txt", 0.6e-6,
             lambda time: np.where(time < 0.075e-6, 10.0, np.where(time < 0.1e-6, 14.0, -3.0)))
    assert post.failed("edge", "--file", "gs_enter.txt", "--edge", "100e-9")
    assert "did not start settled" in post.stderr


def test_edge_outside_the_run_fails(post, tmp_path):
    edge_run(tmp_path, 14.0, -3.0, 0.1e-6, 10e-9)
    assert post.failed("edge", "--file", "gs_enter.txt", "--edge", "550e-9")
    assert post.failed("edge", "--file", "gs_enter.txt", "--edge", "0")


def test_missing_or_garbled_edge_file_fails(post, tmp_path):
    assert post.failed("edge", "--file", "gs_enter.txt", "--edge", "100e-9")
    (tmp_path / "gs_enter.txt").write_text(" time v(rfout) v(emf)\n 0 1\n")
    assert post.failed("edge", "--file", "gs_enter.txt", "--edge", "100e-9")
