import math

import pytest

from hohna import mismatch
from hohna.errors import MeasurementError


def write_samples(root, bench, case, values, name, log="post.log"):
    for number, value in enumerate(values, 1):
        folder = root / bench / "spec" / bench / f"{case}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / log).write_text(f"Warning: Eta0 = -0.0178 is negative.\n{name} = {value}\n")


def test_known_statistics_and_share(tmp_path):
    # S11 of four samples: worst -8.5, mean -10.375, three of four within -9 dB
    write_samples(tmp_path, "sparam", "ff_cold", [-12, -10, -8.5, -11], "s11_db")
    rows = mismatch.table(tmp_path, [("sparam", "s11_db", "max", -9.0)], 4)
    (bench, name, case, stats), = rows
    assert (bench, name, case) == ("sparam", "s11_db", "ff_cold")
    assert stats["worst"] == -8.5
    assert stats["mean"] == pytest.approx(-10.375)
    sigma = math.sqrt(((-12 + 10.375) ** 2 + (-10 + 10.375) ** 2 + (-8.5 + 10.375) ** 2
                       + (-11 + 10.375) ** 2) / 3)
    assert stats["sigma"] == pytest.approx(sigma)
    assert stats["share"] == pytest.approx(0.75)


@pytest.mark.parametrize("values", [[4.1, 4.3, 3.9], [4.3, 3.9, 4.1], [3.9, 4.1, 4.3]])
def test_worst_in_any_order(tmp_path, values):
    write_samples(tmp_path, "noise", "ss_hot", values, "nf_db")
    (_, _, _, high), = mismatch.table(tmp_path, [("noise", "nf_db", "max", 4.2)], 3)
    assert high["worst"] == 4.3
    assert high["share"] == pytest.approx(2 / 3)
    (_, _, _, low), = mismatch.table(tmp_path, [("noise", "nf_db", "min", None)], 3)
    assert low["worst"] == 3.9
    assert low["share"] is None


def test_figure_from_run_log_and_cases_apart(tmp_path):
    write_samples(tmp_path, "sparam", "ff_cold_rdc_l2_0.0", [1.0, 3.0], "m1_id_ma", log="run.log")
    write_samples(tmp_path, "sparam", "ff_cold_rdc_l2_0.5", [2.0, 6.0], "m1_id_ma", log="run.log")
    rows = mismatch.table(tmp_path, [("sparam", "m1_id_ma", "max", None)], 2)
    assert [(row[2], row[3]["mean"]) for row in rows] == [("ff_cold_rdc_l2_0.0", 2.0),
                                                          ("ff_cold_rdc_l2_0.5", 4.0)]


def test_sample_order_is_numeric(tmp_path):
    write_samples(tmp_path, "noise", "tt", [float(n) for n in range(1, 12)], "nf_db")
    folders = mismatch.samples(tmp_path / "noise" / "spec" / "noise")["tt"]
    assert [folder.name for folder in folders][:3] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert folders[-1].name == "tt_sample_11"


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "noise", "ss_hot", [4.1, 4.3], "nf_db")
    with pytest.raises(MeasurementError, match="2 samples, 3 expected"):
        mismatch.table(tmp_path, [("noise", "nf_db", "max", 4.2)], 3)


@pytest.mark.parametrize("text", ["nf_db = nan", "nf_db = 4.1x", "nf = 4.1", ""])
def test_garbled_or_absent_figure_fails(tmp_path, text):
    write_samples(tmp_path, "noise", "ss_hot", [4.1, 4.3], "nf_db")
    (tmp_path / "noise" / "spec" / "noise" / "ss_hot_sample_2" / "post.log").write_text(text + "\n")
    with pytest.raises(MeasurementError):
        mismatch.table(tmp_path, [("noise", "nf_db", "max", 4.2)], 2)


def test_no_samples_or_no_folder_fails(tmp_path):
    (tmp_path / "noise" / "spec" / "noise" / "ss_hot").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no mismatch samples"):
        mismatch.samples(tmp_path / "noise" / "spec" / "noise")
    with pytest.raises(MeasurementError, match="missing"):
        mismatch.samples(tmp_path / "sparam")


@pytest.mark.parametrize("text", ["sparam", "sparam:s11_db:worst", "sparam:s11_db:max:x", ":s11_db"])
def test_bad_figure_argument_fails(text):
    with pytest.raises(MeasurementError):
        mismatch.parse_figure(text)


def test_command_prints_table_and_fails_on_bad_input(tmp_path, capsys):
    write_samples(tmp_path, "sparam", "ff_cold", [-12, -10, -8.5, -11], "s11_db")
    assert mismatch.main([str(tmp_path), "--figure", "sparam:s11_db:max:-9", "--expect", "4"]) == 0
    out = capsys.readouterr().out
    assert "s11_db" in out and "75%" in out and "-8.5" in out and " -9 " in out
    assert mismatch.main([str(tmp_path), "--figure", "sparam:s11_db:max:-9", "--expect", "5"]) == 1
    assert "5 expected" in capsys.readouterr().err
