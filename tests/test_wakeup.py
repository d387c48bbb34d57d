import math

import numpy as np
import pytest

from conftest import tone_run, write_wrdata

GAIN = 14.0
SETTLED_MA = 10.0
OFF_MA = 1e-4
HOP_US = 1e6 / 1.575e9



def edge_us(depth_db):
    """From the end of a dip `depth_db` deep to the centre of the last 4-cycle window outside 1 dB."""
    share = (1 - 10 ** (-1 / 20)) / (1 - 10 ** (-depth_db / 20))
    return (2 - 4 * share) * HOP_US


def switched(rise, release, ready, before=GAIN):
    """Gain `before` until `rise`, far off while PD is high, within 0.5 dB from `ready` after the release."""
    return lambda time: np.where(time < rise, before,
                                 np.where(time < release + ready, GAIN - 40, GAIN - 0.5))


def supply(rise, release, peaks=()):
    """Settled current, power-down current while PD is high, and (time, mA) peaks 2 ns wide."""
    def current(time):
        milliamps = np.where((time >= rise) & (time < release), OFF_MA, SETTLED_MA)
        for at, height in peaks:
            milliamps = np.where(np.abs(time - at) < 1e-9, height, milliamps)
        return 1e-3 * milliamps
    return current


def run(folder, gain, current, duration=1.3e-6, name="wakeup.txt"):
    tone_run(folder / name, duration, gain, extra={"ivdd": current})


def test_release_from_power_down(post, tmp_path):
    run(tmp_path, switched(0, 0.1e-6, 0.25e-6), supply(0, 0.1e-6, [(0.15e-6, 40)]))
    figures = post("wakeup", "--pd", "0", "100e-9")
    assert post.code == 0
    assert figures["t_wake_us"] == pytest.approx(0.25 + edge_us(39.5), abs=HOP_US)
    assert figures["gain_db"] == pytest.approx(GAIN - 0.5, abs=0.01)
    assert figures["surge_ratio"] == pytest.approx(4, rel=1e-3)
    assert figures["i_peak_ma"] == pytest.approx(40, rel=1e-3)
    assert figures["i_settled_ma"] == pytest.approx(SETTLED_MA, rel=1e-3)
    assert len(figures) == 5


def test_release_after_a_pulse(post, tmp_path):
    run(tmp_path, switched(0.05e-6, 0.15e-6, 0.3e-6, before=GAIN - 0.5),
        supply(0.05e-6, 0.15e-6, [(0.2e-6, 25)]), name="wakeup_pulse.txt")
    figures = post("wakeup", "--file", "wakeup_pulse.txt", "--pd", "50e-9", "150e-9")
    assert post.code == 0
    assert figures["t_wake_us"] == pytest.approx(0.3 + edge_us(39.5), abs=HOP_US)
    assert figures["surge_ratio"] == pytest.approx(2.5, rel=1e-3)


def test_exponential_wake(post, tmp_path):
    tau, release = 50e-9, 0.1e-6

    def gain(time):
        rise = np.where(time < release, 1e-3, 1 - np.exp(-(time - release) / tau))
        return GAIN + 20 * np.log10(np.maximum(rise, 1e-3))
    run(tmp_path, gain, supply(0, release))
    figures = post("wakeup", "--pd", "0", str(release))
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures["t_wake_us"] == pytest.approx(expected * 1e6, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(GAIN, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_peak_after_the_release_in_either_order(post, tmp_path, order):
    heights = (30, 45)[::order]
    peaks = [(0.3e-6, heights[0]), (0.6e-6, heights[1])]
    # a higher spike while PD is high is not part of the surge
    run(tmp_path, switched(0.05e-6, 0.15e-6, 0.1e-6), supply(0.05e-6, 0.15e-6,
        [(0.1e-6, 90), *peaks]))
    figures = post("wakeup", "--pd", "50e-9", "150e-9")
    assert figures["i_peak_ma"] == pytest.approx(45, rel=1e-3)
    assert figures["surge_ratio"] == pytest.approx(4.5, rel=1e-3)


@pytest.mark.parametrize("depths", [(6, 2), (2, 6)])
def test_last_excursion_counts_whichever_is_deeper(post, tmp_path, depths):
    release, dips = 0.1e-6, (0.4e-6, 0.7e-6)

    def gain(time):
        value = np.where(time < release + 0.05e-6, GAIN - 40, GAIN)
        for at, depth in zip(dips, depths):
            value = np.where(np.abs(time - at) < 5e-9, GAIN - depth, value)
        return value
    run(tmp_path, gain, supply(0, release))
    figures = post("wakeup", "--pd", "0", str(release))
    last = (dips[1] + 5e-9 - release) * 1e6
    assert figures["t_wake_us"] == pytest.approx(last + edge_us(depths[1]), abs=HOP_US)


def test_settled_gain_from_the_last_100_ns(post, tmp_path):
    # a 2 dB step 150 ns before the end: the settled gain is the new one and the step is the wake-up
    gain = lambda time: np.where(time < 0.15e-6, GAIN - 40, np.where(time < 1.15e-6, GAIN - 2, GAIN))
    run(tmp_path, gain, supply(0, 0.1e-6))
    figures = post("wakeup", "--pd", "0", "100e-9")
    assert figures["gain_db"] == pytest.approx(GAIN, abs=0.01)
    assert figures["t_wake_us"] == pytest.approx(1.05 + edge_us(2), abs=HOP_US)
    assert post.failed("wakeup", "--pd", "0", "100e-9", "--tail", "200e-9")
    assert "not settled" in post.stderr


def test_awake_at_release(post, tmp_path):
    run(tmp_path, switched(0, 0.1e-6, 0), supply(0, 0.1e-6))
    figures = post("wakeup", "--pd", "0", "100e-9")
    assert figures["t_wake_us"] == pytest.approx(edge_us(39.5), abs=HOP_US)


def test_pd_that_leaves_the_gain_on_fails(post, tmp_path):
    run(tmp_path, lambda time: 0 * time + GAIN, supply(0, 0.1e-6))
    assert post.failed("wakeup", "--pd", "0", "100e-9")
    assert "while PD is high" in post.stderr


def test_pulse_run_that_starts_off_fails(post, tmp_path):
    # a failed operating point leaves the macro off at the start
    run(tmp_path, switched(0.05e-6, 0.15e-6, 0.1e-6, before=GAIN - 30), supply(0.05e-6, 0.15e-6))
    assert post.failed("wakeup", "--pd", "50e-9", "150e-9")
    assert "did not start settled" in post.stderr


def test_current_before_a_release_from_the_start_fails(post, tmp_path):
    run(tmp_path, switched(0, 0.1e-6, 0.1e-6), lambda time: 0 * time + SETTLED_MA * 1e-3)
    assert post.failed("wakeup", "--pd", "0", "100e-9")
    assert "power-down" in post.stderr
    assert post("wakeup", "--pd", "0", "100e-9", "--off-ua", "2e4")["surge_ratio"] == pytest.approx(1)


def test_settled_current_of_wrong_sign_fails(post, tmp_path):
    run(tmp_path, switched(0, 0.1e-6, 0.1e-6), lambda time: -supply(0, 0.1e-6)(time))
    assert post.failed("wakeup", "--pd", "0", "100e-9")


@pytest.mark.parametrize("pd", [["0", "1.25e-6"], ["0", "1.5e-6"], ["-1e-9", "100e-9"],
                                ["200e-9", "100e-9"], ["0", "0"]])
def test_pd_outside_the_run_or_in_its_settled_part_fails(post, tmp_path, pd):
    run(tmp_path, switched(0, 0.1e-6, 0.1e-6), supply(0, 0.1e-6))
    assert post.failed("wakeup", "--pd", *pd)


def test_missing_or_garbled_run_fails(post, tmp_path):
    assert post.failed("wakeup", "--pd", "0", "100e-9")
    run(tmp_path, switched(0, 0.1e-6, 0.1e-6), supply(0, 0.1e-6))
    assert post.failed("wakeup", "--pd", "0", "100e-9", "--supply", "i(vdd)")
    lines = (tmp_path / "wakeup.txt").read_text().splitlines()
    lines[500] = lines[500][:30]
    (tmp_path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    assert post.failed("wakeup", "--pd", "0", "100e-9")
    time = np.arange(0, 1.3e-6, 1 / (1.575e9 * 16))
    write_wrdata(tmp_path / "wakeup.txt", ["time", "v(rfout)", "v(emf)"], [time, time, time])
    assert post.failed("wakeup", "--pd", "0", "100e-9")


@pytest.mark.parametrize("arguments", [[], ["--pd", "0"], ["--pd", "0", "0.1us"]])
def test_bad_pd_arguments_fail(post, tmp_path, arguments):
    run(tmp_path, switched(0, 0.1e-6, 0.1e-6), supply(0, 0.1e-6))
    assert post.failed("wakeup", *arguments)
