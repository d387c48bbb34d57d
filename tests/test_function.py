import math

import numpy as np
import pytest

from conftest import CASES, tone_run, write_wrdata

def step(before, after, at):
    return lambda time: np.where(time < at, before, after)


def test_gain_step_from_ngspice(post):
    # Gain steps from -12.04 dB to 0 dB at 10 ns
    figures = post("function", "--file", str(CASES / "function_step.txt"), "--tail", "10e-9")
    assert post.code == 0
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)
    assert 0.0102 <= figures["t_settle_us"] <= 0.0110


def test_gain_steps_up(post, tmp_path):
    tone_run(tmp_path / "function.txt", 1e-6, step(-10, 15, 0.3e-6))
    figures = post("function")
    assert post.code == 0
    assert figures["gain_db"] == pytest.approx(15, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(0.3007, abs=5e-4)


def test_gain_steps_down(post, tmp_path):
    tone_run(tmp_path / "function.txt", 1e-6, step(15, 12, 0.4e-6))
    figures = post("function")
    assert figures["gain_db"] == pytest.approx(12, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(0.4003, abs=5e-4)


def exponential(tau):
    return lambda time: 15 + 20 * np.log10(np.maximum(1 - np.exp(-time / tau), 1e-9))


@pytest.mark.parametrize("limit_db", [1, 3])
def test_exponential_settling_with_drifting_offset(post, tmp_path, limit_db):
    tau = 80e-9
    tone_run(tmp_path / "function.txt", 1e-6, exponential(tau),
             offset=lambda time: 0.5 + 0.05 * time / 1e-6)
    figures = post("function", "--limit-db", str(limit_db))
    expected = tau * math.log(1 / (1 - 10 ** (-limit_db / 20)))
    assert figures["gain_db"] == pytest.approx(15, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(expected * 1e6, abs=1e-3)


def test_gain_settled_from_the_start(post, tmp_path):
    tone_run(tmp_path / "function.txt", 0.2e-6, lambda time: 0 * time + 6)
    figures = post("function")
    assert figures == {"gain_db": pytest.approx(6, abs=0.01), "t_settle_us": 0}


def test_vector_and_file_options(post, tmp_path):
    time = np.arange(0, 0.1e-6, 1 / (1.575e9 * 16))
    emf = 0.01 * np.cos(2 * np.pi * 1.575e9 * time)
    write_wrdata(tmp_path / "other.txt", ["time", "v(a)", "v(b)"], [time, emf, 4 * emf])
    figures = post("function", "--file", "other.txt", "--output", "v(b)", "--source", "v(a)",
                   "--tail", "50e-9")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(8), abs=0.01)


def test_gain_still_moving_fails(post, tmp_path):
    tone_run(tmp_path / "function.txt", 1e-6, lambda time: 10 + 2 * time / 1e-6)
    assert post.failed("function")
    assert "settled" in post.stderr


def test_settled_gain_from_the_last_100_ns(post, tmp_path):
    tone_run(tmp_path / "function.txt", 1e-6, step(10, 12, 0.85e-6))
    figures = post("function")
    assert figures["gain_db"] == pytest.approx(12, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(0.85, abs=1e-3)
    assert post.failed("function", "--tail", "200e-9")
    assert "settled" in post.stderr


@pytest.mark.parametrize("tail", ["0", "-1e-7", "2e-6"])
def test_settled_part_outside_the_run_fails(post, tmp_path, tail):
    tone_run(tmp_path / "function.txt", 1e-6, lambda time: 0 * time + 6)
    assert post.failed("function", "--tail", tail)


@pytest.mark.parametrize("gain_db", [lambda time: 0 * time - np.inf])
def test_output_tone_absent_fails(post, tmp_path, gain_db):
    tone_run(tmp_path / "function.txt", 0.2e-6, gain_db)
    assert post.failed("function")


def test_output_without_the_tone_fails(post, tmp_path):
    time = np.arange(0, 0.2e-6, 1 / (1.575e9 * 16))
    emf = 0.02 * np.sin(2 * np.pi * 1.575e9 * time)
    output = np.random.default_rng(1).normal(0, 0.01, time.size)
    write_wrdata(tmp_path / "function.txt", ["time", "v(rfout)", "v(emf)"], [time, output, emf])
    assert post.failed("function")
    assert "no tone" in post.stderr


@pytest.mark.parametrize("options", [{"emf_amplitude": 0}, {"f0": 1.0e9}])
def test_source_tone_absent_fails(post, tmp_path, options):
    tone_run(tmp_path / "function.txt", 0.2e-6, lambda time: 0 * time + 6, **options)
    assert post.failed("function")
    assert "v(emf)" in post.stderr


def test_source_tone_switched_on_late_fails(post, tmp_path):
    time = np.arange(0, 0.2e-6, 1 / (1.575e9 * 16))
    emf = 0.02 * np.sin(2 * np.pi * 1.575e9 * time) * (time > 0.04e-6)
    write_wrdata(tmp_path / "function.txt", ["time", "v(rfout)", "v(emf)"], [time, emf, emf])
    assert post.failed("function")
    assert "not steady" in post.stderr


@pytest.mark.parametrize("duration", [4e-9, 13e-9])
def test_short_run_fails(post, tmp_path, duration):
    tone_run(tmp_path / "function.txt", duration, lambda time: 0 * time + 6)
    assert post.failed("function")
    assert "too short" in post.stderr


def test_coarse_time_step_fails(post, tmp_path):
    tone_run(tmp_path / "function.txt", 0.2e-6, lambda time: 0 * time + 6, points_per_cycle=5)
    assert post.failed("function")


def test_garbled_or_missing_transient_fails(post, tmp_path):
    assert post.failed("function")
    lines = (CASES / "function_step.txt").read_text().splitlines()
    lines[300] = lines[300][:20]
    (tmp_path / "function.txt").write_text("\n".join(lines) + "\n")
    assert post.failed("function")
    assert post.failed("function", "--file", str(CASES / "function_step.txt"), "--output", "v(out)")
