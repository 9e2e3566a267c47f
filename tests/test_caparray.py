# Array schematic

import subprocess

from conftest import ROOT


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
