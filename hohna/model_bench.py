"""Model bench: parameters of the model from the netlist that signoff simulates.

One run of the macro gives the operating point, S21 and S11, and the noise figure
of the transistors, and a second run gives them in bypass. The kit devices of the
signal path and of the bypass path are then simulated alone at their terminal
voltages in each mode, for their small-signal parameters and noise, and swept at
DC for the distortion terms. The parameter file goes to the run folder, and the
model's figures are printed beside the transistors'.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hohna import model
from hohna.command import bench_files, environment, logical_lines
from hohna.errors import MeasurementError
from hohna.noise import input_noise_power, noise_figure_db
from hohna.wrdata import read_table

F0 = 1.575e9
LOW_FREQUENCY = 1e6

# Macro nodes of the model, as the benches' fixture names them
MACRO_NODES = {
    "board": "rfin", "out": "rfout",
    "in": "xfix.rfpin", "d1": "xfix.xdut.d1", "s2": "xfix.xdut.s2", "d2": "xfix.xdut.d2",
    "vg": "xfix.xdut.vg", "vg2": "xfix.xdut.xcore.vg2", "vdd": "xfix.vdd", "vss": "xfix.vss",
    "src": "xfix.xdut.xbuf.source", "sink_gate": "xfix.xdut.xbuf.sink_gate",
    "block": "xfix.xdut.xbuf.block", "mid": "xfix.xdut.xbypass.mid",
    "path_out": "xfix.xdut.xbypass.path_out",
}

# Cell nets on the model's nodes; every other net is taken as AC ground
CELL_NODES = {
    "lna_core": {"in": "in", "d1": "d1", "s2": "s2", "d2": "d2", "vg": "vg", "vg2": "vg2",
                 "vdd": "vdd", "vss": "vss"},
    "sf_buffer": {"d2": "d2", "source": "src", "sink_gate": "sink_gate", "block": "block",
                  "out": "out", "vdd": "vdd", "vss": "vss"},
}

# Bypass path: its cell's nets on model nodes, and each switch by its channel nets, the
# model's a end first
PATH_CELL = "bypass"
MACRO_INSTANCE = "xfix.xdut"
PATH_INSTANCE = "xfix.xdut.xbypass"
# the cell's control ports, on macro nets of the same names
PATH_PORTS = ("gs", "pdi")
PATH_NODES = {"rfin": "in", "rfout": "out", "mid": "mid", "path_out": "path_out", "vdd": "vdd",
              "vss": "vss"}
SWITCH_CHANNELS = {"ms1": ("rfin", "mid"), "ms2": ("path_out", "mid"), "msh": ("mid", "vss")}
SHUNT_RESISTOR_NETS = ("mid", "vss")
NODE_MAPS = {**CELL_NODES, PATH_CELL: PATH_NODES}

# Signal devices: cell, gate net, the two channel nets, which of them is the source
GROUPS = {
    "m1": ("lna_core", "vg", ("in", "d1"), "in"),
    "m2": ("lna_core", "vg2", ("s2", "d2"), "s2"),
    "m3": ("sf_buffer", "d2", ("vdd", "source"), "source"),
    "m4": ("sf_buffer", "sink_gate", ("source", "vss"), "vss"),
}
ROLES = ("drain", "gate", "source", "bulk")

# DC sweeps about the operating point: source and drain of M1 and M2, gate of the follower
SOURCE_SPAN = 0.06
DRAIN_SPAN = 0.15
SWEEP_POINTS = 13
FOLLOWER_SPAN = 0.12
FOLLOWER_POINTS = 49
FIT_DEGREE = 5
FOLLOWER_LOAD = 50.0
RETURN_SPAN = 0.1

# Drain sense resistor of the noise runs, small enough to leave the drain where it was
SENSE_OHM = 1e-3

# Models, cells, macro and board of both macro decks
MACRO_INCLUDES = """\
.include {header}
.include {netlist}
.include {root}/macro/coils.spice
.include {root}/macro/hohna_lna.spice
.include {root}/benches/fixture.spice
{coil_line}
"""

MACRO_DECK = """\
* Hohna model bench: operating point, S-parameters and noise of the macro
""" + MACRO_INCLUDES + """\
Vsup vsup 0 {{vdd}}
Vpd pdin 0 {{vdd}}

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

* second copy for .noise, port resistors silent
Vs nemf 0 dc 0 ac 1
Rs nemf nin 50 noisy=0
RL nout 0 50 noisy=0
xnoise nin nout pdin vsup vsup hohna_fixture

.control
set wr_singlescale
set wr_vecnames
op
{echoes}
sp lin 3 {low} {high} 0
wrdata sparam.txt s_1_1 s_2_1
noise v(nout) Vs lin 3 {low} {high}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


BYPASS_DECK = """\
* Hohna model bench: operating point and S-parameters of the macro in bypass
""" + MACRO_INCLUDES + """\
* GSIN low holds the GS pin high, PD stays low
Vsup vsup 0 {{vdd}}
Vpd pdin 0 {{vdd}}
Vgsin gsin 0 0

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.control
set wr_singlescale
set wr_vecnames
op
{echoes}
sp lin 3 {low} {high} 0
wrdata bypass_sparam.txt s_1_1 s_2_1 s_2_2
.endc
.end
"""


class Device:
    """One kit device line of a cell, with its terminal nets."""

    def __init__(self, cell, line):
        words = line.split()
        self.cell = cell
        self.line = line
        self.name = words[0]
        models = [index for index, word in enumerate(words)
                  if index > 0 and word.lower().startswith("sky130_fd_pr__")]
        if not models:
            raise MeasurementError(f"{cell}: no kit model on the line of {self.name}")
        self.model = words[models[0]].lower()
        self.nets = [word.lower() for word in words[1:models[0]]]
        self.parameters = words[models[0] + 1:]

    @property
    def kind(self):
        if "fet" in self.model:
            return "mosfet"
        if "__res_" in self.model:
            return "resistor"
        if "__cap_" in self.model:
            return "capacitor"
        return "other"


def subcircuits(netlist_text):
    """Bodies of every .subckt, by lower-case name, as logical lines."""
    cells = {}
    name = None
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [word.lower() for word in words[2:]], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("*"):
            cells[name]["lines"].append(line)
    return cells


def cell_lines(cells, cell):
    if cell not in cells:
        raise MeasurementError(f"the netlist has no subckt {cell}")
    return cells[cell]["lines"]


def signal_devices(cells):
    """M1, M2, the follower and its sink, each as the list of its fingers or instances."""
    groups = {}
    for name, (cell, gate, channel, _) in GROUPS.items():
        found = []
        for line in cell_lines(cells, cell):
            if not line[0].lower() == "x":
                continue
            device = Device(cell, line)
            if device.kind != "mosfet" or len(device.nets) != 4:
                continue
            if device.nets[1] == gate and {device.nets[0], device.nets[2]} == set(channel):
                found.append(device)
        if not found:
            raise MeasurementError(f"{cell}: no transistor with its gate on {gate} "
                                   f"and its channel on {' and '.join(channel)}")
        groups[name] = found
    return groups


def group_roles(name, device):
    """Net of each role of a signal device: drain, gate, source, bulk."""
    _, gate, channel, source = GROUPS[name]
    drain = channel[0] if channel[1] == source else channel[1]
    return {"drain": drain, "gate": gate, "source": source, "bulk": device.nets[3]}


def passive_devices(cells):
    """Kit resistors and capacitors with a terminal on a model node, RSH left to the path."""
    passives = []
    for cell, nodes in NODE_MAPS.items():
        for line in cell_lines(cells, cell):
            if line[0].lower() != "x":
                continue
            device = Device(cell, line)
            if device.kind not in ("resistor", "capacitor"):
                continue
            a, b = device.nets[:2]
            if (cell == PATH_CELL and device.kind == "resistor"
                    and {a, b} == set(SHUNT_RESISTOR_NETS)):
                continue
            if a in nodes or b in nodes:
                if nodes.get(a, model.GROUND) != nodes.get(b, model.GROUND):
                    passives.append(device)
    return passives


def path_devices(cells):
    """The bypass path's switches, each with its gate feed, and RSH, found by their nets."""
    devices = [Device(PATH_CELL, line) for line in cell_lines(cells, PATH_CELL)
               if line[0].lower() == "x"]
    switches = {}
    for name, channel in SWITCH_CHANNELS.items():
        fingers = [device for device in devices
                   if device.kind == "mosfet" and len(device.nets) == 4
                   and {device.nets[0], device.nets[2]} == set(channel)]
        if not fingers:
            raise MeasurementError(f"{PATH_CELL}: no transistor with its channel on "
                                   f"{' and '.join(channel)}")
        gates = {device.nets[1] for device in fingers}
        bulks = {device.nets[3] for device in fingers}
        if len(gates) != 1 or len(bulks) != 1:
            raise MeasurementError(f"{PATH_CELL}: the switch on {' and '.join(channel)} "
                                   f"has more than one gate or bulk net")
        gate, bulk = gates.pop(), bulks.pop()
        if bulk not in PATH_NODES:
            raise MeasurementError(f"{PATH_CELL}: the bulk {bulk} of the switch on "
                                   f"{' and '.join(channel)} is not a model node")

        # The gate floats at RF behind its feed, so the gate net stays inside the part
        if gate in PATH_NODES:
            raise MeasurementError(f"{PATH_CELL}: the switch on {' and '.join(channel)} has its "
                                   f"gate on {gate}, a model node")
        feeds = [device for device in devices
                 if device.kind == "resistor" and gate in device.nets[:2]]
        if not feeds:
            raise MeasurementError(f"{PATH_CELL}: no resistor feeds {gate}, the gate of the "
                                   f"switch on {' and '.join(channel)}")
        nets = [net for net in device_nets(fingers + feeds) if net != gate]
        ports = [*channel, *(net for net in nets if net not in channel)]
        switches[name] = {"devices": fingers + feeds, "ports": ports, "bulk": bulk}

    shunts = [device for device in devices
              if device.kind == "resistor" and set(device.nets[:2]) == set(SHUNT_RESISTOR_NETS)]
    if len(shunts) != 1:
        raise MeasurementError(f"{PATH_CELL}: {len(shunts)} resistors from "
                               f"{' to '.join(SHUNT_RESISTOR_NETS)}, where the T pad has one")
    return switches, shunts[0]


def drive_probes(switches):
    """Macro paths of the switches' nets that are not model nodes, their gate drives.

    A drive that is one of the cell's ports (PDI) has the macro's own net name.
    """
    nets = {net for switch in switches.values() for net in switch["ports"]}
    return {f"{PATH_CELL}.{net}": (f"{MACRO_INSTANCE}.{net}" if net in PATH_PORTS
                                   else f"{PATH_INSTANCE}.{net}")
            for net in sorted(nets) if net not in PATH_NODES}


def parasitic_capacitors(cells, maps=CELL_NODES):
    """Plain capacitors of the netlist (extracted, or wire loads), mapped to model nodes."""
    found = []
    for cell, nodes in maps.items():
        for line in cell_lines(cells, cell):
            words = line.split()
            if words[0][0].lower() != "c" or len(words) < 4:
                continue
            a = nodes.get(words[1].lower(), model.GROUND)
            b = nodes.get(words[2].lower(), model.GROUND)
            if a == b:
                continue
            found.append([a, b, spice_number(words[3], f"{cell}: {words[0]}")])
    return found


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasurementError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_value(text, parameters, where):
    """A number, or an expression in braces over .param values."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        names = {name: value for name, value in parameters.items()}
        expression = text[1:-1].lower()
        for word in re.findall(r"(?<![\w.])[a-z_]\w*", expression):
            if word not in names:
                raise MeasurementError(f"{where}: {text} uses {word}, which is not a .param")

        # ngspice's choice, a ? b : c, one level deep
        choice = re.fullmatch(r"([^?:]+)\?([^?:]+):([^?:]+)", expression)
        if choice:
            expression = "({1}) if ({0}) else ({2})".format(*choice.groups())
        try:
            return float(eval(expression, {"__builtins__": {}}, names))  # noqa: S307
        except ZeroDivisionError:
            raise MeasurementError(f"{where}: {text} divides by zero") from None
    return spice_number(text, where)


def read_elements(path, names, overrides=None):
    """.param values and the values of the named elements of a SPICE file.

    A .param named in `overrides` takes that value, as one set after the file would.
    """
    overrides = overrides or {}
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    parameters, values = {}, {}
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            name, _, text = " ".join(words[1:]).partition("=")
            name = name.strip().lower()
            parameters[name] = overrides[name] if name in overrides \
                else spice_value(text, parameters, f"{path}: {name}")
        elif words[0].lower() in names:
            if len(words) < 4:
                raise MeasurementError(f"{path}: {words[0]} has no value")
            values[words[0].lower()] = spice_value(" ".join(words[3:]), parameters,
                                                   f"{path}: {words[0]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no element {', '.join(missing)}")
    return parameters, values


def coil_overrides():
    """The coils' DC resistances that the run sets, as deck .params."""
    overrides = {}
    for index in (1, 2, 3, 4):
        name = f"SIGNOFF_RDC_L{index}"
        if name in os.environ:
            overrides[f"rdc_l{index}"] = spice_number(os.environ[name], name)
    return overrides


def board_and_coils(root):
    """Fixture and coil values from the files that the benches include."""
    _, fixture = read_elements(root / "benches/fixture.spice",
                               ("cdc", "lvdd", "rvdd", "lvss", "rvss"))
    _, coils = read_elements(root / "macro/coils.spice",
                             ("l1", "l2", "l3", "l4", "k14", "r1", "r2", "r3", "r4",
                              "rp1", "rp2", "rp3", "rp4"), coil_overrides())
    board = {"source_ohm": 50.0, "load_ohm": 50.0, "dc_block_f": fixture["cdc"],
             "vdd_bond_h": fixture["lvdd"], "vdd_bond_ohm": fixture["rvdd"],
             "vss_bond_h": fixture["lvss"], "vss_bond_ohm": fixture["rvss"]}
    return board, coils


# Simulations

class Bench:
    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header.resolve()
        self.netlist = netlist.resolve()
        self.root = root.resolve()

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, check=False)
        output = log.read_text(errors="replace")
        if done.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck.name} (exit {done.returncode}), "
                                   f"see {log.name}")
        for pattern in ("error", "singular matrix", "timestep too small", "no convergence"):
            for line in output.lower().splitlines():
                if pattern in line and "warning" not in line:
                    raise MeasurementError(f"{deck.name}: ngspice says '{line.strip()}'")
        return output

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def echoed(output, prefix, names, where):
    """Values printed as 'PREFIX NAME VALUE' lines."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == prefix:
            try:
                values[words[1]] = float(words[2])
            except ValueError as error:
                raise MeasurementError(f"{where}: unreadable line '{line}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{where}: no value for {', '.join(missing)}")
    return values


def _macro_deck(bench, name, deck, probes):
    """Run a deck of the macro that prints the operating point of every probe."""
    probes = {**MACRO_NODES, **probes}
    echoes = []
    for number, (node, path) in enumerate(probes.items()):
        echoes.append(f"let op_{number} = v({path})")
        echoes.append(f'echo "op {node} $&op_{number}"')
    output = bench.run(name, deck.format(
        header=bench.header, netlist=bench.netlist, root=bench.root, echoes="\n".join(echoes),
        coil_line="".join(f".param {key} = {value}\n" for key, value in coil_overrides().items()),
        low=F0 - 5e6, high=F0 + 5e6))
    return echoed(output, "op", list(probes), f"{name}.log")


def _at_f0(bench, file, columns):
    table = read_table(bench.folder / file, "frequency")
    centre = int(np.argmin(abs(table.scale - F0)))
    if abs(table.scale[centre] - F0) > 1:
        raise MeasurementError(f"{file} has no point at 1.575 GHz")
    return centre, [table.column(column)[centre] for column in columns]


def macro_run(bench, probes=None):
    voltages = _macro_deck(bench, "macro", MACRO_DECK, probes or {})
    centre, (s21, s11) = _at_f0(bench, "sparam.txt", ("s_2_1", "s_1_1"))
    noise = read_table(bench.folder / "noise.txt", "frequency")
    density = math.sqrt(input_noise_power(noise)[centre])
    return voltages, {"gain_sim_db": 20 * math.log10(abs(s21)),
                      "s11_sim_db": 20 * math.log10(abs(s11)),
                      "nf_sim_db": float(noise_figure_db(density, 50.0, model.REFERENCE_TEMPERATURE))}


def bypass_run(bench, probes):
    """Operating point and S-parameters at 1.575 GHz of the macro in bypass."""
    voltages = _macro_deck(bench, "bypass_macro", BYPASS_DECK, probes)
    _, values = _at_f0(bench, "bypass_sparam.txt", ("s_2_1", "s_1_1", "s_2_2"))
    return voltages, {f"bypass_{name}_sim_db": 20 * math.log10(abs(value))
                      for name, value in zip(("s21", "s11", "s22"), values)}


def _wrapper(name, nets, devices):
    """Subckt of the devices alone, whose ports are their nets."""
    lines = [f".subckt {name} {' '.join(nets)}"]
    lines += [device.line for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def device_nets(devices):
    nets = []
    for device in devices:
        for net in device.nets:
            if net not in nets:
                nets.append(net)
    return nets


def node_voltage(voltages, cell, net):
    node = NODE_MAPS[cell].get(net)
    if node is None:
        raise MeasurementError(f"{cell}: net {net} of a signal device is not a model node")
    return voltages[node]


def port_voltage(voltages, cell, net):
    """DC level of a net on a model node, or of one that the macro run probed."""
    node = NODE_MAPS[cell].get(net)
    if node is not None:
        return voltages[node]
    if f"{cell}.{net}" not in voltages:
        raise MeasurementError(f"{cell}: the macro run has no level for net {net}")
    return voltages[f"{cell}.{net}"]


def small_signal(bench, voltages, groups, passives, switches=None, run="devices"):
    """Admittance matrices of each signal device group, passive and switch, alone at its bias.

    A switch is simulated with its gate feed, whose far end is held at its DC level, so
    that the gate floats at RF as it does in the macro.
    """
    switches = switches or {}
    lines = [f"* Hohna model bench: signal devices alone at their bias\n{bench.includes()}"]
    terminals = {}
    for name, devices in groups.items():
        cell = devices[0].cell
        nets = device_nets(devices)
        lines.append(_wrapper(f"group_{name}", nets, devices))
        lines.append(f"x{name} {' '.join(f'{name}_{net}' for net in nets)} group_{name}")
        terminals[name] = nets
        for net in nets:
            lines.append(f"V{name}_{net} {name}_{net} 0 dc {node_voltage(voltages, cell, net)} ac 0")
    for index, device in enumerate(passives):
        part = f"p{index}"
        nets = device_nets([device])
        lines.append(_wrapper(f"part_{part}", nets, [device]))
        lines.append(f"x{part} {' '.join(f'{part}_{net}' for net in nets)} part_{part}")
        terminals[part] = nets
        for net in nets:
            node = NODE_MAPS[device.cell].get(net)
            level = voltages[node] if node else _quiet_level(voltages, device)
            lines.append(f"V{part}_{net} {part}_{net} 0 dc {level} ac 0")
    for part, switch in switches.items():
        ports = switch["ports"]
        lines.append(_wrapper(f"switch_{part}", ports, switch["devices"]))
        lines.append(f"x{part} {' '.join(f'{part}_{net}' for net in ports)} switch_{part}")
        terminals[part] = ports
        for net in ports:
            level = port_voltage(voltages, PATH_CELL, net)
            lines.append(f"V{part}_{net} {part}_{net} 0 dc {level} ac 0")

    # One ac run per terminal position, every part driven at once
    sources = [f"V{part}_{net}" for part, nets in terminals.items() for net in nets]
    width = max(len(nets) for nets in terminals.values())
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for group, devices in groups.items():
        drain = group_roles(group, devices[0])["drain"]
        control.append(f"let dc_{group} = i(V{group}_{drain})")
        control.append(f'echo "dc {group} $&dc_{group}"')
    for position in range(width):
        driven = [f"V{part}_{nets[position]}" for part, nets in terminals.items()
                  if position < len(nets)]
        for source in sources:
            control.append(f"alter {source} acmag = {1 if source in driven else 0}")
        for label, frequency in (("low", LOW_FREQUENCY), ("f0", F0)):
            control.append(f"ac lin 1 {frequency} {frequency}")
            control.append(f"wrdata {run}_ac{position}_{label}.txt "
                           + " ".join(f"i({source})" for source in sources))
    control += [".endc", ".end"]
    output = bench.run(run, "\n".join(lines + control) + "\n")

    matrices = {part: np.zeros((2, len(nets), len(nets)), dtype=complex)
                for part, nets in terminals.items()}
    for position in range(width):
        for which, (label, frequency) in enumerate((("low", LOW_FREQUENCY), ("f0", F0))):
            file = f"{run}_ac{position}_{label}.txt"
            table = read_table(bench.folder / file, "frequency", min_rows=1)
            if len(table.scale) != 1 or not np.isclose(table.scale[0], frequency):
                raise MeasurementError(f"{file} is not at {frequency:g} Hz alone")
            for part, nets in terminals.items():
                if position >= len(nets):
                    continue
                for row, net in enumerate(nets):
                    # current into the part is minus the source's current
                    matrices[part][which, row, position] = \
                        -table.column(f"i(v{part}_{net})".lower())[0]
    currents = echoed(output, "dc", list(groups), f"{run}.log")
    return terminals, matrices, currents


def _quiet_level(voltages, device):
    """DC level for a terminal on an AC-ground bias net: that of its partner."""
    for net in device.nets:
        node = NODE_MAPS[device.cell].get(net)
        if node:
            return voltages[node]
    raise MeasurementError(f"{device.name} touches no model node")


def transistor_parameters(name, device, nets, matrices):
    """gm, gmb, gds at low frequency and the capacitances at f0 of a device group."""
    roles = group_roles(name, device)
    index = {role: nets.index(roles[role]) for role in ROLES}
    low, high = matrices
    omega = 2 * math.pi * F0
    values = {role: CELL_NODES[device.cell].get(roles[role], model.GROUND) for role in ROLES}
    values["gm"] = low[index["drain"], index["gate"]].real
    values["gds"] = low[index["drain"], index["drain"]].real

    # A bulk tied to the source (the sink) has no gmb, and its capacitances sit
    # with the source's
    tied = index["bulk"] == index["source"]
    values["gmb"] = 0.0 if tied else low[index["drain"], index["bulk"]].real
    for key in model.CAPACITANCES:
        first, second = (model.TERMINALS[letter] for letter in key[2:])
        values[key] = -high[index[first], index[second]].imag / omega
        if index[first] == index[second] or (tied and "bulk" in (first, second)):
            values[key] = 0.0
    return values


def two_terminal(matrices):
    """Conductance and capacitance from terminal 0 to 1, and each one's capacitance to the rest."""
    low, high = matrices
    omega = 2 * math.pi * F0
    return {"conductance": -low[0, 1].real,
            "capacitance": -(high[0, 1] + high[1, 0]).imag / (2 * omega),
            "capacitance_a": (high[0, 0] + high[0, 1]).imag / omega,
            "capacitance_b": (high[1, 1] + high[1, 0]).imag / omega}


def passive_parameters(index, device, nets, matrices):
    nodes = NODE_MAPS[device.cell]
    entry = {"name": f"{device.cell}.{device.name}",
             "a": nodes.get(nets[0], model.GROUND), "b": nodes.get(nets[1], model.GROUND),
             "body": nodes.get(nets[2], model.GROUND) if len(nets) > 2 else model.GROUND}
    entry.update(two_terminal(matrices))
    return entry


def path_parameters(switches, modes):
    """Each switch's ends and its state in each mode, from that mode's device run.

    `modes` maps a mode of the model to the terminals and matrices of its run.
    """
    path = {}
    for name, switch in switches.items():
        a, b = (PATH_NODES[net] for net in switch["ports"][:2])
        path[name] = {"a": a, "b": b, "body": PATH_NODES[switch["bulk"]]}
        for mode, (terminals, matrices) in modes.items():
            if terminals[name] != switch["ports"]:
                raise MeasurementError(f"{name}: the {mode} run has other ports")
            state = "on" if name in model.CLOSED[mode] else "off"
            path[name][state] = two_terminal(matrices[name])
    return path


def decap_parameters(bench, voltages, cells):
    """vdd_decap alone: its admittance at f0 as a capacitance behind a resistance."""
    if "vdd_decap" not in cells:
        raise MeasurementError("the netlist has no subckt vdd_decap")
    deck = "\n".join([
        f"* Hohna model bench: supply decoupling alone\n{bench.includes()}",
        f"Vdd dd 0 dc {voltages['vdd'] - voltages['vss']} ac 1",
        "xdecap dd 0 vdd_decap",
        ".control", "set wr_singlescale", "set wr_vecnames", f"ac lin 1 {F0} {F0}",
        "wrdata decap.txt i(vdd)", ".endc", ".end"])
    bench.run("decap", deck + "\n")
    table = read_table(bench.folder / "decap.txt", "frequency", min_rows=1)
    impedance = 1 / -table.column("i(vdd)")[0]
    omega = 2 * math.pi * F0
    if impedance.imag >= 0:
        raise MeasurementError("vdd_decap is not capacitive at 1.575 GHz")
    return {"resistance": impedance.real, "capacitance": -1 / (omega * impedance.imag)}


def drain_noise(bench, voltages, groups):
    """Short-circuit drain noise current density of each group, from .noise."""
    lines = [f"* Hohna model bench: drain noise of the signal devices\n{bench.includes()}"]
    control = [".control"]
    for number, (name, devices) in enumerate(groups.items()):
        cell = devices[0].cell
        nets = device_nets(devices)
        roles = group_roles(name, devices[0])
        lines.append(_wrapper(f"group_{name}", nets, devices))
        ports = []
        for net in nets:
            level = node_voltage(voltages, cell, net)
            if net == roles["drain"]:
                ports.append(f"{name}_sense")
                lines.append(f"Rsense_{name} {name}_sense {name}_{net} {SENSE_OHM} noisy=0")
            else:
                ports.append(f"{name}_{net}")
            ac = " ac 1" if net == roles["gate"] else ""
            lines.append(f"V{name}_{net} {name}_{net} 0 dc {level}{ac}")
        lines.append(f"x{name} {' '.join(ports)} group_{name}")
        control.append(f"noise v({name}_sense) V{name}_{roles['gate']} lin 1 {F0} {F0}")
        control.append(f"let density_{name} = onoise_spectrum")
        control.append(f'echo "noise {name} $&density_{name}"')
    control += [".endc", ".end"]
    output = bench.run("noise_devices", "\n".join(lines + control) + "\n")
    values = echoed(output, "noise", list(groups), "noise_devices.log")
    return {name: (value / SENSE_OHM) ** 2 for name, value in values.items()}


def fit_polynomial(x, y, values, degree=FIT_DEGREE):
    """Least-squares polynomial in x and y up to `degree`, as {(i, j): coefficient}."""
    x, y, values = (np.asarray(item, dtype=float).ravel() for item in (x, y, values))
    if not (x.size == y.size == values.size) or x.size == 0:
        raise MeasurementError("sweep points and values differ in number")
    scale_x = max(np.max(np.abs(x)), 1e-12)
    scale_y = max(np.max(np.abs(y)), 1e-12) if np.any(y) else 1.0
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)
              if np.any(y) or j == 0]
    basis = np.column_stack([(x / scale_x) ** i * (y / scale_y) ** j for i, j in powers])
    if basis.shape[0] < basis.shape[1]:
        raise MeasurementError("too few sweep points for the fit")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return {power: value / scale_x ** power[0] / scale_y ** power[1]
            for power, value in zip(powers, coefficients)}


def channel_terms(polynomial):
    return {key: float(polynomial.get(power, 0.0)) for key, power in model.CHANNEL_TERMS.items()}


def distortion(bench, voltages, groups):
    """Distortion terms of M1 and M2 in their source and drain voltages, and of the follower."""
    lines = [f"* Hohna model bench: DC sweeps of the signal devices\n{bench.includes()}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    offsets = np.linspace(-DRAIN_SPAN, DRAIN_SPAN, SWEEP_POINTS)
    for name in ("m1", "m2"):
        devices = groups[name]
        nets = device_nets(devices)
        roles = group_roles(name, devices[0])
        lines.append(_wrapper(f"group_{name}", nets, devices))
        lines.append(f"x{name} {' '.join(f'{name}_{net}' for net in nets)} group_{name}")
        for net in nets:
            lines.append(f"V{name}_{net} {name}_{net} 0 dc "
                         f"{node_voltage(voltages, devices[0].cell, net)}")
        drain = node_voltage(voltages, devices[0].cell, roles["drain"])
        source = node_voltage(voltages, devices[0].cell, roles["source"])
        step = 2 * SOURCE_SPAN / (SWEEP_POINTS - 1)
        for number, offset in enumerate(offsets):
            control.append(f"alter V{name}_{roles['drain']} dc = {drain + offset}")
            control.append(f"dc V{name}_{roles['source']} {source - SOURCE_SPAN} "
                           f"{source + SOURCE_SPAN + step / 2} {step}")
            control.append(f"wrdata sweep_{name}_{number}.txt i(V{name}_{roles['drain']})")

    # Follower and sink, with 50 ohm returned to the quiescent output and to steps about it
    follower, sink = groups["m3"], groups["m4"]
    for name, devices in (("m3", follower), ("m4", sink)):
        nets = device_nets(devices)
        lines.append(_wrapper(f"group_{name}", nets, devices))
        ports = ["f_out" if net == "source" else f"f_{net}" for net in nets]
        lines.append(f"xf{name} {' '.join(ports)} group_{name}")
    for net in sorted(set(device_nets(follower) + device_nets(sink)) - {"source"}):
        lines.append(f"Vf_{net} f_{net} 0 dc {node_voltage(voltages, 'sf_buffer', net)}")
    lines.append(f"Rfit f_out f_return {FOLLOWER_LOAD}")
    lines.append(f"Vf_return f_return 0 dc {voltages['src']}")
    gate_net = GROUPS["m3"][1]
    gate = node_voltage(voltages, "sf_buffer", gate_net)
    step = 2 * FOLLOWER_SPAN / (FOLLOWER_POINTS - 1)
    returns = voltages["src"] + np.linspace(-RETURN_SPAN, RETURN_SPAN, SWEEP_POINTS)
    for number, level in enumerate(returns):
        control.append(f"alter Vf_return dc = {level}")
        control.append(f"dc Vf_{gate_net} {gate - FOLLOWER_SPAN} {gate + FOLLOWER_SPAN + step / 2} "
                       f"{step}")
        control.append(f"wrdata sweep_follower_{number}.txt v(f_out)")
    control += [".endc", ".end"]
    bench.run("sweeps", "\n".join(lines + control) + "\n")

    terms = {}
    for name in ("m1", "m2"):
        roles = group_roles(name, groups[name][0])
        source = node_voltage(voltages, groups[name][0].cell, roles["source"])
        xs, xd, currents = [], [], []
        for number, offset in enumerate(offsets):
            table = read_table(bench.folder / f"sweep_{name}_{number}.txt", "v-sweep")
            current = -table.real(f"i(v{name}_{roles['drain']})".lower())
            if len(current) != SWEEP_POINTS:
                raise MeasurementError(f"sweep_{name}_{number}.txt has {len(current)} points")
            xs.append(table.scale - source)
            xd.append(np.full(len(current), offset))
            currents.append(current)
        polynomial = fit_polynomial(np.concatenate(xs), np.concatenate(xd), np.concatenate(currents))
        terms[name] = channel_terms(polynomial)
        terms[name]["fit_gds"] = float(polynomial[(0, 1)])
        terms[name]["fit_gs"] = float(polynomial[(1, 0)])

    gates, outputs, currents = [], [], []
    for number, level in enumerate(returns):
        table = read_table(bench.folder / f"sweep_follower_{number}.txt", "v-sweep")
        output = table.real("v(f_out)")
        if len(output) != FOLLOWER_POINTS:
            raise MeasurementError(f"sweep_follower_{number}.txt has {len(output)} points")
        gates.append(table.scale - gate)
        outputs.append(output - voltages["src"])
        currents.append((output - level) / FOLLOWER_LOAD)
    polynomial = fit_polynomial(np.concatenate(gates), np.concatenate(outputs),
                                np.concatenate(currents))
    terms["follower"] = {key: float(polynomial.get(power, 0.0))
                         for key, power in model.FOLLOWER_TERMS.items()}
    terms["follower"]["load_ohm"] = FOLLOWER_LOAD
    terms["follower"]["fit_gm"] = float(polynomial[(1, 0)])
    terms["follower"]["fit_go"] = float(polynomial[(0, 1)])
    return terms


def parameters_at_corner(bench, netlist_text, temperature):
    cells = subcircuits(netlist_text)
    groups = signal_devices(cells)
    passives = passive_devices(cells)
    switches, shunt = path_devices(cells)
    probes = drive_probes(switches)
    voltages, transistors_sim = macro_run(bench, probes)
    bypass_voltages, bypass_sim = bypass_run(bench, probes)
    transistors_sim.update(bypass_sim)
    terminals, matrices, currents = small_signal(bench, voltages, groups, [*passives, shunt],
                                                 switches)

    noise = drain_noise(bench, voltages, groups)
    transistors = {}
    for name, devices in groups.items():
        values = transistor_parameters(name, devices[0], terminals[name], matrices[name])
        values["drain_noise"] = noise[name]
        values["fingers"] = len(devices)
        values["id_a"] = abs(currents[name])
        transistors[name] = values
    passive_entries = [passive_parameters(index, device, terminals[f"p{index}"],
                                          matrices[f"p{index}"])
                       for index, device in enumerate([*passives, shunt])]

    # Bypass: the amplifier powered down, and the switches in their other state
    down_terminals, down_matrices, _ = small_signal(bench, bypass_voltages, groups, passives,
                                                    switches, run="devices_bypass")
    powered_down = {
        "operating_point_v": bypass_voltages,
        "transistors": {name: transistor_parameters(name, devices[0], down_terminals[name],
                                                    down_matrices[name])
                        for name, devices in groups.items()},
        "passives": [passive_parameters(index, device, down_terminals[f"p{index}"],
                                        down_matrices[f"p{index}"])
                     for index, device in enumerate(passives)],
    }
    path = path_parameters(switches, {"high_gain": (terminals, matrices),
                                      "bypass": (down_terminals, down_matrices)})
    path["rsh"] = passive_entries.pop()

    board, coils = board_and_coils(bench.root)
    parameters = {
        "temperature_c": temperature,
        "frequency_hz": F0,
        "operating_point_v": voltages,
        "board": board,
        "coils": coils,
        "decap": decap_parameters(bench, voltages, cells),
        "transistors": transistors,
        "passives": passive_entries,
        "path": path,
        "powered_down": powered_down,
        "parasitics": parasitic_capacitors(cells, NODE_MAPS),
        "distortion": distortion(bench, voltages, groups),
    }
    return parameters, transistors_sim


def run(args):
    folder, header, netlist = bench_files(args.dir)
    temperature = float(environment("SIGNOFF_TEMP"))
    bench = Bench(folder, header, netlist, Path.cwd())

    parameters, transistors = parameters_at_corner(bench, netlist.read_text(), temperature)
    path = folder / "model_params.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    figures = model.figures(model.load_parameters(path))

    print(f"gain_db = {figures['gain_db']:.5g}")
    print(f"gain_sim_db = {transistors['gain_sim_db']:.5g}")
    print(f"gain_err_db = {abs(figures['gain_db'] - transistors['gain_sim_db']):.4g}")
    print(f"s11_db = {figures['s11_db']:.4g}")
    print(f"s11_sim_db = {transistors['s11_sim_db']:.4g}")
    print(f"nf_db = {figures['nf_db']:.4g}")
    print(f"nf_sim_db = {transistors['nf_sim_db']:.4g}")
    print(f"bypass_s21_db = {figures['bypass_s21_db']:.5g}")
    print(f"bypass_s21_sim_db = {transistors['bypass_s21_sim_db']:.5g}")
    print(f"bypass_err_db = {figures['bypass_s21_db'] - transistors['bypass_s21_sim_db']:.4g}")
    for name in ("s11", "s22"):
        print(f"bypass_{name}_db = {figures[f'bypass_{name}_db']:.4g}")
        print(f"bypass_{name}_sim_db = {transistors[f'bypass_{name}_sim_db']:.4g}")
    for name in ("alpha", "iip3_dbm", "iip3_m1_dbm", "iip3_m2_dbm", "iip3_follower_dbm",
                 "ip1db_dbm", "blocker_1db_dbm", "desense_db"):
        if math.isfinite(figures[name]):
            print(f"{name} = {figures[name]:.4g}")
        elif name == "iip3_dbm":
            raise MeasurementError("the model gives no third-order product")
        else:
            print(f"model: {name} is not printed, the cubic terms give no such level",
                  file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hohna.model_bench",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        run(args)
    except (MeasurementError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
