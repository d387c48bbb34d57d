import numpy as np
import pytest

from conftest import CASES
from hohna.errors import MeasurementError
from hohna.wrdata import read_table


def test_transient_from_ngspice():
    table = read_table(CASES / "function_step.txt", "time")
    assert table.names == ["time", "v(rfout)", "v(emf)"]
    assert table.scale[0] == 0
    assert table.scale[-1] == pytest.approx(30e-9)
    assert len(table.real("v(emf)")) == 608


def test_complex_vector_from_ngspice():
    table = read_table(CASES / "rc_ac.txt", "frequency")
    assert table.names == ["frequency", "v(out)", "v(in)"]

    # R1 = R2 = 50 ohm, C1 = 1 pF
    omega = 2 * np.pi * table.scale
    shunt = 1 / (1 / 50 + 1j * omega * 1e-12)
    expected = shunt / (50 + shunt)
    assert np.allclose(table.column("v(out)"), expected, rtol=1e-6)
    assert np.allclose(table.column("v(in)"), 1)
    with pytest.raises(MeasurementError, match="complex"):
        table.real("v(out)")


def test_names_ignore_case(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time V(OUT)\n 0 1\n 1e-9 2\n")
    assert list(read_table(path, "time").real("v(out)")) == [1, 2]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 0 1\n 1 2\n", "wr_vecnames"),
    (" frequency v(out)\n 1 2\n 2 3\n", "scale is frequency"),
    (" time v(out) time v(in)\n 0 1 0 1\n 1 2 1 2\n", "wr_singlescale"),
    (" time v(out) v(in) v(out)\n 0 1 2 3\n 1 2 3 4\n", "more than once"),
    (" time v(out)\n 0 1\n", "at least 2"),
    (" time v(out)\n 0 1\n 1e-9 2 3\n", "line 3 has 3 fields"),
    (" time v(out)\n 0 1\n 1e-9 x2\n", "line 3"),
    (" time v(out)\n 0 1\n 1e-9 2\n time v(out)\n", "line 4"),
    (" time v(out)\n 0 1\n nan 2\n", "non-finite"),
    (" time v(out)\n 1e-9 1\n 0 2\n", "increasing"),
    (" time v(out)\n 0 1\n 0 2\n", "does not advance"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path, "time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "absent.txt", "time")


def test_missing_and_non_finite_columns_fail(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-9 inf\n")
    table = read_table(path, "time")
    with pytest.raises(MeasurementError, match="no vector v\\(emf\\)"):
        table.real("v(emf)")
    with pytest.raises(MeasurementError, match="non-finite"):
        table.real("v(out)")
