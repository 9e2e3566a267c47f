# Pair, mirror and pseudo-resistor benches on ideal cells and on PDK devices

import pytest

from conftest import run_bench


def output_of(result):
    return result.stdout + result.stderr


# Hand values in pA and Tohm: R and Cf from the case's elements, I = V / R plus
# any B-source current. The inside and past cases lie either side of every limit.
PSEUDORES_HAND = {
    "pseudores_p_worse.spice": {
        "r_p_tohm": 1.0, "r_n_tohm": 2.0, "r_tohm": 1.0,
        "cf_p_ff": 0.3, "cf_n_ff": 0.2, "cf_ff": 0.3,
        "i_p_m1v_pa": -1.0, "i_p_m100mv_pa": -0.1, "i_p_100mv_pa": 0.1, "i_p_1v_pa": 1.0,
        "i_n_m1v_pa": -0.5, "i_n_m100mv_pa": -0.05, "i_n_100mv_pa": 0.05, "i_n_1v_pa": 0.5,
        "i_1v_min_pa": 0.5,
    },
    "pseudores_n_worse.spice": {
        "r_p_tohm": 2.0, "r_n_tohm": 1.0, "r_tohm": 1.0,
        "cf_p_ff": 0.2, "cf_n_ff": 0.3, "cf_ff": 0.3,
        "i_p_m1v_pa": -0.5, "i_p_m100mv_pa": -0.05, "i_p_100mv_pa": 0.05, "i_p_1v_pa": 0.5,
        "i_n_m1v_pa": -1.0, "i_n_m100mv_pa": -0.1, "i_n_100mv_pa": 0.1, "i_n_1v_pa": 1.0,
        "i_1v_min_pa": 0.5,
    },
    "pseudores_inside.spice": {
        "r_p_tohm": 0.21, "r_n_tohm": 9.0, "r_tohm": 0.21,
        "cf_p_ff": 0.49, "cf_n_ff": 0.1, "cf_ff": 0.49,
        "i_p_1v_pa": 4.7619, "i_n_m1v_pa": -0.11111, "i_n_1v_pa": 0.11111,
        "i_1v_min_pa": 0.11111,
    },
    "pseudores_past.spice": {
        "r_p_tohm": 0.19, "r_n_tohm": 11.0, "r_tohm": 0.19,
        "cf_p_ff": 0.51, "cf_n_ff": 0.1, "cf_ff": 0.51,
        "i_p_1v_pa": 5.2632, "i_n_m1v_pa": -0.090909, "i_n_1v_pa": 0.090909,
        "i_1v_min_pa": 0.090909,
    },
    "pseudores_p_weak_plus.spice": {
        "r_p_tohm": 12.5, "r_n_tohm": 8.0, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.5, "i_p_m100mv_pa": -0.008, "i_p_100mv_pa": 0.008, "i_p_1v_pa": 0.08,
        "i_n_m1v_pa": -0.125, "i_n_m100mv_pa": -0.0125, "i_n_100mv_pa": 0.0125, "i_n_1v_pa": 0.5,
        "i_1v_min_pa": 0.08,
    },
    "pseudores_p_weak_minus.spice": {
        "r_p_tohm": 12.5, "r_n_tohm": 8.0, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.08, "i_p_m100mv_pa": -0.008, "i_p_100mv_pa": 0.008, "i_p_1v_pa": 0.5,
        "i_n_m1v_pa": -0.5, "i_n_m100mv_pa": -0.0125, "i_n_100mv_pa": 0.0125, "i_n_1v_pa": 0.125,
        "i_1v_min_pa": 0.08,
    },
    "pseudores_n_weak_plus.spice": {
        "r_p_tohm": 8.0, "r_n_tohm": 12.5, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.125, "i_p_m100mv_pa": -0.0125, "i_p_100mv_pa": 0.0125, "i_p_1v_pa": 0.5,
        "i_n_m1v_pa": -0.5, "i_n_m100mv_pa": -0.008, "i_n_100mv_pa": 0.008, "i_n_1v_pa": 0.08,
        "i_1v_min_pa": 0.08,
    },
    "pseudores_n_weak_minus.spice": {
        "r_p_tohm": 8.0, "r_n_tohm": 12.5, "r_tohm": 8.0, "cf_ff": 0.0,
        "i_p_m1v_pa": -0.5, "i_p_m100mv_pa": -0.0125, "i_p_100mv_pa": 0.0125, "i_p_1v_pa": 0.125,
        "i_n_m1v_pa": -0.08, "i_n_m100mv_pa": -0.008, "i_n_100mv_pa": 0.008, "i_n_1v_pa": 0.5,
        "i_1v_min_pa": 0.08,
    },
}

# Values that the bench starts from and keeps when an element can't be read
PSEUDORES_UNREAD = {"r_tohm": 0.0, "cf_ff": 1e6, "i_1v_min_pa": 0.0}


@pytest.mark.parametrize("case", sorted(PSEUDORES_HAND))
def test_pseudores_against_hand_values(case, tmp_path):
    result, values = run_bench("pseudores.sp", case, tmp_path)
    assert result.returncode == 0
    for name, expected in PSEUDORES_HAND[case].items():
        assert name in values, f"{name} not printed"
        assert values[name] == pytest.approx(expected, rel=1e-3, abs=1e-9), name


# The element that is read keeps its own values; every worst-of figure fails
@pytest.mark.parametrize("case, read, unread", [
    ("pseudores_open.spice", "p", "n"),
    ("pseudores_p_open.spice", "n", "p"),
])
def test_open_pseudores_reads_as_failure(case, read, unread, tmp_path):
    result, values = run_bench("pseudores.sp", case, tmp_path)
    for name, start in PSEUDORES_UNREAD.items():
        print(f"{name}: {values.get(name, 'absent')}")
        assert values.get(name, start) == start, name
    assert values[f"r_{read}_tohm"] == pytest.approx(1.0, rel=1e-3)
    assert values[f"cf_{read}_ff"] == pytest.approx(0.3, rel=1e-3)
    assert f"the {unread.upper()} element passes no in-phase current" in output_of(result)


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
    ("pseudores.sp", "pseudores_wrong_cell.spice", ["r_tohm", "cf_ff", "i_1v_min_pa"]),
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
    ("pair_no_devices.spice", 0.0, 0.0, QUARTER),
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
