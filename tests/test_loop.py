import math
import numpy as np
import pytest

from conftest import write_wrdata
from hohna.errors import MeasurementError
from hohna.loop import loop_gain, middlebrook, open_gates, phase_margin, positive_peak

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def pairs(name):
    return [name, name]


def write_runs(folder, forward, back, probe):
    write_wrdata(folder / "loop_voltage.txt",
                 ["frequency", *pairs("vforward"), *pairs("vreturn")],
                 [FREQUENCY, forward.real, forward.imag, back.real, back.imag])
    write_wrdata(folder / "loop_current.txt", ["frequency", *pairs("iprobe")],
                 [FREQUENCY, probe.real, probe.imag])


def test_loop_gain_of_a_transconductor_between_two_rc_loads(tmp_path):
    # A transconductance G drives Z1 on the return side and reads the forward side,
    # which is loaded by Z2; the loop gain is G (Z1 || Z2).
    s = 2j * np.pi * FREQUENCY
    transconductance = 1e-3
    z1 = 100e3 / (1 + s * 100e3 * 1e-12)
    z2 = 20e3 / (1 + s * 20e3 * 0.2e-12)
    total = transconductance + 1 / z1 + 1 / z2

    # 1 V in the probe, then 1 A into the forward side
    forward = (1 / z1) / total
    back = forward - 1
    node = 1 / total
    probe = node / z1 + transconductance * node
    write_runs(tmp_path, forward, back, probe)

    frequency, loop = loop_gain(tmp_path)
    expected = transconductance * z1 * z2 / (z1 + z2)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(loop, expected, rtol=1e-6)
    assert loop[0].real == pytest.approx(1e-3 * 100e3 * 20e3 / 120e3, rel=1e-6)

    # sides swapped: the loop would read as positive feedback
    write_runs(tmp_path, back, forward, probe)
    _, swapped = loop_gain(tmp_path)
    assert not np.allclose(swapped, expected, rtol=0.1)


def test_middlebrook_with_ideal_sides():
    # Tv alone is the loop gain when the forward side draws no current (Ti infinite).
    assert middlebrook(40.0, 1e12) == pytest.approx(40.0, rel=1e-6)
    assert middlebrook(1e12, 25.0) == pytest.approx(25.0, rel=1e-6)


def test_phase_margin_of_two_poles():
    dc_db, unity, margin = phase_margin(FREQUENCY, two_pole(1000, 1e5, 100e6))
    # |T| = 1 where 1000 = sqrt((1 + (f/1e5)^2)(1 + (f/1e8)^2))
    expected_unity = 78.6e6
    assert dc_db == pytest.approx(60, abs=0.01)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    expected = 180 - np.degrees(np.arctan(expected_unity / 1e5) + np.arctan(expected_unity / 1e8))
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin == pytest.approx(52, abs=1)

    # second pole twice as high
    _, _, wider = phase_margin(FREQUENCY, two_pole(1000, 1e5, 200e6))
    assert wider > margin + 10


def crossing_three_times(first_phase, last_phase):
    # magnitude falls through unity near 1 MHz, rises again, and falls near 100 MHz
    log_f = np.log10(FREQUENCY)
    magnitude_db = np.interp(log_f, [3, 5.5, 6.5, 7.5, 8.5, 10], [40, 10, -10, 10, -10, -30])
    phase = np.interp(log_f, [3, 6, 8, 10], [0, first_phase - 180, last_phase - 180, -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last, worst", [(30, 70, 30), (70, 30, 30)])
def test_worst_of_several_crossings(first, last, worst):
    _, _, margin = phase_margin(FREQUENCY, crossing_three_times(first, last))
    assert margin == pytest.approx(worst, abs=1)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(1000, 1e5, 1e8))


def test_no_unity_crossing_fails():
    with pytest.raises(MeasurementError, match="does not fall to unity"):
        phase_margin(FREQUENCY, two_pole(1000, 1e9, 1e12))
    with pytest.raises(MeasurementError, match="below unity"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e5, 1e8))


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        loop_gain(tmp_path)
    (tmp_path / "loop_voltage.txt").write_text(" frequency vforward vforward vreturn vreturn\n"
                                               " 1e3 1 0 -1 0\n 2e3 1 0 -1 x\n")
    (tmp_path / "loop_current.txt").write_text(" frequency iprobe iprobe\n 1e3 0.5 0\n 2e3 0.5 0\n")
    with pytest.raises(MeasurementError, match="line 3"):
        loop_gain(tmp_path)


NETLIST = """\
* cells
.subckt other A B
XM9 A PG B B sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt amp OUT IN VDD VSS
XM1 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.5
+ W=10 nf=1
XM2 MID PG VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1
XM3 PG IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XR1 FEED PG VSS sky130_fd_pr__res_high_po W=0.69 L=10
XR2 PG PG VSS sky130_fd_pr__res_high_po W=0.69 L=10
.ends
"""


def test_open_gates_moves_only_the_named_gates():
    opened = open_gates(NETLIST, "amp", "PG", ["XM1"], "FORWARD")
    lines = opened.splitlines()
    assert lines[0] == ".subckt amp_loop OUT IN VDD VSS FORWARD"
    assert lines[1].split()[:5] == ["XM1", "OUT", "FORWARD", "VDD", "VDD"]
    assert "W=10" in lines[1]
    assert lines[2].split()[:3] == ["XM2", "MID", "PG"]
    assert lines[3].split()[:3] == ["XM3", "PG", "IN"]
    assert lines[-1] == ".ends amp_loop"
    assert "XM9" not in opened


def test_open_gates_takes_every_gate_on_the_net():
    opened = open_gates(NETLIST, "amp", "PG", ["*"], "FORWARD")
    lines = {line.split()[0]: line.split() for line in opened.splitlines()[1:-1]}
    assert lines["XM1"][2] == "FORWARD" and lines["XM2"][2] == "FORWARD"
    assert lines["XM3"][:3] == ["XM3", "PG", "IN"]
    with pytest.raises(MeasurementError, match="no transistor in amp has its gate on MID"):
        open_gates(NETLIST, "amp", "MID", ["*"], "FORWARD")


def test_open_gates_moves_the_end_of_a_resistor():
    opened = open_gates(NETLIST, "amp", "PG", ["XM1", "XR1"], "FORWARD")
    line = next(line for line in opened.splitlines() if line.startswith("XR1"))
    assert line.split()[:4] == ["XR1", "FEED", "FORWARD", "VSS"]


@pytest.mark.parametrize("cell, devices, message", [
    ("amp", ["XM3"], "no gate on PG"),
    ("amp", ["XR2"], "not one end on PG"),
    ("amp", ["XM1", "XM7"], "no device xm7"),
    ("nothing", ["XM1"], "appears 0 times"),
])
def test_open_gates_refuses_a_wrong_split(cell, devices, message):
    with pytest.raises(MeasurementError, match=message):
        open_gates(NETLIST, cell, "PG", devices, "FORWARD")


def test_deck_without_the_net_marker_fails(tmp_path, monkeypatch):
    from hohna.loop import main
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell A B\nXM1 A G B B nfet\n.ends\n")
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop\nVprobe forward xref.pg dc 0 ac 1\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert main([str(deck), "--cell", "cell", "--net", "G", "--devices", "XM1",
                 "--node", "xref.g", "--dir", str(tmp_path)]) == 1


def test_positive_loop_peak():
    # T = -0.5 / (1 + j f / 1 MHz): positive feedback of half at DC, falling above 1 MHz
    loop = -0.5 / (1 + 1j * FREQUENCY / 1e6)
    peak_db, at = positive_peak(FREQUENCY, loop)
    assert peak_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert at == FREQUENCY[0]

    # a resonance lifts it to 1.6 at 10 MHz, well inside the sweep
    resonant = -0.5 * (1 + 2.2 / (1 + 1j * (FREQUENCY / 1e7 - 1e7 / FREQUENCY) * 4))
    peak_db, at = positive_peak(FREQUENCY, resonant)
    assert peak_db == pytest.approx(20 * math.log10(1.6), abs=0.05)
    assert at == pytest.approx(1e7, rel=0.1)


def test_negative_loop_is_not_a_positive_one():
    with pytest.raises(MeasurementError, match="negative feedback"):
        positive_peak(FREQUENCY, two_pole(100, 1e5, 1e8))


def test_phase_margin_reads_a_turn_lost_in_unwrapping_as_a_lag():
    # A doublet lifts the phase to +70 degrees, then it drops by 192 degrees between two
    # points, so np.unwrap adds a turn and reads +238 where the loop lags by 122 degrees.
    # The margin at the crossing between the last points but two is 58 degrees, not 418.
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 2e6, 3e6, 1e7])
    magnitude = np.array([100, 50, 40, 30, 1.2, 0.8, 0.5])
    phase = np.radians([0, -10, 30, 70, -122, -122, -130])
    _, unity, margin = phase_margin(frequency, magnitude * np.exp(1j * phase))
    assert 2e6 < unity < 3e6
    assert margin == pytest.approx(58, abs=0.5)
