import math

import numpy as np
import pytest

from hohna import model_bench
from hohna.errors import MeasurementError

# The bypass cell as an extraction writes it: renumbered, MS1 in two fingers of either
# orientation, feeds written from either end
NETLIST = """\
.subckt bypass RFIN RFOUT GS PDI VDD VSS
X0 SHUNT_DRIVE GS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 MID GATE_IN RFIN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15
X2 RFIN GATE_IN MID VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15
X3 GATE_IN PDI VSS sky130_fd_pr__res_high_po_0p35 l=44
X4 PATH_OUT GATE_OUT MID VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15
X5 SERIES_DRIVE GATE_OUT VSS sky130_fd_pr__res_high_po_0p35 l=44
X6 MID GATE_SHUNT VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15
X7 GATE_SHUNT SHUNT_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=44
X8 VSS MID VSS sky130_fd_pr__res_high_po_2p00 l=0.8
X10 RFOUT PATH_OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 RFIN VSS 20f
C1 MID GATE_IN 1f
.ends
"""


def _cells(text=NETLIST):
    return model_bench.subcircuits(text)


def test_path_devices_by_their_nets():
    switches, shunt = model_bench.path_devices(_cells())
    assert [device.name for device in switches["ms1"]["devices"]] == ["X1", "X2", "X3"]
    assert [device.name for device in switches["ms2"]["devices"]] == ["X4", "X5"]
    assert [device.name for device in switches["msh"]["devices"]] == ["X6", "X7"]
    assert shunt.name == "X8"

    # the model's a end first, the gate inside the part, the feed's far end a port
    assert switches["ms1"]["ports"] == ["rfin", "mid", "vss", "pdi"]
    assert switches["ms2"]["ports"] == ["path_out", "mid", "vss", "series_drive"]
    assert switches["msh"]["ports"] == ["mid", "vss", "shunt_drive"]
    assert all(switch["bulk"] == "vss" for switch in switches.values())
    # PDI is a port, so its level is the macro's net
    assert model_bench.drive_probes(switches) == {
        "bypass.pdi": "xfix.xdut.pdi",
        "bypass.series_drive": "xfix.xdut.xbypass.series_drive",
        "bypass.shunt_drive": "xfix.xdut.xbypass.shunt_drive"}


def test_path_wire_loads_map_to_model_nodes():
    found = model_bench.parasitic_capacitors(_cells(), {"bypass": model_bench.PATH_NODES})
    assert found == [["in", "vss", pytest.approx(20e-15)], ["mid", "0", pytest.approx(1e-15)]]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X6 MID GATE_SHUNT VSS", "X6 MID GATE_SHUNT VDD"), "mid and vss"),
    (lambda text: text.replace("X5 SERIES_DRIVE GATE_OUT", "X5 SERIES_DRIVE GATE_X"), "gate_out"),
    (lambda text: text.replace("X2 RFIN GATE_IN", "X2 RFIN GATE_X"), "more than one gate"),
    (lambda text: text.replace("X4 PATH_OUT GATE_OUT MID VSS", "X4 PATH_OUT GATE_OUT MID nw"), "bulk"),
    (lambda text: text.replace("X7 GATE_SHUNT", "X7 VDD").replace("X6 MID GATE_SHUNT",
                                                                   "X6 MID VDD"), "model node"),
    (lambda text: text.replace("X8 VSS MID", "X8 VSS nowhere"), "0 resistors"),
    (lambda text: text.replace(".ends", "X9 MID VSS VSS sky130_fd_pr__res_high_po_2p00 l=1\n.ends"),
     "2 resistors"),
    (lambda text: text.replace("subckt bypass", "subckt bypass_old"), "no subckt bypass"),
])
def test_broken_path_fails(change, message):
    with pytest.raises(MeasurementError, match=message):
        model_bench.path_devices(_cells(change(NETLIST)))


def test_port_voltage_needs_a_probed_level():
    voltages = {"mid": 0.001, "bypass.series_drive": 1.8}
    assert model_bench.port_voltage(voltages, "bypass", "mid") == 0.001
    assert model_bench.port_voltage(voltages, "bypass", "series_drive") == 1.8
    with pytest.raises(MeasurementError, match="shunt_drive"):
        model_bench.port_voltage(voltages, "bypass", "shunt_drive")


def _part(size, conductance, capacitance_a):
    """Low-frequency and f0 admittances of a resistor from port 0 to 1 with a capacitor at 0."""
    matrices = np.zeros((2, size, size), dtype=complex)
    for which, frequency in enumerate((model_bench.LOW_FREQUENCY, model_bench.F0)):
        matrices[which, :2, :2] = conductance * np.array([[1, -1], [-1, 1]])
        matrices[which, 0, 0] += 1j * 2 * math.pi * frequency * capacitance_a
    return matrices


def test_each_state_from_its_own_run():
    switches, _ = model_bench.path_devices(_cells())
    terminals = {name: switch["ports"] for name, switch in switches.items()}

    # 15 ohm with 30 fF where a switch is closed, 1 fF and no conductance where it is open
    closed = {"high_gain": ("msh",), "bypass": ("ms1", "ms2")}
    modes = {}
    for mode, names in closed.items():
        modes[mode] = (terminals, {
            name: _part(len(ports), 1 / 15 if name in names else 0.0,
                        30e-15 if name in names else 1e-15)
            for name, ports in terminals.items()})
    path = model_bench.path_parameters(switches, modes)
    assert (path["ms1"]["a"], path["ms1"]["b"], path["ms1"]["body"]) == ("in", "mid", "vss")
    assert (path["ms2"]["a"], path["ms2"]["b"]) == ("path_out", "mid")
    assert (path["msh"]["a"], path["msh"]["b"]) == ("mid", "vss")
    for name in ("ms1", "ms2", "msh"):
        assert path[name]["on"]["conductance"] == pytest.approx(1 / 15)
        assert path[name]["on"]["capacitance_a"] == pytest.approx(30e-15)
        assert path[name]["off"]["conductance"] == pytest.approx(0.0)
        assert path[name]["off"]["capacitance_a"] == pytest.approx(1e-15)

    modes["bypass"] = ({**terminals, "ms1": terminals["ms1"][::-1]}, modes["bypass"][1])
    with pytest.raises(MeasurementError, match="ms1"):
        model_bench.path_parameters(switches, modes)
