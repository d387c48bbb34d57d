import math
import shutil

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from hohna import stress
from hohna.errors import MeasurementError
from hohna.stress import Netlist, Transistor, tokens

BLOCKER = 1.75e9

BOARD = """* board with the macro
.subckt inner A B VDD VSS
xm1 A G B VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
xr1 G VDD VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt macro IN OUT VDD VSS
xa IN mid VDD VSS inner
xb mid OUT VDD VSS inner
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 l = 0.15 w = 2
.ends
.subckt board IN OUT SUP
xdrv SUP 0 0 SUP SUP pd sky130_fd_sc_hd__inv_2
xdut IN OUT SUP 0 macro
.ends
xbrd in out sup board
.control
xnot a b c d sky130_fd_pr__nfet_01v8
.endc
"""


def emf_amplitude(dbm):
    """EMF behind 50 ohm that makes `dbm` available."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def available(emf):
    return 10 * math.log10((emf / 2) ** 2 / 100 / 1e-3)


# Netlist

def test_tokens_keep_quoted_values_and_join_assignments():
    assert tokens("xm1 a b  c d nfet ad='int((nf+1)/2) * W' l = 0.15 w= 2 nf =1 v={a + b}") == [
        "xm1", "a", "b", "c", "d", "nfet", "ad='int((nf+1)/2) * W'", "l=0.15", "w=2", "nf=1",
        "v={a + b}"]
    with pytest.raises(MeasurementError, match="unbalanced"):
        tokens("xm1 a b c d nfet ad='int(nf")


def test_transistors_of_the_macro_with_bench_nodes():
    devices = Netlist([("board.sp", BOARD)]).transistors("macro")
    found = {device.label: (device.cell, device.drain, device.gate, device.source, device.body)
             for device in devices}

    # inner is placed twice, so its devices take their path below the macro
    assert found == {
        "xa_xm1": ("inner", "in", "xbrd.xdut.xa.g", "xbrd.xdut.mid", "0"),
        "xb_xm1": ("inner", "xbrd.xdut.mid", "xbrd.xdut.xb.g", "out", "0"),
        "macro_xp": ("macro", "out", "in", "sup", "sup"),
    }
    assert [device.path for device in devices] == ["xbrd.xdut.xa.xm1", "xbrd.xdut.xb.xm1",
                                                   "xbrd.xdut.xp"]
    assert stress.probed_nodes(devices) == ["in", "out", "sup", "xbrd.xdut.mid", "xbrd.xdut.xa.g",
                                            "xbrd.xdut.xb.g"]


def test_include_is_read(tmp_path):
    (tmp_path / "cells.spice").write_text(BOARD.split("xbrd")[0])
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.include {tmp_path / 'cells.spice'}\nxbrd in out sup board\n")
    assert len(Netlist([(deck, deck.read_text())]).transistors("macro")) == 3


@pytest.mark.parametrize("change, message", [
    (("xdut IN OUT SUP 0 macro", "xdut IN OUT SUP 0 amplifier"), "placed 0 times"),
    (("xbrd in out sup board", "xbrd in out sup board\nxtwo in out sup board"), "placed 2 times"),
    (("xb mid OUT VDD VSS inner", "xb mid OUT VDD VSS outer"), "subckt outer is not in"),
    (("xm1 A G B VSS sky130", "xm1 A G B sky130"), "has 3 nodes, not 4"),
    (("xa IN mid VDD VSS inner", "xa IN mid VDD inner"), "3 nodes for the 4 ports"),
    (("w=0.35 l=10", "w='0.35 l=10"), "unbalanced"),
    (("xp OUT IN VDD VDD", "xself IN OUT VDD VSS macro\nxp OUT IN VDD VDD"), "places itself"),
    (("xr1 G VDD VSS sky130_fd_pr__res_high_po w=0.35 l=10", "xloop A B VDD VSS inner"),
     "places itself"),
])
def test_broken_netlist_fails(change, message):
    old, new = change
    text = BOARD.replace(old, new)
    assert text != BOARD
    with pytest.raises(MeasurementError, match=message):
        Netlist([("board.sp", text)]).transistors("macro")


def test_subckt_without_ends_fails():
    with pytest.raises(MeasurementError, match="no .ends"):
        Netlist([("board.sp", BOARD.replace("xdut IN OUT SUP 0 macro\n.ends\n",
                                            "xdut IN OUT SUP 0 macro\n"))])


# Peaks

def device(label, drain, gate, source):
    return Transistor(f"x.{label}", "cell", label, drain, gate, source, "0", label)


def blocker_run(path, dbm, nodes, duration=20e-9):
    """Node voltages `offset + slope * EMF * wave`, the blocker peaking at t = 0."""
    time = np.arange(0, duration, 10e-12)
    emf = emf_amplitude(dbm)
    wave = np.cos(2 * np.pi * BLOCKER * time)
    names = ["time", "v(emf)"] + [f"v({node})" for node in nodes]
    columns = [time, emf * wave] + [offset + slope * emf * wave for offset, slope in nodes.values()]
    write_wrdata(path, names, columns)


def sweep(folder, nodes, levels=(-20, -10, 0, 10)):
    for dbm in levels:
        blocker_run(folder / f"stress_{dbm}.txt", dbm, nodes)


def measure(folder, devices, *options):
    args = stress.parse_arguments(["deck.sp", "--dir", str(folder), *options])
    return stress.measure(folder, devices, args)


# Gate at 1.8 V with a tenth of the EMF, source at -0.3 of it and drain at +0.2
NODES = {"g": (1.8, 0.1), "s": (0.0, -0.3), "d": (0.0, 0.2)}


def test_peaks_of_a_known_swing(tmp_path):
    sweep(tmp_path, NODES)
    figures, notes = measure(tmp_path, [device("m1", "d", "g", "s")], "--limit", "3")
    emf = emf_amplitude(0)
    assert emf == pytest.approx(0.6325, abs=1e-4)

    # Vgs = 1.8 + 0.4 EMF, Vgd = 1.8 - 0.1 EMF, Vds = 0.5 EMF, each by its size
    assert figures["m1_vgs_v"] == pytest.approx(1.8 + 0.4 * emf, abs=1e-4)
    assert figures["m1_vgd_v"] == pytest.approx(1.8 + 0.1 * emf, abs=1e-4)
    assert figures["m1_vds_v"] == pytest.approx(0.5 * emf, abs=1e-4)
    assert figures["worst_vgs_v"] == figures["m1_vgs_v"] == figures["worst_v"]
    assert figures["transistors"] == 1
    assert figures["rise_v"] == pytest.approx(0, abs=1e-6)
    assert notes[0].startswith("cell M1 (drain d, gate g, source s): Vgs 2.053 V, Vgd 1.863 V, "
                               "Vds 0.316 V at 0 dBm")


def test_ground_terminal_needs_no_vector(tmp_path):
    sweep(tmp_path, {"g": (1.0, 0.1)})
    figures, _ = measure(tmp_path, [device("m1", "0", "g", "0")])
    assert figures["m1_vgs_v"] == figures["m1_vgd_v"] == pytest.approx(1.0 + 0.1 * emf_amplitude(0),
                                                                         abs=1e-4)
    assert figures["m1_vds_v"] == 0


def test_safe_level_and_the_device_that_sets_it(tmp_path):
    # Vgs reaches 2.1 V where 0.4 EMF is 0.3 V, an EMF of 0.75 V
    sweep(tmp_path, NODES)
    figures, _ = measure(tmp_path, [device("m1", "d", "g", "s")])
    assert figures["safe_dbm"] == pytest.approx(available(0.75), abs=0.01)
    assert figures["safe_dbm"] == pytest.approx(1.48, abs=0.01)
    assert figures["safe_is_bound"] == 0
    assert figures["limited_by_m1_vgs"] == 1


def test_sweep_within_the_limit_is_a_bound(tmp_path):
    sweep(tmp_path, NODES)
    figures, notes = measure(tmp_path, [device("m1", "d", "g", "s")], "--limit", "4")
    assert figures["safe_dbm"] == pytest.approx(10, abs=0.01)
    assert figures["safe_is_bound"] == 1
    assert not any(name.startswith("limited_by") for name in figures)
    assert "lower bound" in notes[-1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_transistors_in_either_order(tmp_path, order):
    # a: Vgd 1.8 + 0.3 EMF; b: Vgs 1.8 + 0.2 EMF; c: Vds of 0.9 EMF and little gate swing
    nodes = {"ga": (1.8, 0.0), "da": (0.0, -0.3), "gb": (1.8, 0.2), "gc": (0.5, 0.0),
             "dc": (0.0, 0.45), "sc": (0.0, -0.45)}
    devices = [device("a", "da", "ga", "0"), device("b", "0", "gb", "0"),
               device("c", "dc", "gc", "sc")][::order]
    sweep(tmp_path, nodes)
    figures, notes = measure(tmp_path, devices, "--shown", "1", "--limit", "3")
    emf = emf_amplitude(0)
    assert figures["worst_vgd_v"] == pytest.approx(1.8 + 0.3 * emf, abs=1e-4)
    assert figures["worst_vgs_v"] == pytest.approx(1.8 + 0.2 * emf, abs=1e-4)
    assert figures["worst_vds_v"] == pytest.approx(0.9 * emf, abs=1e-4)
    assert figures["worst_v"] == figures["worst_vgd_v"]

    # a leads, b has the worst Vgs and c the worst Vds, so each is shown
    shown = [name[:-len("_vgs_v")] for name in figures if name.endswith("_vgs_v")
             and not name.startswith("worst")]
    assert shown == ["a", "b", "c"]
    assert [note.split()[1] for note in notes[:3]] == ["A", "B", "C"]
    assert "lower bound" in notes[3]


@pytest.mark.parametrize("order", [1, -1])
def test_device_that_crosses_first_limits_in_either_order(tmp_path, order):
    # a reaches 2 V at an EMF of 1 V, b at 1.33 V, and b grows faster
    nodes = {"ga": (1.95, 0.05), "gb": (1.6, 0.3)}
    devices = [device("a", "0", "ga", "0"), device("b", "0", "gb", "0")][::order]
    sweep(tmp_path, nodes, levels=(-10, 0, 5, 10))
    figures, _ = measure(tmp_path, devices, "--limit", "2")
    assert figures["limited_by_a_vgs"] == 1
    assert figures["safe_dbm"] == pytest.approx(available(1.0), abs=0.01)
    assert figures["safe_dbm"] == pytest.approx(3.98, abs=0.01)

    # with a held lower, b sets the level
    nodes["ga"] = (1.5, 0.05)
    sweep(tmp_path, nodes, levels=(-10, 0, 5, 10))
    figures, _ = measure(tmp_path, devices, "--limit", "2")
    assert figures["limited_by_b_vgs"] == 1
    assert figures["safe_dbm"] == pytest.approx(available(4 / 3), abs=0.01)


def test_rising_peak_fails(tmp_path):
    time = np.arange(0, 20e-9, 10e-12)
    for dbm in (-10, 0):
        emf = emf_amplitude(dbm)
        wave = np.cos(2 * np.pi * BLOCKER * time)
        write_wrdata(tmp_path / f"stress_{dbm}.txt", ["time", "v(emf)", "v(g)"],
                     [time, emf * wave, 1.8 + 0.1 * emf * wave + 3e6 * time * (dbm == 0)])
    with pytest.raises(MeasurementError, match="has not settled"):
        measure(tmp_path, [device("m1", "0", "g", "0")])


def rising_runs(folder, rising):
    """Gates a at 1.8 + 0.2 EMF and b at 1.0 + 0.1 EMF, the one named rising 3 mV a ns at 10 dBm."""
    time = np.arange(0, 20e-9, 10e-12)
    wave = np.cos(2 * np.pi * BLOCKER * time)
    for dbm in (-10, 0, 10):
        emf = emf_amplitude(dbm)
        drift = 3e6 * time * (dbm == 10)
        gates = {"a": 1.8 + 0.2 * emf * wave, "b": 1.0 + 0.1 * emf * wave}
        gates[rising] = gates[rising] + drift
        write_wrdata(folder / f"stress_{dbm}.txt", ["time", "v(emf)", "v(ga)", "v(gb)"],
                     [time, emf * wave, gates["a"], gates["b"]])
    return [device("a", "0", "ga", "0"), device("b", "0", "gb", "0")]


def test_rise_counts_where_a_figure_reads_it(tmp_path):
    # b rises at 10 dBm, below a, which passes the limit there, so no figure reads b's rise
    figures, _ = measure(tmp_path, rising_runs(tmp_path, "b"))
    assert figures["limited_by_a_vgs"] == 1
    assert figures["rise_v"] == pytest.approx(0, abs=1e-4)

    # a rising there would make the safe level unsure
    with pytest.raises(MeasurementError, match="stress_10.txt: the peak a_vgs rises"):
        measure(tmp_path, rising_runs(tmp_path, "a"))


def test_missing_terminal_fails(tmp_path):
    sweep(tmp_path, NODES)
    with pytest.raises(MeasurementError, match="no v\\(x\\), the source of x.m1"):
        measure(tmp_path, [device("m1", "d", "g", "x")])


def test_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no files"):
        measure(tmp_path, [device("m1", "d", "g", "s")])
    sweep(tmp_path, NODES)
    lines = (tmp_path / "stress_-10.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    (tmp_path / "stress_-10.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 301"):
        measure(tmp_path, [device("m1", "d", "g", "s")])


def test_nominal_level_must_be_run(tmp_path):
    sweep(tmp_path, NODES, levels=(-20, -10, -5))
    with pytest.raises(MeasurementError, match="no run at 0 dBm"):
        measure(tmp_path, [device("m1", "d", "g", "s")])


# Whole command, on ngspice

def test_command_on_ngspice(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is needed for the known-answer run"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "stress_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stress_cells.spice"))
    code = stress.main([str(CASES / "stress_blocker.sp"), "--macro", "test_macro",
                        "--files", "stress_*.txt"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    figures = {name: float(value) for name, value in figures.items()}

    # RFIN is half the EMF; the gate sits at 1.2 V and the drain at half of RFIN
    rfin = emf_amplitude(0) / 2
    assert figures["transistors"] == 2
    assert figures["stressed_xm1_vgs_v"] == pytest.approx(1.2 + rfin, abs=1e-3)
    assert figures["stressed_xm1_vgd_v"] == pytest.approx(1.2 + rfin / 2, abs=1e-3)
    assert figures["stressed_xm1_vds_v"] == pytest.approx(rfin / 2, abs=1e-3)
    assert figures["stressed_xm2_vgs_v"] == 0

    # 2.1 V where RFIN swings 0.9 V, an EMF of 1.8 V, between the 5 and 12 dBm runs
    assert figures["safe_dbm"] == pytest.approx(available(1.8), abs=0.01)
    assert figures["limited_by_stressed_xm1_vgs"] == 1
    deck = (tmp_path / "stress.sp").read_text()
    assert ".save v(emf) v(rfin) v(xdut.xcell.g) v(xdut.xcell.out)" in deck


def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "stress_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert stress.main([str(CASES / "stress_blocker.sp"), "--macro", "test_macro"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "missing" in captured.err


def test_deck_without_marker_fails(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "stress_blocker.sp").read_text().replace("{probes}", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "stress_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stress_cells.spice"))
    assert stress.main([str(deck), "--macro", "test_macro"]) == 1
    assert "{probes}" in capsys.readouterr().err
