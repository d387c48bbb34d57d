import copy
import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hohna import model
from hohna.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# A parallel loss that is not there
OPEN = 1e15


def _transistor(drain, gate, source, bulk, gm=0.0, gmb=0.0, gds=0.0, drain_noise=0.0):
    device = {"drain": drain, "gate": gate, "source": source, "bulk": bulk,
              "gm": gm, "gmb": gmb, "gds": gds, "drain_noise": drain_noise}
    device.update({key: 0.0 for key in model.CAPACITANCES})
    return device


def _passive(name, a, b, capacitance, conductance=0.0):
    return {"name": name, "a": a, "b": b, "body": model.GROUND, "conductance": conductance,
            "capacitance": capacitance, "capacitance_a": 0.0, "capacitance_b": 0.0}


def _switch(a, b, on_ohm):
    """A switch of the bypass path: on, a resistance alone; off, nothing."""
    return {"a": a, "b": b, "body": "vss",
            "on": {"conductance": 1 / on_ohm, "capacitance": 0.0, "capacitance_a": 0.0,
                   "capacitance_b": 0.0},
            "off": {"conductance": 0.0, "capacitance": 0.0, "capacitance_a": 0.0,
                    "capacitance_b": 0.0}}


def matched_case():
    """Common-gate input matched to 50 ohm, feeding M2, D2 and the follower.

    Worked by hand. M1 has gm = 15 mS and gmb = 5 mS with gds = 0, so Rin = 1 / 20 mS
    = 50 ohm and the input node sits at E / 2. L1, L2 and L4 are open (1 mH) and a
    1 uF C2 joins D1 and S2, so M1's signal current (gm + gmb) E / 2 = E / 100 all
    flows through M2 (gm = 100 mS) into D2, whose load is R3 = 500 ohm to VDD:
    v(D2) = 5 E. The follower has gm = 1 S and drives 50 ohm through a 1 uF Cout,
    so v(OUT) = 5 E * 50 / 51 and S21 = 2 v(OUT) / E = 9.8039 (19.828 dB). S11 = 0.
    Noise at T0 = 290 K: M1 has S_id = 4 k T0 gm (gamma = 1), so its share is
    F - 1 = gm / ((gm + gmb)^2 Rs) = 0.015 / (0.0004 * 50) = 0.75. R3 puts 4 k T0 / 500
    into D2, where the source's own 4 k T0 50 arrives as 4 k T0 50 / 100^2, so its share
    is 0.002 / 0.005 = 0.4. F = 2.15 (3.3244 dB). M2 sees a current source at its
    source, so its own noise could not reach D2. The bypass path is off without any
    capacitance, so in high gain MID, loaded only by MSH and RSH, touches nothing else.
    """
    big_l, big_c, tiny = 1e-3, 1e-6, 1e-9
    passives = [_passive("c2", "d1", "s2", big_c),
                _passive("cg1", "vg", "vss", big_c, conductance=1.0),
                _passive("cg2", "vg2", "vss", big_c, conductance=1.0),
                _passive("sink", "sink_gate", "vss", big_c, conductance=1.0),
                _passive("cout", "src", "out", big_c)]
    terminals = {"m1": ("d1", "vg", "in", "vss"), "m2": ("d2", "vg2", "s2", "vss"),
                 "m3": ("vdd", "d2", "src", "vss"), "m4": ("src", "sink_gate", "vss", "vss")}

    # The gate ties are 1 S, and the coils' tiny loss resistances keep DC defined
    return {
        "temperature_c": model.REFERENCE_TEMPERATURE - 273.15,
        "frequency_hz": 1.575e9,
        "board": {"source_ohm": 50.0, "load_ohm": 50.0, "dc_block_f": big_c,
                  "vdd_bond_h": 0.0, "vdd_bond_ohm": tiny, "vss_bond_h": 0.0,
                  "vss_bond_ohm": tiny},
        "coils": {"l1": big_l, "l2": big_l, "l3": 1e-15, "l4": big_l, "k14": 0.0,
                  "r1": tiny, "r2": tiny, "r3": 500.0, "r4": tiny,
                  "rp1": OPEN, "rp2": OPEN, "rp3": OPEN, "rp4": OPEN},
        "decap": {"resistance": 0.0, "capacitance": 0.0},
        "transistors": {
            "m1": _transistor("d1", "vg", "in", "vss", gm=0.015, gmb=0.005,
                              drain_noise=4 * model.BOLTZMANN * model.REFERENCE_TEMPERATURE
                              * 0.015),
            "m2": _transistor("d2", "vg2", "s2", "vss", gm=0.1),
            "m3": _transistor("vdd", "d2", "src", "vss", gm=1.0),
            "m4": _transistor("src", "sink_gate", "vss", "vss"),
        },
        "passives": passives,
        "path": {"ms1": _switch("in", "mid", 10.0), "ms2": _switch("out", "mid", 30.0),
                 "msh": _switch("mid", "vss", 65.0),
                 "rsh": _passive("rsh", "vss", "mid", 0.0, conductance=1 / 60)},
        "powered_down": {"transistors": {name: _transistor(*nodes)
                                         for name, nodes in terminals.items()},
                         "passives": copy.deepcopy(passives)},
        "parasitics": [],
        "distortion": {
            "m1": {key: 0.0 for key in model.CHANNEL_TERMS},
            "m2": {key: 0.0 for key in model.CHANNEL_TERMS},
            "follower": {**{key: 0.0 for key in model.FOLLOWER_TERMS}, "load_ohm": 50.0},
        },
    }


MATCHED_S21 = 2 * 5 * 50 / 51
MATCHED_NF_DB = 10 * math.log10(2.15)


def matched_errors(module):
    """What the module gets wrong in the matched case; empty when it is right."""
    parameters = matched_case()
    errors = []
    s21, s11 = module.sparameters(parameters, 1.575e9)
    if not math.isclose(abs(s21), MATCHED_S21, rel_tol=1e-4):
        errors.append(f"|S21| {abs(s21):.5g}, expected {MATCHED_S21:.5g}")
    if abs(s11) > 1e-4:
        errors.append(f"|S11| {abs(s11):.3g}, expected 0")
    nf = module.noise_figure(parameters, 1.575e9)
    if abs(nf - MATCHED_NF_DB) > 1e-3:
        errors.append(f"NF {nf:.4f} dB, expected {MATCHED_NF_DB:.4f} dB")
    rin = module.cg_input_impedance(0.015, 0.005, 0.0, 300.0)
    if not math.isclose(rin, 50.0):
        errors.append(f"hand Rin {rin:.4g} ohm, expected 50")
    factor = module.cg_noise_factor(4 * model.BOLTZMANN * model.REFERENCE_TEMPERATURE * 0.015,
                                    0.015, 0.005, 50.0)
    if not math.isclose(factor, 1.75):
        errors.append(f"hand F {factor:.4g}, expected 1.75")
    return errors


def test_matched_case():
    assert matched_errors(model) == []


def test_parallel_loss_of_a_coil():
    # The 500 ohm load of D2 moved from L3's series loss to its parallel loss, with L3
    # itself open, gives the same circuit, so the same S21 and noise figure.
    parameters = matched_case()
    parameters["coils"]["l3"] = 1e-3
    parameters["coils"]["r3"] = 1e-9
    parameters["coils"]["rp3"] = 500.0
    s21, s11 = model.sparameters(parameters, 1.575e9)
    assert abs(s21) == pytest.approx(MATCHED_S21, rel=1e-4)
    assert abs(s11) < 1e-4
    assert model.noise_figure(parameters, 1.575e9) == pytest.approx(MATCHED_NF_DB, abs=1e-3)

    # Half of it across L2 loads the input: 50 ohm in parallel with 250 ohm
    parameters = matched_case()
    parameters["coils"]["rp2"] = 250.0
    _, s11 = model.sparameters(parameters, 1.575e9)
    assert abs(s11) == pytest.approx(abs((250 / 6 - 50) / (250 / 6 + 50)), rel=1e-3)


def series_case():
    """The matched case with a 20 ohm follower and a 30 ohm resistor after Cout.

    Worked by hand. D2 still sits at 5 E. The follower (gm = 50 mS) drives 30 + 50
    = 80 ohm, so v(SRC) = v(D2) gm 80 / (1 + gm 80) = 5 E * 4 / 5 = 4 E and v(OUT)
    = 4 E * 50 / 80 = 2.5 E: S21 = 5 (13.979 dB). RFOUT then sees 1 / gm + 30 = 50 ohm.
    The resistor's noise 4 k T0 30 reaches OUT through 50 / (20 + 30 + 50) = 1/2,
    where the source's 4 k T0 50 arrives times 2.5^2, so its share of F - 1 is
    30 / 4 / (50 * 6.25) = 0.024, and F = 2.15 + 0.024 = 2.174 (3.3726 dB).
    """
    parameters = matched_case()
    parameters["transistors"]["m3"]["gm"] = 0.05
    passives = parameters["passives"]
    cout = next(entry for entry in passives if entry["name"] == "cout")
    cout["b"] = "block"
    passives.append(_passive("rout", "block", "out", 0.0, conductance=1 / 30))
    return parameters


def test_series_output_resistor():
    parameters = series_case()
    s21, s11 = model.sparameters(parameters, 1.575e9)
    assert abs(s21) == pytest.approx(5.0, rel=1e-4)
    assert abs(s11) < 1e-4
    assert model.noise_figure(parameters, 1.575e9) == pytest.approx(10 * math.log10(2.174),
                                                                    abs=1e-3)


def test_bypass_t_pad():
    """The matched case in bypass: powered down, its transistors are dead and its coils
    open, so the path alone joins the 50 ohm ports.

    Worked by hand. MS1 is 10 ohm, MS2 30 ohm and RSH 60 ohm, with MSH open and without
    capacitance. From RFIN the pad shows 10 + 60 || (30 + 50) = 310/7 ohm, so
    S11 = (310 - 350) / (310 + 350) = -2/33. From RFOUT it shows 30 + 60 || (10 + 50)
    = 60 ohm, so S22 = 10 / 110 = 1/11. An EMF E at RFIN drives E / (50 + 310/7)
    = 7 E / 660 through MS1, so MID sits at (310 - 70) E / 660 = 4 E / 11 and RFOUT at
    4 E / 11 * 50 / 80 = 5 E / 22: S21 = 5/11 (-6.848 dB), and S12 is the same.
    """
    matrix = model.scattering(matched_case(), 1.575e9, "bypass")
    assert matrix[1, 0] == pytest.approx(5 / 11, abs=1e-4)
    assert matrix[0, 1] == pytest.approx(5 / 11, abs=1e-4)
    assert matrix[0, 0] == pytest.approx(-2 / 33, abs=1e-4)
    assert matrix[1, 1] == pytest.approx(1 / 11, abs=1e-4)

    figures = model.figures(matched_case())
    assert figures["bypass_s21_db"] == pytest.approx(20 * math.log10(5 / 11), abs=1e-3)
    assert figures["bypass_s11_db"] == pytest.approx(20 * math.log10(2 / 33), abs=1e-3)
    assert figures["bypass_s22_db"] == pytest.approx(20 * math.log10(1 / 11), abs=1e-3)

    # High gain is untouched by the open path, and the powered-down copy is the one used
    assert figures["gain_db"] == pytest.approx(20 * math.log10(MATCHED_S21), abs=1e-3)
    parameters = matched_case()
    parameters["powered_down"]["transistors"]["m1"]["c_sb"] = 1e-12
    _, s11 = model.sparameters(parameters, 1.575e9, "bypass")
    assert abs(s11 + 2 / 33) > 0.1
    _, s11 = model.sparameters(parameters, 1.575e9)
    assert abs(s11) < 1e-4


def test_open_path_in_high_gain():
    """The matched input (50 ohm) loaded by the open path.

    Worked by hand. MS1's 1 pF from RFIN to its body alone is j B = j 9.896 mS beside
    M1's 20 mS, so S11 = -j B / (40 mS + j B), |S11| = 0.2402, and RFIN, and with it
    S21, falls by 40 / |40 + j 9.896| = 0.9707.

    MS1's 1 pF across its channel instead, with MSH on at 50 ohm and RSH open: RFIN
    sees 50 - j 101.05 ohm, Y = 3.934 + j 7.950 mS, so |S11| = |Y| / |40 mS + Y|
    = 0.1987 and S21 falls by 40 mS / |40 mS + Y| = 0.8959. Without the shunt's on
    resistance MID would float and the open path would not load RFIN at all.
    """
    parameters = matched_case()
    parameters["path"]["ms1"]["off"]["capacitance_a"] = 1e-12
    s21, s11 = model.sparameters(parameters, 1.575e9)
    assert abs(s11) == pytest.approx(0.24016, rel=1e-3)
    assert abs(s21) == pytest.approx(MATCHED_S21 * 0.97073, rel=1e-3)

    parameters = matched_case()
    path = parameters["path"]
    path["ms1"]["off"]["capacitance"] = 1e-12
    path["msh"]["on"]["conductance"] = 1 / 50
    path["rsh"]["conductance"] = 0.0
    s21, s11 = model.sparameters(parameters, 1.575e9)
    assert abs(s11) == pytest.approx(0.19866, rel=1e-3)
    assert abs(s21) == pytest.approx(MATCHED_S21 * 0.89592, rel=1e-3)


def _follower_cubic(parameters, term, value):
    parameters["distortion"]["follower"][term] = value
    return model.iip3_dbm(parameters, only={"follower"})


def test_follower_cubics_through_the_series_resistor():
    """Hand, per tone of peak A at the gate, the IM3 current (3/4) c A^3 sees the same
    gm + 1 / R_L at SRC as the tone's gm A, R_L being 80 ohm with the resistor and
    50 ohm without it.

    A cubic in the gate voltage, c = 0.01 A/V^3: the products equal the tones when
    A^2 = 4 gm / (3 c) = 6.667 V^2, whatever R_L. The gate sits at 5 E, so
    E^2 = 0.2667 V^2 and IIP3 = E^2 / 400 W = -1.761 dBm.

    A cubic in the output voltage, c = 0.01 A/V^3 on v(SRC): the intercept falls where
    v(SRC)^2 = 4 (gm + 1 / R_L) / (3 c), and v(SRC) = A gm / (gm + 1 / R_L). With the
    resistor, 8.333 V^2 at SRC, 13.02 V^2 at the gate and +1.146 dBm. Without it,
    gm + 1 / R_L = 70 mS, so 9.333 V^2 at SRC, 18.29 V^2 at the gate and +2.623 dBm.
    For the same gate swing the resistor makes SRC swing 12% more.
    """
    without = matched_case()
    without["transistors"]["m3"]["gm"] = 0.05
    assert _follower_cubic(series_case(), "g3", 0.01) == pytest.approx(-1.761, abs=0.01)
    assert _follower_cubic(copy.deepcopy(without), "g3", 0.01) == pytest.approx(-1.761, abs=0.01)
    assert _follower_cubic(series_case(), "o3", 0.01) == pytest.approx(1.146, abs=0.01)
    assert _follower_cubic(without, "o3", 0.01) == pytest.approx(2.623, abs=0.01)


def test_matched_case_catches_flipped_gmb(tmp_path):
    shutil.copy(ROOT / "hohna/model.py", tmp_path / "model.py")
    done = subprocess.run(["patch", "-s", "-p2", "-i", str(CASES / "gmb_sign_flip.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("flipped_model", tmp_path / "model.py")
    flipped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(flipped)
    errors = matched_errors(flipped)
    assert any("S21" in error for error in errors)
    assert any("S11" in error for error in errors)
    assert any("hand Rin" in error for error in errors)


def test_rin_load_term():
    # ro = 1 kohm and 300 ohm of drain load: (1000 + 300) / (1 + 0.02 * 1000) = 61.90 ohm
    assert model.cg_input_impedance(0.015, 0.005, 1e-3, 300.0) == pytest.approx(1300 / 21)


def test_coupled_branch_uses_l1_l4_minus_m_squared():
    # No capacitance: Z = R + j w (L1 L4 - M^2) / (L4 - M) = 10 + j w 15 nH
    omega = 2 * math.pi * 1e9
    impedance = model.coupled_branch_impedance(10.0, 16e-9, 4e-9, 2e-9, 0.0, omega)
    assert impedance == pytest.approx(10 + 1j * omega * (64e-18 - 4e-18) / 2e-9)


def test_source_network_resonates():
    # 44 nH with 0.2324 pF resonates at 1.575 GHz; lossless, the impedance is very large there
    capacitance = 1 / ((2 * math.pi * 1.575e9) ** 2 * 44e-9)
    assert model.resonance_frequency(44e-9, capacitance) == pytest.approx(1.575e9)
    impedance = model.source_network_impedance(0.0, 44e-9, capacitance * 0.999,
                                               2 * math.pi * 1.575e9)
    assert abs(impedance) > 1e5


def test_transconductance_of_matched_input():
    # Zin = 50 with the source network open: Gm = 1 / (Rs + Zin) = 10 mS
    assert abs(model.cg_transconductance(50.0, 1e12, 50.0)) == pytest.approx(0.01, rel=1e-6)


def _cubic_case(term, value):
    parameters = matched_case()
    parameters["distortion"]["m1"][term] = value
    return parameters


def test_iip3_of_cubic_input():
    """Hand: with c3 = 1 A/V^3 on the source voltage, IM3 current i splits between the
    50 ohm source and M1's 50 ohm, so half reaches the drain, against the tone's
    G A with A = E / 2 per tone. The products equal the tones when
    (3/8) c3 A^2 / G = 1, so E^2 = 32 G / (3 c3) and IIP3 = E^2 / 400 W = -2.730 dBm.
    """
    parameters = _cubic_case("s3", 1.0)
    expected = 10 * math.log10(32 * 0.02 / 3 / 400 / 1e-3)
    assert model.iip3_dbm(parameters) == pytest.approx(expected, abs=0.01)
    # twice the cubic term costs 3 dB
    assert model.iip3_dbm(_cubic_case("s3", 2.0)) == pytest.approx(expected - 3.0103, abs=0.01)


def test_compression_of_cubic_input():
    # A c3 against the linear term compresses: the 1 dB point is 9.64 dB below IIP3
    parameters = _cubic_case("s3", 1.0)
    iip3 = model.iip3_dbm(parameters)
    ratio = model.compression_ratio(parameters)
    assert model.level_for_loss(ratio, -40.0) == pytest.approx(iip3 - 9.636, abs=0.02)
    gains = model.gain_against_input(parameters, np.array([-60.0, iip3 - 9.636]))
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.02)
    # the opposite sign expands, and there is no compression point
    expanding = _cubic_case("s3", -1.0)
    assert model.level_for_loss(model.compression_ratio(expanding), -40.0) == math.inf


def test_second_order_terms_make_im3_through_the_network():
    # A square law alone gives no IM3 in a memoryless stage without feedback, but the
    # source resistance feeds the square-law products back, so IIP3 becomes finite
    assert math.isfinite(model.iip3_dbm(_cubic_case("s2", 0.5)))
    assert model.iip3_dbm(matched_case()) == math.inf


def test_worst_intercept_either_order():
    # a product 60 dB below its tone puts the intercept 30 dB above the level, 40 dB below, 20
    low = (1.0, 1e-3)
    high = (1.0, 1e-2)
    assert model.worst_intercept(-40.0, [low, high]) == pytest.approx(-20.0)
    assert model.worst_intercept(-40.0, [high, low]) == pytest.approx(-20.0)
    assert model.worst_intercept(-40.0, [low, low]) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        model.worst_intercept(-40.0, [(0.0, 1e-3)])


def test_blocker_desensitises_cubic_input():
    # The blocker's cross term is twice the tone's own: (3/2) c3 B^2 against (3/4) c3 A^2,
    # so the 1 dB blocking level is 3 dB below the 1 dB compression point
    parameters = _cubic_case("s3", 1.0)
    compression = model.level_for_loss(model.compression_ratio(parameters), -40.0)
    blocking = model.level_for_loss(model.blocker_ratio(parameters), -40.0)
    assert blocking == pytest.approx(compression - 3.0103, abs=0.02)
    assert model.loss_levels(parameters) == {"ip1db_dbm": compression, "blocker_1db_dbm": blocking}
    gains = model.gain_against_blocker(parameters, np.array([-60.0, blocking]))
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.02)


def test_figures_of_matched_case():
    figures = model.figures(matched_case())
    assert figures["gain_db"] == pytest.approx(20 * math.log10(MATCHED_S21), abs=1e-3)
    assert figures["alpha"] == pytest.approx(1.0, rel=1e-4)


def _write(path, parameters):
    path.write_text(json.dumps(parameters))
    return path


def test_parameter_file_round_trip(tmp_path):
    path = _write(tmp_path / "model_params.json", matched_case())
    assert model.load_parameters(path)["transistors"]["m1"]["gm"] == 0.015


def test_missing_parameter_file_fails(tmp_path, capsys):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "model_params.json")
    assert model.main([str(tmp_path / "model_params.json")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "cannot read" in captured.err


def test_garbled_parameter_file_fails(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    path.write_text('{"temperature_c": 27, "board": {"source_ohm": 5')
    with pytest.raises(model.ModelError, match="not a parameter file"):
        model.load_parameters(path)
    assert model.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("change", [
    lambda p: p["transistors"]["m1"].pop("gmb"),
    lambda p: p["transistors"].pop("m4"),
    lambda p: p["coils"].__setitem__("k14", "0.8"),
    lambda p: p["board"].__setitem__("load_ohm", float("nan")),
    lambda p: p["board"].__setitem__("source_ohm", -50.0),
    lambda p: p["passives"][0].__setitem__("a", "nowhere"),
    lambda p: p["parasitics"].append(["d1", 1e-15]),
    lambda p: p["distortion"]["follower"].pop("g3"),
    lambda p: p.pop("decap"),
    lambda p: p.pop("path"),
    lambda p: p["path"].pop("ms2"),
    lambda p: p["path"].pop("rsh"),
    lambda p: p["path"]["msh"].pop("off"),
    lambda p: p["path"]["ms1"]["on"].pop("conductance"),
    lambda p: p["path"]["ms1"]["on"].__setitem__("conductance", "0.1"),
    lambda p: p["path"]["ms2"]["off"].__setitem__("capacitance", float("inf")),
    lambda p: p["path"]["ms1"].__setitem__("a", "rfin"),
    lambda p: p["path"]["rsh"].__setitem__("conductance", None),
    lambda p: p.pop("powered_down"),
    lambda p: p["powered_down"]["transistors"]["m1"].pop("c_sb"),
    lambda p: p["powered_down"].__setitem__("passives", None),
])
def test_incomplete_parameters_fail(tmp_path, change):
    parameters = copy.deepcopy(matched_case())
    change(parameters)
    with pytest.raises(model.ModelError):
        model.load_parameters(_write(tmp_path / "model_params.json", parameters))


def test_parameter_file_without_the_path_fails(tmp_path, capsys):
    parameters = matched_case()
    del parameters["path"]
    assert model.main([str(_write(tmp_path / "model_params.json", parameters))]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "path" in captured.err


def test_unknown_mode_fails():
    with pytest.raises(model.ModelError, match="isolation"):
        model.scattering(matched_case(), 1.575e9, "isolation")


def test_command_prints_figures(tmp_path, capsys):
    path = _write(tmp_path / "model_params.json", matched_case())
    assert model.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gain_db"]) == pytest.approx(20 * math.log10(MATCHED_S21), abs=1e-3)
    assert float(lines["nf_db"]) == pytest.approx(MATCHED_NF_DB, abs=1e-3)
