# Amplifier benches on behavioural amplifiers

import cmath
import math
import re

import pytest
from scipy.optimize import brentq

from conftest import run_bench

BOLTZMANN = 1.380649e-23
INDUCTOR = 1e12
A1_LOAD = 1.15e-12
C1, C2, C4 = 100e-15, 1.25e-12, 100e-15

# Stand-in bias: 0.2 uA of its own and the 100 nA reference
BIAS_SUPPLY_UA = 0.3

# Elements of each case (S, ohm, Hz, F, V, V, uA), as in tests/cases/ota_*.spice.
# A resonance (ohm, H, F) takes the place of the second pole.
A1_MODEL = dict(gm=9.13982e-6, ro=3.45989e9, fp2=1.89717e6, cin=500e-15, supply=1.0)
A2_MODEL = dict(gm=10.7422e-6, ro=9.30906e9, fp2=4.56451e6, cin=200e-15, supply=0.5)
A1_PEAK = dict(gm=9.13982e-6, ro=1 / 289.026e-12, cin=0.0, supply=1.0)
A2_PEAK = dict(gm=1.530662e-6, ro=1 / 48.4037e-12, cin=0.0, supply=1.0)
CASES = {
    "ota_a1_model.spice": dict(A1_MODEL),
    "ota_a1_offset_plus.spice": dict(A1_MODEL, vos=1.5e-3, vcm_offset=-25e-3),
    "ota_a1_offset_minus.spice": dict(A1_MODEL, vos=-1.5e-3, vcm_offset=25e-3),
    "ota_a1_low_pole.spice": dict(gm=685.488e-9, ro=4.61318e10, fp2=1e6, cin=500e-15, supply=1.0),
    "ota_a1_inductor_inside.spice": dict(gm=508.322e-9, ro=6.22098e10, fp2=1e6, cin=500e-15, supply=1.0),
    "ota_a2_model.spice": dict(A2_MODEL, vos=-0.5e-3, vcm_offset=12e-3),
    "ota_a2_low_pole.spice": dict(gm=734.895e-9, ro=1.36074e11, fp2=10e6, cin=50e-15, supply=0.5),
    "ota_a2_inductor_inside.spice": dict(gm=160.747e-9, ro=6.22098e11, fp2=10e6, cin=50e-15, supply=0.5),
    "ota_a1_peak_inside.spice": dict(A1_PEAK, resonance=(8.3847, 1e-6, 63.3e-12)),
    "ota_a2_peak_inside.spice": dict(A2_PEAK, resonance=(8.3847, 1e-6, 63.3e-12)),
    "ota_a1_offset_outp.spice": dict(A1_MODEL, vos=1.5e-3, vcm_offset=25e-3),
    "ota_a1_branch_outp_less.spice": dict(A1_MODEL, branches=(150e-9, 200e-9)),
    "ota_a1_branch_outn_less.spice": dict(A1_MODEL, branches=(200e-9, 150e-9)),
    "ota_a2_branch_outn_less.spice": dict(A2_MODEL, vos=0.0, vcm_offset=0.0, branches=(50e-9, 35e-9)),
}
PAST = {
    "ota_a1_peak_past.spice": dict(A1_PEAK, resonance=(7.583, 1e-6, 63.3e-12)),
    "ota_a2_peak_past.spice": dict(A2_PEAK, resonance=(7.583, 1e-6, 63.3e-12)),
    "ota_a1_narrow_peak.spice": dict(A1_PEAK, gm=1.523304e-6, resonance=(1.268, 1e-6, 62.2e-12)),
}

FIGURES = {
    "ota1.sp": ["idd_ua", "vocm_mv", "vop_mv", "von_mv", "vos_mv", "cin_ff", "branch_na",
                "branch_outp_na", "branch_outn_na", "gain_db", "ugf_hz", "pm_deg", "vn_uvrms"],
    "ota2.sp": ["idd_ua", "vocm_mv", "vop_mv", "von_mv", "vos_mv", "cin_ff", "branch_na",
                "branch_outp_na", "branch_outn_na", "gain_db", "ugf_hz", "pm_deg",
                "loop_pm_deg", "vn_uvrms"],
}


def output_of(result):
    return result.stdout + result.stderr


def run_ota(bench, case, folder):
    # Select the compatibility modes that the sign-off runs report (hs, a)
    # The branch currents meet at the cascodes' sources only as closely as the
    # node voltages converge, so the cases run at a reltol of 1e-6.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return run_bench(bench, case, folder, options="gmin=1e-18 reltol=1e-6")


def bench_of(case):
    return "ota1.sp" if case.startswith("ota_a1") else "ota2.sp"


def load_of(case, elements):
    if case.startswith("ota_a1"):
        return A1_LOAD
    return C2 * (C1 + elements["cin"]) / (C1 + C2 + elements["cin"]) + C4


def response(frequency, elements, load):
    """Differential gain of a case in its bench, with the feedback inductor."""
    omega = 2 * math.pi * frequency
    admittance = 1 / elements["ro"] + 1j * omega * load + 1 / (1j * omega * INDUCTOR)
    if "resonance" in elements:
        r, l, c = elements["resonance"]
        second = 1 / (1 - omega * omega * l * c + 1j * omega * r * c)
    else:
        second = 1 / (1 + 1j * frequency / elements["fp2"])
    return elements["gm"] / admittance * second


def crossing(level, elements, load):
    """First frequency at which the gain falls through level, and 180 degrees plus the phase there."""
    magnitude = lambda x: abs(response(math.exp(x), elements, load)) - level
    grid = [math.log(10 ** (k / 100)) for k in range(901)]
    start = next(x for x, y in zip(grid, grid[1:]) if magnitude(y) < 0)
    frequency = math.exp(brentq(magnitude, start, start + math.log(10 ** 0.01), xtol=1e-12))
    return frequency, 180 + math.degrees(cmath.phase(response(frequency, elements, load)))


def peak_above(frequency, elements, load):
    """Largest gain above a frequency, on a grid of 10000 points a decade."""
    start = math.log10(frequency)
    return max(abs(response(10 ** (start + k / 1e4), elements, load)) for k in range(1, int((9 - start) * 1e4)))


def hand_values(case):
    """Every figure of a case from its elements."""
    elements = CASES[case]
    cin = elements["cin"]
    load = load_of(case, elements)
    reading_hz = 1.0 if case.startswith("ota_a1") else 10.0
    beta = None if case.startswith("ota_a1") else C2 / (C1 + C2 + cin)
    dc_gain = elements["gm"] * elements["ro"]
    ugf, margin = crossing(1.0, elements, load)
    # Each output sits half the output offset either side of the common-mode offset
    vos_out = elements.get("vos", 0.0) * dc_gain / (1 + dc_gain)
    vop = elements.get("vcm_offset", 0.0) + vos_out / 2
    von = elements.get("vcm_offset", 0.0) - vos_out / 2
    branch_outp, branch_outn = elements.get("branches", (200e-9, 200e-9))
    values = {
        "idd_ua": elements["supply"] + BIAS_SUPPLY_UA,
        "vop_mv": vop * 1e3,
        "von_mv": von * 1e3,
        "vocm_mv": (vop if abs(vop) >= abs(von) else von) * 1e3,
        "vos_mv": vos_out * 1e3,
        "branch_outp_na": branch_outp * 1e9,
        "branch_outn_na": branch_outn * 1e9,
        "branch_na": min(branch_outp, branch_outn) * 1e9,
        "cin_ff": cin * 1e15,
        "gain_db": 20 * math.log10(dc_gain),
        "ugf_hz": ugf,
        "pm_deg": margin,
        "inductor_ratio": 2 * math.pi * reading_hz * INDUCTOR / elements["ro"],
        "reading_db": 20 * math.log10(abs(response(reading_hz, elements, load))),
    }
    if beta is not None:
        values["loop_pm_deg"] = crossing(1 / beta, elements, load)[1]
        values["load_ff"] = load * 1e15
        values["beta"] = beta
    return values


# Tolerances of each figure against its hand value
TOLERANCE = {
    "idd_ua": dict(rel=1e-3), "vos_mv": dict(abs=1e-3),
    "vocm_mv": dict(abs=2e-3), "vop_mv": dict(abs=2e-3), "von_mv": dict(abs=2e-3),
    "branch_na": dict(rel=1e-3), "branch_outp_na": dict(rel=1e-3), "branch_outn_na": dict(rel=1e-3),
    "cin_ff": dict(rel=1e-3), "gain_db": dict(abs=0.2), "ugf_hz": dict(rel=0.02),
    "pm_deg": dict(abs=2.0), "loop_pm_deg": dict(abs=2.0),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_figures_against_hand_values(case, tmp_path):
    bench = bench_of(case)
    expected = hand_values(case)
    result, values = run_ota(bench, case, tmp_path)
    assert result.returncode == 0
    assert "error" not in output_of(result).lower()
    for name in [name for name in FIGURES[bench] if name in TOLERANCE]:
        assert name in values, f"{name} not printed"
        print(f"{name}: {values[name]:.6g}, hand {expected[name]:.6g}")
        assert values[name] == pytest.approx(expected[name], **TOLERANCE[name]), name


@pytest.mark.parametrize("case", sorted(CASES))
def test_inductor_ratio_against_hand_value(case, tmp_path):
    expected = hand_values(case)["inductor_ratio"]
    result, _ = run_ota(bench_of(case), case, tmp_path)
    match = re.search(r"the inductor is (\S+) times the output resistance", result.stdout)
    assert match, "no inductor ratio printed"
    print(f"inductor ratio {match.group(1)}, hand {expected:.6g}")
    assert float(match.group(1)) == pytest.approx(expected, rel=1e-3)


# A pole a decade or less above the reading lowers |A| there by more than the
# tolerance, so these cases tell the DC gain from the reading's magnitude
@pytest.mark.parametrize("case", ["ota_a1_low_pole.spice", "ota_a2_low_pole.spice"])
def test_gain_is_read_at_dc(case, tmp_path):
    expected = hand_values(case)
    print(f"|A| at the reading {expected['reading_db']:.3f} dB, DC {expected['gain_db']:.3f} dB")
    assert expected["gain_db"] - expected["reading_db"] > 0.4
    result, values = run_ota(bench_of(case), case, tmp_path)
    assert result.returncode == 0
    assert values["gain_db"] == pytest.approx(expected["gain_db"], abs=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: a pole and zero near the 1 Hz reading (0.9 and 1 Hz) "
                                       "move the DC gain reading by 0.46 dB, and one reading can't see them")
def test_gain_below_the_reading_is_not_seen(tmp_path):
    result, values = run_ota("ota1.sp", "ota_a1_doublet.spice", tmp_path)
    assert result.returncode == 0
    print(f"gain {values['gain_db']:.3f} dB, DC 90 dB")
    assert values["gain_db"] == pytest.approx(90.0, abs=0.2)


def test_loop_of_a2_uses_its_feedback_factor(tmp_path):
    case = "ota_a2_model.spice"
    expected = hand_values(case)
    print(f"hand margin {expected['pm_deg']:.3f} deg, loop {expected['loop_pm_deg']:.3f} deg, "
          f"load {expected['load_ff']:.4g} fF, beta {expected['beta']:.5g}")
    assert expected["loop_pm_deg"] - expected["pm_deg"] > 4
    result, values = run_ota("ota2.sp", case, tmp_path)
    match = re.search(r"Cin2 (\S+) fF, load (\S+) fF, feedback factor (\S+)", result.stdout)
    assert match, "no load printed"
    assert float(match.group(2)) == pytest.approx(expected["load_ff"], rel=1e-3)
    assert float(match.group(3)) == pytest.approx(expected["beta"], rel=1e-4)
    assert values["loop_pm_deg"] == pytest.approx(expected["loop_pm_deg"], abs=0.5)
    assert values["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.5)


# Each case offsets the output common mode against the sign of the input offset
@pytest.mark.parametrize("case, sign", [
    ("ota_a1_offset_plus.spice", 1),
    ("ota_a1_offset_minus.spice", -1),
    ("ota_a2_model.spice", -1),
])
def test_offset_keeps_its_sign(case, sign, tmp_path):
    result, values = run_ota(bench_of(case), case, tmp_path)
    assert result.returncode == 0
    print(f"vos {values['vos_mv']:.6g} mV, vocm {values['vocm_mv']:.6g} mV")
    assert values["vos_mv"] * sign > 0
    assert values["vocm_mv"] * sign < 0


# Hand value: 1 Mohm in series with INP, the case's only noise, gives
# 4kTR over 10 Hz to 10 kHz at 27 C on the differential input
@pytest.mark.parametrize("case", ["ota_a1_noise.spice", "ota_a2_noise.spice"])
def test_noise_of_a_resistor(case, tmp_path):
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * (10e3 - 10)) * 1e6
    result, values = run_ota(bench_of(case), case, tmp_path)
    assert result.returncode == 0
    print(f"noise {values['vn_uvrms']:.5g} uVrms, hand {expected:.5g} uVrms")
    assert values["vn_uvrms"] == pytest.approx(expected, rel=0.01)


# Cases that a bench must refuse with an ngspice error and no figure
REFUSED = [
    ("ota_a1_inductor_past.spice", "under 100 times the output resistance"),
    ("ota_a2_inductor_past.spice", "under 100 times the output resistance"),
    ("ota_a1_no_gain.spice", "does not fall through unity"),
    ("ota_a2_no_gain.spice", "does not fall through unity"),
    ("ota_a1_peak_past.spice", "rises through unity again"),
    ("ota_a2_peak_past.spice", "rises through unity again"),
    ("ota_a1_inverted.spice", "no positive in-phase part"),
    ("ota_a2_inverted.spice", "no positive in-phase part"),
    ("ota_a1_open_output.spice", "operating point could not be simulated"),
    ("ota_a2_open_output.spice", "operating point could not be simulated"),
    ("ota_a1_node_outside.spice", "nodes lie outside the rails"),
    ("ota_a2_node_outside.spice", "nodes lie outside the rails"),
    ("ota_a1_no_cascode.spice", "no NMOS cascode with its drain on OUTN"),
    ("ota_a1_no_cascode.spice", "the folded branch currents can't be read"),
    ("ota_a1_wrong_cell.spice", "unknown subckt"),
    ("ota_a2_wrong_cell.spice", "unknown subckt"),
    ("ota_a1_garbled.spice", "mismatch of .subckt"),
    ("ota_a2_garbled.spice", "mismatch of .subckt"),
]


# The peak cases lie either side of unity, and the inside ones must read
def test_peak_cases_lie_either_side_of_unity():
    for case, elements, inside in [(case, CASES[case], True) for case in CASES if "peak" in case] + \
            [(case, PAST[case], False) for case in PAST]:
        load = load_of(case, elements)
        ugf = crossing(1.0, elements, load)[0]
        peak = peak_above(3 * ugf, elements, load)
        print(f"{case}: first crossing {ugf:.4g} Hz, later peak {peak:.4f}")
        assert (peak < 0.96) if inside else (peak > 1.04)


@pytest.mark.xfail(strict=True, reason="listed miss: a resonance narrower than the sweep's 100 points a decade, "
                                       "between two points, peaks above unity unseen")
def test_narrow_peak_is_refused(tmp_path):
    result, values = run_ota("ota1.sp", "ota_a1_narrow_peak.spice", tmp_path)
    assert result.returncode != 0
    assert "rises through unity again" in output_of(result)


@pytest.mark.parametrize("case, message", REFUSED)
def test_refused_case_gives_no_figure(case, message, tmp_path):
    bench = bench_of(case)
    result, values = run_ota(bench, case, tmp_path)
    output = output_of(result)
    assert result.returncode != 0
    assert "error" in output.lower()
    assert message.lower() in output.lower()
    for name in FIGURES[bench]:
        assert name not in values, name
