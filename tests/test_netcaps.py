# Summing-net capacitances read from an extracted netlist (bench/netcaps.py)

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "bench" / "netcaps.py"
CASES = ROOT / "tests" / "cases"


def run(case):
    return subprocess.run([sys.executable, str(SCRIPT), str(case)], capture_output=True, text=True, timeout=60)


def figures(case):
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    return {k: float(v) for k, v in (item.split("=") for item in result.stdout.split())}


def test_hand_values_p_side_larger():
    # XP: 1.5 + 0.25 + 0.04, XN: 1.2 + 0.2 + 0.01, YP: 3 + 1, YN: 3.5; the MIM unit is a device
    f = figures("netcaps_hand.spice")
    assert f["cxp_ff"] == pytest.approx(1.79)
    assert f["cxn_ff"] == pytest.approx(1.41)
    assert f["dcx_ff"] == pytest.approx(0.38)
    assert f["cyp_ff"] == pytest.approx(4.0)
    assert f["cyn_ff"] == pytest.approx(3.5)
    assert f["dcy_ff"] == pytest.approx(0.5)
    assert f["cf_outp_xp_ff"] == pytest.approx(0.25)
    assert f["cf_outn_xn_ff"] == pytest.approx(0.2)
    assert f["cf_outn_xp_ff"] == pytest.approx(0.04)
    assert f["cf_outp_xn_ff"] == pytest.approx(0.01)
    assert f["cf_max_ff"] == pytest.approx(0.25)


def test_hand_values_n_side_larger():
    # XP: 1.0 + 0.1 + 0.3, XN: 2.0 + 0.2 + 0.05, YN: 3.5 + 1; OUTN to XP is the largest coupling
    f = figures("netcaps_swapped.spice")
    assert f["cxp_ff"] == pytest.approx(1.4)
    assert f["cxn_ff"] == pytest.approx(2.25)
    assert f["dcx_ff"] == pytest.approx(0.85)
    assert f["dcy_ff"] == pytest.approx(0.5)
    assert f["cf_max_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("case, message", [
    ("netcaps_no_value.spice", "needs two nets and a value"),
    ("netcaps_bad_scale.spice", "unknown scale"),
    ("netcaps_open_yn.spice", "no capacitance on yn"),
    ("netcaps_missing.spice", "No such file"),
])
def test_bad_input_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
