# Sizing relations against hand calculations and a nodal solution

import math
import os
import subprocess
import tempfile

import numpy as np
import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "sizing" / "bioamp.tcl"


def tcl(body):
    """Evaluate Tcl with the sizing script loaded."""
    code = f"source {{{SCRIPT}}}\n{body}\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(code)
    result = subprocess.run(["tclsh", script.name], capture_output=True, text=True, timeout=60)
    os.unlink(script.name)
    print(result.stdout, result.stderr)
    return result


def value(body):
    result = tcl(f"puts [{body}]")
    assert result.returncode == 0, result.stderr
    return float(result.stdout.split()[-1])


def test_midband_gain():
    assert value("sizing::gain_ideal 100e-15 1.25e-12 1.6e-12 100e-15") == pytest.approx(200.0)
    assert value("sizing::db 200") == pytest.approx(46.02, abs=0.005)


def test_gain_with_cf():
    # 1.6 pF / (8 fF + 0.5 fF) = 188.24, 45.49 dB
    assert value("sizing::gain 1.0 100e-15 1.25e-12 1.6e-12 100e-15 0.5e-15") == pytest.approx(188.235, rel=1e-4)


def test_a1_gain_floor():
    # 1.7 pF x 1.25 pF / (100 fF)^2 / (1/0.95 - 1) = 4037.5, 72.1 dB
    av1 = value("sizing::av1_floor 0.95 100e-15 1.25e-12 1.6e-12 100e-15 0")
    assert av1 == pytest.approx(4037.5, rel=1e-4)
    assert 20 * math.log10(av1) == pytest.approx(72.1, abs=0.05)


def test_alpha_inverts_the_floor():
    assert value("sizing::alpha 4037.5 100e-15 1.25e-12 1.6e-12 100e-15 0") == pytest.approx(0.95, rel=1e-6)


def test_high_pass_corner():
    # 1 / (2 pi x 1 Tohm x 8 fF) = 19.89 Hz
    assert value("sizing::f_hp 1e12 100e-15 1.25e-12 100e-15 0") == pytest.approx(19.894, rel=1e-3)


def test_nef_at_the_paper_figures():
    # 5.7 uV x sqrt(2 x 2 uA / (pi x 25.85 mV x 1.6568e-20 J x 8887 Hz)) = 3.297
    assert value("nef::nef 5.7e-6 2e-6 13 8900 300") == pytest.approx(3.297, abs=0.002)


def test_req_noise_against_its_integral():
    # 2 x 4kT / (Req (2 pi C3)^2) x (1/10 - 1/10k) at 343.15 K and 1 Tohm
    density = 4 * 1.380649e-23 * 343.15 / (1e12 * (2 * math.pi * 1.6e-12) ** 2)
    hand = math.sqrt(2 * density * (1 / 10 - 1 / 1e4))
    assert value("sizing::req_noise 1e12 1.6e-12 343.15 10 10000") == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(6.12e-6, rel=0.01)


def nodal_f_lp(gm, load, cin1, c1=100e-15, c2=1.25e-12, c3=1.6e-12, c4=100e-15):
    """Upper -3 dB corner of the block's differential half circuit, ideal A2."""
    req, rout, a2, cin2 = 1e13, 1e13, 1e6, 0.0

    def gain(f):
        s = 2j * math.pi * f
        # Unknowns: X, OUT, Y, V2 for a unit input; C4 ends on the other side's V2
        m = np.array([
            [-s * (c3 + c4 + cin1) - 1 / req, 1 / req, 0, -s * c4],
            [-gm + 1 / req, -1 / rout - s * (load + c1) - 1 / req, s * c1, 0],
            [0, s * c1, -s * (c1 + c2 + cin2), s * c2],
            [0, 0, a2, 1],
        ], dtype=complex)
        b = np.array([-s * c3, 0, 0, 0], dtype=complex)
        return abs(np.linalg.solve(m, b)[1])

    midband = gain(1e3)
    assert midband == pytest.approx(200, rel=0.02)
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > midband / math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


def test_low_pass_relation_against_nodal_solution():
    gm, load, cin1 = 10e-6, 1.05e-12, 0.5e-12
    total = load + 100e-15
    nodal = nodal_f_lp(gm, load, cin1)
    corrected = value(f"sizing::f_lp {gm} {total} 200 1.6e-12 100e-15 {cin1}")
    paper = value(f"sizing::f_lp_paper {gm} {total} 200")
    print(f"f_lp nodal {nodal:.0f} Hz, corrected {corrected:.0f} Hz, paper {paper:.0f} Hz")
    assert corrected == pytest.approx(nodal, rel=0.05)
    assert paper / nodal > 1.3


@pytest.mark.parametrize("items, expected", [
    ("{name a noise 2.0} {name b noise 1.0}", "b"),
    ("{name b noise 1.0} {name a noise 2.0}", "b"),
])
def test_least_in_both_orders(items, expected):
    result = tcl(f"puts [dict get [sizing::least {{{items}}} noise] name]")
    assert result.stdout.strip() == expected


@pytest.mark.parametrize("items, expected", [
    ("{corner fs_70 f_hp 19.0} {corner ss_0 f_hp 0.001}", "fs_70"),
    ("{corner ss_0 f_hp 0.001} {corner fs_70 f_hp 19.0}", "fs_70"),
])
def test_greatest_in_both_orders(items, expected):
    result = tcl(f"puts [dict get [sizing::greatest {{{items}}} f_hp] corner]")
    assert result.stdout.strip() == expected


def test_offset_cap_just_past_and_inside(tmp_path):
    # 199/2 um gives 0.8506 mV and is quieter; 200/2 um gives 0.8485 mV and must be chosen
    report = tmp_path / "sizing.rst"
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / "sizing_devices.txt"), str(report)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "200/2 um" in result.stdout
    assert "is generated by ``make sizing``" in report.read_text()


@pytest.mark.parametrize("body, message", [
    ("sizing::gain_ideal -100e-15 1.25e-12 1.6e-12 100e-15", "C1 must be positive"),
    ("sizing::av1_floor 1.0 100e-15 1.25e-12 1.6e-12 100e-15 0", "alpha must be under 1"),
    ("sizing::gain 1.2 100e-15 1.25e-12 1.6e-12 100e-15 0", "alpha must not exceed 1"),
    ("sizing::f_hp 0 100e-15 1.25e-12 100e-15 0", "Req must be positive"),
    ("sizing::f_lp 10e-6 1e-12 200 1.6e-12 100e-15 -1e-15", "Cin1 must not be negative"),
    ("sizing::read_devices /nonexistent/device.txt", "no device table"),
    ("nef::nef 5.7e-6 2e-6 8900 13 300", "band"),
])
def test_bad_inputs_fail(body, message):
    result = tcl(f"puts [{body}]")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("line", [
    "hot 200 2 0.3u 2.15 5.5e-06",
    "hot 200 2 0.3u 2.15 five 4.9e-13 1e-07 2.5e-08 3e-06",
    "warm 200 2 0.3u 2.05",
])
def test_garbled_device_table_fails(line, tmp_path):
    table = tmp_path / "device.txt"
    table.write_text((CASES / "sizing_devices.txt").read_text() + line + "\n")
    result = subprocess.run(["tclsh", str(SCRIPT), str(table), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "ERROR" in result.stderr


def test_missing_table_fails(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT), str(tmp_path / "absent.txt"), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert not (tmp_path / "out.rst").exists()
