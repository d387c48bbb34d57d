import json
import math
import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from conftest import CASES, db, tone_run, write_s2p, write_wrdata
from hohna import datasheet
from hohna.compression import level_name
from hohna.errors import MeasurementError
from hohna.noise import source_noise_psd
from hohna.touchstone import read_s2p

ROOT = Path(__file__).resolve().parents[1]
CONFIG = CASES / "datasheet.toml"
SWEEP = np.linspace(10e6, 10e9, 400)
NOISE_SWEEP = np.linspace(1.2e9, 2.0e9, 41)
HOP_US = 1e6 / 1.575e9
NOISE_OPTIONS = types.SimpleNamespace(rs=50.0, t0=290.0)

# Unequal figures at the two corners of the test configuration. The compression record
# puts the worse input P1dB at ss_hot and the worse blocking level at tt. The blocker record
# gives each mode's safe input and the peak that sets it, or None for a sweep that never
# reaches the limit.
CORNERS = {
    "tt": {"s21": 5.0, "s11": 0.1, "s12": 0.01, "s22": 0.5, "excess": 1.0, "wake": (0.20, 0.25),
           "p1db": -19.5, "blocking": -21.0,
           "safe": (-22.0, "vds_m2"), "safe_bypass": (2.9, "lna_core_x6_vgs")},
    "ss_hot": {"s21": 4.0, "s11": 0.2, "s12": 0.02, "s22": 0.25, "excess": 2.0, "wake": (0.30, 0.10),
               "p1db": -20.5, "blocking": -18.0,
               "safe": (-14.8, "vds_m1"), "safe_bypass": (10.0, None)},
}
RECORD_LEVELS = (-30.0, -27.5, -25.0, -20.0, -15.0, -10.0, -5.0)


def constant_network(s21, s11, s12, s22, frequency=SWEEP):
    s = np.empty((frequency.size, 2, 2), complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = -1j * s22
    return s


def write_noise(path, excess, frequency=NOISE_SWEEP):
    """Noise file whose F - 1 at each frequency is `excess`, source of 50 ohm at 290 K."""
    density = np.sqrt(source_noise_psd(50, 290) * np.broadcast_to(excess, frequency.shape))
    write_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [frequency, density, 10 * density])


def released(rise, release, ready):
    """Gain settled before `rise`, off while PD is high, settled again `ready` us after the release."""
    return lambda time: np.where((time >= rise) & (time < release + ready * 1e-6), -25.0, 14.7)


def supply(rise, release):
    return lambda time: np.where((time >= rise) & (time < release), 1e-8, 0.011)


def folder(runs, bench, corner, extracted=True):
    path = runs / bench / "spec" / bench / corner
    path.mkdir(parents=True)
    if extracted:
        (path / "cells.spice").write_text("* The cells of bench x\n* lna_core, extracted by Magic\n")
    return path


def make_runs(runs, corners):
    for corner, values in corners.items():
        path = folder(runs, "sparam", corner)
        write_s2p(path / "sparam.s2p", SWEEP,
                  constant_network(values["s21"], values["s11"], values["s12"], values["s22"]))
        write_noise(folder(runs, "noise_sweep", corner) / "noise_sweep.txt", values["excess"])
        write_s2p(folder(runs, "bypass", corner) / "bypass.s2p", SWEEP,
                  constant_network(0.7, 0.1, 0.7, 0.1))
        for bench, rise, release, ready in [("wakeup", 0, 0.1e-6, values["wake"][0]),
                                            ("wakeup_pulse", 0.05e-6, 0.15e-6, values["wake"][1])]:
            tone_run(folder(runs, bench, corner) / f"{bench}.txt", 0.6e-6,
                     released(rise, release, ready), extra={"ivdd": supply(rise, release)})
        folder(runs, "model", corner, extracted=False)
        (runs / "model" / "spec" / "model" / corner / "model_params.json").write_text(
            f'{{"corner": "{corner}"}}\n')


def record_line(bench, corner, name, level):
    """A record line whose gain falls 0.1 dB a dB above -30 dBm, and its 1 dB level."""
    gains = [15.0 - 0.1 * (value + 30) for value in RECORD_LEVELS]
    figures = {f"gain_{level_name(value)}_db": gain for value, gain in zip(RECORD_LEVELS, gains)}
    figures["gain_small_db"] = gains[0]
    figures[f"{name}_in_sweep"] = 0 if level is None else 1
    if level is not None:
        figures[f"{name}_dbm"] = level
    return f"{bench} {corner}: " + ", ".join(f"{key}={value:g}" for key, value in figures.items())


def write_record(path, corners):
    lines = ["# Written by make record-compression: signoff sim of compression blocking"]
    for corner, values in corners.items():
        lines.append(record_line("compression", corner, "ip1db", values["p1db"]))
        lines.append(record_line("blocking", corner, "blocker_1db", values["blocking"]))
    path.write_text("\n".join(lines) + "\n")
    return path


def safe_line(bench, corner, dbm, peak):
    figures = {"worst_v": 2.5, "safe_dbm": dbm, "safe_is_bound": 0 if peak else 1}
    if peak:
        figures[f"limited_by_{peak}"] = 1
    return f"{bench} {corner}: " + ", ".join(f"{key}={value:g}" for key, value in figures.items())


def write_blocker_record(path, corners):
    lines = ["# Written by make record-blocker: signoff sim of blocker blocker_bypass"]
    for corner, values in corners.items():
        lines.append(safe_line("blocker", corner, *values["safe"]))
        lines.append(safe_line("blocker_bypass", corner, *values["safe_bypass"]))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def built_runs(tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    make_runs(runs, CORNERS)
    write_record(runs / "compression_record.txt", CORNERS)
    write_blocker_record(runs / "blocker_record.txt", CORNERS)
    return runs


@pytest.fixture
def runs(built_runs, tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(built_runs, copy)
    return copy


@pytest.fixture
def fake_model(monkeypatch):
    """hohna.model stand-in: S21 of 15 dB (tt) or 13 dB (ss_hot) that compresses at a known level."""
    module = types.ModuleType("hohna.model")
    intercept = {"tt": -10.0, "ss_hot": -20.0}
    small_signal = {"tt": 15.0, "ss_hot": 13.0}

    def load_parameters(path):
        corner = json.loads(Path(path).read_text())["corner"]
        return {"intercept": intercept[corner], "gain": small_signal[corner]}

    def gain_against_input(parameters, levels):
        ratio = 10 ** ((np.asarray(levels) - parameters["intercept"]) / 10)
        return parameters["gain"] - 10 * np.log10(1 + ratio)

    def gain_against_blocker(parameters, levels):
        return gain_against_input(parameters, np.asarray(levels) + 3)

    def loss_levels(parameters):
        level = compression_level(parameters["intercept"])
        return {"ip1db_dbm": level, "blocker_1db_dbm": level - 3}

    module.load_parameters = load_parameters
    module.gain_against_input = gain_against_input
    module.gain_against_blocker = gain_against_blocker
    module.loss_levels = loss_levels
    monkeypatch.setitem(sys.modules, "hohna.model", module)
    return intercept


def arguments(runs, tmp_path, *extra):
    return ["--config", str(CONFIG), "--root", str(ROOT), str(runs), str(tmp_path / "plots"),
            "--touchstone", str(tmp_path / "touchstone"),
            "--compression", str(runs / "compression_record.txt"),
            "--blocker", str(runs / "blocker_record.txt"), *extra]


def compression_level(intercept, lowest=-40.0):
    """Level where 10 log10(1 + 10^((P - intercept)/10)) is 1 dB above its value at `lowest`."""
    start = 10 * math.log10(1 + 10 ** ((lowest - intercept) / 10))
    return intercept + 10 * math.log10(10 ** ((1 + start) / 10) - 1)


# Configuration

def test_project_configuration():
    configuration = datasheet.Configuration(ROOT / "signoff/hohna.toml", ROOT)
    assert [corner.name for corner in configuration.corners] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert configuration.limit("s21", "min") == 11
    assert configuration.limit("s11", "max") == -9
    assert configuration.limit("nf", "max") == 5
    assert configuration.limit("wakeup", "max") == 1
    wake = configuration.post_options("wakeup")
    assert (wake.file, wake.pd) == ("wakeup.txt", [0, 100e-9])
    pulse = configuration.post_options("wakeup_pulse")
    assert (pulse.file, pulse.pd) == ("wakeup_pulse.txt", [50e-9, 150e-9])
    noise = configuration.post_options("noise_sweep")
    assert (noise.file, noise.rs, noise.t0) == ("noise_sweep.txt", 50, 290)
    assert configuration.post_options("sparam").match_band == [1.559e9, 1.606e9]
    assert configuration.limit_v("blocker") == 1.98
    assert configuration.limit_v("blocker_bypass") == 2.1
    assert configuration.cells == ["lna_core", "cgm_ref", "sf_buffer", "pd_ctrl", "vdd_decap",
                                   "bypass"]


def test_corner_description():
    configuration = datasheet.Configuration(CONFIG, ROOT)
    assert [corner.describe() for corner in configuration.corners] == [
        "corner tt: tt process, VDD 1.8 V, 27 C, res_high_po and MIM typical",
        "corner ss_hot: ss process, VDD 1.62 V, 85 C, res_high_po and MIM high",
    ]


@pytest.mark.parametrize("text, message", [
    ('include = "tests/cases/nothing.toml"\n', "nothing.toml"),
    ('include = "tests/cases/datasheet.limits.toml"\n[[bench]]\nname = "sparam"\n'
     'deck = "benches/sparam.sp"\n', "no hohna.post command"),
    ('include = "tests/cases/datasheet.limits.toml"\n[[bench]]\nname = "sparam"\n'
     'post = "python3 -m hohna.post sparam --z0 fifty"\n', "cannot be read"),
    ("[[corner]]\nname = \"tt\"\n", "corner entry"),
    ("kind = \n", "unreadable"),
])
def test_broken_configuration_fails(tmp_path, text, message):
    path = tmp_path / "broken.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        datasheet.Configuration(path, ROOT).post_options("sparam")


# Figures

def test_sparam_figures_of_hand_made_file():
    path = CASES / "datasheet_amplifier.s2p"
    figures = datasheet.sparam_figures(read_s2p(path), path, 1.575e9, (1.559e9, 1.606e9))
    assert figures["s21_db"] == pytest.approx(db(5), abs=1e-6)
    assert figures["s11_band_db"] == pytest.approx(-20, abs=1e-6)
    assert figures["s12_db"] == pytest.approx(-40, abs=1e-6)
    assert figures["s22_db"] == pytest.approx(db(0.5), abs=1e-6)


@pytest.mark.parametrize("slope", [1, -1])
def test_worst_s11_at_either_band_edge(tmp_path, slope):
    s = constant_network(5, 0.1, 0.01, 0.5)
    s11_db = -15 + slope * 20 * (SWEEP - 1.5825e9) / 1e9
    s[:, 0, 0] = 10 ** (s11_db / 20)
    write_s2p(tmp_path / "sparam.s2p", SWEEP, s)
    figures = datasheet.sparam_figures(read_s2p(tmp_path / "sparam.s2p"), tmp_path,
                                       1.575e9, (1.559e9, 1.606e9))
    assert figures["s11_band_db"] == pytest.approx(-15 + 20 * 0.0235, abs=1e-3)


def test_noise_figure_of_series_resistor_from_ngspice():
    # 25 ohm after a noiseless 50 ohm source at 290 K: F = 1.5 everywhere
    sweep = datasheet.NoiseSweep(CASES / "noise_resistor.txt", NOISE_OPTIONS)
    figures = sweep.figures(1.575e9, (1.559e9, 1.606e9))
    assert figures == pytest.approx({"nf_db": 1.7609, "nf_band_db": 1.7609}, abs=1e-4)
    assert sweep.curve_db() == pytest.approx(1.7609, abs=1e-4)


@pytest.mark.parametrize("slope", [1, -1])
def test_noise_figure_at_carrier_and_worst_in_band(tmp_path, slope):
    # F - 1 is 1 at 1.575 GHz and changes by 0.001 every MHz
    excess = 1 + slope * (NOISE_SWEEP - 1.575e9) / 1e9
    write_noise(tmp_path / "noise.txt", excess)
    sweep = datasheet.NoiseSweep(tmp_path / "noise.txt", NOISE_OPTIONS)
    figures = sweep.figures(1.575e9, (1.559e9, 1.606e9))
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    worst_excess = 1.031 if slope > 0 else 1.016
    assert figures["nf_band_db"] == pytest.approx(10 * math.log10(1 + worst_excess), abs=1e-6)
    assert sweep.curve_db()[0] == pytest.approx(10 * math.log10(2 - slope * 0.375), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    figures = dict(list({"tt": {"s12_db": -33.0, "s21_db": 17.0},
                         "ff_cold": {"s12_db": -31.5, "s21_db": 16.7}}.items())[::order])
    assert datasheet.worst(figures, "s12_db", max) == ("ff_cold", -31.5)
    assert datasheet.worst(figures, "s21_db", min) == ("ff_cold", 16.7)
    assert datasheet.worst(figures, "s12_db", min) == ("tt", -33.0)
    with pytest.raises(MeasurementError):
        datasheet.worst(figures, "nf_db", max)


# Whole command

def test_datasheet_with_model(runs, tmp_path, fake_model, capsys):
    assert datasheet.main(arguments(runs, tmp_path)) == 0
    printed = capsys.readouterr().out.splitlines()
    plots = ["sparam_s21.png", "sparam_s11.png", "sparam_s22.png", "noise_figure.png",
             "wakeup.png", "gain_compression.png", "bypass.png"]
    assert printed == ([f"wrote {tmp_path / 'plots' / name}" for name in plots]
                       + [f"wrote {tmp_path / 'touchstone' / name}"
                          for name in ["hohna_tt.s2p", "hohna_ss_hot.s2p"]]
                       + [f"wrote {runs / 'figures.txt'}"])

    # Plot size
    for name in plots:
        path = tmp_path / "plots" / name
        assert path.stat().st_size < 100e3
        assert image.imread(path).shape[:2] == (500, 800)

    # Figures table
    lines = (runs / "figures.txt").read_text().splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert rows["corner"] == ["s21_db", "s11_band_db", "s22_db", "s12_db", "nf_db", "nf_band_db",
                              "t_wake_us", "p1db_in_dbm", "p1db_model_dbm", "p1db_error_db",
                              "blocker_1db_dbm", "blocker_model_dbm", "blocker_error_db",
                              "safe_dbm", "safe_bypass_dbm"]
    tt = [float(value) for value in rows["tt"]]
    ss_hot = [float(value) for value in rows["ss_hot"]]
    assert tt[:6] == pytest.approx([13.98, -20, -6.02, -40, 3.01, 3.01], abs=0.006)
    assert ss_hot[:6] == pytest.approx([12.04, -13.98, -12.04, -33.98, 4.77, 4.77], abs=0.006)

    # Wake-up: the slower of the two benches, at most two windows past the step
    assert 0.25 <= tt[6] <= 0.25 + 2 * HOP_US
    assert 0.30 <= ss_hot[6] <= 0.30 + 2 * HOP_US

    # Compression from the record, the model's levels and its error beside them
    model = {corner: compression_level(fake_model[corner]) for corner in ("tt", "ss_hot")}
    assert model["tt"] == pytest.approx(-15.85, abs=0.01)
    assert model["ss_hot"] == pytest.approx(-25.66, abs=0.01)
    assert tt[7:13] == pytest.approx([-19.5, model["tt"], model["tt"] + 19.5,
                                      -21.0, model["tt"] - 3, model["tt"] - 3 + 21.0], abs=0.006)
    assert ss_hot[7:13] == pytest.approx([-20.5, model["ss_hot"], model["ss_hot"] + 20.5,
                                          -18.0, model["ss_hot"] - 3, model["ss_hot"] - 3 + 18.0],
                                         abs=0.006)

    # Safe input of each mode from the blocker record
    assert tt[13:] == [-22.0, 2.9]
    assert ss_hot[13:] == [-14.8, 10.0]
    assert lines[-4:] == [
        "safe input in high gain at tt: -22.00 dBm, limited by M2 Vds at 1.98 V",
        "safe input in high gain at ss_hot: -14.80 dBm, limited by M1 Vds at 1.98 V",
        "safe input in bypass at tt: 2.90 dBm, limited by X6 in lna_core, Vgs at 2.1 V",
        "safe input in bypass at ss_hot: at least 10.00 dBm, no peak reaches 2.1 V within the sweep",
    ]

    worst = {line.split()[1]: line.split()[3:] for line in lines if line.startswith("worst")}
    assert worst["s21_db"] == ["12.04", "at", "ss_hot"]
    assert worst["s11_band_db"] == ["-13.98", "at", "ss_hot"]
    assert worst["s22_db"] == ["-6.02", "at", "tt"]
    assert worst["s12_db"] == ["-33.98", "at", "ss_hot"]
    assert worst["t_wake_us"][1:] == ["at", "ss_hot"]
    assert worst["p1db_in_dbm"] == ["-20.50", "at", "ss_hot"]
    assert worst["blocker_1db_dbm"] == ["-21.00", "at", "tt"]
    assert worst["p1db_error_db"] == ["-5.16", "at", "ss_hot"]
    assert worst["blocker_error_db"] == ["-10.66", "at", "ss_hot"]
    assert worst["safe_dbm"] == ["-22.00", "at", "tt"]
    assert worst["safe_bypass_dbm"] == ["2.90", "at", "tt"]


def test_sweep_without_a_level(runs, tmp_path, fake_model):
    # ss_hot never loses 1 dB of gain in the single-tone sweep
    corners = {"tt": CORNERS["tt"], "ss_hot": dict(CORNERS["ss_hot"], p1db=None)}
    write_record(runs / "compression_record.txt", corners)
    assert datasheet.main(arguments(runs, tmp_path)) == 0
    lines = (runs / "figures.txt").read_text().splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert rows["ss_hot"][7:10] == ["none", "-25.66", "none"]
    assert rows["ss_hot"][10] == "-18.00"
    worst = {line.split()[1]: line.split()[3:] for line in lines if line.startswith("worst")}
    assert worst["p1db_in_dbm"] == ["-19.50", "at", "tt"]
    assert worst["p1db_error_db"] == ["3.65", "at", "tt"]


def test_model_that_never_loses_1_db(runs, tmp_path, fake_model, monkeypatch):
    monkeypatch.setattr(sys.modules["hohna.model"], "loss_levels",
                        lambda parameters: {"ip1db_dbm": -16.0, "blocker_1db_dbm": math.inf})
    assert datasheet.main(arguments(runs, tmp_path)) == 0
    lines = (runs / "figures.txt").read_text().splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert rows["tt"][7:13] == ["-19.50", "-16.00", "3.50", "-21.00", "none", "none"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_in_either_order(order):
    figures = dict(list({"tt": {"error": 1.5}, "ff_cold": {"error": -2.5},
                         "ss_hot": {"error": 2.0}}.items())[::order])
    assert datasheet.worst(figures, "error", datasheet.largest) == ("ff_cold", -2.5)


def test_touchstone_names_corner_and_keeps_data(runs, tmp_path, fake_model):
    assert datasheet.main(arguments(runs, tmp_path)) == 0
    path = tmp_path / "touchstone" / "hohna_ss_hot.s2p"
    first = path.read_text().splitlines()[0]
    assert first.startswith("! Hohna LNA macro, corner ss_hot: ss process, VDD 1.62 V, 85 C,")
    assert "extracted lna_core" in first
    written = read_s2p(path)
    original = read_s2p(runs / "sparam" / "spec" / "sparam" / "ss_hot" / "sparam.s2p")
    assert np.allclose(written.s, original.s) and np.allclose(written.f, original.f)


def test_missing_model_fails(runs, tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "hohna.model", None)
    assert datasheet.main(arguments(runs, tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "needs hohna.model" in captured.err
    assert not (tmp_path / "plots").exists()


def test_run_of_the_merged_extraction_is_taken(runs):
    """signoff marks the project's merged extraction as its own line; a schematic run has neither."""
    spec = runs / "sparam" / "spec" / "sparam"
    (spec / "tt" / "cells.spice").write_text(
        "* The cells of bench sparam\n* lna_core, extracted by the project\n* lna_core\n")
    assert datasheet.run_folder(runs, "sparam", "tt") == spec / "tt"
    (spec / "tt" / "cells.spice").write_text("* The cells of bench sparam\n* lna_core\n")
    with pytest.raises(datasheet.MeasurementError, match="from its schematic"):
        datasheet.run_folder(runs, "sparam", "tt")


def damage(runs, part):
    """Remove or spoil one input of the run tree."""
    spec = runs / part[0] / "spec" / part[0]
    if part[1] == "corner":
        shutil.rmtree(spec / "ss_hot")
    elif part[1] == "schematic":
        (spec / "tt" / "cells.spice").write_text("* The cells of bench x\n.subckt lna_core IN\n")
    elif part[1] == "remove":
        (spec / "ss_hot" / part[2]).unlink()
    else:
        path = spec / "ss_hot" / part[2]
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = part[1]
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("part", [
    ("sparam", "corner"),
    ("sparam", "schematic"),
    ("sparam", "remove", "sparam.s2p"),
    ("sparam", " 1.0e9 0.1 0 5 0 0.01", "sparam.s2p"),
    ("sparam", " 1.0e9 0.1 0 5 0 0.01 0 0 x.5", "sparam.s2p"),
    ("noise_sweep", "corner"),
    ("noise_sweep", "schematic"),
    ("noise_sweep", "remove", "noise_sweep.txt"),
    ("noise_sweep", " 1.5e9 nan 1e-9", "noise_sweep.txt"),
    ("wakeup", "corner"),
    ("wakeup", "schematic"),
    ("wakeup_pulse", "remove", "wakeup_pulse.txt"),
    ("wakeup", " 1e-7 0.1 0.2", "wakeup.txt"),
    ("model", "corner"),
    ("model", "remove", "model_params.json"),
])
def test_missing_or_garbled_input_fails(runs, tmp_path, capsys, fake_model, part):
    damage(runs, part)
    assert datasheet.main(arguments(runs, tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("hohna.datasheet: ")
    assert not (tmp_path / "plots").exists()
    assert not (tmp_path / "touchstone").exists()


def spoil_record(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
        return
    if how == "corner":
        lines = lines[:-1]
    elif how == "garbled":
        lines[1] = lines[1].replace("gain_m25_db=", "gain_m25_db=x")
    elif how == "truncated":
        lines[1] = lines[1][:lines[1].index(", ip1db_in_sweep")]
    elif how == "cut":
        lines[2] = lines[2][:len(lines[2]) // 2].rstrip("=0123456789.-")
    elif how == "level name":
        lines[1] = lines[1].replace("gain_m25_db=", "gain_minus25_db=")
    elif how == "flag":
        lines[1] = lines[1].replace("ip1db_in_sweep=1", "ip1db_in_sweep=0")
    elif how == "no level":
        lines[1] = lines[1].replace("ip1db_dbm=", "ip1db_near_dbm=")
    elif how == "twice":
        lines.append(lines[1])
    elif how == "one level":
        lines[2] = "blocking tt: gain_m30_db=15, blocker_1db_in_sweep=0"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, message", [
    ("missing", "missing"),
    ("corner", "no blocking line at ss_hot"),
    ("garbled", "unreadable figure"),
    ("truncated", "no ip1db_in_sweep"),
    ("cut", "compression_record.txt:3: unreadable figure"),
    ("level name", "does not name a level"),
    ("flag", "ip1db_dbm is given with ip1db_in_sweep of 0"),
    ("no level", "there is no ip1db_dbm"),
    ("twice", "no single corner"),
    ("one level", "blocking tt: fewer than two gain_ levels"),
])
def test_missing_or_garbled_compression_record_fails(runs, tmp_path, capsys, fake_model, how,
                                                      message):
    spoil_record(runs / "compression_record.txt", how)
    assert datasheet.main(arguments(runs, tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("hohna.datasheet: ") and message in captured.err
    assert not (tmp_path / "plots").exists()


def test_short_sweeps_fail(runs, tmp_path, fake_model):
    spec = runs / "sparam" / "spec" / "sparam" / "tt"
    narrow = np.linspace(1e9, 2e9, 50)
    write_s2p(spec / "sparam.s2p", narrow, constant_network(5, 0.1, 0.01, 0.5, narrow))
    with pytest.raises(MeasurementError, match="does not cover"):
        datasheet.make_datasheet(datasheet._arguments(arguments(runs, tmp_path)))


def test_model_with_wrong_length_fails(runs, tmp_path, fake_model, monkeypatch):
    monkeypatch.setattr(sys.modules["hohna.model"], "gain_against_input",
                        lambda parameters, levels: np.zeros(3))
    with pytest.raises(MeasurementError, match="no finite gain"):
        datasheet.make_datasheet(datasheet._arguments(arguments(runs, tmp_path)))


# Safe input from the blocker record

@pytest.mark.parametrize("name, text", [
    ("vds_m2", "M2 Vds"),
    ("vgd_sink", "SINK Vgd"),
    ("lna_core_x6_vgs", "X6 in lna_core, Vgs"),
    ("lna_x1_vgd", "X1 in lna, Vgd"),
    ("bypass_xms1_vgd", "XMS1 in bypass, Vgd"),
    ("xa_xm1_vgs", "xa_xm1, Vgs"),
])
def test_peak_names(name, text):
    assert datasheet.peak_text(name, ["lna", "lna_core", "bypass"]) == text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_safe_input_in_either_order(runs, tmp_path, fake_model, order):
    levels = [(-3.0, "bypass_xms1_vgd"), (1.5, "lna_core_x0_vgd")][::order]
    corners = {corner: dict(CORNERS[corner], safe_bypass=level)
               for corner, level in zip(("tt", "ss_hot"), levels)}
    write_blocker_record(runs / "blocker_record.txt", corners)
    assert datasheet.main(arguments(runs, tmp_path)) == 0
    lines = (runs / "figures.txt").read_text().splitlines()
    worst = {line.split()[1]: line.split()[3:] for line in lines if line.startswith("worst")}
    assert worst["safe_bypass_dbm"] == ["-3.00", "at", "tt" if order == 1 else "ss_hot"]
    device = "XMS1 in bypass, Vgd" if order == 1 else "X0 in lna_core, Vgd"
    assert lines[-2] == f"safe input in bypass at tt: {levels[0][0]:.2f} dBm, limited by {device} at 2.1 V"


def spoil_blocker_record(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
        return
    if how == "corner":
        lines = [line for line in lines if not line.startswith("blocker_bypass ss_hot")]
    elif how == "no level":
        lines[1] = lines[1].replace("safe_dbm=", "safe_near_dbm=")
    elif how == "no flag":
        lines[1] = lines[1].replace(", safe_is_bound=0", "")
    elif how == "no device":
        lines[1] = lines[1].replace(", limited_by_vds_m2=1", "")
    elif how == "two devices":
        lines[1] += ", limited_by_vds_m1=1"
    elif how == "bound with device":
        lines[4] += ", limited_by_vds_m1=1"
    elif how == "device not 1":
        lines[1] = lines[1].replace("limited_by_vds_m2=1", "limited_by_vds_m2=2")
    elif how == "device name":
        lines[2] = lines[2].replace("limited_by_lna_core_x6_vgs", "limited_by_lna_core_x6")
    elif how == "garbled":
        lines[2] = lines[2].replace("safe_dbm=2.9", "safe_dbm=2.9x")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, message", [
    ("missing", "missing"),
    ("corner", "no blocker_bypass line at ss_hot"),
    ("no level", "blocker tt: no safe_dbm"),
    ("no flag", "no safe_is_bound"),
    ("no device", "0 limited_by_ figures with safe_is_bound of 0"),
    ("two devices", "2 limited_by_ figures"),
    ("bound with device", "1 limited_by_ figures with safe_is_bound of 1"),
    ("device not 1", "is not 1"),
    ("device name", "names no terminal pair"),
    ("garbled", "unreadable figure"),
])
def test_missing_or_garbled_blocker_record_fails(runs, tmp_path, capsys, fake_model, how, message):
    spoil_blocker_record(runs / "blocker_record.txt", how)
    assert datasheet.main(arguments(runs, tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("hohna.datasheet: ") and message in captured.err
    assert not (tmp_path / "plots").exists()


def test_bench_without_a_limit_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('include = "tests/cases/datasheet.limits.toml"\n[[bench]]\nname = "blocker"\n'
                    'post = "python3 -m hohna.post sparam"\n[[bench]]\nname = "other"\n'
                    'deck = "benches/blocker.sp"\n')
    configuration = datasheet.Configuration(path, ROOT)
    with pytest.raises(MeasurementError, match="holds its peaks to no limit"):
        configuration.limit_v("blocker")
    with pytest.raises(MeasurementError, match="no hohna.post or hohna.stress command"):
        configuration.limit_v("other")
