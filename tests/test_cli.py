import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from hohna.post import main

ROOT = Path(__file__).resolve().parents[1]


def run_post(*args, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "hohna.post", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_entry_point_reads_signoff_dir(tmp_path):
    shutil.copy(CASES / "noise_resistor.txt", tmp_path / "noise.txt")
    result = run_post("noise", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf_db"
    assert float(value) == pytest.approx(1.7609, abs=1e-4)


def test_entry_point_fails_on_missing_file(tmp_path):
    result = run_post("sparam", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sparam.s2p" in result.stderr


def test_dir_option_overrides_signoff_dir(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "noise_resistor.txt", tmp_path / "noise.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert main(["noise", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("nf_db = 1.76")


@pytest.mark.parametrize("value", [None, ""])
def test_no_run_folder_fails(monkeypatch, capsys, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    assert main(["noise"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_absent_run_folder_fails(tmp_path, capsys):
    assert main(["noise", "--dir", str(tmp_path / "absent")]) != 0
    assert capsys.readouterr().out == ""


def test_unknown_bench_fails(tmp_path):
    result = run_post("gain", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
