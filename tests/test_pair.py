# Pair and ring generators, and the ring cells' connectivity

import subprocess

import pytest

from conftest import ROOT, bad_cases, build_cell, run_magic

EXTRACT = ROOT / "check" / "extract.tcl"


@pytest.mark.parametrize("params, name", bad_cases("pair_bad_params.txt"))
def test_bad_pair_parameter_stops_the_build(params, name, tmp_path):
    print(f"pair with {{{params}}}, expecting a stop on {name}")
    result = build_cell("pair.tcl", "nap::pair", "nap_pair", params, tmp_path)
    assert result.returncode != 0
    assert f"parameter '{name}'" in result.stderr
    assert not (tmp_path / "nap_pair.gds").exists()


@pytest.mark.parametrize("params, name", bad_cases("ring_bad_params.txt"))
def test_bad_ring_parameter_stops_the_build(params, name, tmp_path):
    print(f"ring with {{{params}}}, expecting a stop on {name}")
    result = build_cell("guardring.tcl", "nap::ringn", "nap_ringn", params, tmp_path)
    assert result.returncode != 0
    assert f"parameter '{name}'" in result.stderr
    assert not (tmp_path / "nap_ringn.gds").exists()


def test_other_pair_size_builds(tmp_path):
    result = build_cell("pair.tcl", "nap::pair", "nap_pair", "w 10 l 1 nf 4 units 6", tmp_path)
    assert result.returncode == 0, result.stderr


def pattern(units):
    script = ROOT / "layout" / "pair.tcl"
    code = f"namespace eval nap {{}}\nsource {{{script}}}\nputs [nap::pair_pattern {units}]\n"
    result = subprocess.run(["tclsh"], input=code, capture_output=True, text=True, timeout=30)
    return [row.split() for row in result.stdout.strip()[1:-1].split("} {")]


@pytest.mark.parametrize("units", [2, 4, 6, 8, 10])
def test_pattern_is_common_centroid_and_mirrored(units):
    row0, row1 = pattern(units)
    print(units, row0, row1)
    for kind in "AB":
        columns = [c for c, unit in enumerate(row0) if unit == kind] + \
                  [c for c, unit in enumerate(row1) if unit == kind]
        assert len(columns) == units
        assert sum(columns) / units == pytest.approx((units - 1) / 2)
        assert row0.count(kind) == units // 2
    swap = {"A": "B", "B": "A"}
    assert row0[::-1] == [swap[unit] for unit in row0]


# The ring cells hold no device, so signoff's lvs can't compare them; this stands in
@pytest.mark.parametrize("cell, net", [("nap_ringn", "VDD"), ("nap_ringp", "VSS")])
def test_ring_cell_is_one_net(cell, net, tmp_path):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    result = run_magic(EXTRACT, tmp_path, {"CHECK_GDS": str(gds), "CHECK_CELL": cell})
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / f"{cell}_flat.ext").read_text().splitlines()
    nodes = [line.split()[1].strip('"') for line in lines if line.startswith(("node ", "substrate "))]
    print(cell, nodes)
    assert not any(line.startswith("device") for line in lines)
    assert f'port "{net}"' in "\n".join(lines)
    if net == "VSS":
        assert nodes == ["VSS"]
    else:
        assert nodes == ["VDD", "VSUBS"]
