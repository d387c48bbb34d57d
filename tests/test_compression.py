import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import uneven_time, write_wrdata
from hohna.compression import compression_level, level_name, name_level

ROOT = Path(__file__).resolve().parents[1]
WANTED = 1.575e9
BLOCKER = 1.75e9
STEP = 1 / (64 * BLOCKER)

# Memoryless cubic vout = a1 v + a3 v^3 behind a matched input, v = emf / 2, so the
# gain of one tone of amplitude A is a1 + 3/4 a3 A^2 and a blocker of amplitude B
# adds 3/2 a3 B^2. A^2 is 100 P with P in W. With a1 = 4 and a3 = -183.4 the gain
# falls 1 dB from its small-signal value at -15.00 dBm. Counted from the gain at
# -30 dBm, as the post does, the input P1dB is -14.88 dBm. A -40 dBm wanted tone
# loses 1 dB, counted from a -30 dBm blocker, at a blocker of -17.77 dBm.
A1, A3 = 4.0, -183.4
P1DB_DBM = -14.879
BLOCKER_1DB_DBM = -17.773
LEVELS = (-30, -25, -20, -18, -17, -16, -15, -14, -13, -10)
BLOCKER_LEVELS = (-30, -25, -20, -19, -18, -17, -16, -15, -10)


def emf_amplitude(dbm):
    """EMF behind 50 ohm that makes `dbm` available."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic_gain_db(wanted_dbm, blocker_dbm=None, a3=A3):
    wanted = (emf_amplitude(wanted_dbm) / 2) ** 2
    blocker = 0 if blocker_dbm is None else (emf_amplitude(blocker_dbm) / 2) ** 2
    return 20 * math.log10(abs(A1 + 0.75 * a3 * wanted + 1.5 * a3 * blocker))


def cubic_run(path, wanted_dbm, blocker_dbm=None, a3=A3, step=STEP, cycles=80, late_gain=1.0,
              extra=None, seed=3):
    """The last `cycles` cycles of a run of the cubic.

    `late_gain` scales the linear part of the wanted tone at the output over the last 20 ns.
    """
    time = 312 / WANTED + uneven_time(cycles / WANTED, step, seed)
    wanted = emf_amplitude(wanted_dbm) * np.sin(2 * np.pi * WANTED * time)
    emf = wanted.copy()
    if blocker_dbm is not None:
        emf += emf_amplitude(blocker_dbm) * np.sin(2 * np.pi * BLOCKER * time + 0.4)
    if extra is not None:
        emf += extra(time)
    wave = emf / 2
    output = A1 * wave + a3 * wave ** 3
    output += (late_gain - 1) * A1 * wanted / 2 * (time > time[-1] - 20e-9)
    write_wrdata(path, ["time", "v(rfout)", "v(emf)"], [time, output, emf])


def sweep(folder, levels=LEVELS, blocker_levels=BLOCKER_LEVELS, names=None, **options):
    """One run a level; `names` maps a level's index to its file's label."""
    label = names or (lambda index, level: level)
    for index, level in enumerate(levels):
        cubic_run(folder / f"compression_{label(index, level)}.txt", level, **options)
    for index, level in enumerate(blocker_levels):
        cubic_run(folder / f"blocking_{label(index, level)}.txt", -40, level, **options)


@pytest.fixture(scope="module")
def built_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    sweep(folder)
    return folder


@pytest.fixture
def cubic_sweep(built_sweep, tmp_path):
    for path in built_sweep.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


# Known answers

def test_cubic_compression(post, cubic_sweep):
    figures = post("compression")
    assert post.code == 0
    assert figures["gain_small_db"] == pytest.approx(cubic_gain_db(-30), abs=0.002)
    assert figures["gain_small_db"] == pytest.approx(12.011, abs=0.002)
    assert figures["gain_m20_db"] == pytest.approx(cubic_gain_db(-20), abs=0.002)
    assert figures["gain_m10_db"] == pytest.approx(8.381, abs=0.002)
    assert figures["gain_drop_db"] == pytest.approx(12.011 - 8.381, abs=0.004)
    assert figures["ip1db_in_sweep"] == 1
    assert figures["ip1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.03)
    assert figures["drift_db"] < 1e-3
    assert post.notes == []


def test_cubic_blocking(post, cubic_sweep):
    figures = post("blocking")
    assert post.code == 0
    assert figures["wanted_dbm"] == pytest.approx(-40, abs=0.001)
    assert figures["gain_small_db"] == pytest.approx(cubic_gain_db(-40, -30), abs=0.002)
    assert figures["gain_small_db"] == pytest.approx(11.978, abs=0.002)
    assert figures["gain_m17_db"] == pytest.approx(cubic_gain_db(-40, -17), abs=0.002)
    assert figures["blocker_1db_in_sweep"] == 1
    assert figures["blocker_1db_dbm"] == pytest.approx(BLOCKER_1DB_DBM, abs=0.03)
    assert figures["drift_db"] < 1e-3
    assert post.notes == []


def test_expanding_cubic_gives_no_level(post, tmp_path):
    # a swapped sign of a3 raises the gain, so neither sweep reaches 1 dB of loss
    sweep(tmp_path, levels=(-30, -20, -10), blocker_levels=(-30, -20, -10), a3=-A3)
    figures = post("compression")
    assert post.code == 0
    assert figures["ip1db_in_sweep"] == 0 and "ip1db_dbm" not in figures
    assert figures["gain_drop_db"] == 0
    assert figures["gain_m10_db"] == pytest.approx(cubic_gain_db(-10, a3=-A3), abs=0.002)
    assert len(post.notes) == 1
    assert "never costs 1 dB" in post.notes[0] and "ip1db_dbm is not given" in post.notes[0]

    figures = post("blocking")
    assert post.code == 0
    assert figures["blocker_1db_in_sweep"] == 0 and "blocker_1db_dbm" not in figures
    assert len(post.notes) == 1 and "blocker_1db_dbm is not given" in post.notes[0]


@pytest.mark.parametrize("order", [1, -1])
def test_file_names_do_not_set_the_order(post, tmp_path, order):
    # labels that sort with the level, or against it
    sweep(tmp_path, names=lambda index, level: f"{50 + order * index:03d}")
    figures = post("compression")
    assert figures["ip1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.03)
    assert figures["gain_small_db"] == pytest.approx(cubic_gain_db(-30), abs=0.002)
    assert post("blocking")["blocker_1db_dbm"] == pytest.approx(BLOCKER_1DB_DBM, abs=0.03)


@pytest.mark.parametrize("bench, late, other", [
    ("compression", -20, -25),
    ("compression", -25, -20),
    ("blocking", -25, -30),
    ("blocking", -30, -25),
])
def test_unsettled_run_fails_and_the_worst_drift_is_named(post, cubic_sweep, bench, late, other):
    # 0.02 dB in one run and 0.01 dB in another
    for level, step_db in ((late, 0.02), (other, 0.01)):
        wanted, blocker = (level, None) if bench == "compression" else (-40, level)
        cubic_run(cubic_sweep / f"{bench}_{level}.txt", wanted, blocker, late_gain=10 ** (step_db / 20))
    assert post.failed(bench)
    assert f"{bench}_{late}.txt" in post.stderr and "has not settled" in post.stderr

    # 20 of the window's 46 ns carry the step, so the second half reads 0.0175 dB higher
    figures = post(bench, "--drift-db", "0.05")
    assert figures["drift_db"] == pytest.approx(0.02 * 20 / 22.86, abs=0.002)


# The interpolation

def test_straight_line_and_no_crossing():
    levels = np.linspace(-40, 0, 41)
    assert compression_level(levels, 20 - 0.1 * (levels + 40)) == pytest.approx(-30)
    assert compression_level(levels, 20 - 0.02 * (levels + 40)) is None
    assert compression_level(levels, 20 - 0.1 * (levels + 40), drop_db=2) == pytest.approx(-20)


def test_drop_is_counted_from_the_lowest_level_after_expansion():
    # 0.5 dB of expansion first, then the crossing of 14 dB between -20 and -10 dBm
    levels = [-40.0, -30.0, -20.0, -10.0]
    assert compression_level(levels, [15.0, 15.5, 14.5, 13.0]) == pytest.approx(-20 + 10 * 0.5 / 1.5)


@pytest.mark.parametrize("gain, expected", [
    ([10.0, 9.5, 8.8, 9.2, 8.0], -20 + 10 * 0.5 / 0.7),
    ([10.0, 9.8, 9.5, 8.8, 8.0], -10 + 10 * 0.5 / 0.7),
])
def test_first_crossing_is_taken(gain, expected):
    # the gain dips below 9 dB, comes back and falls again, or falls once
    assert compression_level([-30.0, -20.0, -10.0, 0.0, 10.0], gain) == pytest.approx(expected)


def test_crossing_on_a_level():
    assert compression_level([-30.0, -20.0, -10.0], [10.0, 9.0, 7.0]) == pytest.approx(-20)


@pytest.mark.parametrize("levels, gain", [
    ([-10.0, -20.0, -30.0], [10.0, 9.5, 8.0]),
    ([-30.0, -30.0, -10.0], [10.0, 9.5, 8.0]),
    ([-30.0], [10.0]),
    ([-30.0, -20.0], [10.0]),
])
def test_unordered_or_short_sweep_fails(levels, gain):
    with pytest.raises(Exception, match="order|two levels"):
        compression_level(levels, gain)


@pytest.mark.parametrize("level, name", [(-30, "m30"), (-27.5, "m27p5"), (-12.54, "m12p5"),
                                         (0, "0"), (2.5, "2p5"), (-0.04, "0")])
def test_level_names(level, name):
    assert level_name(level) == name
    assert name_level(name) == pytest.approx(round(level, 1))


def test_unreadable_level_name_fails():
    with pytest.raises(Exception, match="does not name a level"):
        name_level("minus30")


# Unusable runs

def test_missing_runs_fail(post, tmp_path):
    assert post.failed("compression")
    assert "no files match compression_*.txt" in post.stderr
    assert post.failed("blocking")
    assert "no files match blocking_*.txt" in post.stderr

    sweep(tmp_path, levels=(-30,), blocker_levels=(-30,))
    assert post.failed("compression")
    assert "1 wanted run given" in post.stderr
    assert post.failed("blocking")
    assert "1 blocker run given" in post.stderr


def damage(path, how):
    lines = path.read_text().splitlines()
    if how == "truncated":
        text = "\n".join(lines[:len(lines) // 2]) + "\n" + lines[len(lines) // 2][:25] + "\n"
    elif how == "garbled":
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
        text = "\n".join(lines) + "\n"
    elif how == "headless":
        text = "\n".join(lines[1:]) + "\n"
    else:
        text = ""
    path.write_text(text)


@pytest.mark.parametrize("how, message", [
    ("truncated", "fields"),
    ("garbled", "line"),
    ("headless", "header"),
    ("empty", "empty"),
])
def test_damaged_run_fails(post, cubic_sweep, how, message):
    damage(cubic_sweep / "blocking_-18.txt", how)
    assert post.failed("blocking")
    assert "blocking_-18.txt" in post.stderr and message in post.stderr


@pytest.mark.parametrize("options, message", [
    ({"cycles": 60}, "outside the run"),
    ({"step": 2.2 * STEP}, "coarser"),
    ({"extra": lambda time: 0.05 * np.sin(2 * np.pi * 1.7e9 * time)}, "more than its tones"),
])
def test_unusable_run_fails(post, cubic_sweep, options, message):
    cubic_run(cubic_sweep / "compression_-17.txt", -17, **options)
    assert post.failed("compression")
    assert "compression_-17.txt" in post.stderr and message in post.stderr


def test_runs_at_one_level_fail(post, cubic_sweep):
    cubic_run(cubic_sweep / "compression_again.txt", -17, seed=4)
    assert post.failed("compression")
    assert "same level" in post.stderr


def test_moving_wanted_tone_fails(post, cubic_sweep):
    cubic_run(cubic_sweep / "blocking_-18.txt", -39.5, -18)
    assert post.failed("blocking")
    assert "wanted tone moves" in post.stderr


def test_blocking_run_without_a_wanted_tone_fails(post, cubic_sweep):
    cubic_run(cubic_sweep / "blocking_-18.txt", -110, -18)
    assert post.failed("blocking")
    assert "no tone at 1.575e+09 Hz" in post.stderr


@pytest.mark.parametrize("bench, option, message", [
    ("blocking", ["--cycles", "10"], "whole number"),
    ("compression", ["--cycles", "7"], "even"),
    ("compression", ["--output", "v(out)"], "no vector v(out)"),
    ("blocking", ["--blocker", "1.925e9"], "no tone at 1.925e+09 Hz"),
])
def test_bad_options_fail(post, cubic_sweep, bench, option, message):
    assert post.failed(bench, *option)
    assert message in post.stderr


# The bench's own step and window on a network with a known answer

# A 20 mS transconductance drives a tank of 100 ohm, 2.487 nH and 3.979 pF (1.600 GHz,
# Q of 4), whose voltage v sets vout = 4 v - 93 v^3. The tank gives 17.99 dB of gain
# at 1.575 GHz and passes the blocker 1.73 dB lower, so the step must follow the
# tank's phase as well as the cubic.
NETWORK = """Rmatch rfin 0 50
Gdrive 0 tank rfin 0 20m
Rtank tank 0 100
Ltank tank 0 2.487n
Ctank tank 0 3.979p
Bcubic rfout 0 V = 4 * v(tank) - 93 * v(tank) * v(tank) * v(tank)
"""
TANK_A3 = -93.0


def tank_response(frequency):
    omega = 2 * np.pi * frequency
    return abs(0.02 / (1 / 100 + 1j * omega * 3.979e-12 + 1 / (1j * omega * 2.487e-9)))


def tank_gain_db(wanted_dbm, blocker_dbm=None):
    wanted = (tank_response(WANTED) * emf_amplitude(wanted_dbm) / 2) ** 2
    blocker = 0 if blocker_dbm is None else (
        tank_response(BLOCKER) * emf_amplitude(blocker_dbm) / 2) ** 2
    return 20 * math.log10(tank_response(WANTED)
                           * abs(A1 + 0.75 * TANK_A3 * wanted + 1.5 * TANK_A3 * blocker))


def loss_level(gain, reference_db, low, high, drop_db=1.0):
    """Level between `low` and `high` where `gain` is `drop_db` below `reference_db`, by bisection."""
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > reference_db - drop_db else (low, middle)
    return (low + high) / 2


def bench_with_network(folder):
    """benches/compression.sp and blocking.sp, with the fixture and macro in tones.spice
    swapped for NETWORK."""
    kept = [line for line in (ROOT / "benches/tones.spice").read_text().splitlines()
            if not line.startswith((".include", "Vsup", "Vpd", "Vgsin", "xfix"))]
    options = kept.index(next(line for line in kept if line.startswith(".options")))
    assert any(line.startswith("Bsource") for line in kept)
    (folder / "tones.spice").write_text("\n".join(kept[:options] + NETWORK.splitlines()
                                                  + kept[options:]) + "\n")
    for bench in ("compression", "blocking"):
        deck = (ROOT / f"benches/{bench}.sp").read_text()
        assert ".include benches/tones.spice" in deck
        (folder / f"{bench}.sp").write_text(deck.replace("benches/tones.spice", "tones.spice"))


def test_bench_settings_read_a_known_network(post, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the known-answer run"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    bench_with_network(tmp_path)
    for bench in ("compression", "blocking"):
        subprocess.run([ngspice, "-b", f"{bench}.sp"], cwd=tmp_path, check=True,
                       capture_output=True, timeout=600)

    figures = post("compression")
    assert post.code == 0
    for level in (-30, -20, -14, -10):
        assert figures[f"gain_{level_name(level)}_db"] == pytest.approx(tank_gain_db(level), abs=0.02)
    assert figures["gain_small_db"] == pytest.approx(17.934, abs=0.02)
    blocked = post("blocking")
    assert post.code == 0
    for level in (-30, -20, -18):
        assert blocked[f"gain_{level_name(level)}_db"] == pytest.approx(
            tank_gain_db(-40, level), abs=0.02)

    # 1 dB points counted from the lowest level, -17.77 and -18.96 dBm. Straight lines
    # between the bench's levels read them 0.02 dB low and 0.01 dB low.
    ip1db = loss_level(tank_gain_db, tank_gain_db(-30), -30, -10)
    blocking = loss_level(lambda level: tank_gain_db(-40, level), tank_gain_db(-40, -30), -30, -10)
    assert ip1db == pytest.approx(-17.77, abs=0.01)
    assert blocking == pytest.approx(-18.96, abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=0.05)
    assert blocked["blocker_1db_dbm"] == pytest.approx(blocking, abs=0.05)
