import numpy as np
import pytest

from conftest import write_wrdata
from hohna.post import main

FREQUENCY = np.logspace(4, 10, 121)


def node_impedances(gain, pole, node):
    """Closed- and open-loop impedance of a node whose loop gain is gain/(1 + s/pole)^2."""
    s = 2j * np.pi * FREQUENCY
    loop = gain / (1 + s / (2 * np.pi * pole)) ** 2
    return node / (1 + loop), node


def write_loop(folder, number, fch, closed, opened):
    for state, values in ((0, closed), (1, opened)):
        write_wrdata(folder / f"loop{number}_open{state}_fch{fch}.txt", ["frequency", "z", "z"],
                     [FREQUENCY, values.real, values.imag])


def write_all(folder, first=(100.0, 1e6), second=(300.0, 1e6)):
    node = np.full(len(FREQUENCY), 5e3, dtype=complex)
    for number, (gain, pole) in ((1, first), (2, second)):
        for fch in (0, 1):
            write_loop(folder, number, fch, *node_impedances(gain, pole, node))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_two_equal_poles_give_the_known_margin(tmp_path, capsys):
    # Two equal poles at 1 MHz and a gain of 100: |T| = 1 where 1 + (f/fp)^2 = 100,
    # so f = 9.95 MHz and the phase is -2 atan(9.95) = -168.5 degrees, a margin of 11.5.
    write_all(tmp_path)
    assert main(["bias_loop", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["loop1_db"] == pytest.approx(40, abs=0.05)
    assert result["loop1_unity_mhz"] == pytest.approx(9.95, rel=0.02)
    assert result["loop1_pm_deg"] == pytest.approx(11.5, abs=0.5)
    assert result["loop1_fch_pm_deg"] == pytest.approx(11.5, abs=0.5)


@pytest.mark.parametrize("first, second, worst", [
    ((100.0, 1e6), (300.0, 1e6), 6.6),
    ((300.0, 1e6), (100.0, 1e6), 6.6),
])
def test_least_margin_is_the_worse_loop_in_either_order(tmp_path, capsys, first, second, worst):
    # A gain of 300 crosses at 17.3 MHz, -2 atan(17.3) = -173.4 degrees
    write_all(tmp_path, first, second)
    assert main(["bias_loop", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["pm_min_deg"] == pytest.approx(worst, abs=0.5)


def test_missing_run_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "loop2_open1_fch1.txt").unlink()
    assert main(["bias_loop", "--dir", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "loop1_open0_fch0.txt").write_text(" frequency z z\n 1e4 nonsense 0\n")
    assert main(["bias_loop", "--dir", str(tmp_path)]) == 1
