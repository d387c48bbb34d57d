import math

import numpy as np
import pytest

from hohna import model_bench
from hohna.errors import MeasurementError

NETLIST = """\
.subckt lna_core IN D1 S2 D2 IBC VG PD PDB FCH VDD VSS
X2 IN VG D1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 D1 VG IN VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X5 D2 vg2 S2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 vr1 vb rd1 rd1 sky130_fd_pr__pfet_01v8 w=10 l=0.5
X7 VG VSS sky130_fd_pr__cap_mim_m3_1 l=49 w=49
X8 rs1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=4
X9 VDD VDD VSS sky130_fd_pr__res_high_po_1p41 l=8.5
Cw1 D1 IN 2.2e-14
Cw2 D1 rd1 1.5f
Cw3 VSS VSS 1f
.ends
.subckt sf_buffer D2 OUT IBB PD VDD VSS
XM3 VDD D2 SOURCE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=48
XM4 SOURCE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=32
XCout BLOCK SOURCE sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=6 m=6
C1 SOURCE VSS 70f m=1
XRO OUT BLOCK VSS sky130_fd_pr__res_high_po W=5.73 L=1.9 mult=6 m=6
XRX IBB FEED VSS sky130_fd_pr__res_high_po W=0.35 L=300 mult=1 m=1
XMX FEED PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
.ends
.subckt bypass RFIN RFOUT GS PDI VDD VSS
XRSH VSS MID VSS sky130_fd_pr__res_high_po W=2 L=0.8 mult=1 m=1
XRG1 GATE_IN PDI VSS sky130_fd_pr__res_high_po W=0.35 L=44 mult=1 m=1
XCB RFOUT PATH_OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=6 m=6
.ends
"""


def test_signal_devices_take_fingers_in_either_orientation():
    groups = model_bench.signal_devices(model_bench.subcircuits(NETLIST))
    assert [device.name for device in groups["m1"]] == ["X2", "X4"]
    assert [device.name for device in groups["m2"]] == ["X5"]
    assert [device.name for device in groups["m3"]] == ["XM3"]
    assert [device.name for device in groups["m4"]] == ["XM4"]
    # the continuation line belongs to its device
    assert groups["m1"][1].parameters[-1] == "l=0.15"
    roles = model_bench.group_roles("m1", groups["m1"][0])
    assert roles == {"drain": "d1", "gate": "vg", "source": "in", "bulk": "vss"}


def test_missing_signal_device_fails():
    netlist = NETLIST.replace("X5 D2 vg2 S2", "X5 D2 vg2 rd1")
    with pytest.raises(MeasurementError, match="vg2"):
        model_bench.signal_devices(model_bench.subcircuits(netlist))
    with pytest.raises(MeasurementError, match="no subckt sf_buffer"):
        model_bench.signal_devices(model_bench.subcircuits(NETLIST.split(".subckt sf_buffer")[0]))


def test_passives_on_model_nodes():
    passives = model_bench.passive_devices(model_bench.subcircuits(NETLIST))
    # X8 reaches VSS, X9 has both ends on VDD, X6 is a transistor, and the supply feed
    # XRX joins two bias nets. In the bypass RSH belongs to the path and the gate feed
    # joins two drive nets, so only the DC block counts.
    assert [device.name for device in passives] == ["X7", "X8", "XCout", "XRO", "XCB"]
    nodes = model_bench.CELL_NODES["sf_buffer"]
    cout, rout, block = passives[2:]
    assert [nodes[net] for net in cout.nets[:2]] == ["block", "src"]
    assert [nodes[net] for net in rout.nets[:2]] == ["out", "block"]
    assert [model_bench.PATH_NODES[net] for net in block.nets[:2]] == ["out", "path_out"]


def test_parasitic_capacitors_map_to_model_nodes():
    found = model_bench.parasitic_capacitors(model_bench.subcircuits(NETLIST))
    assert found == [["d1", "in", pytest.approx(2.2e-14)], ["d1", "0", pytest.approx(1.5e-15)],
                     ["src", "vss", pytest.approx(70e-15)]]


@pytest.mark.parametrize("text, value", [
    ("1n", 1e-9), ("0.15n", 0.15e-9), ("44nH", 44e-9), ("70f", 70e-15), ("1.575e9", 1.575e9),
    ("3meg", 3e6), ("2.5M", 2.5e-3), ("-1e-3", -1e-3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text, "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n1", "1..2", "{l2}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasurementError):
        model_bench.spice_number(text, "test")


def test_read_elements(tmp_path):
    path = tmp_path / "coils.spice"
    path.write_text("* coils\n.param f0 = 1.5e9\n.param l2 = 40n\n.param q = 10\n"
                    "L2 IN n2 {l2}\nR2 n2 VSS {2 * f0 * l2 / q}\nK14 L1 L4 0.8\n")
    parameters, values = model_bench.read_elements(path, ("l2", "r2", "k14"))
    assert parameters["l2"] == pytest.approx(40e-9)
    assert values == {"l2": pytest.approx(40e-9), "r2": pytest.approx(12.0),
                      "k14": pytest.approx(0.8)}
    with pytest.raises(MeasurementError, match="no element l4"):
        model_bench.read_elements(path, ("l2", "l4"))
    path.write_text("L2 IN n2 {lx}\n")
    with pytest.raises(MeasurementError, match="lx"):
        model_bench.read_elements(path, ("l2",))
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.read_elements(tmp_path / "none.spice", ("l2",))


def test_read_elements_choice_and_override(tmp_path):
    path = tmp_path / "coils.spice"
    path.write_text(".param rdc = 0\n.param x = 40\n.param rs = {rdc > 0 ? rdc : x / 10}\n"
                    "R2 n2 VSS {rs}\n")
    _, values = model_bench.read_elements(path, ("r2",))
    assert values["r2"] == pytest.approx(4.0)
    _, values = model_bench.read_elements(path, ("r2",), {"rdc": 0.5})
    assert values["r2"] == pytest.approx(0.5)

    # the coil file's guard against a DC resistance above the whole loss
    path.write_text(".param rdc = 5\n.param ok = {rdc < 4 ? 1 : 1 / 0}\nR2 n2 VSS {rdc * ok}\n")
    with pytest.raises(MeasurementError, match="divides by zero"):
        model_bench.read_elements(path, ("r2",))


def test_fit_recovers_known_polynomial():
    # i = 0.03 x - 0.001 y + 0.12 x^2 - 0.01 x y + 0.07 x^3 + 0.015 x^2 y
    x, y = np.meshgrid(np.linspace(-0.06, 0.06, 13), np.linspace(-0.15, 0.15, 13))
    current = 0.03 * x - 0.001 * y + 0.12 * x ** 2 - 0.01 * x * y + 0.07 * x ** 3 \
        + 0.015 * x ** 2 * y
    fitted = model_bench.fit_polynomial(x, y, current)
    terms = model_bench.channel_terms(fitted)
    assert fitted[(1, 0)] == pytest.approx(0.03)
    assert terms["s2"] == pytest.approx(0.12)
    assert terms["sd"] == pytest.approx(-0.01)
    assert terms["s3"] == pytest.approx(0.07)
    assert terms["s2d"] == pytest.approx(0.015)
    assert abs(terms["d3"]) < 1e-9


def test_fit_of_one_variable():
    x = np.linspace(-0.12, 0.12, 49)
    fitted = model_bench.fit_polynomial(x, np.zeros_like(x), 0.65 * x + 0.15 * x ** 2 - 0.24 * x ** 3)
    assert fitted[(3, 0)] == pytest.approx(-0.24)
    assert (0, 1) not in fitted


def test_fit_needs_points():
    with pytest.raises(MeasurementError):
        model_bench.fit_polynomial([0.0, 0.1], [0.0, 0.1], [1.0])
    with pytest.raises(MeasurementError, match="too few"):
        model_bench.fit_polynomial([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], [1.0, 2.0, 3.0])


def _device(line, cell="lna_core"):
    return model_bench.Device(cell, line)


def test_transistor_parameters_from_admittances():
    # Terminal order d1, vg, in, vss. gm = 30 mS, gmb = 4 mS, gds = 1 mS, Cgd = 30 fF,
    # and Cgs = 60 fF seen from the gate but 80 fF seen from the source
    omega = 2 * math.pi * model_bench.F0
    gm, gmb, gds = 0.03, 0.004, 0.001
    low = np.zeros((4, 4), dtype=complex)
    low[0] = [gds, gm, -(gm + gmb + gds), gmb]
    high = np.zeros((4, 4), dtype=complex)
    for i, j, capacitance in ((1, 2, 60e-15), (2, 1, 80e-15), (1, 0, 30e-15), (0, 1, 30e-15)):
        high[i, j] = -1j * omega * capacitance
    device = _device("X4 D1 VG IN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    values = model_bench.transistor_parameters("m1", device, ["d1", "vg", "in", "vss"], (low, high))
    assert (values["gm"], values["gmb"], values["gds"]) == pytest.approx((gm, gmb, gds))
    assert values["c_gs"] == pytest.approx(60e-15)
    assert values["c_sg"] == pytest.approx(80e-15)
    assert values["c_gd"] == pytest.approx(30e-15)
    assert values["c_sb"] == pytest.approx(0.0)
    assert (values["drain"], values["source"]) == ("d1", "in")


def test_sink_with_bulk_on_source_counts_once():
    # Nets source, sink_gate, vss: the source and bulk share vss
    omega = 2 * math.pi * model_bench.F0
    low = np.zeros((3, 3), dtype=complex)
    low[0] = [0.0004, 0.024, -0.0244]
    high = np.zeros((3, 3), dtype=complex)
    high[1, 2] = high[2, 1] = -1j * omega * 400e-15
    high[0, 2] = high[2, 0] = -1j * omega * 20e-15
    device = _device("XM4 SOURCE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=32",
                     "sf_buffer")
    values = model_bench.transistor_parameters("m4", device, ["source", "sink_gate", "vss"],
                                               (low, high))
    assert values["gmb"] == 0.0
    assert values["c_gs"] == pytest.approx(400e-15)
    assert values["c_ds"] == pytest.approx(20e-15)
    assert values["c_gb"] == 0.0 and values["c_bd"] == 0.0


def test_passive_parameters():
    # 300 ohm with 2 fF to the body at each end, and a 1 pF capacitor between the ends
    omega = 2 * math.pi * model_bench.F0
    g = 1 / 300
    low = np.array([[g, -g], [-g, g]], dtype=complex)
    cap = 1j * omega * 1e-12
    body = 1j * omega * 2e-15
    high = np.array([[g + cap + body, -g - cap], [-g - cap, g + cap + body]])
    device = _device("XRSH VDD D2 VSS sky130_fd_pr__res_high_po W=5.73 L=4.5")
    entry = model_bench.passive_parameters(0, device, ["vdd", "d2", "vss"], (low, high))
    assert entry["conductance"] == pytest.approx(g)
    assert entry["capacitance"] == pytest.approx(1e-12)
    assert entry["capacitance_a"] == pytest.approx(2e-15)
    assert (entry["a"], entry["b"], entry["body"]) == ("vdd", "d2", "vss")


def test_echoed_values():
    output = "noise m1 2.7e-14\nsome line\nnoise m2 3e-14\n"
    assert model_bench.echoed(output, "noise", ["m1", "m2"], "log") == {"m1": 2.7e-14, "m2": 3e-14}
    with pytest.raises(MeasurementError, match="m3"):
        model_bench.echoed(output, "noise", ["m1", "m3"], "log")
    with pytest.raises(MeasurementError, match="unreadable"):
        model_bench.echoed("noise m1 nan-ish\n", "noise", ["m1"], "log")


def test_bench_outside_signoff_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
