import math

import numpy as np
import pytest

from conftest import write_wrdata

BLOCKER = 1.75e9


def emf_amplitude(dbm):
    """EMF behind 50 ohm that makes `dbm` available."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def blocker_run(path, dbm, voltages, duration=60e-9):
    """Terminal voltages `offset + slope * EMF` in phase with the blocker, peaking at t = 0."""
    time = np.arange(0, duration, 10e-12)
    amplitude = emf_amplitude(dbm)
    wave = np.cos(2 * np.pi * BLOCKER * time)
    names = ["time", "v(emf)"]
    columns = [time, amplitude * wave]
    for name, (offset, slope) in voltages.items():
        names.append(name)
        columns.append(offset + slope * amplitude * wave)
    write_wrdata(path, names, columns)


def sweep(folder, voltages, levels=(-50, -40, -30, -20, -10, 0)):
    for dbm in levels:
        blocker_run(folder / f"blocker_{dbm}.txt", dbm, voltages)


def test_safe_level_and_peaks(post, tmp_path):
    # vds_m2 reaches 1.98 V at an EMF of 10 mV, which is -36.02 dBm available
    sweep(tmp_path, {"vds_m2": (1.9, 8.0), "vgs_m2": (0.8, 1.0), "vgd_sink": (-0.5, 2.0)})
    figures = post("blocker")
    assert post.code == 0
    assert figures["safe_dbm"] == pytest.approx(10 * math.log10(0.005 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["safe_dbm"] == pytest.approx(-36.02, abs=0.01)
    assert figures["safe_is_bound"] == 0
    assert figures["limited_by_vds_m2"] == 1

    # Peaks at 0 dBm, an EMF of 632.5 mV; a negative swing counts by its size
    assert figures["vds_m2_v"] == pytest.approx(1.9 + 8 * 0.6325, abs=1e-3)
    assert figures["vgs_m2_v"] == pytest.approx(0.8 + 0.6325, abs=1e-3)
    assert figures["vgd_sink_v"] == pytest.approx(0.5 + 2 * 0.6325, abs=1e-3)
    assert figures["worst_v"] == figures["vds_m2_v"]


@pytest.mark.parametrize("first, second", [("vds_m1", "vgd_sink"), ("vgd_sink", "vds_m1")])
def test_device_that_crosses_first_sets_the_level(post, tmp_path, first, second):
    # first reaches 1.98 V at 10 mV of EMF, second at 20 mV
    sweep(tmp_path, {first: (1.88, 10.0), second: (1.78, 10.0)})
    figures = post("blocker")
    assert figures["safe_dbm"] == pytest.approx(-36.02, abs=0.01)
    assert figures[f"limited_by_{first}"] == 1
    assert f"limited_by_{second}" not in figures
    assert figures["worst_v"] == pytest.approx(1.88 + 10 * 0.6325, abs=1e-3)


def test_level_between_runs_is_interpolated_in_amplitude(post, tmp_path):
    # 1.98 V at an EMF of 40 mV, -20 dBm available is 63.2 mV
    sweep(tmp_path, {"vds_m2": (1.5, 12.0)}, levels=(-40, -20, 0))
    assert post("blocker")["safe_dbm"] == pytest.approx(-23.98, abs=0.01)


def test_sweep_that_stays_below_the_limit_is_a_bound(post, tmp_path):
    sweep(tmp_path, {"vds_m1": (1.0, 0.5)})
    figures = post("blocker")
    assert figures["safe_dbm"] == pytest.approx(0, abs=0.01)
    assert figures["safe_is_bound"] == 1
    assert not any(name.startswith("limited_by") for name in figures)


def test_over_the_limit_at_the_lowest_level_fails(post, tmp_path):
    sweep(tmp_path, {"vds_m1": (1.99, 0.5)})
    assert post.failed("blocker")
    assert "lowest level" in post.stderr


def test_nominal_level_must_be_among_the_runs(post, tmp_path):
    sweep(tmp_path, {"vds_m1": (1.0, 0.5)}, levels=(-30, -20, -10))
    assert post.failed("blocker")
    assert post("blocker", "--nominal", "-10")["vds_m1_v"] == pytest.approx(
        1.0 + 0.5 * emf_amplitude(-10), abs=1e-3)


def test_unusable_sweeps_fail(post, tmp_path):
    assert post.failed("blocker")
    assert "no files" in post.stderr

    # one run only
    blocker_run(tmp_path / "blocker_0.txt", 0, {"vds_m1": (1.0, 0.5)})
    assert post.failed("blocker")

    # a run without the voltages of the others
    blocker_run(tmp_path / "blocker_-10.txt", -10, {"vds_m2": (1.0, 0.5)})
    assert post.failed("blocker")

    # a run with no terminal voltage at all
    blocker_run(tmp_path / "blocker_-10.txt", -10, {"v(d1)": (1.0, 0.5)})
    assert post.failed("blocker")
    assert "vds_" in post.stderr


def test_garbled_run_fails(post, tmp_path):
    sweep(tmp_path, {"vds_m1": (1.0, 0.5)})
    lines = (tmp_path / "blocker_-20.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "blocker_-20.txt").write_text("\n".join(lines) + "\n")
    assert post.failed("blocker")


def test_two_runs_at_one_level_fail(post, tmp_path):
    sweep(tmp_path, {"vds_m1": (1.0, 0.5)})
    blocker_run(tmp_path / "blocker_again.txt", -20, {"vds_m1": (1.0, 0.5)})
    assert post.failed("blocker")
    assert "same level" in post.stderr
