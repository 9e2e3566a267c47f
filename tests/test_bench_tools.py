# Operating-point range check and folded-branch reading

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

OP_RANGE = ROOT / "bench" / "op_range.py"
OTA_BRANCH = ROOT / "bench" / "ota_branch.py"


def run_tool(script, *arguments):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def raw_values(path):
    lines = path.read_text().splitlines()
    names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:]]
    return dict(zip(names, values))


# Nodes 10 mV inside the window and currents far outside it pass
def test_range_inside(tmp_path):
    result = run_tool(OP_RANGE, CASES / "op_range_inside.raw", "vdd", tmp_path / "out.raw")
    assert result.returncode == 0
    values = raw_values(tmp_path / "out.raw")
    assert values["op_outside"] == 0
    assert values["op_low"] == pytest.approx(-0.49)
    assert values["op_high"] == pytest.approx(3.79)


# A node 10 mV past either end of the window is counted and named
@pytest.mark.parametrize("case, node", [
    ("op_range_high_past.raw", "xdut.high"),
    ("op_range_low_past.raw", "xdut.low"),
])
def test_range_past(case, node, tmp_path):
    result = run_tool(OP_RANGE, CASES / case, "vdd", tmp_path / "out.raw")
    assert result.returncode == 0
    assert raw_values(tmp_path / "out.raw")["op_outside"] == 1
    assert f"op_range: {node} =" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("op_range_garbled.raw", "values for 3 variables"),
    ("op_range_no_supply.raw", "no supply node"),
    ("op_range_missing.raw", "No such file"),
])
def test_range_refuses_input(case, message, tmp_path):
    result = run_tool(OP_RANGE, CASES / case, "vdd", tmp_path / "out.raw")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.raw").exists()


# Two devices in parallel on OUTP's pieces, one on OUTN's, and an NMOS on OUTN
# whose gate is not CN
@pytest.mark.parametrize("netlist", ["branch_pieces.spice", "branch_labels.spice"])
def test_branch_on_split_nets(netlist, tmp_path):
    result = run_tool(OTA_BRANCH, CASES / "branch_op.raw", CASES / netlist,
                      "nap_ota1", "xdut", tmp_path / "out.raw")
    assert result.returncode == 0
    values = raw_values(tmp_path / "out.raw")
    assert values["branch_outp"] == pytest.approx(200e-9)
    assert values["branch_outn"] == pytest.approx(180e-9)


@pytest.mark.parametrize("netlist, cell, message", [
    ("branch_pieces.spice", "nap_ota2", "no subcircuit nap_ota2"),
    ("ota_a1_no_cascode.spice", "nap_ota1", "no NMOS cascode with its drain on OUTN"),
    ("ota_a1_model.spice", "nap_ota1", "no current i(@m.xdut.xc2"),
    ("ota_a1_garbled.spice", "nap_ota1", "has no .ends"),
])
def test_branch_refuses_input(netlist, cell, message, tmp_path):
    result = run_tool(OTA_BRANCH, CASES / "branch_op.raw", CASES / netlist, cell, "xdut",
                      tmp_path / "out.raw")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.raw").exists()


def test_branch_refuses_garbled_raw(tmp_path):
    result = run_tool(OTA_BRANCH, CASES / "op_range_garbled.raw", CASES / "branch_pieces.spice",
                      "nap_ota1", "xdut", tmp_path / "out.raw")
    assert result.returncode != 0
    assert "values for 3 variables" in result.stderr
