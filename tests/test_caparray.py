# Array generator and schematic

import subprocess

import pytest

from conftest import ROOT, bad_cases, build_cell


def build(params, folder):
    return build_cell("caparray.tcl", "nap::caparray", "nap_caparray", params, folder)


@pytest.mark.parametrize("params, name", bad_cases("caparray_bad_params.txt"))
def test_bad_parameter_stops_the_build(params, name, tmp_path):
    print(f"build with {{{params}}}, expecting a stop on {name}")
    result = build(params, tmp_path)
    assert result.returncode != 0
    assert f"parameter '{name}'" in result.stderr
    assert not (tmp_path / "nap_caparray.gds").exists()


def test_other_sizes_build(tmp_path):
    result = build("C1 4 C2 24 C3 30 C4 4 w 5.2 l 5.2", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "nap_caparray.gds").stat().st_size > 0


def test_schematic_matches_its_generator(tmp_path):
    subprocess.run(["tclsh", str(ROOT / "netlist" / "caparray.tcl"), str(tmp_path / "out.spice")],
                   check=True, timeout=60)
    assert (tmp_path / "out.spice").read_text() == (ROOT / "netlist" / "nap_caparray.spice").read_text()


def test_schematic_unit_counts():
    lines = (ROOT / "netlist" / "nap_caparray.spice").read_text().splitlines()
    counts = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            counts[(fields[1], fields[2])] = counts.get((fields[1], fields[2]), 0) + 1
            assert "m=" not in line
    assert counts == {
        ("YP", "OUTP"): 2, ("YN", "OUTN"): 2, ("YP", "V2P"): 25, ("YN", "V2N"): 25,
        ("XP", "INP"): 32, ("XN", "INN"): 32, ("XP", "V2N"): 2, ("XN", "V2P"): 2,
    }
