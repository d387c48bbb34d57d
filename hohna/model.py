"""Model of Hohna's gain, match, noise and distortion at one corner.

The hand equations of the common-gate input follow the seed paper (Goda, Salama
and Soliman, Noise analysis for low-voltage low-power CMOS RF LNA, section 2.2
and appendices A and B), with gmb carried through. The whole signal path, from
a 50 ohm EMF to the 50 ohm load, with the supply and ground bond wires, is then
solved by nodal analysis. Distortion comes from the method of nonlinear
currents: the quadratic and cubic terms of M1, M2 and the follower are driven by
the lower-order node voltages and solved in the same linear network. In bypass
the same network is solved with the amplifier's transistors at their powered-down
operating point and the switched path from RFIN to RFOUT closed.
"""

import argparse
import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np

from hohna.errors import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
GROUND = "0"

NODES = ("board", "in", "d1", "s2", "d2", "vg", "vg2", "vdd", "vss", "sink_gate", "src", "block",
         "out", "mid", "path_out")
TRANSISTORS = ("m1", "m2", "m3", "m4")
# Capacitances of the device's charge model: c_xy is -dQx/dVy, so the current into
# terminal x holds j w c_xy (v(x) - v(y)). Cgs and Csg differ in a saturated MOSFET.
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
CAPACITANCES = tuple(f"c_{x}{y}" for x in TERMINALS for y in TERMINALS if x != y)
SMALL_SIGNAL_KEYS = ("drain", "gate", "source", "bulk", "gm", "gmb", "gds", *CAPACITANCES)
TRANSISTOR_KEYS = (*SMALL_SIGNAL_KEYS, "drain_noise")

# A passive part, or a switch in one state: a conductance and a capacitance from a to b,
# and a capacitance from each end to the body
PASSIVE_KEYS = ("conductance", "capacitance", "capacitance_a", "capacitance_b")

# Bypass path: MS1 from RFIN to MID, MS2 from MID to PATH_OUT and its DC block on to RFOUT,
# MSH and RSH from MID to VSS.
# High gain closes MSH alone, bypass closes MS1 and MS2.
SWITCHES = ("ms1", "ms2", "msh")
CLOSED = {"high_gain": ("msh",), "bypass": ("ms1", "ms2")}

# Parallel loss of each coil and the nodes it spans
COIL_ENDS = (("rp1", "vdd", "d1"), ("rp2", "in", "vss"), ("rp3", "vdd", "d2"), ("rp4", "s2", "vss"))

# Terms of the channel current in the source and drain voltages, (source power, drain power)
CHANNEL_TERMS = {"s2": (2, 0), "sd": (1, 1), "d2": (0, 2),
                 "s3": (3, 0), "s2d": (2, 1), "sd2": (1, 2), "d3": (0, 3)}

# Terms of the follower's output current in its gate and output voltages
FOLLOWER_TERMS = {"g2": (2, 0), "go": (1, 1), "o2": (0, 2),
                  "g3": (3, 0), "g2o": (2, 1), "go2": (1, 2), "o3": (0, 3)}

# Tones on a 1 MHz grid
GRID_HZ = 1e6
LOW_TONE = 1575
HIGH_TONE = 1580
BLOCKER = 1750

# Level of the small tone beside a blocker, relative to the blocker
PROBE_RATIO = 1e-4


class ModelError(MeasurementError):
    """A parameter file that is missing, garbled or incomplete."""


# Hand equations

def cg_input_impedance(gm, gmb, gds, load):
    """Impedance into a common-gate source, (ro + Z_L) / (1 + (gm + gmb) ro)."""
    return (1 + gds * load) / (gm + gmb + gds)


def source_network_impedance(resistance, inductance, capacitance, omega):
    """L2 with its loss in parallel with Cgs1 + Csb1, Z of the seed paper's appendix B."""
    s = 1j * omega
    return (resistance + s * inductance) / (1 + s * resistance * capacitance
                                            + s * s * inductance * capacitance)


def coupled_branch_impedance(resistance, own, other, mutual, capacitance, omega):
    """Z1 (or Z2) of appendix B: a coil coupled to another whose far ends C2 joins.

    The paper prints L1 L4 M1^2 in Z1, where L1 L4 - M1^2 is meant.
    """
    s = 1j * omega
    inductance = (own * other - mutual ** 2) / (other - mutual)
    return 1 / (s * capacitance + 1 / (resistance + s * inductance))


def resonance_frequency(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def cg_transconductance(input_impedance, source_network, source_resistance):
    """Current into M1's source per volt of EMF, with the source network beside it."""
    shunt = input_impedance * source_network / (input_impedance + source_network)
    return shunt / (source_resistance + shunt) / input_impedance


def cg_noise_factor(drain_noise, gm, gmb, source_resistance):
    """F of a common-gate input from its channel noise alone, gds neglected.

    Half of the channel noise current returns through the source when
    (gm + gmb) Rs = 1, and the signal current is (gm + gmb) times the source
    voltage, so F - 1 = S_id / ((gm + gmb)^2 4 k T0 Rs) at any source resistance.
    """
    return 1 + drain_noise / ((gm + gmb) ** 2 * 4 * BOLTZMANN * REFERENCE_TEMPERATURE
                              * source_resistance)


# Parameter file

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _section(parameters, name, keys, where):
    section = parameters.get(name)
    if not isinstance(section, dict):
        raise ModelError(f"{where}: no section {name}")
    missing = [key for key in keys if key not in section]
    if missing:
        raise ModelError(f"{where}: {name} has no {', '.join(missing)}")
    return section


def _node(value, where):
    if value != GROUND and value not in NODES:
        raise ModelError(f"{where} names an unknown node {value!r}")
    return value


def _transistors(parameters, keys, where):
    transistors = _section(parameters, "transistors", TRANSISTORS, where)
    for name in TRANSISTORS:
        device = _section(transistors, name, keys, f"{where}: transistors")
        for key in keys:
            if key in ("drain", "gate", "source", "bulk"):
                _node(device[key], f"{where}: {name}.{key}")
            else:
                _number(device[key], f"{where}: {name}.{key}")


def _passive(entry, where):
    if not isinstance(entry, dict):
        raise ModelError(f"{where} is not a table")
    for key in ("a", "b", "body"):
        _node(entry.get(key), f"{where} {key}")
    for key in PASSIVE_KEYS:
        _number(entry.get(key), f"{where} {key}")


def _passives(parameters, where):
    if not isinstance(parameters.get("passives"), list):
        raise ModelError(f"{where}: no section passives")
    for entry in parameters["passives"]:
        _passive(entry, f"{where}: passive {entry.get('name') if isinstance(entry, dict) else entry}")


def validate(parameters, where="parameters"):
    """Raise ModelError unless every value that the model reads is present and finite."""
    if not isinstance(parameters, dict):
        raise ModelError(f"{where}: not a table of parameters")
    _number(parameters.get("temperature_c"), f"{where}: temperature_c")
    _number(parameters.get("frequency_hz"), f"{where}: frequency_hz")

    board = _section(parameters, "board", ("source_ohm", "load_ohm", "dc_block_f", "vdd_bond_h",
                                           "vdd_bond_ohm", "vss_bond_h", "vss_bond_ohm"), where)
    coils = _section(parameters, "coils", ("l1", "l2", "l3", "l4", "k14", "r1", "r2", "r3", "r4",
                                           "rp1", "rp2", "rp3", "rp4"),
                     where)
    decap = _section(parameters, "decap", ("resistance", "capacitance"), where)
    for section, name in ((board, "board"), (coils, "coils"), (decap, "decap")):
        for key, value in section.items():
            _number(value, f"{where}: {name}.{key}")
    for key in ("source_ohm", "load_ohm", "l1", "l2", "l3", "l4"):
        if (board if key in board else coils)[key] <= 0:
            raise ModelError(f"{where}: {key} must be positive")

    _transistors(parameters, TRANSISTOR_KEYS, where)
    _passives(parameters, where)

    # Bypass path, and the amplifier powered down
    path = _section(parameters, "path", (*SWITCHES, "rsh"), where)
    for name in SWITCHES:
        switch = _section(path, name, ("a", "b", "body", "on", "off"), f"{where}: path")
        for key in ("a", "b", "body"):
            _node(switch[key], f"{where}: path.{name}.{key}")
        for state in ("on", "off"):
            values = _section(switch, state, PASSIVE_KEYS, f"{where}: path.{name}")
            for key in PASSIVE_KEYS:
                _number(values[key], f"{where}: path.{name}.{state}.{key}")
    _passive(path["rsh"], f"{where}: path.rsh")
    powered_down = _section(parameters, "powered_down", ("transistors", "passives"), where)
    _transistors(powered_down, SMALL_SIGNAL_KEYS, f"{where}: powered_down")
    _passives(powered_down, f"{where}: powered_down")
    for entry in parameters.get("parasitics", None) or []:
        if not isinstance(entry, list) or len(entry) != 3:
            raise ModelError(f"{where}: parasitic {entry!r} is not [node, node, farad]")
        _node(entry[0], f"{where}: parasitic")
        _node(entry[1], f"{where}: parasitic")
        _number(entry[2], f"{where}: parasitic")
    if "parasitics" not in parameters:
        raise ModelError(f"{where}: no section parasitics")

    distortion = _section(parameters, "distortion", ("m1", "m2", "follower"), where)
    for name in ("m1", "m2"):
        terms = _section(distortion, name, tuple(CHANNEL_TERMS), f"{where}: distortion")
        for key in CHANNEL_TERMS:
            _number(terms[key], f"{where}: distortion.{name}.{key}")
    follower = _section(distortion, "follower", (*FOLLOWER_TERMS, "load_ohm"),
                        f"{where}: distortion")
    for key in (*FOLLOWER_TERMS, "load_ohm"):
        _number(follower[key], f"{where}: distortion.follower.{key}")
    return parameters


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error.strerror})") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error.msg}, line {error.lineno})") from error
    return validate(parameters, str(path))


# Nodal analysis

class Network:
    """Nodal admittance matrix of the small-signal circuit at one angular frequency."""

    def __init__(self, omega):
        self.omega = omega
        self.index = {node: position for position, node in enumerate(NODES)}
        self.matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def _add(self, row, column, value):
        if row != GROUND and column != GROUND:
            self.matrix[self.index[row], self.index[column]] += value

    def admittance(self, a, b, value):
        self._add(a, a, value)
        self._add(b, b, value)
        self._add(a, b, -value)
        self._add(b, a, -value)

    def capacitor(self, a, b, capacitance):
        self.admittance(a, b, 1j * self.omega * capacitance)

    def series_rl(self, a, b, resistance, inductance):
        self.admittance(a, b, 1 / (resistance + 1j * self.omega * inductance))

    def transconductance(self, a, b, plus, minus, value):
        """Current value * (v(plus) - v(minus)) from node a through the element to node b."""
        self._add(a, plus, value)
        self._add(a, minus, -value)
        self._add(b, plus, -value)
        self._add(b, minus, value)

    def transistor(self, device):
        drain, gate, source, bulk = (device[key] for key in ("drain", "gate", "source", "bulk"))
        self.transconductance(drain, source, gate, source, device["gm"])
        self.transconductance(drain, source, bulk, source, device["gmb"])
        self.admittance(drain, source, device["gds"])
        for key in CAPACITANCES:
            terminal, other = (device[TERMINALS[letter]] for letter in key[2:])
            value = 1j * self.omega * device[key]
            self._add(terminal, terminal, value)
            self._add(terminal, other, -value)

    def passive(self, entry):
        self.admittance(entry["a"], entry["b"], entry["conductance"])
        self.capacitor(entry["a"], entry["b"], entry["capacitance"])
        self.capacitor(entry["a"], entry["body"], entry["capacitance_a"])
        self.capacitor(entry["b"], entry["body"], entry["capacitance_b"])

    def coupled_coils(self, first, second, impedance):
        """Two coupled branches, each (from, to), from their 2 x 2 impedance matrix."""
        admittance = np.linalg.inv(impedance)
        branches = (first, second)
        for row in range(2):
            for column in range(2):
                value = admittance[row, column]
                self.transconductance(branches[row][0], branches[row][1],
                                      branches[column][0], branches[column][1], value)

    def vector(self, currents):
        """Injected currents {node: amps} as a right-hand side."""
        rhs = np.zeros(len(NODES), dtype=complex)
        for node, value in currents.items():
            if node != GROUND:
                rhs[self.index[node]] += value
        return rhs

    def solve(self, rhs):
        return np.linalg.solve(self.matrix, rhs)

    def voltage(self, voltages, node):
        return 0 if node == GROUND else voltages[self.index[node]]


def coil_impedance(coils, omega):
    """Impedance matrix of L1 (VDD to D1) and L4 (S2 to VSS), dots at VDD and S2."""
    mutual = coils["k14"] * math.sqrt(coils["l1"] * coils["l4"])
    return np.array([[coils["r1"] + 1j * omega * coils["l1"], 1j * omega * mutual],
                     [1j * omega * mutual, coils["r4"] + 1j * omega * coils["l4"]]])


def decap_admittance(decap, omega):
    """On-chip supply decoupling as its capacitance behind its loss resistance."""
    s_c = 1j * omega * decap["capacitance"]
    return s_c / (1 + s_c * decap["resistance"])


def path_parts(parameters, mode):
    """The bypass path in `mode` as passive parts: each switch on or off, and RSH.

    A closed switch carries 1 / R_on across its channel. An open one carries its
    channel and floating-gate coupling as a capacitance across it, and both states add
    their junction and gate capacitance from each end to the body.
    """
    path = parameters["path"]
    parts = []
    for name in SWITCHES:
        switch = path[name]
        state = "on" if name in CLOSED[mode] else "off"
        parts.append({"name": f"{name} {state}", "a": switch["a"], "b": switch["b"],
                      "body": switch["body"], **{key: switch[state][key] for key in PASSIVE_KEYS}})
    parts.append(path["rsh"])
    return parts


def amplifier(parameters, mode):
    """Transistors and passive parts of the amplifier, powered down in bypass."""
    source = parameters["powered_down"] if mode == "bypass" else parameters
    return source["transistors"], source["passives"]


def network(parameters, frequency, mode="high_gain"):
    if mode not in CLOSED:
        raise ModelError(f"no mode {mode!r}")
    omega = 2 * math.pi * frequency
    circuit = Network(omega)
    board, coils = parameters["board"], parameters["coils"]
    transistors, passives = amplifier(parameters, mode)

    # Board: source, DC block, load, bond wires
    circuit.admittance("board", GROUND, 1 / board["source_ohm"])
    circuit.capacitor("board", "in", board["dc_block_f"])
    circuit.admittance("out", GROUND, 1 / board["load_ohm"])
    circuit.series_rl("vdd", GROUND, board["vdd_bond_ohm"], board["vdd_bond_h"])
    circuit.series_rl("vss", GROUND, board["vss_bond_ohm"], board["vss_bond_h"])

    # Coils, each with its parallel loss across it
    circuit.series_rl("in", "vss", coils["r2"], coils["l2"])
    circuit.series_rl("vdd", "d2", coils["r3"], coils["l3"])
    circuit.coupled_coils(("vdd", "d1"), ("s2", "vss"), coil_impedance(coils, omega))
    for name, a, b in COIL_ENDS:
        circuit.admittance(a, b, 1 / coils[name])

    circuit.admittance("vdd", "vss", decap_admittance(parameters["decap"], omega))
    for entry in [*passives, *path_parts(parameters, mode)]:
        circuit.passive(entry)
    for first, second, capacitance in parameters["parasitics"]:
        circuit.capacitor(first, second, capacitance)
    for name in TRANSISTORS:
        circuit.transistor(transistors[name])

    # A node that nothing touches, as in a parameter file written before the node was
    # added, is held at 0 V so that the matrix stays regular
    idle = ~np.any(circuit.matrix, axis=0) & ~np.any(circuit.matrix, axis=1)
    circuit.matrix[idle, idle] = 1
    return circuit


def emf_amplitude(level_dbm, resistance):
    """Peak EMF that makes `level_dbm` available from `resistance`."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


def scattering(parameters, frequency, mode="high_gain"):
    """2 x 2 S-matrix between the board's source and load, each port driven in turn.

    A unit EMF behind port j's resistance R_j gives S_jj = 2 v_j - 1 and
    S_ij = 2 v_i sqrt(R_j / R_i).
    """
    circuit = network(parameters, frequency, mode)
    board = parameters["board"]
    ports = (("board", board["source_ohm"]), ("out", board["load_ohm"]))
    matrix = np.zeros((2, 2), dtype=complex)
    for column, (driven, resistance) in enumerate(ports):
        voltages = circuit.solve(circuit.vector({driven: 1 / resistance}))
        for row, (node, own) in enumerate(ports):
            wave = 2 * circuit.voltage(voltages, node) * math.sqrt(resistance / own)
            matrix[row, column] = wave - 1 if row == column else wave
    return matrix


def sparameters(parameters, frequency, mode="high_gain"):
    """S21 and S11 from a unit EMF behind the source resistance."""
    matrix = scattering(parameters, frequency, mode)
    return matrix[1, 0], matrix[0, 0]


def interstage_current_gain(parameters, frequency):
    """alpha, the signal current in M2 over that in M1."""
    circuit = network(parameters, frequency)
    voltages = circuit.solve(circuit.vector({"board": 1}))
    currents = []
    for name in ("m1", "m2"):
        device = parameters["transistors"][name]
        v = {key: circuit.voltage(voltages, device[key]) for key in ("drain", "gate", "source", "bulk")}
        currents.append(device["gm"] * (v["gate"] - v["source"])
                        + device["gmb"] * (v["bulk"] - v["source"])
                        + device["gds"] * (v["drain"] - v["source"]))
    return abs(currents[1] / currents[0])


# Noise

def noise_sources(parameters, circuit):
    """Each internal noise source as (injected currents per unit, power density)."""
    temperature = parameters["temperature_c"] + 273.15
    thermal = 4 * BOLTZMANN * temperature
    omega = circuit.omega
    board, coils = parameters["board"], parameters["coils"]
    sources = []

    # Channel noise between drain and source
    for name in TRANSISTORS:
        device = parameters["transistors"][name]
        sources.append((name, {device["drain"]: -1, device["source"]: 1}, device["drain_noise"]))

    # Series losses as Norton currents of their branch
    branches = [("r2", "in", "vss", coils["r2"], coils["l2"]),
                ("r3", "vdd", "d2", coils["r3"], coils["l3"]),
                ("vdd bond", "vdd", GROUND, board["vdd_bond_ohm"], board["vdd_bond_h"]),
                ("vss bond", "vss", GROUND, board["vss_bond_ohm"], board["vss_bond_h"])]
    for name, a, b, resistance, inductance in branches:
        current = 1 / (resistance + 1j * omega * inductance)
        sources.append((name, {a: -current, b: current}, thermal * resistance))

    for name, a, b in COIL_ENDS:
        sources.append((name, {a: -1, b: 1}, thermal / coils[name]))

    # L1 and L4 losses drive both coupled branches
    admittance = np.linalg.inv(coil_impedance(coils, omega))
    for column, (name, resistance) in enumerate((("r1", coils["r1"]), ("r4", coils["r4"]))):
        first, second = admittance[0, column], admittance[1, column]
        sources.append((name, {"vdd": -first, "d1": first, "s2": -second, "vss": second},
                        thermal * resistance))

    # Passive parts at the circuit temperature, Nyquist
    decap = decap_admittance(parameters["decap"], omega)
    sources.append(("decap", {"vdd": -1, "vss": 1}, thermal * decap.real))
    for entry in [*parameters["passives"], *path_parts(parameters, "high_gain")]:
        if entry["conductance"] > 0:
            sources.append((entry["name"], {entry["a"]: -1, entry["b"]: 1},
                            thermal * entry["conductance"]))
    return sources


def noise_figure(parameters, frequency, contributions=None):
    """NF with the source at 290 K and the load silent, as the noise bench defines it."""
    circuit = network(parameters, frequency)
    transfer = np.linalg.solve(circuit.matrix.T, circuit.vector({"out": 1}))
    source_psd = 4 * BOLTZMANN * REFERENCE_TEMPERATURE / parameters["board"]["source_ohm"]
    source_out = source_psd * abs(transfer[circuit.index["board"]]) ** 2

    total = 0.0
    for name, currents, psd in noise_sources(parameters, circuit):
        share = psd * abs(np.dot(transfer, circuit.vector(currents))) ** 2 / source_out
        total += share
        if contributions is not None:
            contributions[name] = contributions.get(name, 0.0) + share
    return 10 * math.log10(1 + total)


# Nonlinear currents

def _multiply(first, second):
    product = {}
    for f_a, a in first.items():
        for f_b, b in second.items():
            product[f_a + f_b] = product.get(f_a + f_b, 0) + a * b
    return product


def _add_into(total, spectrum, scale=1.0):
    for frequency, value in spectrum.items():
        total[frequency] = total.get(frequency, 0) + scale * value


def _compositions(order, parts):
    """Ways to share `order` among `parts` factors, each of order one or more."""
    for split in itertools.combinations(range(1, order), parts - 1):
        bounds = (0, *split, order)
        yield [bounds[i + 1] - bounds[i] for i in range(parts)]


def monomial(factors, order):
    """Spectrum of order `order` of a product of signals, each {order: spectrum}."""
    total = {}
    for orders in _compositions(order, len(factors)):
        if all(part in factor for part, factor in zip(orders, factors)):
            product = {0: 1.0}
            for part, factor in zip(orders, factors):
                product = _multiply(product, factor[part])
            _add_into(total, product)
    return total


def nonlinear_elements(parameters, only=None):
    """Each distorting stage: its control voltages, and its current terms and where they flow."""
    distortion = parameters["distortion"]
    elements = []
    for name in ("m1", "m2"):
        device = parameters["transistors"][name]
        terms = {CHANNEL_TERMS[key]: distortion[name][key] for key in CHANNEL_TERMS}
        controls = ((device["source"], device["bulk"]), (device["drain"], device["bulk"]))
        elements.append((name, controls, terms, device["drain"], device["source"]))

    # The follower and its sink, fitted with the load returned to the quiescent output,
    # give their net current into the output node
    follower = distortion["follower"]
    m3, m4 = parameters["transistors"]["m3"], parameters["transistors"]["m4"]
    terms = {FOLLOWER_TERMS[key]: follower[key] for key in FOLLOWER_TERMS}
    controls = ((m3["gate"], m4["source"]), (m3["source"], m4["source"]))
    elements.append(("follower", controls, terms, m4["source"], m3["source"]))
    return [element for element in elements if only is None or element[0] in only]


def response(parameters, emf, wanted, only=None):
    """Node voltage spectra of orders 1 to 3 for EMF lines {MHz: complex}.

    Lines are complex exponentials, so a cosine of peak A puts A/2 at +f and -f.
    Order 3 is solved only at the `wanted` frequencies.
    """
    cache = {}

    def solve(frequency, currents):
        if frequency not in cache:
            cache[frequency] = network(parameters, frequency * GRID_HZ)
        circuit = cache[frequency]
        return circuit, circuit.solve(circuit.vector(currents))

    source = parameters["board"]["source_ohm"]
    voltages = {1: {}}
    for frequency, value in emf.items():
        voltages[1][frequency] = solve(frequency, {"board": value / source})[1]
    index = {node: position for position, node in enumerate(NODES)}

    def control(order, plus, minus):
        spectrum = {}
        for frequency, vector in voltages[order].items():
            value = (vector[index[plus]] if plus != GROUND else 0) \
                - (vector[index[minus]] if minus != GROUND else 0)
            spectrum[frequency] = value
        return spectrum

    elements = nonlinear_elements(parameters, only)
    for order in (2, 3):
        injected = {}
        for name, controls, terms, drawn_from, delivered_to in elements:
            signals = [{lower: control(lower, *pair) for lower in voltages} for pair in controls]
            for powers, coefficient in terms.items():
                factors = [signal for signal, power in zip(signals, powers) for _ in range(power)]
                if len(factors) > order:
                    continue
                current = monomial(factors, order)
                for frequency, value in current.items():
                    if order == 3 and frequency not in wanted:
                        continue
                    line = injected.setdefault(frequency, {})
                    line[drawn_from] = line.get(drawn_from, 0) - coefficient * value
                    line[delivered_to] = line.get(delivered_to, 0) + coefficient * value
        voltages[order] = {frequency: solve(frequency, currents)[1]
                           for frequency, currents in injected.items()}
    return voltages


def _output(voltages, order, frequency):
    line = voltages.get(order, {}).get(frequency)
    return 0 if line is None else line[NODES.index("out")]


def iip3_dbm(parameters, only=None, level_dbm=-40.0):
    """IIP3 for equal tones at 1.575 and 1.580 GHz, the worse of the two products."""
    amplitude = emf_amplitude(level_dbm, parameters["board"]["source_ohm"])
    emf = {tone: amplitude / 2 for tone in (LOW_TONE, -LOW_TONE, HIGH_TONE, -HIGH_TONE)}
    products = {LOW_TONE: 2 * LOW_TONE - HIGH_TONE, HIGH_TONE: 2 * HIGH_TONE - LOW_TONE}
    voltages = response(parameters, emf, set(products.values()), only)
    return worst_intercept(level_dbm, [
        (abs(_output(voltages, 1, tone)), abs(_output(voltages, 3, product)))
        for tone, product in products.items()])


def worst_intercept(level_dbm, lines):
    """Lowest input intercept from (tone, product) output amplitudes."""
    intercepts = []
    for tone, product in lines:
        if tone <= 0:
            raise ModelError("no output at the tone")
        if product <= 0:
            intercepts.append(math.inf)
        else:
            intercepts.append(level_dbm + 10 * math.log10(tone / product))
    return min(intercepts)


def _third_order_ratio(parameters, emf, frequency):
    voltages = response(parameters, emf, {frequency})
    return _output(voltages, 3, frequency) / _output(voltages, 1, frequency)


def compression_ratio(parameters, level_dbm=-40.0):
    """Order-3 over order-1 output at 1.575 GHz for one tone at `level_dbm`."""
    amplitude = emf_amplitude(level_dbm, parameters["board"]["source_ohm"])
    return _third_order_ratio(parameters, {LOW_TONE: amplitude / 2, -LOW_TONE: amplitude / 2},
                              LOW_TONE)


def blocker_ratio(parameters, level_dbm=-40.0):
    """Change of the 1.575 GHz gain, as a ratio, under a 1.75 GHz blocker at `level_dbm`."""
    amplitude = emf_amplitude(level_dbm, parameters["board"]["source_ohm"])
    probe = PROBE_RATIO * amplitude
    emf = {LOW_TONE: probe / 2, -LOW_TONE: probe / 2, BLOCKER: amplitude / 2, -BLOCKER: amplitude / 2}
    return _third_order_ratio(parameters, emf, LOW_TONE)


def level_for_loss(ratio, reference_dbm, loss_db=1.0):
    """Input level at which |1 + ratio (P / P_ref)| falls by `loss_db`; inf if never."""
    target = 10 ** (-loss_db / 20)
    a = abs(ratio) ** 2
    b = 2 * ratio.real
    c = 1 - target ** 2
    discriminant = b * b - 4 * a * c
    if a == 0 or b >= 0 or discriminant < 0:
        return math.inf
    scale = (-b - math.sqrt(discriminant)) / (2 * a)
    return reference_dbm + 10 * math.log10(scale)


def gain_against_input(parameters, levels_dbm, reference_dbm=-40.0, ratio=compression_ratio):
    """S21 in dB for one tone at 1.575 GHz at each available input level, cubic terms only.

    With ratio=blocker_ratio the levels are those of a 1.75 GHz blocker beside a weak tone.
    """
    s21, _ = sparameters(parameters, LOW_TONE * GRID_HZ)
    change = ratio(parameters, reference_dbm)
    scale = 10 ** ((np.asarray(levels_dbm, dtype=float) - reference_dbm) / 10)
    return 20 * np.log10(abs(s21) * np.abs(1 + change * scale))


def gain_against_blocker(parameters, levels_dbm, reference_dbm=-40.0):
    """S21 in dB of a weak 1.575 GHz tone at each level of a 1.75 GHz blocker, cubic terms only."""
    return gain_against_input(parameters, levels_dbm, reference_dbm, blocker_ratio)


def loss_levels(parameters, reference_dbm=-40.0):
    """Input P1dB and the blocker level for 1 dB of gain loss, inf where the cubic never gets there."""
    return {
        "ip1db_dbm": level_for_loss(compression_ratio(parameters, reference_dbm), reference_dbm),
        "blocker_1db_dbm": level_for_loss(blocker_ratio(parameters, reference_dbm), reference_dbm),
    }


def _db(value):
    return 20 * math.log10(abs(value)) if value != 0 else -math.inf


def figures(parameters, blocker_dbm=-30.0):
    """The model's figures at 1.575 GHz."""
    frequency = parameters["frequency_hz"]
    high_gain = scattering(parameters, frequency)
    bypass = scattering(parameters, frequency, "bypass")
    reference = -40.0
    blocking = blocker_ratio(parameters, reference)
    scale = 10 ** ((blocker_dbm - reference) / 10)
    levels = loss_levels(parameters, reference)
    return {
        "gain_db": _db(high_gain[1, 0]),
        "s11_db": _db(high_gain[0, 0]),
        "s22_db": _db(high_gain[1, 1]),
        "s12_db": _db(high_gain[0, 1]),
        "bypass_s21_db": _db(bypass[1, 0]),
        "bypass_s11_db": _db(bypass[0, 0]),
        "bypass_s22_db": _db(bypass[1, 1]),
        "nf_db": noise_figure(parameters, frequency),
        "alpha": interstage_current_gain(parameters, frequency),
        "iip3_dbm": iip3_dbm(parameters),
        "iip3_m1_dbm": iip3_dbm(parameters, only={"m1"}),
        "iip3_m2_dbm": iip3_dbm(parameters, only={"m2"}),
        "iip3_follower_dbm": iip3_dbm(parameters, only={"follower"}),
        "ip1db_dbm": levels["ip1db_dbm"],
        "blocker_1db_dbm": levels["blocker_1db_dbm"],
        "desense_db": -20 * math.log10(abs(1 + blocking * scale)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hohna.model", description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="parameter file that the model bench writes")
    args = parser.parse_args(argv)
    try:
        values = figures(load_parameters(args.parameters))
    except (MeasurementError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
