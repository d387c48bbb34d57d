"""Peak gate voltages of every transistor in the macro under a blocker, found from the simulated netlist."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hohna.blocker import blocker_emf, nominal_level, safe_level
from hohna.command import bench_files, logical_lines, print_figures, require_finite, run_parameters
from hohna.errors import MeasurementError
from hohna.twotone import available_dbm
from hohna.wrdata import read_table

# Kit transistors are leaf subckts of these names, and the kit's other devices are passive
TRANSISTOR = re.compile(r"^sky130_fd_pr__(special_)?[np]fet")
KIT = "sky130_fd_pr__"
GROUND = ("0", "gnd")

# Pairs that the limit holds, with Vds stated beside them
GATE_PAIRS = ("vgs", "vgd")
MARKER = "{probes}"


def tokens(line):
    """Words of a SPICE line. Quotes and braces keep their spaces, and 'a = b' becomes 'a=b'."""
    words, word, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        word += char
    if quote or depth:
        raise MeasurementError(f"unbalanced quote or brace in '{line.strip()}'")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def positional(words):
    """The words before the first parameter."""
    head = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        head.append(word.lower())
    return head


@dataclass
class Transistor:
    path: str
    cell: str
    name: str
    drain: str
    gate: str
    source: str
    body: str
    label: str = ""

    def nets(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source}


@dataclass
class Subckt:
    ports: list
    elements: list


class Netlist:
    """Subckts and top-level elements of SPICE texts, with their includes.

    A subckt defined twice keeps its first definition, as ngspice does.
    """

    def __init__(self, sources):
        self.subckts = {}
        self.top = []
        for where, text in sources:
            self._read(Path(where), text, [])

    def _read(self, where, text, seen):
        current = None
        control = False
        for line in logical_lines(text):
            line = re.sub(r"(^|\s)[;$].*$", "", line)
            if line.lstrip().startswith("*"):
                continue
            try:
                words = tokens(line)
            except MeasurementError as error:
                raise MeasurementError(f"{where}: {error}") from None
            if not words:
                continue
            head = words[0].lower()
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            elif control:
                continue
            elif head == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{where}: subckt {words[1]} is nested in another")
                names = positional(words[1:])
                if not names:
                    raise MeasurementError(f"{where}: .subckt without a name")
                current = Subckt(names[1:], [])
                if names[0] not in self.subckts:
                    self.subckts[names[0]] = current
            elif head == ".ends":
                if current is None:
                    raise MeasurementError(f"{where}: .ends without .subckt")
                current = None
            elif head == ".include":
                if len(words) != 2:
                    raise MeasurementError(f"{where}: unreadable include '{line.strip()}'")
                self._include(where, words[1].strip("'\""), seen)
            elif not head.startswith("."):
                (self.top if current is None else current.elements).append(words)
        if current is not None:
            raise MeasurementError(f"{where}: a subckt has no .ends")

    def _include(self, where, name, seen):
        path = Path(name)
        if not path.is_absolute():
            path = where.parent / path
        path = path.resolve()
        if path in seen:
            raise MeasurementError(f"{path}: included within itself")
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"{where}: cannot read the include {path} ({error})") from error
        self._read(path, text, seen + [path])

    def transistors(self, macro):
        """Every transistor below the one instance of subckt `macro`, terminals as bench nodes."""
        macro = macro.lower()
        if macro not in self.subckts:
            raise MeasurementError(f"no subckt {macro} in the netlist")
        found, instances = [], []
        self._expand(self.top, "", {}, macro, None, [], found, instances)
        if len(instances) != 1:
            raise MeasurementError(f"subckt {macro} is placed {len(instances)} times, not once")
        if not found:
            raise MeasurementError(f"{instances[0]} holds no transistor")

        # A cell placed twice would give two devices one label, so those take their path
        labels = [f"{device.cell}_{device.name}" for device in found]
        root = len(instances[0]) + 1
        for device, label in zip(found, labels):
            unique = labels.count(label) == 1
            device.label = label if unique else device.path[root:].replace(".", "_")
        return found

    def _expand(self, elements, prefix, ports, macro, inside, chain, found, instances):
        def bench_node(node):
            if node in GROUND:
                return "0"
            return ports.get(node, prefix + node)

        for words in elements:
            name = words[0].lower()
            path = prefix + name
            head = positional(words)
            if name.startswith("m") and inside is not None:
                if len(head) < 6:
                    raise MeasurementError(f"{path}: a MOS element needs four nodes and a model")
                found.append(Transistor(path, chain[-1], name, *map(bench_node, head[1:5])))
                continue
            if not name.startswith("x"):
                continue
            if len(head) < 3:
                raise MeasurementError(f"{path}: an instance needs nodes and a subckt")
            cell, nodes = head[-1], [bench_node(node) for node in head[1:-1]]

            if TRANSISTOR.match(cell):
                if inside is None:
                    continue
                if len(nodes) != 4:
                    raise MeasurementError(f"{path}: {cell} has {len(nodes)} nodes, not 4")
                found.append(Transistor(path, chain[-1], name, *nodes))
                continue
            if cell.startswith(KIT):
                continue
            subckt = self.subckts.get(cell)
            if subckt is None:
                # Outside the macro the board's kit cells stay unread
                if inside is None:
                    continue
                raise MeasurementError(f"{path}: subckt {cell} is not in the netlist")
            if cell in chain:
                raise MeasurementError(f"{path}: subckt {cell} places itself")
            if len(nodes) != len(subckt.ports):
                raise MeasurementError(
                    f"{path}: {len(nodes)} nodes for the {len(subckt.ports)} ports of {cell}")
            if cell == macro:
                instances.append(path)
            self._expand(subckt.elements, path + ".", dict(zip(subckt.ports, nodes)), macro,
                         path if cell == macro else inside, chain + [cell], found, instances)


def probe(node):
    return f"v({node})"


def probed_nodes(transistors):
    """Every drain, gate and source node, ground left out."""
    nodes = {node for device in transistors for node in device.nets().values()}
    return sorted(nodes - {"0"})


class Stress:
    """One blocker run: its available power and each transistor's peak |Vgs|, |Vgd| and |Vds|.

    The rise of each gate peak from the first half of the run to the second shows a
    run that has not settled.
    """

    def __init__(self, table, transistors, source, frequency, rs):
        self.path = table.path
        self.emf = blocker_emf(table, source, frequency)
        self.dbm = available_dbm(self.emf, rs)

        time = table.scale
        second = time > time[0] + (time[-1] - time[0]) / 2
        self.peaks, self.rise, self.vds = {}, {}, {}
        for device in transistors:
            voltage = {terminal: self._voltage(table, node, terminal, device)
                       for terminal, node in device.nets().items()}
            pairs = {"vgs": voltage["gate"] - voltage["source"],
                     "vgd": voltage["gate"] - voltage["drain"]}
            for pair, values in pairs.items():
                size = np.abs(values)
                self.peaks[f"{device.label}_{pair}"] = float(size.max())
                self.rise[f"{device.label}_{pair}"] = float(size[second].max() - size[~second].max())
            self.vds[device.label] = float(np.abs(voltage["drain"] - voltage["source"]).max())

    @staticmethod
    def _voltage(table, node, terminal, device):
        if node == "0":
            return np.zeros_like(table.scale)
        if probe(node) not in table.columns:
            raise MeasurementError(f"{table.path}: no {probe(node)}, the {terminal} of {device.path}")
        return table.real(probe(node))

    def worst(self):
        """Name and value of the largest gate peak."""
        name = max(self.peaks, key=self.peaks.get)
        return name, self.peaks[name]


def _settling_checks(levels, nominal, limit):
    """(run, peaks) that must have settled: every peak of the nominal run, and the worst peak
    of each run up to the first past the limit, which set the safe level."""
    checks = [(nominal, list(nominal.rise))]
    for level in sorted(levels, key=lambda level: level.emf):
        checks.append((level, [level.worst()[0]]))
        if level.worst()[1] > limit:
            break
    return checks


def stress_figures(levels, transistors, nominal_dbm, limit, shown, settle_v):
    """Peaks at the level nearest `nominal_dbm`, the worst few transistors, and the safe input.

    Returns the figures and lines naming the transistors shown.
    """
    nominal = nominal_level(levels, nominal_dbm)

    # Settling of the peaks that the figures rest on. A node held only by leakage may still
    # be pumped up at a strong level, which the burst does not claim to settle.
    rise = 0.0
    for level, names in _settling_checks(levels, nominal, limit):
        name = max(names, key=level.rise.get)
        if level.rise[name] > settle_v:
            raise MeasurementError(
                f"{level.path}: the peak {name} rises {level.rise[name]:.3g} V from the first "
                f"half of the run to the second, more than {settle_v:g} V, so it has not settled")
        rise = max(rise, level.rise[name])

    # Worst over every transistor, and the few with the largest gate peaks
    def peak(device, pair):
        return nominal.vds[device.label] if pair == "vds" else nominal.peaks[f"{device.label}_{pair}"]

    def gate(device):
        return max(peak(device, pair) for pair in GATE_PAIRS)

    figures = {"transistors": float(len(transistors))}
    chosen = sorted(transistors, key=gate, reverse=True)[:shown]
    for pair in GATE_PAIRS + ("vds",):
        worst = max(transistors, key=lambda device: peak(device, pair))
        figures[f"worst_{pair}_v"] = peak(worst, pair)
        if worst not in chosen:
            chosen.append(worst)
    figures["worst_v"] = nominal.worst()[1]

    notes = []
    for device in chosen:
        for pair in GATE_PAIRS + ("vds",):
            figures[f"{device.label}_{pair}_v"] = peak(device, pair)
        nets = ", ".join(f"{terminal} {node}" for terminal, node in device.nets().items())
        notes.append(f"{device.cell} {device.name.upper()} ({nets}): Vgs {peak(device, 'vgs'):.3f} V, "
                     f"Vgd {peak(device, 'vgd'):.3f} V, Vds {peak(device, 'vds'):.3f} V "
                     f"at {nominal_dbm:g} dBm")

    figures["rise_v"] = rise
    safe, found, limiting = safe_level(levels, limit)
    figures["safe_dbm"] = safe
    figures["safe_is_bound"] = 0.0 if found else 1.0
    if found:
        figures[f"limited_by_{limiting}"] = 1.0
    else:
        notes.append(f"No gate reaches {limit:g} V within the sweep, so safe_dbm is a lower bound")
    return figures, notes


def write_deck(template, header, netlist, transistors, folder):
    """The run's deck: the template with the models, the cells and a probe on every node."""
    title, _, body = template.read_text().partition("\n")
    body = body.replace("{root}", str(Path.cwd().resolve()))
    if MARKER not in body:
        raise MeasurementError(f"{template}: no {MARKER} marks where the probes go")
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{template}: the deck does not end with .end")
    probes = " ".join(probe(node) for node in probed_nodes(transistors))
    lines = [line.replace(MARKER, probes) for line in lines[:-1]]
    deck = folder / "stress.sp"
    deck.write_text("\n".join([title, f".include {Path(header).resolve()}",
                               f".include {Path(netlist).resolve()}", *lines,
                               *run_parameters(header), ".end"]) + "\n")
    return deck


def circuit_transistors(template, netlist, macro):
    """Every transistor of `macro` in the cells netlist and the template deck with its includes."""
    body = Path(template).read_text().replace("{root}", str(Path.cwd().resolve()))
    sources = [(netlist, Path(netlist).read_text()), (template, body)]
    return Netlist(sources).transistors(macro)


def run(args):
    folder, header, netlist = bench_files(args.dir)
    template = Path(args.deck)
    if not template.is_file():
        raise MeasurementError(f"{template}: missing")
    transistors = circuit_transistors(template, netlist, args.macro)
    deck = write_deck(template, header, netlist, transistors, folder)

    with open(folder / "stress.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode}), see stress.log")
    return measure(folder, transistors, args)


def measure(folder, transistors, args):
    paths = sorted(Path(folder).glob(args.files))
    if not paths:
        raise MeasurementError(f"{folder}: no files match {args.files}")
    levels = [Stress(read_table(path, "time"), transistors, args.source, args.frequency, args.rs)
              for path in paths]
    return stress_figures(levels, transistors, args.nominal, args.limit, args.shown, args.settle_v)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m hohna.stress", description=__doc__)
    parser.add_argument("deck", help="blocker deck, without models or cells, with a {probes} marker")
    parser.add_argument("--macro", default="hohna_lna", help="subckt whose transistors are read")
    parser.add_argument("--files", default="stress_*.txt",
                        help="pattern of the runs, one a level, that the deck writes")
    parser.add_argument("--source", default="v(emf)", help="source EMF vector")
    parser.add_argument("--frequency", type=float, default=1.75e9, help="blocker in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--nominal", type=float, default=0.0,
                        help="level in dBm whose peaks are printed")
    parser.add_argument("--limit", type=float, default=2.1,
                        help="largest gate-source or gate-drain voltage allowed, in V")
    parser.add_argument("--shown", type=int, default=4,
                        help="transistors printed by name, those with the largest gate peaks")
    parser.add_argument("--settle-v", type=float, default=0.01,
                        help="largest rise of a gate peak that is read, from the first half of a "
                             "run to the second")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    return parser


def parse_arguments(argv=None):
    return _parser().parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        figures, notes = run(args)
        require_finite(figures)
    except (MeasurementError, OSError) as error:
        print(f"hohna.stress: {error}", file=sys.stderr)
        return 1
    print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
