# Pair pattern and the ring cells' connectivity

import subprocess

import pytest

from conftest import ROOT, run_magic

EXTRACT = ROOT / "check" / "extract.tcl"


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
