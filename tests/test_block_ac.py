# Block ac bench on the ideal model of the front end

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, assignments, run_bench

FIGURES = ["gain_db", "f_hp_hz", "f_lp_hz", "idd_ua", "phase_deg"]
COPY_FIGURES = ["req_inferred_tohm", "req_element_tohm", "req_err_pct", "cf_ff", "unit_ff"]
NODES = ["OUTP", "OUTN", "XP", "XN", "YP", "YN", "V2P", "V2N"]
BENCH_LOAD = 1e-12
IBIAS_UA = 0.1
A2_DC_PATH = 1e16

# Stand-ins in bioamp_model.spice: the copy's pair, read as the mean of its
# conductances and of its capacitances, and the MIM unit
COPY_REQ_TOHM = 2000.0
COPY_CF_FF = 0.5
UNIT_FF = 50.0
FEEDBACK_UNITS = 0.16

# Cases the bench reads, and cases that must give the failing values
READ = [
    "bioamp_ac_bandpass.spice",
    "bioamp_ac_lowpass.spice",
    "bioamp_ac_uncrossed.spice",
    "bioamp_ac_hp_inside.spice",
    "bioamp_ac_lp_inside.spice",
    "bioamp_ac_gain_inside.spice",
    "bioamp_ac_notch_low.spice",
    "bioamp_ac_notch_high.spice",
    "bioamp_ac_copy_equal.spice",
    "bioamp_ac_copy_double.spice",
]
FAILING_VALUES = [
    "bioamp_ac_hp_past.spice",
    "bioamp_ac_hp_far.spice",
    "bioamp_ac_lp_past.spice",
    "bioamp_ac_gain_past.spice",
    "bioamp_ac_attenuator.spice",
    "bioamp_ac_shorted_outputs.spice",
]


def model_defaults():
    """The parameters on the model's own subcircuit line."""
    lines = (CASES / "bioamp_model.spice").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt bioamp_model"))
    header = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header.append(line[1:])
    return assignments(" ".join(header).split("params:")[1])


def case_elements(case):
    """The model's parameters in a case, the notches on its outputs and whether its outputs are shorted."""
    text = (CASES / case).read_text()
    model_line = next(line for line in text.splitlines() if "bioamp_model" in line and line.startswith("X"))
    parameters = dict(model_defaults(), **assignments(model_line.split("bioamp_model", 1)[1]))
    notches = [assignments(line) for line in text.splitlines() if line.startswith("XNOTCHP")]
    shorted = model_line.split()[3] == model_line.split()[4]
    return parameters, notches, shorted


def model_response(hz, p):
    """OUTP - OUTN of the model for INP - INN = 1, from its admittance matrix."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(hz, dtype=float))
    index = {name: k for k, name in enumerate(NODES)}
    matrix = np.zeros((len(s), 8, 8), complex)
    current = np.zeros((len(s), 8), complex)

    def shunt(a, y):
        matrix[:, index[a], index[a]] += y

    def branch(a, b, y):
        shunt(a, y)
        shunt(b, y)
        matrix[:, index[a], index[b]] -= y
        matrix[:, index[b], index[a]] -= y

    def transconductor(out, plus, minus, g):
        matrix[:, index[out], index[plus]] += g
        matrix[:, index[out], index[minus]] -= g

    # A1 and A2, each summing node inverting to its own output
    transconductor("OUTP", "XP", "XN", p["gm1"] / 2)
    transconductor("OUTN", "XN", "XP", p["gm1"] / 2)
    transconductor("V2P", "YP", "YN", p["gm2"] / 2)
    transconductor("V2N", "YN", "YP", p["gm2"] / 2)
    for node in ("OUTP", "OUTN"):
        shunt(node, 1 / p["r1"] + s * (p["c1l"] + BENCH_LOAD))
    for node in ("V2P", "V2N"):
        shunt(node, 1 / p["r2"] + s * p["c2l"])

    # C3 from the INN pin to XP and from the INP pin to XN, driven at -1/2 and +1/2
    shunt("XP", s * p["c3"])
    shunt("XN", s * p["c3"])
    current[:, index["XP"]] += s * p["c3"] * -0.5
    current[:, index["XN"]] += s * p["c3"] * 0.5

    # C1, C2 and A2's DC paths
    for side in ("P", "N"):
        branch("Y" + side, "OUT" + side, s * p["c1"])
        branch("Y" + side, "V2" + side, s * p["c2"] + 1 / A2_DC_PATH)

    # C4 from a buffered copy of A2's outputs, crossed unless crossed = 0
    crossed = p["crossed"]
    shunt("XP", s * p["c4"])
    shunt("XN", s * p["c4"])
    matrix[:, index["XP"], index["V2N"]] -= s * p["c4"] * crossed
    matrix[:, index["XP"], index["V2P"]] -= s * p["c4"] * (1 - crossed)
    matrix[:, index["XN"], index["V2P"]] -= s * p["c4"] * crossed
    matrix[:, index["XN"], index["V2N"]] -= s * p["c4"] * (1 - crossed)
    shunt("XP", s * (p["cxp"] + 1e-21))

    # Req with the capacitance across it
    for side in ("P", "N"):
        branch("OUT" + side, "X" + side, 1 / p["req"] + s * (p["creq"] + 1e-21))

    voltages = np.linalg.solve(matrix, current[..., None])[..., 0]
    return voltages[:, index["OUTP"]] - voltages[:, index["OUTN"]]


def notch_response(hz, notch):
    s = 2j * np.pi * np.atleast_1d(np.asarray(hz, dtype=float))
    shunt = notch["rs"] + s * notch["l"] + 1 / (s * notch["c"])
    return shunt / (notch["r"] + shunt)


def case_response(case):
    parameters, notches, shorted = case_elements(case)

    def response(hz):
        if shorted:
            return np.zeros(np.atleast_1d(hz).shape, complex)
        total = model_response(hz, parameters)
        for notch in notches:
            total = total * notch_response(hz, notch)
        return total
    return response


def gain_db(response, hz):
    return 20 * np.log10(np.abs(response(hz)) + 1e-30)


def crossing(response, level, start, stop):
    """First frequency from start towards stop at which the gain falls under level, or None."""
    exponents = np.linspace(math.log10(start), math.log10(stop), int(abs(math.log10(stop / start)) * 1e4) + 1)
    under = np.flatnonzero(gain_db(response, 10 ** exponents) < level)
    if len(under) == 0:
        return None
    k = under[0]
    excess = lambda x: gain_db(response, 10 ** x)[0] - level
    return 10 ** brentq(excess, exponents[k - 1], exponents[k], xtol=1e-12)


def copy_is_open(case):
    return re.search(r"^\.param\s+copy_open\s*=\s*1\s*$", (CASES / case).read_text(), re.M) is not None


def copy_values(f_hp_hz, open_copy):
    """Figures of the pseudo-resistor copy, with Req inferred from the block's f_hp."""
    feedback = (FEEDBACK_UNITS * UNIT_FF + COPY_CF_FF) * 1e-15
    inferred = 1 / (2 * math.pi * f_hp_hz * feedback) / 1e12
    element = 0.0 if open_copy else COPY_REQ_TOHM
    error = (inferred / element - 1) * 100 if element > 0 else 1e6
    return {"req_inferred_tohm": inferred, "req_element_tohm": element, "req_err_pct": error,
            "cf_ff": COPY_CF_FF, "unit_ff": UNIT_FF}


def hand_values(case):
    """Every figure of a case from its elements, with the bench's failing values."""
    response = case_response(case)
    parameters = case_elements(case)[0]
    at_1khz = response(1e3)[0]
    reference = gain_db(response, 1e3)[0]
    phase = math.degrees(np.angle(at_1khz)) if at_1khz != 0 else 180.0
    values = {"gain_db": reference, "idd_ua": parameters["idd"] * 1e6 + IBIAS_UA, "phase_deg": phase,
              "f_hp_hz": 1e6, "f_lp_hz": 0.0}
    if reference >= 20:
        values["f_hp_hz"] = crossing(response, reference - 3, 1e3, 1e-6) or 1e6
        values["f_lp_hz"] = crossing(response, reference - 3, 1e3, 1e6) or 1e6
    values.update(copy_values(values["f_hp_hz"], copy_is_open(case)))
    return values


def run_ac(case, folder):
    # Select the compatibility modes that the sign-off runs report (hs, a)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return run_bench("ac.sp", case, folder, options="gmin=1e-14")


def output_of(result):
    return result.stdout + result.stderr


def assert_figures(values, expected):
    for name in FIGURES:
        assert name in values, f"{name} not printed"
        print(f"{name}: {values[name]:.6g}, hand {expected[name]:.6g}")
    assert 10 ** ((values["gain_db"] - expected["gain_db"]) / 20) == pytest.approx(1, rel=0.01)
    for name in ("f_hp_hz", "f_lp_hz"):
        assert values[name] == pytest.approx(expected[name], rel=0.01), name
    assert values["idd_ua"] == pytest.approx(expected["idd_ua"], rel=1e-4)
    assert values["phase_deg"] == pytest.approx(expected["phase_deg"], abs=0.1)


def assert_copy_figures(values, expected):
    for name in COPY_FIGURES:
        assert name in values, f"{name} not printed"
        print(f"{name}: {values[name]:.6g}, hand {expected[name]:.6g}")
    for name in ("req_element_tohm", "cf_ff", "unit_ff"):
        assert values[name] == pytest.approx(expected[name], rel=1e-4), name

    # Req follows f_hp, which the bench interpolates to within 1 %
    assert values["req_inferred_tohm"] == pytest.approx(expected["req_inferred_tohm"], rel=0.01)
    # Compare 1 + error as a ratio, with a floor for an unread corner (1e6 Hz),
    # whose ratio lies under the printed figure's last digit
    if expected["req_element_tohm"] > 0:
        ratio = 1 + values["req_err_pct"] / 100
        assert ratio == pytest.approx(1 + expected["req_err_pct"] / 100, rel=0.01, abs=1e-5)
    else:
        assert values["req_err_pct"] == expected["req_err_pct"]


@pytest.mark.parametrize("case", READ + FAILING_VALUES)
def test_figures_against_hand_values(case, tmp_path):
    expected = hand_values(case)
    result, values = run_ac(case, tmp_path)
    assert result.returncode == 0
    assert "error" not in output_of(result).lower()
    assert "passes no in-phase current" not in output_of(result)
    assert_figures(values, expected)
    assert_copy_figures(values, expected)


# The block's Req equal to the copy's lies inside the +/-10 % row, and twice it
# far outside. The bench's readings of both cases are held in the test above.
def test_copy_cases_lie_either_side_of_the_req_row():
    equal = hand_values("bioamp_ac_copy_equal.spice")["req_err_pct"]
    double = hand_values("bioamp_ac_copy_double.spice")["req_err_pct"]
    print(f"req_err_pct: equal {equal:.4g} %, double {double:.4g} %")
    assert -10 < equal < 10
    assert 90 < double < 110


# An open copy gives the failing 1e6, with every other figure still read
def test_open_copy_fails_the_req_row(tmp_path):
    case = "bioamp_ac_copy_open.spice"
    expected = hand_values(case)
    result, values = run_ac(case, tmp_path)
    output = output_of(result)
    assert result.returncode == 0
    assert "ac: the pseudo-resistor copy passes no in-phase current on one side" in output
    assert_figures(values, expected)
    assert_copy_figures(values, expected)
    assert values["req_element_tohm"] == 0
    assert not -10 <= values["req_err_pct"] <= 10


# Each pair of cases lies either side of a limit of the measurement
def test_cases_lie_either_side_of_their_limits():
    def drop_at(case, hz):
        response = case_response(case)
        return gain_db(response, hz)[0] - gain_db(response, 1e3)[0]

    def dip(case, start, stop):
        response = case_response(case)
        return np.min(gain_db(response, np.logspace(start, stop, 20001))) - gain_db(response, 1e3)[0]

    checks = [
        ("hp_inside at 1 uHz", drop_at("bioamp_ac_hp_inside.spice", 1e-6), -3.5, -3.0),
        ("hp_past at 1 uHz", drop_at("bioamp_ac_hp_past.spice", 1e-6), -3.0, -2.5),
        ("lp_inside at 1 MHz", drop_at("bioamp_ac_lp_inside.spice", 1e6), -3.5, -3.0),
        ("lp_past at 1 MHz", drop_at("bioamp_ac_lp_past.spice", 1e6), -3.0, -2.5),
        ("gain_inside", hand_values("bioamp_ac_gain_inside.spice")["gain_db"], 20.0, 20.2),
        ("gain_past", hand_values("bioamp_ac_gain_past.spice")["gain_db"], 19.8, 20.0),
        ("notch_low under 1 kHz", dip("bioamp_ac_notch_low.spice", 1, 2.95), -3.5, -3.0),
        ("notch_low over 1 kHz", dip("bioamp_ac_notch_low.spice", 3.05, 4), -3.0, -2.5),
        ("notch_high under 1 kHz", dip("bioamp_ac_notch_high.spice", 1, 2.95), -3.0, -2.5),
        ("notch_high over 1 kHz", dip("bioamp_ac_notch_high.spice", 3.05, 4), -3.5, -3.0),
    ]
    for name, value, low, high in checks:
        print(f"{name}: {value:.4f} dB")
        assert low < value < high, name


# The deep notch's edge lies far from the corner of the band-pass under it
@pytest.mark.parametrize("case, figure, band", [
    ("bioamp_ac_notch_low.spice", "f_hp_hz", (50, 500)),
    ("bioamp_ac_notch_high.spice", "f_lp_hz", (1.5e3, 3e3)),
])
def test_notch_edge_nearest_1khz_is_read(case, figure, band, tmp_path):
    expected = hand_values(case)
    assert band[0] < expected[figure] < band[1]
    result, values = run_ac(case, tmp_path)
    assert result.returncode == 0
    print(f"{figure}: {values[figure]:.6g}, hand {expected[figure]:.6g}")
    assert values[figure] == pytest.approx(expected[figure], rel=0.01)


# fL = gm1 C3 / (2 pi CL AM (C3 + C4 + Cin1)), with CL the whole load of A1
def test_low_pass_relation_against_nodal_value(tmp_path):
    case = "bioamp_ac_lowpass.spice"
    p = case_elements(case)[0]
    midband = p["c3"] * p["c2"] / (p["c1"] * p["c4"])
    load = p["c1l"] + BENCH_LOAD + p["c1"]
    relation = p["gm1"] * p["c3"] / (2 * math.pi * load * midband * (p["c3"] + p["c4"] + p["cxp"]))
    without_noise_gain = p["gm1"] / (2 * math.pi * load * midband)
    nodal = hand_values(case)["f_lp_hz"]
    print(f"relation {relation:.6g} Hz, without the noise gain {without_noise_gain:.6g} Hz, nodal {nodal:.6g} Hz")
    assert relation == pytest.approx(nodal, rel=0.01)
    assert without_noise_gain / nodal > 1.4
    result, values = run_ac(case, tmp_path)
    assert result.returncode == 0
    assert values["f_lp_hz"] == pytest.approx(relation, rel=0.01)


# C4 uncrossed leaves the magnitude alone and turns the phase
def test_uncrossed_c4_fails_the_polarity_row(tmp_path):
    (tmp_path / "crossed").mkdir()
    (tmp_path / "uncrossed").mkdir()
    _, crossed = run_ac("bioamp_ac_bandpass.spice", tmp_path / "crossed")
    _, uncrossed = run_ac("bioamp_ac_uncrossed.spice", tmp_path / "uncrossed")
    print(f"crossed {crossed['gain_db']:.4f} dB {crossed['phase_deg']:.3f} deg, "
          f"uncrossed {uncrossed['gain_db']:.4f} dB {uncrossed['phase_deg']:.3f} deg")
    assert uncrossed["gain_db"] == pytest.approx(crossed["gain_db"], abs=0.1)
    assert abs(crossed["phase_deg"]) < 30
    assert abs(uncrossed["phase_deg"]) > 150


@pytest.mark.xfail(strict=True, reason="listed miss: a notch of Q 500 between two of the sweep's 100 points "
                                       "a decade falls far under the 3 dB level unseen, so the band-pass "
                                       "corner at 10 mHz is read in place of its edge at 507 Hz")
def test_narrow_notch_is_seen(tmp_path):
    case = "bioamp_ac_narrow_notch.spice"
    expected = hand_values(case)
    result, values = run_ac(case, tmp_path)
    assert result.returncode == 0
    print(f"f_hp_hz: {values['f_hp_hz']:.6g}, hand {expected['f_hp_hz']:.6g}")
    assert values["f_hp_hz"] == pytest.approx(expected["f_hp_hz"], rel=0.01)


# Cases that the bench must refuse with an ngspice error and no figure
REFUSED = [
    ("bioamp_ac_wrong_cell.spice", "unknown subckt"),
    ("bioamp_ac_garbled.spice", "mismatch of .subckt"),
    ("bioamp_ac_open_output.spice", "operating point could not be simulated"),
    ("bioamp_ac_missing.spice", "could not find include file"),
    ("bioamp_op_outside.spice", "op_check: 2 nodes lie outside the rails"),
]


@pytest.mark.parametrize("case, message", REFUSED)
def test_refused_case_gives_no_figure(case, message, tmp_path):
    result, values = run_ac(case, tmp_path)
    output = output_of(result)
    assert result.returncode != 0
    assert "error" in output.lower()
    assert message.lower() in output.lower()
    for name in FIGURES + COPY_FIGURES:
        assert name not in values, name
