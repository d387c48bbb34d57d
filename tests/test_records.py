import pytest

from hohna.errors import MeasurementError
from hohna.records import iip3_errors, main

TWOTONE = """\
# Written by make record-twotone
twotone tt: gain_db=17.074, iip3_low_dbm=-7.0418, iip3_dbm=-7.0851
twotone ss_cold: gain_db=16.788, iip3_dbm=-8.1329
"""


def _records(tmp_path, model_lines, twotone=TWOTONE):
    model = tmp_path / "model.txt"
    model.write_text("# Written by make record-model\n" + model_lines)
    other = tmp_path / "twotone.txt"
    other.write_text(twotone)
    return model, other


def test_errors_per_corner(tmp_path):
    model, twotone = _records(tmp_path, "model tt: gain_db=17.1, iip3_dbm=-6.9\n"
                                        "model ss_cold: iip3_dbm=-8.6329, nf_db=3.4\n")
    rows = iip3_errors(model, twotone)
    assert [row[0] for row in rows] == ["tt", "ss_cold"]
    assert rows[0][3] == pytest.approx(0.1851)
    assert rows[1][3] == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_error_in_either_order(tmp_path, capsys, order):
    lines = ["model tt: iip3_dbm=-6.0851\n", "model ss_cold: iip3_dbm=-8.3329\n"]
    model, twotone = _records(tmp_path, "".join(lines[::-1] if order else lines))
    assert main([str(model), str(twotone)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "largest error 1.00 dB at tt"


def test_missing_corner_fails(tmp_path):
    model, twotone = _records(tmp_path, "model tt: iip3_dbm=-6.9\n")
    with pytest.raises(MeasurementError, match="ss_cold"):
        iip3_errors(model, twotone)


@pytest.mark.parametrize("line", ["model tt: iip3_dbm=about -7\n", "model tt: iip3_dbm\n",
                                  "model: iip3_dbm=-7\n"])
def test_garbled_record_fails(tmp_path, capsys, line):
    model, twotone = _records(tmp_path, line + "model ss_cold: iip3_dbm=-8\n")
    assert main([str(model), str(twotone)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        iip3_errors(tmp_path / "model.txt", tmp_path / "twotone.txt")
