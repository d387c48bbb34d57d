import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, uneven_time, write_wrdata

LOW = 1.575e9
HIGH = 1.580e9

# -40 dBm available from 50 ohm
EMF = math.sqrt(8 * 50 * 1e-7)


def two_tone_run(path, gain=7.0, im3_low=1e-5, im3_high=1e-5, duration=0.5e-6,
                 balance=1.0, floor=0.0, late_im3=1.0, step=10e-12, tones=(LOW, HIGH)):
    """Output with tones of `gain` times half the EMF and IM3 lines of given amplitude."""
    low, high = tones
    time = uneven_time(duration, step)
    emf = EMF * (np.sin(2 * np.pi * low * time) + balance * np.sin(2 * np.pi * high * time))
    output = gain * EMF / 2 * (np.sin(2 * np.pi * low * time + 0.3)
                               + np.sin(2 * np.pi * high * time - 0.5))

    # IM3 lines, scaled by `late_im3` over the last 200 ns
    scale = np.where(time > duration - 200e-9, late_im3, 1.0)
    output += scale * im3_low * np.sin(2 * np.pi * (2 * low - high) * time + 1.1)
    output += scale * im3_high * np.sin(2 * np.pi * (2 * high - low) * time - 0.4)
    output += floor * np.random.default_rng(5).normal(size=time.size)
    write_wrdata(path, ["time", "v(rfout)", "v(emf)"], [time, output, emf])


def expected_iip3(gain, im3):
    """Available power of one tone, less half the IM3 level below the output tone."""
    return -40 - 20 * math.log10(im3 / (gain * EMF / 2)) / 2


def test_known_tones_and_im3(post, tmp_path):
    two_tone_run(tmp_path / "twotone.txt", gain=7.0, im3_low=1e-5, im3_high=1e-5)
    figures = post("twotone")
    assert post.code == 0
    assert figures["pin_dbm"] == pytest.approx(-40, abs=0.005)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(7), abs=0.005)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(1e-5 / (3.5 * EMF)), abs=0.01)
    assert figures["im3_low_dbc"] == pytest.approx(-66.90, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(7.0, 1e-5), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-6.55, abs=0.01)
    assert figures["iip3_drift_db"] < 0.01
    assert figures["floor_dbc"] < -120


@pytest.mark.parametrize("low, high", [(1e-5, 4e-5), (4e-5, 1e-5)])
def test_worse_im3_sets_iip3_in_either_order(post, tmp_path, low, high):
    two_tone_run(tmp_path / "twotone.txt", im3_low=low, im3_high=high)
    figures = post("twotone")
    assert figures["iip3_low_dbm"] == pytest.approx(expected_iip3(7.0, low), abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected_iip3(7.0, high), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(7.0, 4e-5), abs=0.01)


def test_im3_stepping_in_the_window_fails_or_shows_as_drift(post, tmp_path):
    # IM3 doubles for the second beat period, which spreads lines between the products
    two_tone_run(tmp_path / "twotone.txt", late_im3=2.0)
    assert post.failed("twotone")
    assert "numerical floor" in post.stderr

    # IIP3 falls by 3.01 dB from the first half to the second
    figures = post("twotone", "--floor-margin", "0")
    assert figures["iip3_drift_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_cubic_from_ngspice(post, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the known-answer deck"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / "twotone_cubic.sp", tmp_path)
    subprocess.run([ngspice, "-b", "twotone_cubic.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    # a1 = 4, a3 = -533.33, A = EMF / 2 at the matched input
    a1, a3, amplitude = 4.0, -533.33, EMF / 2
    tone = a1 + 9 / 4 * a3 * amplitude ** 2
    im3 = 3 / 4 * abs(a3) * amplitude ** 2
    figures = post("twotone")
    assert post.code == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(tone), abs=0.005)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(im3 / tone), abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(-40 - 10 * math.log10(im3 / tone), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-10.01, abs=0.05)


@pytest.mark.parametrize("options, message", [
    ({"floor": 1e-4}, "numerical floor"),
    ({"balance": 1.1}, "differ"),
    ({"duration": 0.3e-6}, "outside the run"),
    ({"step": 40e-12}, "coarser"),
    ({"im3_low": 0.0}, "numerical floor"),
    ({"gain": 0.0}, "numerical floor"),
])
def test_unusable_runs_fail(post, tmp_path, options, message):
    two_tone_run(tmp_path / "twotone.txt", **options)
    assert post.failed("twotone")
    assert message in post.stderr


def test_tones_off_the_window_grid_fail(post, tmp_path):
    two_tone_run(tmp_path / "twotone.txt", tones=(LOW, 1.5803e9))
    assert post.failed("twotone", "--tones", "1.575e9", "1.5803e9")
    assert "whole number" in post.stderr


@pytest.mark.parametrize("periods", ["1", "3"])
def test_odd_window_fails(post, tmp_path, periods):
    two_tone_run(tmp_path / "twotone.txt")
    assert post.failed("twotone", "--periods", periods)


def test_missing_or_garbled_run_fails(post, tmp_path):
    assert post.failed("twotone")
    assert "missing" in post.stderr

    two_tone_run(tmp_path / "twotone.txt")
    lines = (tmp_path / "twotone.txt").read_text().splitlines()
    lines[1000] = lines[1000][:30]
    (tmp_path / "twotone.txt").write_text("\n".join(lines) + "\n")
    assert post.failed("twotone")

    two_tone_run(tmp_path / "twotone.txt")
    assert post.failed("twotone", "--output", "v(out)")
