"""Figures from the data files that a bench run writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from hohna.blocker import Level, blocker_figures
from hohna.command import print_figures, require_finite
from hohna.compression import Run, blocking_figures, compression_figures, missing_level_note
from hohna.contributions import noise_shares
from hohna.edge import read_edge
from hohna.errors import MeasurementError
from hohna.loop import paired_runs, phase_margin
from hohna.noise import noise_excess, noise_figures, passive_noise_figure_db, source_noise_psd
from hohna.tone import GainTrack
from hohna.touchstone import read_s2p
from hohna.sweep import value_at
from hohna.twoport import magnitude_db, sparam_figures
from hohna.twotone import TwoTone, iip3_figures
from hohna.wakeup import read_release
from hohna.wrdata import read_table

CARRIER = 1.575e9


def run_folder(option):
    """Folder of the run's data files, from --dir or SIGNOFF_DIR."""
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def sparam(args, folder):
    path = folder / args.file
    network = read_s2p(path, z0=args.z0)
    return sparam_figures(network, path, args.f0, args.match_band, args.stability_band, args.z0)


def environment_temperature():
    """The run's temperature in C from SIGNOFF_TEMP, or None where it is not set."""
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return None if text is None else float(text)
    except ValueError:
        return None


def bypass(args, folder):
    if args.temperature is None or not math.isfinite(args.temperature):
        raise MeasurementError("no circuit temperature, give --temperature or set SIGNOFF_TEMP")
    path = folder / args.file
    network = read_s2p(path, z0=args.z0)
    figures = sparam_figures(network, path, args.f0, args.match_band, args.stability_band, args.z0)
    figures = {name: figures[name] for name in ("s21_db", "s11_db", "s22_db", "s12_db")}

    # The path is passive at one temperature, so its noise follows from its available gain
    # (Bosma). The kit's channel noise at zero drain bias reads low in .noise, so this bound
    # is gated beside the .noise figure.
    s21 = value_at(network.f, np.abs(network.s[:, 1, 0]) ** 2, args.f0, path)
    s22 = value_at(network.f, np.abs(network.s[:, 1, 1]) ** 2, args.f0, path)
    figures["nf_passive_db"] = passive_noise_figure_db(s21, s22, args.temperature + 273.15,
                                                       args.t0)
    figures["nf_passive_excess_db"] = figures["nf_passive_db"] + figures["s21_db"]

    # The step from high gain, at the carrier
    other = folder / args.high_gain
    high_gain = read_s2p(other, z0=args.z0)
    high_db = value_at(high_gain.f, magnitude_db(high_gain.s[:, 1, 0]), args.f0, other)
    figures["step_db"] = float(high_db) - figures["s21_db"]
    return figures


def noise(args, folder):
    table = read_table(folder / args.file, "frequency")
    figures = noise_figures(table, args.f0, args.rs, args.t0)
    if args.excess:
        figures.update(noise_excess(table, args.f0, figures["nf_db"]))
    if args.contributions:
        source_psd = source_noise_psd(args.rs, args.t0)
        figures.update(noise_shares(folder / args.contributions, source_psd))
    return figures


def function(args, folder):
    table = read_table(folder / args.file, "time")
    track = GainTrack(table, args.output, args.source, args.f0, args.cycles)
    gain = track.settled(args.tail, args.steady_db)
    last = track.last_outside(gain, args.limit_db)
    settle = 0.0 if last is None else last
    return {"gain_db": gain, "t_settle_us": settle * 1e6}


def wakeup(args, folder):
    return read_release(folder, args).figures()


def edge(args, folder):
    return read_edge(folder, args).figures()


def replica_loops(args, folder):
    figures = {}
    for loop in args.loops:
        for fch in (0, 1):
            closed, opened = paired_runs(folder / f"loop{loop}_open0_fch{fch}.txt",
                                         folder / f"loop{loop}_open1_fch{fch}.txt")
            loop_gain = opened.column(args.vector) / closed.column(args.vector) - 1
            dc_db, unity, margin = phase_margin(closed.scale, loop_gain)
            suffix = "_fch" if fch else ""
            figures[f"loop{loop}{suffix}_db"] = dc_db
            figures[f"loop{loop}{suffix}_unity_mhz"] = unity / 1e6
            figures[f"loop{loop}{suffix}_pm_deg"] = margin
    figures["pm_min_deg"] = min(value for name, value in figures.items() if name.endswith("pm_deg"))
    return figures


def twotone(args, folder):
    table = read_table(folder / args.file, "time")
    run = TwoTone(table, args.output, args.source, args.tones[0], args.tones[1], args.periods)
    return iip3_figures(run, args.rs, args.rl, args.floor_margin)


def blocker(args, folder):
    paths = sorted(folder.glob(args.files))
    if not paths:
        raise MeasurementError(f"{folder}: no files match {args.files}")
    levels = [Level(read_table(path, "time"), args.source, args.frequency, args.rs)
              for path in paths]
    return blocker_figures(levels, args.nominal, args.limit)


def settled_runs(args, folder, blocker_hz):
    """Every run that args.files matches, each of which must have settled."""
    paths = sorted(folder.glob(args.files))
    if not paths:
        raise MeasurementError(f"{folder}: no files match {args.files}")
    runs = [Run(read_table(path, "time"), args.output, args.source, args.f0, blocker_hz, args.cycles,
                args.rs, args.rl) for path in paths]

    # A level that is still moving reads a gain between two operating points
    worst = max(runs, key=lambda run: run.drift_db)
    if worst.drift_db > args.drift_db:
        raise MeasurementError(
            f"{worst.path}: gain moves {worst.drift_db:.3g} dB from the first half of the "
            f"window to the second, more than {args.drift_db:g} dB, so it has not settled")
    return runs, worst.drift_db


def compression(args, folder):
    runs, drift = settled_runs(args, folder, None)
    figures = compression_figures(runs, args.drop_db)
    figures["drift_db"] = drift
    return figures, missing_level_note(figures, "ip1db", "The input level", args.drop_db)


def blocking(args, folder):
    runs, drift = settled_runs(args, folder, args.blocker)
    figures = blocking_figures(runs, args.drop_db)
    figures["drift_db"] = drift
    return figures, missing_level_note(figures, "blocker_1db", "The blocker", args.drop_db)


def _parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    common.add_argument("--f0", type=float, default=CARRIER, help="carrier in Hz")

    transient = argparse.ArgumentParser(add_help=False)
    transient.add_argument("--output", default="v(rfout)", help="output vector")
    transient.add_argument("--source", default="v(emf)", help="source EMF vector")
    transient.add_argument("--cycles", type=int, default=4, help="window length in tone cycles")
    transient.add_argument("--tail", type=float, default=100e-9,
                           help="time in s at the end of the run that gives the settled gain")
    transient.add_argument("--steady-db", type=float, default=0.1,
                           help="largest gain spread allowed in the settled part")
    transient.add_argument("--limit-db", type=float, default=1.0,
                           help="distance from the settled gain that counts as settled")

    parser = argparse.ArgumentParser(prog="python3 -m hohna.post", description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)

    network = argparse.ArgumentParser(add_help=False)
    network.add_argument("--z0", type=float, default=50.0, help="reference impedance in ohm")
    network.add_argument("--match-band", type=float, nargs=2, default=[1.559e9, 1.606e9],
                         metavar=("LOW", "HIGH"), help="band of the worst S11 and S22")
    network.add_argument("--stability-band", type=float, nargs=2, default=[10e6, 10e9],
                         metavar=("LOW", "HIGH"), help="band of K, det S and mu")

    bench = benches.add_parser("sparam", parents=[common, network], help="S-parameters and stability")
    bench.add_argument("--file", default="sparam.s2p")
    bench.set_defaults(measure=sparam)

    bench = benches.add_parser("bypass", parents=[common, network],
                               help="S-parameters in bypass and the step from high gain")
    bench.add_argument("--file", default="bypass.s2p")
    bench.add_argument("--high-gain", default="highgain.s2p",
                       help="high-gain S-parameters of the same run, around the carrier")
    bench.add_argument("--temperature", type=float, default=environment_temperature(),
                       help="circuit temperature in C (default $SIGNOFF_TEMP)")
    bench.add_argument("--t0", type=float, default=290.0, help="reference temperature in K")
    bench.set_defaults(measure=bypass)

    bench = benches.add_parser("noise", parents=[common], help="noise figure")
    bench.add_argument("--file", default="noise.txt")
    bench.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    bench.add_argument("--t0", type=float, default=290.0, help="reference temperature in K")
    bench.add_argument("--contributions",
                       help="printout of every noise contribution at one frequency")
    bench.add_argument("--excess", action="store_true",
                       help="also the gain from onoise_spectrum and the noise figure above the loss")
    bench.set_defaults(measure=noise)

    bench = benches.add_parser("function", parents=[common, transient],
                               help="settled transient gain and settling time")
    bench.add_argument("--file", default="function.txt")
    bench.set_defaults(measure=function)

    bench = benches.add_parser("wakeup", parents=[common, transient],
                               help="wake-up time and supply surge after a power-down release")
    bench.add_argument("--file", default="wakeup.txt")
    bench.add_argument("--pd", type=float, nargs=2, required=True, metavar=("RISE", "RELEASE"),
                       help="PD high from RISE to RELEASE in s, RISE at the start of the run "
                            "for a run that begins in power-down")
    bench.add_argument("--supply", default="ivdd", help="supply current vector, into the macro")
    bench.add_argument("--off-ua", type=float, default=1.0,
                       help="largest mean supply current in uA over the first half of a "
                            "power-down that starts the run")
    bench.set_defaults(measure=wakeup)

    bench = benches.add_parser("edge", parents=[common, transient],
                               help="gain on each side of a mode change and the time to settle")
    bench.add_argument("--file", required=True)
    bench.add_argument("--edge", type=float, required=True, help="time of the mode change in s")
    bench.set_defaults(measure=edge)

    bench = benches.add_parser("bias_loop", parents=[common],
                               help="replica loop gain, without and with the fast charge")
    bench.add_argument("--loops", type=int, nargs="+", default=[1, 2], help="loop numbers")
    bench.add_argument("--vector", default="z", help="impedance vector in each table")
    bench.set_defaults(measure=replica_loops)

    bench = benches.add_parser("twotone", parents=[common],
                               help="gain, IM3 and IIP3 from a two-tone transient")
    bench.add_argument("--file", default="twotone.txt")
    bench.add_argument("--output", default="v(rfout)", help="output vector")
    bench.add_argument("--source", default="v(emf)", help="source EMF vector, both tones")
    bench.add_argument("--tones", type=float, nargs=2, default=[1.575e9, 1.580e9],
                       metavar=("LOW", "HIGH"), help="tone frequencies in Hz")
    bench.add_argument("--periods", type=int, default=2,
                       help="window length in periods of the tone spacing, at the end of the run")
    bench.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    bench.add_argument("--rl", type=float, default=50.0, help="load resistance in ohm")
    bench.add_argument("--floor-margin", type=float, default=20.0,
                       help="least distance in dB of each IM3 line above the numerical floor")
    bench.set_defaults(measure=twotone)

    bench = benches.add_parser("blocker", parents=[common],
                               help="peak device voltages and safe level under a blocker")
    bench.add_argument("--files", default="blocker_*.txt",
                       help="pattern of the runs, one a level, in the run folder")
    bench.add_argument("--source", default="v(emf)", help="source EMF vector")
    bench.add_argument("--frequency", type=float, default=1.75e9, help="blocker in Hz")
    bench.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    bench.add_argument("--nominal", type=float, default=0.0,
                       help="level in dBm whose peaks are printed")
    bench.add_argument("--limit", type=float, default=1.98,
                       help="largest terminal voltage allowed, in V")
    bench.set_defaults(measure=blocker)

    tones = argparse.ArgumentParser(add_help=False)
    tones.add_argument("--output", default="v(rfout)", help="output vector")
    tones.add_argument("--source", default="v(emf)", help="source EMF vector")
    tones.add_argument("--cycles", type=int, default=72,
                       help="window length in cycles of the wanted tone, at the end of each run")
    tones.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    tones.add_argument("--rl", type=float, default=50.0, help="load resistance in ohm")
    tones.add_argument("--drop-db", type=float, default=1.0, help="gain loss whose level is given")
    tones.add_argument("--drift-db", type=float, default=0.01,
                       help="largest gain change allowed between the halves of a window")

    bench = benches.add_parser("compression", parents=[common, tones],
                               help="gain of one tone against its level")
    bench.add_argument("--files", default="compression_*.txt",
                       help="pattern of the runs, one a level, in the run folder")
    bench.set_defaults(measure=compression)

    bench = benches.add_parser("blocking", parents=[common, tones],
                               help="gain of a weak tone against a blocker's level")
    bench.add_argument("--files", default="blocking_*.txt",
                       help="pattern of the runs, one a level, in the run folder")
    bench.add_argument("--blocker", type=float, default=1.75e9, help="blocker in Hz")
    bench.set_defaults(measure=blocking)
    return parser


def parse_arguments(argv=None):
    return _parser().parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        figures = args.measure(args, run_folder(args.dir))
        figures, notes = figures if isinstance(figures, tuple) else (figures, [])
        require_finite(figures)
    except MeasurementError as error:
        print(f"hohna.post {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
