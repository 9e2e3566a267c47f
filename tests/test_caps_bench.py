# Caps bench on ideal arrays

import pytest

import conftest


def run_bench(case, tmp_path):
    return conftest.run_bench("caps.sp", case, tmp_path, options=None)


# Hand calculation: |(C3/C4)/16 - 1| and |(C2/C1)/12.5 - 1| from the case's values.
# Both errors of caps_p_inside lie just inside the 2 % limit, and both of
# caps_n_past just past it.
HAND = {
    "caps_p_inside.spice": {
        "c3p_ff": 1630.4, "c4p_ff": 100.0, "c3n_ff": 1616.0, "c4n_ff": 100.0,
        "c2p_ff": 1225.625, "c1p_ff": 100.0, "c2n_ff": 1256.25, "c1n_ff": 100.0,
        "c3_c4_err_p_pct": 1.9, "c3_c4_err_n_pct": 1.0,
        "c2_c1_err_p_pct": 1.95, "c2_c1_err_n_pct": 0.5,
        "c3_c4_err_pct": 1.9, "c2_c1_err_pct": 1.95,
    },
    "caps_n_past.spice": {
        "c3p_ff": 1584.0, "c4p_ff": 100.0, "c3n_ff": 1633.6, "c4n_ff": 100.0,
        "c2p_ff": 1255.0, "c1p_ff": 100.0, "c2n_ff": 1223.75, "c1n_ff": 100.0,
        "c3_c4_err_p_pct": 1.0, "c3_c4_err_n_pct": 2.1,
        "c2_c1_err_p_pct": 0.4, "c2_c1_err_n_pct": 2.1,
        "c3_c4_err_pct": 2.1, "c2_c1_err_pct": 2.1,
    },
}


@pytest.mark.parametrize("case", sorted(HAND))
def test_against_hand_calculation(case, tmp_path):
    print(f"caps bench on {case}")
    result, values = run_bench(case, tmp_path)
    assert result.returncode == 0
    for name, expected in HAND[case].items():
        assert name in values, f"{name} not printed"
        assert values[name] == pytest.approx(expected, rel=1e-4, abs=1e-6), name


# The bench starts every error at 1e6 % and keeps it when a capacitor reads zero
def test_missing_capacitor_reads_as_failure(tmp_path):
    result, values = run_bench("caps_no_c4p.spice", tmp_path)
    assert values["c3_c4_err_p_pct"] == 1e6
    assert values["c3_c4_err_pct"] == 1e6
    assert values["c2_c1_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_missing_array_gives_no_figure(tmp_path):
    result, values = run_bench("caps_wrong_cell.spice", tmp_path)
    output = result.stdout + result.stderr
    assert "c3_c4_err_pct" not in values
    assert "c2_c1_err_pct" not in values
    assert "error" in output.lower()
