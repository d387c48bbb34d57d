import numpy as np
import pytest

from conftest import tone_run

GAIN = 14.0


def settled(time):
    return np.full_like(time, GAIN)


def release(at, ready):
    """Gain far off with PD high, then at `ready` after the release within 0.5 dB."""
    return lambda time: np.where(time < at + ready, GAIN - 40, GAIN - 0.5)


@pytest.fixture
def runs(tmp_path):
    tone_run(tmp_path / "wake_ref.txt", 0.3e-6, settled)

    def make(name, at, ready, duration=1.2e-6):
        tone_run(tmp_path / name, duration, release(at, ready))
        return [name, str(at)]
    return make


@pytest.mark.parametrize("order", [1, -1])
def test_worse_release_in_either_order(post, runs, order):
    first = runs("wake_settled.txt", 0.4e-6, 0.25e-6)
    second = runs("wake_pulse.txt", 0.6e-6, 0.5e-6)
    pairs = [["--run", *first], ["--run", *second]][::order]
    figures = post("wakeup", "--reference", "wake_ref.txt", *pairs[0], *pairs[1])
    assert post.code == 0

    # A window across the edge stays outside until 94 % of it sees the new gain
    hop = 1e6 / 1.575e9
    delay = (0.94 - 0.5) * 4 * hop - hop / 2
    assert figures["t_wake_settled_us"] == pytest.approx(0.25 + delay, abs=0.6 * hop)
    assert figures["t_wake_pulse_us"] == pytest.approx(0.5 + delay, abs=0.6 * hop)
    assert figures["t_wake_us"] == figures["t_wake_pulse_us"]
    assert figures["gain_ref_db"] == pytest.approx(GAIN, abs=0.01)
    assert len(figures) == 4


def test_exponential_wake(post, tmp_path):
    tone_run(tmp_path / "wake_ref.txt", 0.3e-6, settled)
    tau, at = 50e-9, 0.2e-6

    def gain(time):
        rise = np.where(time < at, 1e-3, 1 - np.exp(-(time - at) / tau))
        return GAIN + 20 * np.log10(np.maximum(rise, 1e-3))
    tone_run(tmp_path / "wake_one.txt", 1e-6, gain)
    figures = post("wakeup", "--reference", "wake_ref.txt", "--run", "wake_one.txt", str(at))
    expected = tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures["t_wake_one_us"] == pytest.approx(expected * 1e6, abs=1e-3)
    assert figures["t_wake_us"] == figures["t_wake_one_us"]


def test_run_settled_at_release_wakes_at_once(post, runs, tmp_path):
    tone_run(tmp_path / "wake_on.txt", 0.3e-6, settled)
    figures = post("wakeup", "--reference", "wake_ref.txt", "--run", "wake_on.txt", "0.1e-6")
    assert figures["t_wake_on_us"] == 0
    assert figures["t_wake_us"] == 0


def test_gain_before_release_is_ignored(post, runs, tmp_path):
    tone_run(tmp_path / "late.txt", 1e-6, release(0.1e-6, 0.2e-6))
    figures = post("wakeup", "--reference", "wake_ref.txt", "--run", "late.txt", "0.5e-6")
    assert figures["t_wake_late_us"] == 0


def test_run_that_never_wakes_fails(post, runs):
    first = runs("wake_settled.txt", 0.4e-6, 0.25e-6)
    never = runs("wake_pulse.txt", 0.4e-6, 2e-6)
    assert post.failed("wakeup", "--reference", "wake_ref.txt", "--run", *first, "--run", *never)
    assert "end of the run" in post.stderr


@pytest.mark.parametrize("at", ["1.5e-6", "-1e-9"])
def test_release_outside_the_run_fails(post, runs, at):
    name, _ = runs("wake_settled.txt", 0.4e-6, 0.25e-6)
    assert post.failed("wakeup", "--reference", "wake_ref.txt", "--run", name, at)


def test_reference_not_settled_fails(post, runs, tmp_path):
    tone_run(tmp_path / "wake_ref.txt", 0.3e-6, lambda time: GAIN + 3 * time / 0.3e-6)
    name, at = runs("wake_settled.txt", 0.4e-6, 0.25e-6)
    assert post.failed("wakeup", "--reference", "wake_ref.txt", "--run", name, at)


def test_missing_or_garbled_runs_fail(post, runs, tmp_path):
    name, at = runs("wake_settled.txt", 0.4e-6, 0.25e-6)
    assert post.failed("wakeup", "--reference", "wake_ref.txt", "--run", "absent.txt", at)
    assert post.failed("wakeup", "--reference", "absent.txt", "--run", name, at)
    (tmp_path / "wake_bad.txt").write_text(" time v(rfout) v(emf)\n 0 0 0\n 1e-9 x 0\n")
    assert post.failed("wakeup", "--reference", "wake_ref.txt", "--run", name, at,
                       "--run", "wake_bad.txt", at)


@pytest.mark.parametrize("arguments", [
    [],
    ["--run", "wake_settled.txt", "0.4us"],
    ["--run", "wake_settled.txt", "0.4e-6", "--run", "wake-Settled.txt", "0.4e-6"],
    ["--run", "wake_.txt", "0.4e-6"],
])
def test_bad_run_arguments_fail(post, runs, arguments):
    runs("wake_settled.txt", 0.4e-6, 0.25e-6)
    runs("wake-Settled.txt", 0.4e-6, 0.25e-6)
    runs("wake_.txt", 0.4e-6, 0.25e-6)
    assert post.failed("wakeup", "--reference", "wake_ref.txt", *arguments)
