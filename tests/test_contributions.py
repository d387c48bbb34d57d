import math

import numpy as np
import pytest

from test_noise import BOLTZMANN, excess_noise

SOURCE = 4 * BOLTZMANN * 290 * 50

# Output densities in V/sqrt(Hz). M1 and L1 come with components that must not
# be counted twice, and the devices add up to the total of 2 nV.
PRINTOUT = """frequency = 1.575000e+09
onoise_spectrum = 2.000000e-09
onoise.m.xfix.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 = 1.600000e-09
onoise.m.xfix.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 1.500000e-09
onoise.m.xfix.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf = 5.567764e-10
inoise_spectrum = 1.000000e-09
onoise_r.xfix.xdut.xcoils.r1 = 1.000000e-09
onoise_r.xfix.xdut.xcoils.r1_thermal = 1.000000e-09
onoise.m.xfix.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8 = 6.000000e-10
onoise_r.xfix.xdut.xcore.xrsh.rbody = 2.000000e-10
onoise.m.xfix.xdut.xref.xm3.msky130_fd_pr__pfet_01v8 = 2.000000e-10
"""


def write_case(folder, printout=PRINTOUT):
    excess_noise(folder / "noise.txt", np.array([1.5e9, 1.6e9]), [1.25, 1.25])
    (folder / "contributions.txt").write_text(printout)


def test_shares_of_each_block(post, tmp_path):
    write_case(tmp_path)
    figures = post("noise", "--contributions", "contributions.txt")
    assert post.code == 0

    # F - 1 of the printout is (1 nV)^2 / 4 k T0 Rs, shared as each device's output power
    excess = 1e-18 / SOURCE
    assert figures["f_minus_1"] == pytest.approx(excess, rel=1e-5)
    assert figures["share_m1"] == pytest.approx(0.64 * excess, rel=1e-5)
    assert figures["share_coils"] == pytest.approx(0.25 * excess, rel=1e-5)
    assert figures["share_m2"] == pytest.approx(0.09 * excess, rel=1e-5)
    assert figures["share_d2_shunt"] == pytest.approx(0.01 * excess, rel=1e-5)
    assert figures["share_other"] == pytest.approx(0.01 * excess, rel=1e-5)
    assert figures["share_follower"] == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2.25), abs=1e-5)


def test_shares_follow_the_source_resistance(post, tmp_path):
    write_case(tmp_path)
    figures = post("noise", "--contributions", "contributions.txt", "--rs", "100")
    assert figures["f_minus_1"] == pytest.approx(0.5e-18 / SOURCE, rel=1e-5)


def test_without_the_option_no_shares_are_printed(post, tmp_path):
    write_case(tmp_path)
    assert list(post("noise")) == ["nf_db"]


@pytest.mark.parametrize("old, new", [
    # a device left out, so the parts no longer add up to the total
    ("onoise_r.xfix.xdut.xcoils.r1 = 1.000000e-09\nonoise_r.xfix.xdut.xcoils.r1_thermal = 1.000000e-09\n", ""),
    # a component counted as a device of its own
    ("xm1.msky130_fd_pr__nfet_01v8.id", "xm9.msky130_fd_pr__nfet_01v8"),
    ("inoise_spectrum = 1.000000e-09\n", ""),
    ("onoise_spectrum = 2.000000e-09", "onoise_spectrum = 0"),
    ("= 6.000000e-10", "= 6.0OOe-10"),
    ("onoise_r.xfix.xdut.xcore.xrsh.rbody = 2.000000e-10", "onoise_r.xfix.xdut.xcore.xrsh.rbody"),
])
def test_garbled_printout_fails(post, tmp_path, old, new):
    assert old in PRINTOUT
    write_case(tmp_path, PRINTOUT.replace(old, new))
    assert post.failed("noise", "--contributions", "contributions.txt")


def test_missing_printout_fails(post, tmp_path):
    write_case(tmp_path)
    (tmp_path / "contributions.txt").unlink()
    assert post.failed("noise", "--contributions", "contributions.txt")


def test_renumbered_core_devices_fail(post, tmp_path):
    # An extracted core names its devices x1, x2, ..., so M1 and M2 cannot be found
    write_case(tmp_path, PRINTOUT.replace(".xcore.xm1.", ".xcore.x17.").replace(".xcore.xm2.", ".xcore.x40."))
    post("noise", "--contributions", "contributions.txt")
    assert post.code == 1
