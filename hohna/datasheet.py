"""Datasheet plots, Touchstone files and figures from signoff sim runs and records of the extracted core."""

import argparse
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from hohna.compression import name_level
from hohna.errors import MeasurementError
from hohna.noise import input_noise_power, noise_figure_db
from hohna.post import parse_arguments
from hohna.records import record_figures
from hohna.stress import parse_arguments as parse_stress_arguments
from hohna.sweep import band_values, require_cover, value_at
from hohna.touchstone import read_s2p
from hohna.twoport import magnitude_db
from hohna.wakeup import read_release
from hohna.wrdata import read_table

# signoff writes this line into a run's cells.spice when the core comes from its layout
# signoff marks the cell it extracted itself, and the project's merged extraction that it took
EXTRACTED = ("* lna_core, extracted by Magic", "* lna_core, extracted by the project")

SPARAM_SPAN = (0.5e9, 3.0e9)
NOISE_SPAN = (1.2e9, 2.0e9)
WAKE_BENCHES = ("wakeup", "wakeup_pulse")
WAKE_SPAN_US = (-0.1, 1.1)
WAKE_FLOOR_DB = -12.0
# The model's cubic terms hold up to a few dB past the 1 dB point, and further on
# they pass through a null, so its curves stop once 3 dB are lost
MODEL_LEVELS_DBM = np.linspace(-30.0, -10.0, 41)
MODEL_LOSS_SHOWN_DB = 3.0
COMPRESSION_RECORD = "doc/records/compression_record.txt"
BLOCKER_RECORD = "doc/records/blocker_record.txt"

# Each mode's safe input: its name, the bench whose record lines and command give it, and
# its column in the figures table
SAFE_INPUTS = (
    ("high gain", "blocker", "safe_dbm"),
    ("bypass", "blocker_bypass", "safe_bypass_dbm"),
)

SIZE_INCHES = (8, 5)
DPI = 100
LIMIT_COLOUR = "black"
BAND_COLOUR = "0.88"

def largest(corners, key):
    """The corner whose figure is furthest from zero, for errors."""
    return max(corners, key=lambda corner: abs(key(corner)))


# Figure name, its worst (highest, lowest or furthest from zero) and its format
FIGURES = [
    ("s21_db", min, "{:.2f}"),
    ("s11_band_db", max, "{:.2f}"),
    ("s22_db", max, "{:.2f}"),
    ("s12_db", max, "{:.2f}"),
    ("nf_db", max, "{:.2f}"),
    ("nf_band_db", max, "{:.2f}"),
    ("t_wake_us", max, "{:.3f}"),
    ("p1db_in_dbm", min, "{:.2f}"),
    ("p1db_model_dbm", min, "{:.2f}"),
    ("p1db_error_db", largest, "{:.2f}"),
    ("blocker_1db_dbm", min, "{:.2f}"),
    ("blocker_model_dbm", min, "{:.2f}"),
    ("blocker_error_db", largest, "{:.2f}"),
    ("safe_dbm", min, "{:.2f}"),
    ("safe_bypass_dbm", min, "{:.2f}"),
]


# Configuration

class Corner:
    def __init__(self, entry):
        self.name = entry["name"]
        self.process = entry["process"]
        self.vdd = float(entry["vdd"])
        self.temp = float(entry["temp"])
        self.passives = entry.get("res", "typical")

    def describe(self):
        return (f"corner {self.name}: {self.process} process, VDD {self.vdd:g} V, "
                f"{self.temp:g} C, res_high_po and MIM {self.passives}")


class Configuration:
    """Corners, rows and bench options of a signoff configuration with its includes."""

    def __init__(self, path, root):
        self.path = Path(path)
        self.root = Path(root)
        self.corners = []
        self.rows = {}
        self.benches = {}
        self.cells = []
        self._read(self.path, [])
        if not self.corners:
            raise MeasurementError(f"{self.path}: no corners")

    def _read(self, path, seen):
        if path.resolve() in seen:
            raise MeasurementError(f"{path}: included twice")
        seen.append(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{path}: unreadable ({error})") from error
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            self._read(self.root / name, seen)
        try:
            self.corners += [Corner(entry) for entry in data.get("corner", [])]
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: corner entry without {error}") from error
        self.rows.update({row["name"]: row for row in data.get("spec", [])})
        self.cells += data.get("library", {}).get("cells", [])
        self.benches.update({bench["name"]: bench for bench in data.get("bench", [])})

    def limit(self, row, bound):
        try:
            return float(self.rows[row][bound])
        except KeyError as error:
            raise MeasurementError(f"{self.path}: row {row} has no {bound} bound") from error

    def post_options(self, bench):
        """The options that hohna.post reads for `bench`, as the configuration gives them."""
        command = self.benches.get(bench, {}).get("post", "")
        words = shlex.split(command)
        if words[:3] != ["python3", "-m", "hohna.post"]:
            raise MeasurementError(f"{self.path}: bench {bench} has no hohna.post command")
        try:
            return parse_arguments(words[3:])
        except SystemExit as error:
            raise MeasurementError(f"{self.path}: post of bench {bench} cannot be read") from error

    def limit_v(self, bench):
        """The largest terminal voltage that the post or command of `bench` holds its peaks to."""
        entry = self.benches.get(bench, {})
        words = shlex.split(entry.get("post", entry.get("command", "")))
        readers = {"hohna.post": parse_arguments, "hohna.stress": parse_stress_arguments}
        if words[:2] != ["python3", "-m"] or len(words) < 3 or words[2] not in readers:
            raise MeasurementError(
                f"{self.path}: bench {bench} has no hohna.post or hohna.stress command")
        try:
            options = readers[words[2]](words[3:])
        except SystemExit as error:
            raise MeasurementError(
                f"{self.path}: the command of bench {bench} cannot be read") from error
        if not hasattr(options, "limit"):
            raise MeasurementError(f"{self.path}: bench {bench} holds its peaks to no limit")
        return options.limit


# Run folders

def run_folder(runs, bench, corner, extracted=True):
    """Folder that `signoff sim ... --out RUNS/BENCH` wrote for `corner`."""
    folder = Path(runs) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run of bench {bench} at {corner}")
    if extracted:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise MeasurementError(f"{cells}: missing")
        if not any(line.strip() in EXTRACTED for line in cells.read_text().splitlines()):
            raise MeasurementError(f"{folder}: lna_core was simulated from its schematic, "
                                   "the datasheet needs the extracted core")
    return folder


def worst(figures, name, pick):
    """Corner and value of the worst `name` over `figures`, a dict of each corner's figures."""
    corners = [corner for corner in figures if name in figures[corner]]
    if not corners:
        raise MeasurementError(f"no corner has {name}")
    corner = pick(corners, key=lambda corner: figures[corner][name])
    return corner, figures[corner][name]


# S-parameters

def sparam_figures(network, source, f0, band):
    frequency = network.f
    s = network.s
    return {
        "s21_db": value_at(frequency, magnitude_db(s[:, 1, 0]), f0, source),
        "s11_band_db": float(band_values(frequency, magnitude_db(s[:, 0, 0]), *band, source).max()),
        "s22_db": value_at(frequency, magnitude_db(s[:, 1, 1]), f0, source),
        "s12_db": value_at(frequency, magnitude_db(s[:, 0, 1]), f0, source),
    }


def read_networks(runs, corners, options, bench="sparam"):
    """The S-parameters that `bench` wrote at every corner."""
    networks = {}
    for corner in corners:
        path = run_folder(runs, bench, corner.name) / options.file
        network = read_s2p(path, z0=options.z0)
        require_cover(network.f, *SPARAM_SPAN, path)
        networks[corner.name] = network
    return networks


def touchstone_text(path, corner):
    """The run's Touchstone file behind a comment line that names its corner and source."""
    comment = (f"! Hohna LNA macro, {corner.describe()}, from signoff sim of the sparam bench "
               "with the extracted lna_core and the other blocks from their schematics")
    return comment + "\n" + Path(path).read_text()


# Noise figure

class NoiseSweep:
    def __init__(self, path, options):
        table = read_table(path, "frequency")
        self.power = input_noise_power(table)
        require_cover(table.scale, *NOISE_SPAN, path)
        self.path = path
        self.frequency = table.scale
        self.rs = options.rs
        self.t0 = options.t0

    def nf_db(self, power):
        return float(noise_figure_db(np.sqrt(power), self.rs, self.t0))

    def figures(self, f0, band):
        at_carrier = value_at(self.frequency, self.power, f0, self.path)
        in_band = band_values(self.frequency, self.power, *band, self.path).max()
        return {"nf_db": self.nf_db(at_carrier), "nf_band_db": self.nf_db(in_band)}

    def curve_db(self):
        return noise_figure_db(np.sqrt(self.power), self.rs, self.t0)


def read_noise(runs, corners, options):
    return {corner.name: NoiseSweep(run_folder(runs, "noise_sweep", corner.name) / options.file,
                                    options)
            for corner in corners}


# Wake-up

def read_wakeups(runs, corners, options):
    """Each corner's release run of every wake-up bench, a list in the order of WAKE_BENCHES."""
    return {corner.name: [read_release(run_folder(runs, bench, corner.name), options[bench])
                          for bench in WAKE_BENCHES]
            for corner in corners}


# Gain against input and blocker level: transistors from the compression record, model curves

class LossSweep:
    """One sweep of the compression record: gain against level, and the level of 1 dB of loss."""

    def __init__(self, figures, name, where):
        pattern = re.compile(r"^gain_(.+)_db$")
        points = []
        for key, value in figures.items():
            match = pattern.match(key)
            if match and match.group(1) not in ("small", "drop"):
                try:
                    points.append((name_level(match.group(1)), value))
                except MeasurementError as error:
                    raise MeasurementError(f"{where}: {key}, {error}") from None
        if len(points) < 2:
            raise MeasurementError(f"{where}: fewer than two gain_ levels")
        self.levels, self.gain_db = (np.array(values) for values in zip(*sorted(points)))

        # A sweep that never loses 1 dB says so, and gives no level
        found = figures.get(f"{name}_in_sweep")
        if found not in (0.0, 1.0):
            raise MeasurementError(f"{where}: no {name}_in_sweep of 0 or 1")
        if found and f"{name}_dbm" not in figures:
            raise MeasurementError(f"{where}: {name}_in_sweep is 1 but there is no {name}_dbm")
        if not found and f"{name}_dbm" in figures:
            raise MeasurementError(f"{where}: {name}_dbm is given with {name}_in_sweep of 0")
        self.level = figures[f"{name}_dbm"] if found else None


def read_compression(path, corners):
    """Each corner's single-tone and blocker sweeps from the record of make record-compression."""
    benches = (("compression", "ip1db"), ("blocking", "blocker_1db"))
    records = {bench: record_figures(path, bench) for bench, _ in benches}
    sweeps = {}
    for corner in corners:
        sweeps[corner.name] = []
        for bench, name in benches:
            if corner.name not in records[bench]:
                raise MeasurementError(f"{path}: no {bench} line at {corner.name}")
            sweeps[corner.name].append(LossSweep(records[bench][corner.name], name,
                                                 f"{path}, {bench} {corner.name}"))
    return sweeps


# Largest safe input of each mode from the blocker record

class SafeInput:
    """Largest safe blocker level of one mode at one corner, and the peak that sets it."""

    def __init__(self, figures, where):
        if "safe_dbm" not in figures:
            raise MeasurementError(f"{where}: no safe_dbm")
        bound = figures.get("safe_is_bound")
        if bound not in (0.0, 1.0):
            raise MeasurementError(f"{where}: no safe_is_bound of 0 or 1")
        peaks = [name[len("limited_by_"):] for name in figures if name.startswith("limited_by_")]
        if any(figures[f"limited_by_{peak}"] != 1 for peak in peaks):
            raise MeasurementError(f"{where}: a limited_by_ figure is not 1")
        if len(peaks) != (0 if bound else 1):
            raise MeasurementError(f"{where}: {len(peaks)} limited_by_ figures with safe_is_bound "
                                   f"of {bound:g}")
        self.dbm = figures["safe_dbm"]
        self.bound = bool(bound)
        self.peak = peaks[0] if peaks else None


def read_safe_inputs(path, corners):
    """Each corner's safe input in every mode of SAFE_INPUTS, from make record-blocker's record."""
    records = {bench: record_figures(path, bench) for _, bench, _ in SAFE_INPUTS}
    safe = {}
    for corner in corners:
        safe[corner.name] = []
        for _, bench, _ in SAFE_INPUTS:
            if corner.name not in records[bench]:
                raise MeasurementError(f"{path}: no {bench} line at {corner.name}")
            safe[corner.name].append(SafeInput(records[bench][corner.name],
                                               f"{path}, {bench} {corner.name}"))
    return safe


def peak_text(name, cells):
    """'vds_m2' as M2 Vds, and 'bypass_xms1_vgd' as XMS1 in bypass, Vgd."""
    match = re.fullmatch(r"v(ds|gs|gd)_([a-z0-9]+)", name)
    if match:
        return f"{match[2].upper()} V{match[1]}"
    match = re.fullmatch(r"(\w+)_v(ds|gs|gd)", name)
    if not match:
        raise MeasurementError(f"'{name}' names no terminal pair")
    label, pair = match.groups()
    for cell in sorted(cells, key=len, reverse=True):
        if label.startswith(f"{cell}_"):
            return f"{label[len(cell) + 1:].upper()} in {cell}, V{pair}"
    return f"{label}, V{pair}"


def safe_text(mode, corner, safe, limit, cells):
    if safe.bound:
        return (f"safe input in {mode} at {corner}: at least {safe.dbm:.2f} dBm, no peak reaches "
                f"{limit:g} V within the sweep")
    return (f"safe input in {mode} at {corner}: {safe.dbm:.2f} dBm, limited by "
            f"{peak_text(safe.peak, cells)} at {limit:g} V")


def _reached(level):
    """A level of the model, or None where its cubic terms never lose that much gain."""
    level = float(level)
    return level if math.isfinite(level) else None


class ModelCurves:
    """The model's gain against input and blocker level, and its 1 dB levels."""

    def __init__(self, tone_db, blocked_db, levels):
        self.tone_db = tone_db
        self.blocked_db = blocked_db
        self.ip1db = _reached(levels["ip1db_dbm"])
        self.blocker_1db = _reached(levels["blocker_1db_dbm"])


def read_model(runs, corners, levels):
    """The model's curves at every corner, from each corner's parameters."""
    try:
        from hohna.model import gain_against_blocker, gain_against_input, load_parameters, loss_levels
    except ImportError as error:
        raise MeasurementError(f"the gain against input level needs hohna.model ({error})") from error

    curves = {}
    for corner in corners:
        path = run_folder(runs, "model", corner.name, extracted=False) / "model_params.json"
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
        try:
            parameters = load_parameters(path)
            gains = [np.asarray(curve(parameters, levels), dtype=float)
                     for curve in (gain_against_input, gain_against_blocker)]
            model = ModelCurves(*gains, loss_levels(parameters))
        except (OSError, KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: the model cannot use it ({error})") from error
        if any(gain.shape != levels.shape or not np.all(np.isfinite(gain)) for gain in gains):
            raise MeasurementError(f"{path}: the model gave no finite gain at every level")
        curves[corner.name] = model
    return curves


def _difference(model, transistors):
    return None if model is None or transistors is None else model - transistors


# Plots

def _figure(rows=1, columns=1):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, squeeze=False).ravel()


def _save(figure, path):
    # No software tag, so that an unchanged plot is an unchanged file
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def _band(axes, band):
    axes.axvspan(band[0] / 1e9, band[1] / 1e9, color=BAND_COLOUR, label="1.559 to 1.606 GHz")


def plot_sparameter(path, networks, row, column, title, band, limit=None):
    """One S-parameter in dB against frequency, a line per corner.

    `limit` is (low, high, value, label) in Hz and dB, drawn as a red segment, or as a
    marker where low and high are one frequency.
    """
    figure, (axes,) = _figure()
    _band(axes, band)
    for corner, network in networks.items():
        inside = (network.f >= SPARAM_SPAN[0]) & (network.f <= SPARAM_SPAN[1])
        axes.plot(network.f[inside] / 1e9, magnitude_db(network.s[inside, row, column]), label=corner)
    if limit:
        low, high, value, label = limit
        if low == high:
            axes.plot(low / 1e9, value, "v", color=LIMIT_COLOUR, markersize=9, label=label)
        else:
            axes.plot([low / 1e9, high / 1e9], [value, value], color=LIMIT_COLOUR, linewidth=3,
                      label=label)
    axes.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"{title} (dB)")
    axes.set_title(f"{title}, extracted lna_core, 50 ohm ports")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize="small")
    return _save(figure, path)


def plot_bypass(path, networks, band, f0, s21_limits, match_limit):
    """Bypass S21 beside its in-band S11 and S22, a line per corner, with their limits."""
    figure, (gain, match) = _figure(1, 2)
    for axes in (gain, match):
        _band(axes, band)
    for corner, network in networks.items():
        inside = (network.f >= SPARAM_SPAN[0]) & (network.f <= SPARAM_SPAN[1])
        frequency = network.f[inside] / 1e9
        lines = gain.plot(frequency, magnitude_db(network.s[inside, 1, 0]), label=corner)
        colour = lines[0].get_color()
        match.plot(frequency, magnitude_db(network.s[inside, 0, 0]), color=colour,
                   label=f"S11 {corner}")
        match.plot(frequency, magnitude_db(network.s[inside, 1, 1]), "--", color=colour,
                   label=f"S22 {corner}")
    for value in s21_limits:
        gain.plot(f0 / 1e9, value, "v", color=LIMIT_COLOUR, markersize=9)
    gain.plot([], [], "v", color=LIMIT_COLOUR,
              label=f"limits: {s21_limits[0]:g} to {s21_limits[1]:g} dB at 1.575 GHz")
    match.plot([band[0] / 1e9, band[1] / 1e9], [match_limit, match_limit], color=LIMIT_COLOUR,
               linewidth=3, label=f"limit: at most {match_limit:g} dB in band")
    for axes, title in ((gain, "S21 (dB)"), (match, "S11 and S22 (dB)")):
        axes.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(title)
        axes.grid(True, alpha=0.4)
    gain.set_ylim(s21_limits[0] - 3, s21_limits[1] + 1)
    gain.legend(fontsize="x-small", loc="lower right")
    match.legend(fontsize="x-small", loc="lower right")
    gain.set_title("Bypass, GS high, drawn cells")
    return _save(figure, path)


def plot_noise(path, sweeps, band, f0, limit_db, stretch_db):
    figure, (axes,) = _figure()
    _band(axes, band)
    for corner, sweep in sweeps.items():
        axes.plot(sweep.frequency / 1e9, sweep.curve_db(), label=corner)
    axes.plot(f0 / 1e9, limit_db, "v", color=LIMIT_COLOUR, markersize=9,
              label=f"limit {limit_db:g} dB at 1.575 GHz")
    axes.plot(f0 / 1e9, stretch_db, "v", color=LIMIT_COLOUR, markerfacecolor="none", markersize=9,
              label=f"stretch {stretch_db:g} dB at tt")
    axes.set_xlim(NOISE_SPAN[0] / 1e9, NOISE_SPAN[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure from .noise, source at 290 K, extracted lna_core")
    axes.grid(True, alpha=0.4)

    # Room above the curves for the legend, which would otherwise hide the limit
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.35 * (high - low))
    axes.legend(fontsize="small", ncol=3, loc="upper center")
    return _save(figure, path)


def plot_wakeup(path, wakeups, limit_db, limit_us):
    """Gain against its settled value after the release, one panel per wake-up bench."""
    first = next(iter(wakeups.values()))
    figure, panels = _figure(1, len(first))
    for index, axes in enumerate(panels):
        axes.axhspan(-limit_db, limit_db, color=BAND_COLOUR, label=f"within {limit_db:g} dB")
        for corner, runs in wakeups.items():
            run = runs[index]
            time_us = (run.track.time - run.release) * 1e6
            inside = (time_us >= WAKE_SPAN_US[0]) & (time_us <= WAKE_SPAN_US[1])
            gain = np.maximum(run.track.gain_db[inside] - run.gain_db, WAKE_FLOOR_DB)
            axes.plot(time_us[inside], gain, label=f"{corner}, {run.wake_us:.2f} us")
        axes.axvline(limit_us, color=LIMIT_COLOUR, linewidth=2, label=f"limit {limit_us:g} us")
        axes.set_xlim(*WAKE_SPAN_US)
        axes.set_ylim(WAKE_FLOOR_DB, 3)
        axes.set_xlabel("Time after PD release (us)")
        high_ns = (first[index].release - first[index].rise) * 1e9
        axes.set_title(f"{WAKE_BENCHES[index]}, PD high for {high_ns:.0f} ns", fontsize="medium")
        axes.grid(True, alpha=0.4)
        axes.legend(fontsize="small", loc="lower right")
    panels[0].set_ylabel("Gain less settled gain (dB)")
    figure.suptitle("Wake-up at 1.575 GHz, -30 dBm tone, extracted lna_core")
    return _save(figure, path)


def plot_compression(path, sweeps, models, levels):
    """Gain against input level and against blocker level, transistors and model, a panel each."""
    figure, panels = _figure(1, 2)
    titles = ("Gain against input level", "-40 dBm tone against 1.75 GHz blocker")
    labels = ("Available input power (dBm)", "Available blocker power (dBm)")
    for index, axes in enumerate(panels):
        for corner, sweep in sweeps.items():
            record = sweep[index]
            model = models[corner]
            curve, level = ((model.tone_db, model.ip1db) if index == 0
                            else (model.blocked_db, model.blocker_1db))
            lines = axes.plot(record.levels, record.gain_db, ".-", label=corner)
            colour = lines[0].get_color()
            shown = np.array(curve, dtype=float)
            past = np.flatnonzero(shown < shown[0] - MODEL_LOSS_SHOWN_DB)
            if past.size:
                shown[past[0] + 1:] = np.nan
            axes.plot(levels, shown, "--", color=colour, linewidth=1)
            if record.level is not None:
                axes.plot(record.level, np.interp(record.level, record.levels, record.gain_db), "o",
                          color=colour)
            if level is not None and levels[0] <= level <= levels[-1]:
                axes.plot(level, np.interp(level, levels, curve), "o", color=colour,
                          markerfacecolor="none")
        records = [sweep[index] for sweep in sweeps.values()]
        axes.set_xlim(min(record.levels[0] for record in records),
                      max(record.levels[-1] for record in records))
        axes.set_xlabel(labels[index])
        axes.set_title(titles[index], fontsize="medium")
        axes.grid(True, alpha=0.4)
        axes.legend(fontsize="small", loc="lower left")
    panels[0].set_ylabel("Gain at 1.575 GHz (dB)")
    figure.suptitle("Transient runs of the extracted lna_core (solid), model (dashed); "
                    "dots at 1 dB of loss", fontsize="medium")
    return _save(figure, path)


# Figures table

def figures_text(figures, notes=()):
    names = [name for name, _, _ in FIGURES if any(name in row for row in figures.values())]
    lines = ["# Hohna datasheet figures at 1.575 GHz from signoff sim: S-parameters, noise and "
             "wake-up of the extracted lna_core, noise from .noise with the source at 290 K, "
             "input compression and blocking from transient runs of the extracted lna_core "
             "(make record-compression) beside the model's, the model's error, and the largest "
             "safe 1.75 GHz input in high gain and in bypass (make record-blocker)",
             "corner " + " ".join(names)]
    formats = {name: text for name, _, text in FIGURES}
    for corner, row in figures.items():
        cells = [formats[name].format(row[name]) if row.get(name) is not None else "none"
                 for name in names]
        lines.append(" ".join([corner] + cells))
    for name, pick, text in FIGURES:
        if name not in names:
            continue
        measured = {corner: row for corner, row in figures.items() if row.get(name) is not None}
        if measured:
            corner, value = worst(measured, name, pick)
            lines.append(f"worst {name} = {text.format(value)} at {corner}")
    lines += notes
    return "\n".join(lines) + "\n"


# Command

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hohna.datasheet", description=__doc__)
    parser.add_argument("runs", help="folder of the signoff sim runs, one --out folder per bench")
    parser.add_argument("plots", help="folder for the PNG plots")
    parser.add_argument("--config", default="signoff/hohna.toml")
    parser.add_argument("--root", default=".", help="project root, for the configuration's includes")
    parser.add_argument("--touchstone", default="build/touchstone",
                        help="folder for each corner's Touchstone file")
    parser.add_argument("--compression", default=COMPRESSION_RECORD,
                        help="record of make record-compression")
    parser.add_argument("--blocker", default=BLOCKER_RECORD, help="record of make record-blocker")
    return parser.parse_args(argv)


def make_datasheet(args):
    """Read every run, then write every file. Returns the paths written."""
    configuration = Configuration(args.config, args.root)
    corners = configuration.corners
    sparam = configuration.post_options("sparam")
    noise = configuration.post_options("noise_sweep")
    wake = {bench: configuration.post_options(bench) for bench in WAKE_BENCHES}
    band = tuple(sparam.match_band)

    # Every input first, so that no file is written from part of the runs
    networks = read_networks(args.runs, corners, sparam)
    bypass = read_networks(args.runs, corners, configuration.post_options("bypass"), "bypass")
    sweeps = read_noise(args.runs, corners, noise)
    wakeups = read_wakeups(args.runs, corners, wake)
    models = read_model(args.runs, corners, MODEL_LEVELS_DBM)
    compression = read_compression(args.compression, corners)
    safe_inputs = read_safe_inputs(args.blocker, corners)
    limits = [configuration.limit_v(bench) for _, bench, _ in SAFE_INPUTS]

    # Figures
    figures = {}
    for corner in corners:
        name = corner.name
        source = run_folder(args.runs, "sparam", name) / sparam.file
        row = sparam_figures(networks[name], source, sparam.f0, band)
        row.update(sweeps[name].figures(noise.f0, band))
        row["t_wake_us"] = max(run.wake_us for run in wakeups[name])
        tone, blocked = compression[name]
        model = models[name]
        row["p1db_in_dbm"] = tone.level
        row["p1db_model_dbm"] = model.ip1db
        row["p1db_error_db"] = _difference(model.ip1db, tone.level)
        row["blocker_1db_dbm"] = blocked.level
        row["blocker_model_dbm"] = model.blocker_1db
        row["blocker_error_db"] = _difference(model.blocker_1db, blocked.level)
        for (_, _, column), safe in zip(SAFE_INPUTS, safe_inputs[name]):
            row[column] = safe.dbm
        figures[name] = row

    # Each mode's safe input with the peak that sets it
    notes = []
    for index, (mode, _, _) in enumerate(SAFE_INPUTS):
        for corner in corners:
            notes.append(safe_text(mode, corner.name, safe_inputs[corner.name][index],
                                   limits[index], configuration.cells))

    # Plots
    s21_min = configuration.limit("s21", "min")
    s11_max = configuration.limit("s11", "max")
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    written = [
        plot_sparameter(plots / "sparam_s21.png", networks, 1, 0, "S21", band,
                        (sparam.f0, sparam.f0, s21_min, f"limit: at least {s21_min:g} dB at 1.575 GHz")),
        plot_sparameter(plots / "sparam_s11.png", networks, 0, 0, "S11", band,
                        (band[0], band[1], s11_max, f"limit: at most {s11_max:g} dB in band")),
        plot_sparameter(plots / "sparam_s22.png", networks, 1, 1, "S22", band),
        plot_noise(plots / "noise_figure.png", sweeps, band, noise.f0,
                   configuration.limit("nf", "max"), configuration.limit("nf_typical", "max")),
        plot_wakeup(plots / "wakeup.png", wakeups, wake["wakeup"].limit_db,
                    configuration.limit("wakeup", "max")),
        plot_compression(plots / "gain_compression.png", compression, models, MODEL_LEVELS_DBM),
        plot_bypass(plots / "bypass.png", bypass, band, sparam.f0,
                    (configuration.limit("bypass_s21", "min"), configuration.limit("bypass_s21", "max")),
                    configuration.limit("bypass_s11", "max")),
    ]

    # Touchstone files and the figures table
    touchstone = Path(args.touchstone)
    touchstone.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = touchstone / f"hohna_{corner.name}.s2p"
        source = run_folder(args.runs, "sparam", corner.name) / sparam.file
        path.write_text(touchstone_text(source, corner))
        written.append(path)
    path = Path(args.runs) / "figures.txt"
    path.write_text(figures_text(figures, notes))
    written.append(path)
    return written


def main(argv=None):
    args = _arguments(argv)
    try:
        written = make_datasheet(args)
    except MeasurementError as error:
        print(f"hohna.datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
