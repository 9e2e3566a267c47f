# Centroid check

import subprocess

import pytest

from conftest import CASES, ROOT, run_magic

CHECK = ROOT / "check" / "symmetry.tcl"
EXTRACT = ROOT / "check" / "extract.tcl"


def symmetry(path, expect, limit="0.1"):
    result = subprocess.run(["tclsh", str(CHECK), "centre", str(path), limit, expect],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("case, code, failing", [
    ("symmetry_both_in.ext", 0, None),
    ("symmetry_a_in_b_out.ext", 1, "TB:BB"),
    ("symmetry_a_out_b_in.ext", 1, "TA:BA"),
])
def test_centroid_limit_in_both_orders(case, code, failing):
    result = symmetry(CASES / case, "TA:BA=2 TB:BB=2")
    assert result.returncode == code
    if failing:
        assert f"symmetry: {failing} centroid 0.1100 pitch" in result.stdout


def test_unit_count_must_match():
    result = symmetry(CASES / "symmetry_both_in.ext", "TA:BA=3 TB:BB=2")
    assert result.returncode == 1
    assert "TA:BA has 2 units, not 3" in result.stdout


def test_group_not_expected_fails():
    result = symmetry(CASES / "symmetry_both_in.ext", "TA:BA=2")
    assert result.returncode == 1
    assert "TB:BB has 2 units, not 0" in result.stdout


@pytest.mark.parametrize("edit", ["garble_device", "drop_scale", "no_devices"])
def test_garbled_extraction_fails(edit, tmp_path):
    lines = (CASES / "symmetry_both_in.ext").read_text().splitlines()
    if edit == "garble_device":
        lines[5] = lines[5].replace(" 100 ", " x1 ", 1)
    elif edit == "drop_scale":
        lines = [line for line in lines if not line.startswith("scale")]
    else:
        lines = [line for line in lines if not line.startswith("device")]
    path = tmp_path / "case.ext"
    path.write_text("\n".join(lines) + "\n")
    result = symmetry(path, "TA:BA=2 TB:BB=2")
    assert result.returncode == 2
    assert "ERROR" in result.stderr


def test_missing_file_fails(tmp_path):
    result = symmetry(tmp_path / "absent.ext", "TA:BA=2")
    assert result.returncode == 2


@pytest.mark.parametrize("expect, limit", [("TA:BA=two", "0.1"), ("", "0.1"), ("TA:BA=2", "-1")])
def test_bad_arguments_fail(expect, limit):
    result = symmetry(CASES / "symmetry_both_in.ext", expect, limit)
    assert result.returncode == 2


@pytest.mark.parametrize("shift, code", [(116, 0), (142, 1)])
def test_drawn_array_just_inside_and_outside(shift, code, tmp_path):
    print(f"drawn array, middle row moved by {shift} units of 5 nm")
    built = run_magic(CASES / "symmetry_row_shift.tcl", tmp_path,
                      {"CASE_ROOT": str(ROOT), "CASE_SHIFT": str(shift)})
    assert built.returncode == 0, built.stderr
    extracted = run_magic(EXTRACT, tmp_path,
                          {"CHECK_GDS": "row_shift.gds", "CHECK_CELL": "row_shift"})
    assert extracted.returncode == 0, extracted.stderr
    result = symmetry(tmp_path / "row_shift_flat.ext", "TA:BA=5")
    assert result.returncode == code


def test_extraction_of_missing_layout_fails(tmp_path):
    result = run_magic(EXTRACT, tmp_path, {"CHECK_GDS": "absent.gds", "CHECK_CELL": "absent"})
    assert result.returncode == 2
    assert "no layout" in result.stdout + result.stderr


def pair(path, source="S", limit="5"):
    result = subprocess.run(["tclsh", str(CHECK), "pair", str(path), source, limit],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("case, code", [
    ("symmetry_pair_in.ext", 0),
    ("symmetry_pair_out.ext", 1),
    ("symmetry_pair_out_swapped.ext", 1),
    ("symmetry_pair_count.ext", 1),
])
def test_pair_centroids_within_one_grid_step(case, code):
    assert pair(CASES / case).returncode == code


def test_pair_count_mismatch_is_named():
    result = pair(CASES / "symmetry_pair_count.ext")
    assert "D1 has 3 units and D2 has 2" in result.stdout


@pytest.mark.parametrize("case, source", [
    ("symmetry_pair_three.ext", "S"),
    ("symmetry_pair_in.ext", "D1"),
])
def test_pair_input_that_is_not_a_pair_fails(case, source):
    result = pair(CASES / case, source)
    assert result.returncode == 2


def test_pair_bad_limit_fails():
    assert pair(CASES / "symmetry_pair_in.ext", limit="-5").returncode == 2
