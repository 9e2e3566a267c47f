# Guard ring check

import pytest

from conftest import CASES, ROOT, run_magic

CHECK = ROOT / "check" / "guardring.tcl"
BUILD = CASES / "guardring_cases.tcl"


def build(case, folder):
    print(f"build guardring case {case} in {folder}")
    result = run_magic(BUILD, folder, {"CASE_ROOT": str(ROOT), "CASE_NAME": case})
    assert result.returncode == 0, result.stderr
    assert (folder / f"{case}.gds").is_file()


def check(folder, gds, cell, net="B"):
    env = {"CHECK_GDS": gds, "CHECK_CELL": cell}
    if net is not None:
        env["CHECK_NET"] = net
    print(f"check {gds} cell {cell} net {net or '(unset)'}")
    result = run_magic(CHECK, folder, env)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("case, code, reason", [
    ("good", 0, None),
    ("no_nring", 1, "innermost ring is not an n-tap ring"),
    ("gap", 1, "innermost ring is not an n-tap ring"),
    ("three_sides", 1, "ring has no contacts on its right side"),
    ("wrong_net", 1, "ring is on net VDD, not B"),
    ("p_inside", 1, "innermost ring is not an n-tap ring"),
    ("contacts_55", 0, None),
    ("contacts_45", 1, "contacts cover 45.0 % of the ring, under 50 %"),
])
def test_drawn_rings(case, code, reason, tmp_path):
    build(case, tmp_path)
    result = check(tmp_path, f"{case}.gds", case)
    assert result.returncode == code
    if code == 0:
        assert "guardring: PASS" in result.stdout
    else:
        assert "guardring: FAIL" in result.stdout
        assert f"guardring: {reason}" in result.stdout


def test_missing_layout_stops(tmp_path):
    result = check(tmp_path, "absent.gds", "good")
    assert result.returncode == 2
    assert "guardring: ERROR: no layout at absent.gds" in result.stderr


def test_unset_net_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("CHECK_NET", raising=False)
    build("good", tmp_path)
    result = check(tmp_path, "good.gds", "good", net=None)
    assert result.returncode == 2
    assert "guardring: ERROR: CHECK_NET is not set" in result.stderr


def test_cell_not_in_layout_stops(tmp_path):
    build("good", tmp_path)
    result = check(tmp_path, "good.gds", "other")
    assert result.returncode == 2
    assert "guardring: ERROR: cell other is not in good.gds" in result.stderr


def test_layout_without_transistors_stops(tmp_path):
    build("no_device", tmp_path)
    result = check(tmp_path, "no_device.gds", "no_device")
    assert result.returncode == 2
    assert "guardring: ERROR: no transistors in no_device" in result.stderr
