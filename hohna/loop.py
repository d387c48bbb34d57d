"""Loop gain and phase margin of a loop that closes inside a cell."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from hohna.command import bench_files, logical_lines, run_parameters
from hohna.errors import MeasurementError
from hohna.wrdata import read_table

def open_gates(netlist, cell, net, devices, port):
    """Copy of subckt `cell`, named CELL_loop, whose `devices` take their gate from `port`.

    A listed resistor or capacitor moves its end on `net` instead, so that a loop can
    also be split where a gate feed leaves the net.
    """
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]]
              == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise MeasurementError(f"subckt {cell} appears {len(starts)} times in the netlist")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise MeasurementError(f"subckt {cell} has no .ends")
    body = lines[start + 1:ends[0]]

    header = lines[start].split()
    if port.lower() in (word.lower() for word in header[2:]):
        raise MeasurementError(f"{cell} already has a port {port}")
    copied = [" ".join([".subckt", f"{cell}_loop", *header[2:], port])]

    # "*" takes every transistor whose gate is on the net, as in an extracted netlist,
    # where devices are renumbered
    every = list(devices) == ["*"]
    wanted = set() if every else {name.lower() for name in devices}
    found = set()
    for line in body:
        words = line.split()
        if every and len(words) > 4 and "fet_" in line.lower() and words[2].lower() == net.lower():
            wanted.add(words[0].lower())
        if words and words[0].lower() in wanted:
            passive = any(kind in line.lower() for kind in ("__res_", "__cap_"))
            ends = [index for index in (1, 2) if len(words) > 3 and words[index].lower() == net.lower()]
            if passive and len(ends) == 1:
                words[ends[0]] = port
            elif passive:
                raise MeasurementError(f"{words[0]} in {cell} has not one end on {net}")
            elif len(words) < 5 or words[2].lower() != net.lower():
                raise MeasurementError(f"{words[0]} in {cell} has no gate on {net}")
            else:
                words[2] = port
            found.add(words[0].lower())
            line = " ".join(words)
        copied.append(line)
    if every and not found:
        raise MeasurementError(f"no transistor in {cell} has its gate on {net}")
    missing = sorted(wanted - found)
    if missing:
        raise MeasurementError(f"no device {', '.join(missing)} in {cell}")
    copied.append(f".ends {cell}_loop")
    return "\n".join(copied) + "\n"


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios Tv and Ti."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """DC loop gain in dB, unity-gain frequency and the least phase margin.

    The loop gain is positive at low frequency for negative feedback. Where the
    magnitude crosses unity more than once, the worst margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise MeasurementError("the loop gain needs two or more points, one per frequency")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("the loop gain holds non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies are not in increasing order")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"loop gain phase is {phase[0]:.0f} degrees at the lowest frequency, "
            "the loop is positive feedback there")
    magnitude = 20 * np.log10(np.abs(loop))
    if magnitude[0] <= 0:
        raise MeasurementError("loop gain is below unity at the lowest frequency")

    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        raise MeasurementError("loop gain does not fall to unity within the sweep")
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])

        # A sharp resonance can make the unwrapped phase step up by a turn, so the
        # crossover phase is read as a lag between 0 and 360 degrees
        lag = (angle % 360.0) - 360.0
        margins.append((180 + lag, 10 ** log_f))
    margin, unity = min(margins)
    return magnitude[0], unity, margin


def positive_peak(frequency, loop):
    """Largest loop gain in dB, and where, of a loop that is positive feedback at DC.

    Such a loop is stable while its gain stays below unity at every frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop) or not np.all(np.isfinite(loop)):
        raise MeasurementError("the loop gain needs two or more finite points, one per frequency")
    if abs(np.degrees(np.angle(loop[0]))) < 90:
        raise MeasurementError(
            f"loop gain phase is {np.degrees(np.angle(loop[0])):.0f} degrees at the lowest frequency, "
            "the loop is negative feedback there")
    peak = int(np.argmax(np.abs(loop)))
    return 20 * np.log10(abs(loop[peak])), frequency[peak]


def paired_runs(first, second):
    """Two ac tables that must share one frequency scale."""
    tables = read_table(first, "frequency"), read_table(second, "frequency")
    if len(tables[0].scale) != len(tables[1].scale) or not np.allclose(tables[0].scale, tables[1].scale):
        raise MeasurementError(f"{first} and {second} have different frequencies")
    return tables


def loop_gain(folder):
    """Loop gain from the tables that the loop deck writes.

    The deck joins the moved gates (forward) to their old net (return) through
    Vprobe and runs twice: a voltage in Vprobe, then a unit current into the
    forward side. Middlebrook's double injection sees the loading on both sides
    of the split, so no side has to be a pure gate or a pure source.
    """
    voltage, current = paired_runs(folder / "loop_voltage.txt", folder / "loop_current.txt")

    # Voltage injection: Tv = -v(return) / v(forward)
    forward = voltage.column("vforward")
    back = voltage.column("vreturn")
    if np.any(forward == 0):
        raise MeasurementError("no signal on the forward side of the probe")
    tv = -back / forward

    # Current injection into the forward side: Ti = -i(return) / i(forward)
    probe = current.column("iprobe")
    ti = probe / (1 - probe)
    return voltage.scale, middlebrook(tv, ti)


def run(args):
    folder, header, netlist = bench_files(args.dir)
    template = Path(args.deck)
    if not template.is_file():
        raise MeasurementError(f"{template}: missing")

    opened = open_gates(netlist.read_text(), args.cell, args.net, args.devices.split(","), args.port)
    (folder / f"{args.cell}_loop.spice").write_text(opened)
    title, _, body = template.read_text().partition("\n")
    if "{node}" not in body:
        raise MeasurementError(f"{template}: no {{node}} marks the return side of the probe")
    body = body.replace("{node}", args.node.lower()).replace("{root}", str(Path.cwd().resolve()))

    # The run's parameters follow the deck, so that they win over its files' defaults
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{template}: the deck does not end with .end")
    deck = folder / "loop.sp"
    deck.write_text("\n".join([
        title,
        f".include {header.resolve()}",
        f".include {netlist.resolve()}",
        f".include {args.cell}_loop.spice",
        *lines[:-1], *run_parameters(header), ".end"]) + "\n")

    with open(folder / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode}), see loop.log")

    frequency, loop = loop_gain(folder)
    if args.positive:
        peak_db, at = positive_peak(frequency, loop)
        print(f"{args.name}_peak_db = {peak_db:.4g}")
        print(f"{args.name}_peak_mhz = {at / 1e6:.4g}")
        return
    if np.max(np.abs(loop)) < 1:
        # The loop never reaches unity gain, so it has no crossover to hold a margin
        print(f"{args.name}_loop_db = {20 * np.log10(abs(loop[0])):.4g}")
        print(f"{args.name}: the loop gain stays below unity, so no phase margin is printed",
              file=sys.stderr)
        return
    dc_db, unity, margin = phase_margin(frequency, loop)
    print(f"{args.name}_loop_db = {dc_db:.4g}")
    print(f"{args.name}_unity_mhz = {unity / 1e6:.4g}")
    print(f"{args.name}_pm_deg = {margin:.4g}")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m hohna.loop", description=__doc__)
    parser.add_argument("deck", help="loop deck, without models or cells")
    parser.add_argument("--cell", required=True, help="subckt that holds the loop")
    parser.add_argument("--net", required=True, help="net where the loop is broken")
    parser.add_argument("--devices", required=True,
                        help="devices whose gates move, comma-separated, or * for every gate on the net")
    parser.add_argument("--port", default="LOOP", help="new port for the moved gates")
    parser.add_argument("--node", required=True, help="bench node of the net, the probe's return side")
    parser.add_argument("--positive", action="store_true",
                        help="the loop is positive feedback: print its peak gain, not a phase margin")
    parser.add_argument("--name", default="ref", help="first word of the printed figures")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        run(args)
    except (MeasurementError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
