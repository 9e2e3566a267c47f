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
