# Pair, mirror and pseudo-resistor benches on ideal cells and on PDK devices

import math
import re
import subprocess

import pytest

from conftest import ROOT, build_cell, run_bench


def output_of(result):
    return result.stdout + result.stderr


# Leakage of one drawn n-well into the substrate, from the PDK's ps2nw diode
# (tref 30 C) at the bench's 1.65 V. The model gives the sidewall no emission
# coefficient, so the sidewall takes the simulator's default of 1.
WELL_AREA_UM2 = 3.1104
WELL_PERIMETER_UM = 7.92


def well_leak_fa(temp_c=27.0, volts=1.65):
    kelvin = temp_c + 273.15
    ratio = kelvin / (30.0 + 273.15)
    thermal = 1.38064852e-23 * kelvin / 1.6021766208e-19

    def part(saturation, emission):
        scale = ratio ** (5.2 / emission) * math.exp((ratio - 1) * 1.17 / (emission * thermal))
        return saturation * scale * (1 - math.exp(-volts / (emission * thermal)))

    return (part(4.21e-18 * WELL_AREA_UM2, 1.0791) + part(4.94e-18 * WELL_PERIMETER_UM, 1.0)) * 1e15


LEAK_FA = well_leak_fa()
OFFSETS = {"250mv": 0.25, "m250mv": -0.25, "500mv": 0.5, "m500mv": -0.5}

# Bias current of the sensed copy: each element of a case draws 20 pA from VDD
BIAS_PA = 40.0


def linear_offsets(r_p, r_n, voltages=tuple(OFFSETS)):
    """Readings under offset and well offsets of two linear elements (Tohm).

    A linear element reads its own R at every offset, and the leakage (fA)
    sets leakage x R across it (mV).
    """
    values = {"well_leak_fa": LEAK_FA, "well_offset_p_mv": LEAK_FA * r_p,
              "well_offset_n_mv": LEAK_FA * r_n, "well_offset_mv": LEAK_FA * max(r_p, r_n)}
    for across in voltages:
        values[f"r_p_{across}_tohm"] = r_p
        values[f"r_n_{across}_tohm"] = r_n
    if "250mv" in voltages:
        values["r_250mv_tohm"] = min(r_p, r_n)
    if "500mv" in voltages:
        values["r_500mv_tohm"] = min(r_p, r_n)
    return values


# Hand values in pA and Tohm: R and Cf from the case's elements, I = V / R plus
# any B-source current. The inside and past cases lie either side of every limit.
# The weak cases have a knee at exactly 0.5 V, so only their 0.25 V readings are held.
PSEUDORES_HAND = {
    "pseudores_p_worse.spice": {
        "r_p_tohm": 1.0, "r_n_tohm": 2.0, "r_tohm": 1.0,
        "cf_p_ff": 0.3, "cf_n_ff": 0.2, "cf_ff": 0.3,
        "i_p_m1v_pa": -1.0, "i_p_m100mv_pa": -0.1, "i_p_100mv_pa": 0.1, "i_p_1v_pa": 1.0,
        "i_n_m1v_pa": -0.5, "i_n_m100mv_pa": -0.05, "i_n_100mv_pa": 0.05, "i_n_1v_pa": 0.5,
        "i_1v_min_pa": 0.5,
        **linear_offsets(1.0, 2.0),
    },
    "pseudores_n_worse.spice": {
        "r_p_tohm": 2.0, "r_n_tohm": 1.0, "r_tohm": 1.0,
        "cf_p_ff": 0.2, "cf_n_ff": 0.3, "cf_ff": 0.3,
        "i_p_m1v_pa": -0.5, "i_p_m100mv_pa": -0.05, "i_p_100mv_pa": 0.05, "i_p_1v_pa": 0.5,
        "i_n_m1v_pa": -1.0, "i_n_m100mv_pa": -0.1, "i_n_100mv_pa": 0.1, "i_n_1v_pa": 1.0,
        "i_1v_min_pa": 0.5,
        **linear_offsets(2.0, 1.0),
    },
    "pseudores_inside.spice": {
        "r_p_tohm": 0.21, "r_n_tohm": 9.0, "r_tohm": 0.21,
        "cf_p_ff": 0.49, "cf_n_ff": 0.1, "cf_ff": 0.49,
        "i_p_1v_pa": 4.7619, "i_n_m1v_pa": -0.11111, "i_n_1v_pa": 0.11111,
        "i_1v_min_pa": 0.11111,
        **linear_offsets(0.21, 9.0),
    },
    "pseudores_past.spice": {
        "r_p_tohm": 0.19, "r_n_tohm": 11.0, "r_tohm": 0.19,
        "cf_p_ff": 0.51, "cf_n_ff": 0.1, "cf_ff": 0.51,
        "i_p_1v_pa": 5.2632, "i_n_m1v_pa": -0.090909, "i_n_1v_pa": 0.090909,
        "i_1v_min_pa": 0.090909,
        **linear_offsets(0.19, 11.0),
    },
    "pseudores_p_weak_plus.spice": {
        "r_p_tohm": 12.5, "r_n_tohm": 8.0, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.5, "i_p_m100mv_pa": -0.008, "i_p_100mv_pa": 0.008, "i_p_1v_pa": 0.08,
        "i_n_m1v_pa": -0.125, "i_n_m100mv_pa": -0.0125, "i_n_100mv_pa": 0.0125, "i_n_1v_pa": 0.5,
        "i_1v_min_pa": 0.08,
        **linear_offsets(12.5, 8.0, ("250mv", "m250mv")),
    },
    "pseudores_p_weak_minus.spice": {
        "r_p_tohm": 12.5, "r_n_tohm": 8.0, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.08, "i_p_m100mv_pa": -0.008, "i_p_100mv_pa": 0.008, "i_p_1v_pa": 0.5,
        "i_n_m1v_pa": -0.5, "i_n_m100mv_pa": -0.0125, "i_n_100mv_pa": 0.0125, "i_n_1v_pa": 0.125,
        "i_1v_min_pa": 0.08,
        **linear_offsets(12.5, 8.0, ("250mv", "m250mv")),
    },
    "pseudores_n_weak_plus.spice": {
        "r_p_tohm": 8.0, "r_n_tohm": 12.5, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.125, "i_p_m100mv_pa": -0.0125, "i_p_100mv_pa": 0.0125, "i_p_1v_pa": 0.5,
        "i_n_m1v_pa": -0.5, "i_n_m100mv_pa": -0.008, "i_n_100mv_pa": 0.008, "i_n_1v_pa": 0.08,
        "i_1v_min_pa": 0.08,
        **linear_offsets(8.0, 12.5, ("250mv", "m250mv")),
    },
    "pseudores_n_weak_minus.spice": {
        "r_p_tohm": 8.0, "r_n_tohm": 12.5, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.5, "i_p_m100mv_pa": -0.0125, "i_p_100mv_pa": 0.0125, "i_p_1v_pa": 0.125,
        "i_n_m1v_pa": -0.08, "i_n_m100mv_pa": -0.008, "i_n_100mv_pa": 0.008, "i_n_1v_pa": 0.5,
        "i_1v_min_pa": 0.08,
        **linear_offsets(8.0, 12.5, ("250mv", "m250mv")),
    },
}

# Values that the bench starts from and keeps when an element can't be read
PSEUDORES_UNREAD = {"r_tohm": 0.0, "cf_ff": 1e6, "i_1v_min_pa": 0.0,
                    "r_250mv_tohm": 0.0, "r_500mv_tohm": 0.0, "well_offset_mv": 1e6}


def run_pseudores(case, folder, corner=None):
    return run_bench("pseudores.sp", case, folder, options="gmin=1e-18", corner=corner)


def check_hand_values(values, expected):
    for name, value in expected.items():
        assert name in values, f"{name} not printed"
        print(f"{name}: {values[name]:.6g}, hand {value:.6g}")
        assert values[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name


@pytest.mark.parametrize("case", sorted(PSEUDORES_HAND))
def test_pseudores_against_hand_values(case, tmp_path):
    result, values = run_pseudores(case, tmp_path)
    assert result.returncode == 0
    check_hand_values(values, {"bias_pa": BIAS_PA, **PSEUDORES_HAND[case]})


# Elements that draw no bias, or just under 1 pA, stop the bench with no figure,
# and the message gives the bias current
@pytest.mark.parametrize("case, bias", [
    ("pseudores_no_bias.spice", 0.0),
    ("pseudores_bias_past.spice", 0.99),
])
def test_pseudores_without_bias_gives_no_figure(case, bias, tmp_path):
    result, values = run_pseudores(case, tmp_path)
    output = output_of(result)
    assert result.returncode != 0
    assert "error" in output.lower()
    match = re.search(r"the elements draw (\S+) pA of bias current, so their bias is missing", output)
    assert match, "no message"
    assert float(match.group(1)) == pytest.approx(bias, abs=1e-6)
    assert values == {}, f"figures printed: {sorted(values)}"


# Just over 1 pA of bias, the bench reads the elements as usual
def test_pseudores_with_bias_just_inside(tmp_path):
    result, values = run_pseudores("pseudores_bias_inside.spice", tmp_path)
    assert result.returncode == 0
    assert "bias is missing" not in output_of(result)
    check_hand_values(values, {**PSEUDORES_HAND["pseudores_p_worse.spice"], "bias_pa": 1.01})


def cubic_values(p, n):
    """Hand values of two elements passing i = g0 v + k2 v^2 + k3 v^3 (pA, pS).

    The resistance under offset is the inverse slope there, and the well offset
    is where the current reaches the leakage, found by bisection.
    """
    values = {"well_leak_fa": LEAK_FA}
    ends = []
    for element, (g0, k2, k3) in (("p", p), ("n", n)):
        current = lambda v, g0=g0, k2=k2, k3=k3: g0 * v + k2 * v * v + k3 * v ** 3
        values[f"r_{element}_tohm"] = 1 / g0
        for across, volts in OFFSETS.items():
            values[f"r_{element}_{across}_tohm"] = 1 / (g0 + 2 * k2 * volts + 3 * k3 * volts ** 2)
        for name, volts in (("m1v", -1.0), ("m100mv", -0.1), ("100mv", 0.1), ("1v", 1.0)):
            values[f"i_{element}_{name}_pa"] = current(volts)
        ends += [abs(current(-1.0)), abs(current(1.0))]
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if current(middle) < LEAK_FA / 1000:
                low = middle
            else:
                high = middle
        values[f"well_offset_{element}_mv"] = middle * 1e3
    values["r_tohm"] = min(values["r_p_tohm"], values["r_n_tohm"])
    for across in ("250mv", "500mv"):
        values[f"r_{across}_tohm"] = min(values[f"r_{element}_{sign}{across}_tohm"]
                                         for element in "pn" for sign in ("", "m"))
    values["i_1v_min_pa"] = min(ends)
    values["well_offset_mv"] = max(values["well_offset_p_mv"], values["well_offset_n_mv"])
    return values


# Each element's conductance differs at each sign and voltage, and the lowest
# resistance under offset sits on the named element and sign (pS, pS/V, pS/V2).
# Both elements of an offset copy are driven together, so P and N differ by more
# than ten times the tolerance at every offset, in both orders, to show that each
# figure reads its own element.
STRONG, OTHER = (1.0, 0.4, 2.0), (0.8, -0.3, 1.0)
MIRRORED = {(1.0, 0.4, 2.0): (1.0, -0.4, 2.0), (0.8, -0.3, 1.0): (0.8, 0.3, 1.0)}


@pytest.mark.parametrize("case, p, n, lowest", [
    ("pseudores_offset_p_plus.spice", STRONG, OTHER, "p_"),
    ("pseudores_offset_p_minus.spice", MIRRORED[STRONG], MIRRORED[OTHER], "p_m"),
    ("pseudores_offset_n_plus.spice", OTHER, STRONG, "n_"),
    ("pseudores_offset_n_minus.spice", MIRRORED[OTHER], MIRRORED[STRONG], "n_m"),
])
def test_pseudores_under_offset(case, p, n, lowest, tmp_path):
    expected = cubic_values(p, n)
    for across in ("250mv", "500mv"):
        readings = [expected[f"r_{e}_{s}{across}_tohm"] for e in "pn" for s in ("", "m")]
        assert len(set(readings)) == 4
        assert expected[f"r_{across}_tohm"] == expected[f"r_{lowest}{across}_tohm"]
    for across in OFFSETS:
        ratio = expected[f"r_p_{across}_tohm"] / expected[f"r_n_{across}_tohm"]
        assert abs(ratio - 1) > 0.01, across
    result, values = run_pseudores(case, tmp_path)
    assert result.returncode == 0
    check_hand_values(values, {"bias_pa": BIAS_PA, **expected})


# A reading that can't be made leaves its figure failing, even with the other
# three read
def test_pseudores_unread_under_offset(tmp_path):
    result, values = run_pseudores("pseudores_p_flat_plus.spice", tmp_path)
    assert result.returncode == 0
    check_hand_values(values, {
        "bias_pa": BIAS_PA,
        "r_p_tohm": 1.0, "r_n_tohm": 2.0, "r_tohm": 1.0,
        "r_p_250mv_tohm": 0.0, "r_p_m250mv_tohm": 1.0, "r_n_250mv_tohm": 2.0, "r_n_m250mv_tohm": 2.0,
        "r_p_500mv_tohm": 0.0, "r_p_m500mv_tohm": 1.0, "r_n_500mv_tohm": 2.0, "r_n_m500mv_tohm": 2.0,
        "r_250mv_tohm": 0.0, "r_500mv_tohm": 0.0,
        "i_p_1v_pa": 0.2, "i_p_m1v_pa": -1.0, "i_1v_min_pa": 0.2,
        "well_offset_p_mv": LEAK_FA * 1.0, "well_offset_mv": LEAK_FA * 2.0,
    })
    output = output_of(result)
    assert "the p element passes no in-phase current at 250mv" in output
    assert "the p element passes no in-phase current at 500mv" in output
    assert "at m250mv" not in output and "at m500mv" not in output


# An operating point that does not converge stops the bench with no figure. The
# simulator's fallback, a 10 us transient, would settle this node at 10 mV.
def test_pseudores_without_an_operating_point_gives_no_figure(tmp_path):
    result, values = run_pseudores("pseudores_no_op.spice", tmp_path)
    output = output_of(result)
    assert result.returncode != 0
    assert "operating point could not be simulated" in output
    assert "Transient op" not in output
    for name in ("bias_pa", "r_tohm", "r_250mv_tohm", "r_500mv_tohm", "cf_ff", "i_1v_min_pa", "well_offset_mv"):
        assert name not in values, name


# The element that is read keeps its own values; every worst-of figure fails
@pytest.mark.parametrize("case, read, unread", [
    ("pseudores_open.spice", "p", "n"),
    ("pseudores_p_open.spice", "n", "p"),
])
def test_open_pseudores_reads_as_failure(case, read, unread, tmp_path):
    result, values = run_pseudores(case, tmp_path)
    assert values["bias_pa"] == pytest.approx(BIAS_PA, rel=1e-3)
    for name, start in PSEUDORES_UNREAD.items():
        print(f"{name}: {values.get(name, 'absent')}")
        assert values.get(name, start) == start, name
    assert values[f"r_{read}_tohm"] == pytest.approx(1.0, rel=1e-3)
    assert values[f"cf_{read}_ff"] == pytest.approx(0.3, rel=1e-3)
    for across in OFFSETS:
        assert values[f"r_{read}_{across}_tohm"] == pytest.approx(1.0, rel=1e-3)
        assert values[f"r_{unread}_{across}_tohm"] == 0.0
    assert values[f"well_offset_{read}_mv"] == pytest.approx(LEAK_FA, rel=1e-3)
    assert values[f"well_offset_{unread}_mv"] == 1e6
    output = output_of(result)
    assert f"the {unread.upper()} element passes no in-phase current" in output
    assert f"the {unread} element passes no in-phase current at 250mv" in output
    assert f"the {unread.upper()} element does not carry the well leakage within 1 V" in output


# Hand value: the leakage against a curved element, whose current the bench
# integrates from its conductance; N is linear at 1000 Tohm, so 1000 x leakage
def test_pseudores_well_offset_follows_the_element_current(tmp_path):
    result, values = run_pseudores("pseudores_well_cubic.spice", tmp_path)
    assert result.returncode == 0
    expected = cubic_values((5e-4, 0.0, 0.0433), (1e-3, 0.0, 0.0))
    linear = LEAK_FA / 5e-4
    print(f"P offset {values['well_offset_p_mv']:.4g} mV, hand {expected['well_offset_p_mv']:.4g} mV, "
          f"{linear:.4g} mV if it were linear")
    assert values["bias_pa"] == pytest.approx(BIAS_PA, rel=1e-3)
    assert values["well_leak_fa"] == pytest.approx(LEAK_FA, rel=1e-3)
    assert values["well_offset_p_mv"] == pytest.approx(expected["well_offset_p_mv"], rel=2e-3)
    assert values["well_offset_n_mv"] == pytest.approx(expected["well_offset_n_mv"], rel=1e-3)
    assert values["well_offset_mv"] == pytest.approx(expected["well_offset_p_mv"], rel=2e-3)


# Hand comparison on PDK devices: while the offset is small, it is about the
# leakage times the zero-bias resistance. The element's conductance rises with
# voltage, so the bench's offset lies a little under that product.
def test_pseudores_well_offset_against_leakage_times_resistance(tmp_path):
    result, values = run_pseudores("pseudores_gate_middle.spice", tmp_path, corner="tt")
    assert result.returncode == 0
    assert "error" not in output_of(result).lower()
    assert values["bias_pa"] == pytest.approx(BIAS_PA, rel=1e-3)
    assert values["well_leak_fa"] == pytest.approx(LEAK_FA, rel=1e-3)
    for element in "pn":
        hand = values["well_leak_fa"] * values[f"r_{element}_tohm"]
        offset = values[f"well_offset_{element}_mv"]
        print(f"{element}: {offset:.4g} mV, leakage x R = {hand:.4g} mV")
        assert 0.9 * hand < offset < hand


# The bench's diode must follow the drawn wells of the element units
def test_pseudores_well_diode_matches_drawn_wells(tmp_path):
    result = build_cell("pseudores.tcl", "nap::pseudores", "nap_pseudores", "", tmp_path)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "wells.py"
    script.write_text(
        "import pya\n"
        "layout = pya.Layout()\n"
        "layout.read(gds)\n"
        "region = pya.Region(layout.top_cell().begin_shapes_rec(layout.layer(64, 20))).merged()\n"
        "for polygon in region.each():\n"
        "    print(f'well {polygon.area() * layout.dbu ** 2:.6f} {polygon.perimeter() * layout.dbu:.6f}')\n")
    measured = subprocess.run(
        ["klayout", "-b", "-r", str(script), "-rd", f"gds={tmp_path / 'nap_pseudores.gds'}"],
        capture_output=True, text=True, timeout=120)
    print(measured.stdout, measured.stderr)
    assert measured.returncode == 0
    wells = [tuple(float(x) for x in line.split()[1:]) for line in measured.stdout.splitlines()
             if line.startswith("well ")]
    bench = (ROOT / "bench" / "pseudores.sp").read_text()
    assert f".param well_area = {WELL_AREA_UM2}" in bench
    assert f".param well_perimeter = {WELL_PERIMETER_UM}" in bench
    # The A and B wells of both elements are drawn alike, apart from the level
    # shift's and the bias sources' wells
    assert wells.count((WELL_AREA_UM2, WELL_PERIMETER_UM)) == 4


# Hand values: |I(OUT) / (ratio x 100 nA) - 1| at the worst point of the sweep
@pytest.mark.parametrize("case, expected", [
    ("mirror_inside.spice", 0.9),
    ("mirror_past.spice", 1.1),
    ("mirror_low_end.spice", 18.33),
    ("mirror_high_end.spice", 16.11),
    ("mirror_open.spice", 100.0),
])
def test_mirror_worst_error(case, expected, tmp_path):
    result, values = run_bench("mirror.sp", case, tmp_path)
    assert result.returncode == 0
    assert values["ratio_err_pct"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("case, expected", [
    ("mirror_n_inside.spice", 0.9),
    ("mirror_n_past.spice", 1.1),
    ("mirror_n_low_end.spice", 20.0),
    ("mirror_n_high_end.spice", 22.0),
    ("mirror_n_open.spice", 100.0),
])
def test_mirror_n_worst_error(case, expected, tmp_path):
    result, values = run_bench("mirror_n.sp", case, tmp_path)
    assert result.returncode == 0
    assert values["ratio_err_pct"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("bench, case, names", [
    ("pair.sp", "pair_wrong_cell.spice", ["vos_mv"]),
    ("mirror.sp", "mirror_wrong_cell.spice", ["ratio_err_pct"]),
    ("mirror_n.sp", "mirror_n_wrong_cell.spice", ["ratio_err_pct"]),
    ("pseudores.sp", "pseudores_wrong_cell.spice",
     ["bias_pa", "r_tohm", "cf_ff", "i_1v_min_pa", "r_250mv_tohm", "r_500mv_tohm", "well_offset_mv"]),
])
def test_missing_cell_gives_no_figure(bench, case, names, tmp_path):
    result, values = run_bench(bench, case, tmp_path)
    assert "error" in output_of(result).lower()
    for name in names:
        assert name not in values, name


def test_gmin_sets_the_pseudo_resistor_floor(tmp_path):
    # Each device's drain junction carries gmin, and the two junctions lie in
    # series across the element, so gmin G adds G / 2 in parallel with the
    # channel. The channel is read at 1e-18 S and the other two readings follow.
    readings = {}
    for gmin in ("1e-18", "1e-15", "1e-12"):
        (tmp_path / gmin).mkdir()
        values = run_bench("pseudores.sp", "pseudores_gate_middle.spice", tmp_path / gmin,
                           options=None if gmin == "1e-12" else f"gmin={gmin}", corner="tt")[1]
        readings[gmin] = values["r_tohm"]
        print(f"R with gmin {gmin} S: {readings[gmin]:.4g} Tohm")
    channel = 1 / readings["1e-18"] - 0.5e-18 * 1e12
    for gmin in ("1e-15", "1e-12"):
        expected = 1 / (channel + 0.5 * float(gmin) * 1e12)
        assert readings[gmin] == pytest.approx(expected, rel=0.01), gmin


def test_recovery_current_of_each_element(tmp_path):
    # The gate-to-outer element holds both devices at zero gate drive, so it
    # passes only the off current of one device, thousands of times less than
    # the drawn element with its gates on the middle node
    currents = {}
    for case in ("pseudores_gate_middle.spice", "pseudores_gate_outer.spice"):
        (tmp_path / case).mkdir()
        result, values = run_bench("pseudores.sp", case, tmp_path / case, corner="tt")
        assert result.returncode == 0
        currents[case] = values["i_1v_min_pa"]
        print(f"{case}: {values['i_1v_min_pa']:.3g} pA at 1 V, Cf {values['cf_ff']:.3g} fF")
    assert currents["pseudores_gate_outer.spice"] * 1000 < currents["pseudores_gate_middle.spice"]


# Hand values: equal currents need gate 2 at gate 1 plus the built-in offset,
# less the loop's residual, with the tail less any leak shared between the drains
@pytest.mark.parametrize("case, vos, id1, id2", [
    ("pair_offset_plus.spice", 1.0, 0.6, 0.6),
    ("pair_offset_minus.spice", -1.0, 0.6, 0.6),
    ("pair_offset_390mv.spice", 389.479, 0.5974, 0.6026),
    ("pair_leak_inside.spice", 1.0, 0.31, 0.31),
    ("pair_drains_swapped.spice", 1.0, 0.6, 0.6),
])
def test_pair_offset(case, vos, id1, id2, tmp_path):
    result, values = run_bench("pair.sp", case, tmp_path)
    assert result.returncode == 0
    assert "error" not in output_of(result).lower()
    assert values["vos_mv"] == pytest.approx(vos, abs=2e-3)
    assert values["id1_ua"] == pytest.approx(id1, abs=1e-4)
    assert values["id2_ua"] == pytest.approx(id2, abs=1e-4)


QUARTER = "a drain carries under a quarter of the tail"
BOUND = "the loop sits on its bound"


@pytest.mark.parametrize("case, id1, id2, says", [
    ("pair_ports_swapped.spice", 0.0, 0.0, QUARTER),
    ("pair_open_device.spice", 1.2, 0.0, QUARTER),
    ("pair_open_first.spice", 0.0, 1.2, QUARTER),
    ("pair_leak_past.spice", 0.29, 0.29, QUARTER),
    ("pair_offset_410mv.spice", 0.5971, 0.6029, BOUND),
])
def test_pair_stops_without_a_figure(case, id1, id2, says, tmp_path):
    result, values = run_bench("pair.sp", case, tmp_path)
    output = output_of(result)
    assert "vos_mv" not in values
    assert "error" in output.lower()
    assert values["id1_ua"] == pytest.approx(id1, abs=1e-4)
    assert values["id2_ua"] == pytest.approx(id2, abs=1e-4)
    assert says in output


# Cases with a node outside -0.5 V to VDD + 0.5 V, which must stop a bench at its
# operating point with no figure. With no device in the pair, the tail current
# holds S 1.2 kV over B through the 1 Gohm between them.
OUTSIDE = [
    ("pair.sp", "pair_op_outside.spice", 2, ["xdut.high = 10 V", "xdut.low = -1 V"]),
    ("pair.sp", "pair_no_devices.spice", 1, ["s = 1203.3 V"]),
    ("mirror.sp", "mirror_op_outside.spice", 2, ["xdut.high = 10 V", "xdut.low = -1 V"]),
    ("mirror_n.sp", "mirror_n_op_outside.spice", 2, ["xdut.high = 10 V", "xdut.low = -1 V"]),
    ("pseudores.sp", "pseudores_op_outside.spice", 16, ["xp.xdut.high = 10 V", "xw.low = -1 V"]),
]


@pytest.mark.parametrize("bench, case, count, nodes", OUTSIDE)
def test_node_outside_the_rails_gives_no_figure(bench, case, count, nodes, tmp_path):
    if bench == "pseudores.sp":
        result, values = run_pseudores(case, tmp_path)
    else:
        result, values = run_bench(bench, case, tmp_path)
    output = output_of(result)
    assert result.returncode != 0
    assert "error" in output.lower()
    assert f"op_check: {count} nodes lie outside the rails" in output
    for node in nodes:
        assert f"op_range: {node}," in output, node
    assert not values, f"figures printed: {sorted(values)}"
