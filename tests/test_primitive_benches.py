# Mirror and pseudo-resistor benches on ideal cells and on PDK devices

import pytest

from conftest import run_bench


# Hand values: R from the resistor, Cf from the capacitor, I at 1 V = 1 V / R
@pytest.mark.parametrize("case", ["pseudores_p_worse.spice", "pseudores_n_worse.spice"])
def test_pseudores_worse_element_in_both_orders(case, tmp_path):
    result, values = run_bench("pseudores.sp", case, tmp_path)
    assert result.returncode == 0
    assert values["r_tohm"] == pytest.approx(1.0, rel=1e-3)
    assert values["cf_ff"] == pytest.approx(0.3, rel=1e-3)
    assert values["i_1v_min_pa"] == pytest.approx(0.5, rel=1e-3)
    worse, better = ("p", "n") if "p_worse" in case else ("n", "p")
    assert values[f"r_{worse}_tohm"] == pytest.approx(1.0, rel=1e-3)
    assert values[f"r_{better}_tohm"] == pytest.approx(2.0, rel=1e-3)
    assert values[f"cf_{better}_ff"] == pytest.approx(0.2, rel=1e-3)
    assert values[f"i_{worse}_1v_pa"] == pytest.approx(1.0, rel=1e-3)
    assert values[f"i_{worse}_m100mv_pa"] == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("case, inside", [("pseudores_inside.spice", True), ("pseudores_past.spice", False)])
def test_pseudores_limits(case, inside, tmp_path):
    result, values = run_bench("pseudores.sp", case, tmp_path)
    assert result.returncode == 0
    checks = [values["r_tohm"] >= 0.2, values["cf_ff"] <= 0.5, values["i_1v_min_pa"] >= 0.1]
    print(values["r_tohm"], values["cf_ff"], values["i_1v_min_pa"])
    assert all(checks) if inside else not any(checks)


def test_open_pseudores_does_not_pass(tmp_path):
    result, values = run_bench("pseudores.sp", "pseudores_open.spice", tmp_path)
    output = (result.stdout + result.stderr).lower()
    assert "error" in output or values.get("i_1v_min_pa", 0) < 0.1


@pytest.mark.parametrize("case, expected, inside", [
    ("mirror_inside.spice", 0.9, True),
    ("mirror_past.spice", 1.1, False),
    ("mirror_low_end.spice", 18.33, False),
    ("mirror_high_end.spice", 16.11, False),
])
def test_mirror_worst_error(case, expected, inside, tmp_path):
    result, values = run_bench("mirror.sp", case, tmp_path)
    assert result.returncode == 0
    assert values["ratio_err_pct"] == pytest.approx(expected, rel=2e-3)
    assert (values["ratio_err_pct"] <= 1.0) == inside


@pytest.mark.parametrize("case, expected", [
    ("mirror_n_inside.spice", 0.9),
    ("mirror_n_past.spice", 1.1),
    ("mirror_n_low_end.spice", 20.0),
    ("mirror_n_high_end.spice", 22.0),
])
def test_mirror_n_error(case, expected, tmp_path):
    result, values = run_bench("mirror_n.sp", case, tmp_path)
    assert result.returncode == 0
    assert values["ratio_err_pct"] == pytest.approx(expected, rel=2e-3)


def test_mirror_without_output_fails(tmp_path):
    result, values = run_bench("mirror.sp", "mirror_open.spice", tmp_path)
    assert values["ratio_err_pct"] == pytest.approx(100.0, abs=0.1)


def test_default_gmin_caps_the_pseudo_resistor(tmp_path):
    # The drawn element reads hundreds of Tohm at tt, 27 C with gmin at 1e-15 S,
    # and about 2 Tohm with ngspice's default of 1e-12 S (the plan quotes 1.5)
    (tmp_path / "low").mkdir()
    (tmp_path / "default").mkdir()
    low = run_bench("pseudores.sp", "pseudores_gate_middle.spice", tmp_path / "low", corner="tt")[1]
    default = run_bench("pseudores.sp", "pseudores_gate_middle.spice", tmp_path / "default",
                        options=None, corner="tt")[1]
    print(f"R with gmin 1e-15: {low['r_tohm']:.4g} Tohm, default: {default['r_tohm']:.4g} Tohm")
    assert low["r_tohm"] > 100
    assert 1.0 < default["r_tohm"] < 3.0


@pytest.mark.parametrize("case, recovers", [
    ("pseudores_gate_middle.spice", True),
    ("pseudores_gate_outer.spice", False),
])
def test_recovery_current_of_each_element(case, recovers, tmp_path):
    # The gate-to-outer element passes only a few aA at 1 V, which the project's
    # recovery row of 0.1 pA must refuse
    result, values = run_bench("pseudores.sp", case, tmp_path, corner="tt")
    assert result.returncode == 0
    print(f"{case}: {values['i_1v_min_pa']:.3g} pA at 1 V, Cf {values['cf_ff']:.3g} fF")
    assert (values["i_1v_min_pa"] >= 0.1) == recovers


# Hand values: equal currents need gate 2 at gate 1 plus the built-in offset
@pytest.mark.parametrize("case, expected", [("pair_offset_plus.spice", 1.0), ("pair_offset_minus.spice", -1.0)])
def test_pair_offset(case, expected, tmp_path):
    result, values = run_bench("pair.sp", case, tmp_path)
    assert result.returncode == 0
    assert values["vos_mv"] == pytest.approx(expected, abs=1e-3)
    assert values["id1_ua"] == pytest.approx(0.6, rel=1e-3)


def test_pair_with_an_open_device_stops(tmp_path):
    result, values = run_bench("pair.sp", "pair_open_device.spice", tmp_path)
    assert "vos_mv" not in values
    assert "error" in (result.stdout + result.stderr).lower()
