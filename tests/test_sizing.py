# Sizing relations against hand calculations and a nodal solution

import math
import os
import subprocess
import tempfile

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, kit_library, run_ngspice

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


def test_nef_over_the_paper_noise_band():
    # The same over 10 Hz to 10 kHz, 9990 Hz: 3.297 x sqrt(8887 / 9990) = 3.109
    assert value("nef::nef 5.7e-6 2e-6 10 10000 300") == pytest.approx(3.109, abs=0.002)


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
    ("sizing::positive Req Inf", "not a finite number"),
    ("sizing::not_negative Cf NaN", "not a finite number"),
    ("sizing::f_hp 1e400 100e-15 1.25e-12 100e-15 0", "not a finite number"),
    ("nef::nef inf 2e-6 13 8900 300", "not a finite number"),
    ("nef::nef 5.7e-6 2e-6 13 nan 300", "not a finite number"),
    ("sizing::raise 1e-6 2e-6", "exceeds its sum"),
])
def test_bad_inputs_fail(body, message):
    result = tcl(f"puts [{body}]")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("line", [
    "hot 200 2 0.3u 2.15 5.5e-06",
    "hot 200 2 0.3u 2.15 five 4.9e-13 1e-07 2.5e-08 3e-06",
    "warm 200 2 0.3u 2.05",
    "hot 200 2 0.3u 2.15 5.5e-06 4.9e-13 1e-07 2.5e-08 1e400",
    "hot 200 2 0.3u 2.15 0x10 4.9e-13 1e-07 2.5e-08 3e-06",
    "cold sat pfet 4 4 0.1u 1.1",
    "cold sat xfet 4 4 0.1u 1.1 0.1",
    "cold sat nfet 4 4 0.1u 0.8 -inf",
    "hot ff 200 2 0.3u",
    "cold ff 200 2 0.3u 3.0e-12 4.0e-12",
    "hot ff 200 2 0.3u 3.0e-12x",
    "cold ff 200 2 0.3u nan",
    "hot ff 200 2 0.3u inf",
    "hot ff 200 2 0.3u -3.0e-12",
    "warm ff 200 2 0.3u 3.0e-12",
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


# Non-finite numbers in the device table

@pytest.mark.parametrize("text, expected", [
    ("2.19815", 2.19815),
    ("1.15146E-07", 1.15146e-07),
    ("0.3u", 0.3e-6),
    ("-4k", -4000.0),
    ("inf", None),
    ("-Inf", None),
    ("nan", None),
    ("1e400", None),
    ("1e400u", None),
    ("0x10", None),
    ("infk", None),
])
def test_spice_number(text, expected):
    result = tcl(f'set number [sizing::spice_number {text}]\nputs "<$number>"')
    assert result.returncode == 0, result.stderr
    printed = result.stdout.strip().strip("<>")
    if expected is None:
        assert printed == ""
    else:
        assert float(printed) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("case, word", [
    ("sizing_inf.txt", "inf"),
    ("sizing_nan.txt", "nan"),
])
def test_non_finite_table_fails(case, word, tmp_path):
    report = tmp_path / "sizing.rst"
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / case), str(report)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert f"'{word}' is not a finite number" in result.stderr
    assert "uVrms" not in result.stdout
    assert not report.exists()


# Front-end noise against a hand sum

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HOT = 343.15
WIDTH = 10000.0 - 10.0

A1_PAIR = {"id": 0.6e-6, "gm": 11e-6, "device_noise": 3.0e-6, "cin": 0.5e-12}
A2_PAIR = {"id": 0.12e-6, "gm": 2.0e-6, "device_noise": 10e-6, "cin": 0.02e-12}


def tcl_dict(values):
    return "{" + " ".join(f"{key} {number!r}" for key, number in values.items()) + "}"


def a1_power(pair):
    """A1 input noise power, term by term."""
    id1, gm1, vn1 = pair["id"], pair["gm"], pair["device_noise"]
    pair_term = 2 * vn1 ** 2                                                    # two input devices
    sinks = 2 * 4 * BOLTZMANN * HOT * (1.1 * id1) / 0.5 * WIDTH / gm1 ** 2    # two sinks, 0.5 V degeneration
    loads = 2 * 2 * CHARGE * (0.1 * id1) * WIDTH / gm1 ** 2                   # two folded loads, shot noise
    return pair_term + sinks + loads


def a2_mirror_power(a2):
    """A2 input noise power of its plain sinks and folded loads."""
    id2, gm2 = a2["id"], a2["gm"]
    sinks = 2 * 2 * CHARGE * (1.1 * id2) * WIDTH / gm2 ** 2
    loads = 2 * 2 * CHARGE * (0.1 * id2) * WIDTH / gm2 ** 2
    return sinks + loads


def gain1(cin1):
    return (1.6e-12 + 100e-15 + cin1) / 1.6e-12


def gain2(cin2):
    return (100e-15 + 1.25e-12 + cin2) * 100e-15 / (1.25e-12 * 1.6e-12)


def test_front_noise_against_hand_sum():
    # A1: 2 x (3 uV)^2 = 18.00e-12, sinks 4.131e-12, loads 3.175e-12 V^2, so Vn1 = 5.030 uVrms
    # A2: 2 x (10 uV)^2 = 200.0e-12, sinks 211.3e-12, loads 19.21e-12 V^2, so Vn2 = 20.75 uVrms
    # Gains 2.2 / 1.6 = 1.375 and 1.37 x 0.1 / 2.0 = 0.0685, total 7.061 uVrms
    vn1 = math.sqrt(a1_power(A1_PAIR))
    vn2 = math.sqrt(2 * A2_PAIR["device_noise"] ** 2 + a2_mirror_power(A2_PAIR))
    hand = math.sqrt((gain1(0.5e-12) * vn1) ** 2 + (gain2(0.02e-12) * vn2) ** 2)
    assert vn1 == pytest.approx(5.030e-6, rel=1e-3)
    assert vn2 == pytest.approx(20.75e-6, rel=1e-3)
    assert hand == pytest.approx(7.061e-6, rel=1e-3)

    result = tcl(f"set noise [sizing::front_noise {tcl_dict(A1_PAIR)} {tcl_dict(A2_PAIR)}]\n"
                 "foreach key {a1 a2 gain1 gain2 total raise} {puts \"$key [dict get $noise $key]\"}")
    assert result.returncode == 0, result.stderr
    printed = dict((line.split()[0], float(line.split()[1])) for line in result.stdout.splitlines())
    assert printed["a1"] == pytest.approx(vn1, rel=1e-9)
    assert printed["a2"] == pytest.approx(vn2, rel=1e-9)
    assert printed["gain1"] == pytest.approx(1.375, rel=1e-9)
    assert printed["gain2"] == pytest.approx(0.0685, rel=1e-9)
    assert printed["total"] == pytest.approx(hand, rel=1e-9)

    # The A2 pair's own term, 0.0685 x sqrt(2) x 10 uV, raises the total by 0.0668 uVrms
    term = gain2(0.02e-12) * math.sqrt(2) * A2_PAIR["device_noise"]
    assert printed["raise"] == pytest.approx(hand - math.sqrt(hand ** 2 - term ** 2), rel=1e-9)
    assert printed["raise"] == pytest.approx(0.0668e-6, rel=2e-3)


@pytest.mark.parametrize("cin", ["0", "0.2", "0.5"])
def test_noise_gain2_against_equation_10(cin):
    # C2 = C3 = 10 C1 = 10 C4 and Cin1 = Cin2: the A2 term is 1/100 of the A1 term in power
    ratio = value(f"expr {{[sizing::noise_gain2 0.1 1.0 1.0 0.1 {cin}] / [sizing::noise_gain1 1.0 0.1 {cin}]}}")
    assert ratio ** 2 == pytest.approx(0.01, rel=1e-9)


def test_noise_gain2_at_the_design_capacitors():
    # (100 fF + 1.25 pF + 0.2 pF) x 100 fF / (1.25 pF x 1.6 pF) = 0.0775
    assert value("sizing::noise_gain2 100e-15 1.25e-12 1.6e-12 100e-15 0.2e-12") == pytest.approx(0.0775, rel=1e-9)


# Choice of the A2 pair

def fitting_noise(cin, gm, rise):
    """Device noise of an A2 candidate whose pair raises the front end by exactly rise."""
    a2 = {"id": 0.12e-6, "gm": gm, "cin": cin}
    base = math.sqrt(gain1(A1_PAIR["cin"]) ** 2 * a1_power(A1_PAIR) + gain2(cin) ** 2 * a2_mirror_power(a2))
    term = math.sqrt((base + rise) ** 2 - base ** 2)
    return term / (gain2(cin) * math.sqrt(2))


def a2_candidate(name, cin, gm, rise, substrate=1e-5):
    values = {"id": 0.12e-6, "gm": gm, "cin": cin, "device_noise": fitting_noise(cin, gm, rise),
              "substrate": substrate}
    return "{w " + name + " l 2 substrate_corner ff_0 " + tcl_dict(values)[1:]


def chosen_a2(candidates):
    result = tcl(f"set a2 [sizing::choose_a2 {tcl_dict(A1_PAIR)} {{{' '.join(candidates)}}}]\n"
                 "puts [expr {$a2 eq {} ? {none} : [dict get $a2 w]}]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("order", [0, 1])
def test_a2_least_cin_in_both_orders(order):
    candidates = [a2_candidate("5", 0.014e-12, 1.9e-6, 0.05e-6), a2_candidate("25", 0.063e-12, 2.1e-6, 0.03e-6)]
    assert chosen_a2(candidates if order == 0 else candidates[::-1]) == "5"


@pytest.mark.parametrize("rise, expected", [
    (0.1001e-6, "25"),
    (0.0999e-6, "5"),
])
def test_a2_rise_just_past_and_inside(rise, expected):
    candidates = [a2_candidate("5", 0.014e-12, 1.9e-6, rise), a2_candidate("25", 0.063e-12, 2.1e-6, 0.03e-6)]
    assert chosen_a2(candidates) == expected


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("substrate, expected", [
    (0.010001, "25"),
    (0.009999, "5"),
])
def test_a2_substrate_screen_just_past_and_inside(substrate, expected, order):
    candidates = [a2_candidate("5", 0.014e-12, 1.9e-6, 0.05e-6, substrate),
                  a2_candidate("25", 0.063e-12, 2.1e-6, 0.03e-6)]
    assert chosen_a2(candidates if order == 0 else candidates[::-1]) == expected


def test_a2_none_fits():
    candidates = [a2_candidate("2", 0.006e-12, 1.7e-6, 0.13e-6), a2_candidate("5", 0.014e-12, 1.9e-6, 0.11e-6)]
    assert chosen_a2(candidates) == "none"


# Quarter-width fault note against the 10 uVrms row

@pytest.mark.parametrize("design, fault, expected", [
    ("6.45e-6", "6.71e-6", "both under the 10 uVrms row, so the row catches the fault only with a Req term from 7.41 to 7.64 uVrms"),
    ("9.0e-6", "10.0001e-6", "over the 10 uVrms row, so the row catches the fault"),
    ("9.0e-6", "9.9999e-6", "both under the 10 uVrms row, so the row catches the fault only with a Req term from 0.04 to 4.36 uVrms"),
    ("6.71e-6", "6.45e-6", "no noisier than the design, so the row can't catch it"),
    ("10.0001e-6", "11e-6", "the design is over the 10 uVrms row as well"),
])
def test_fault_note(design, fault, expected):
    # sqrt(10^2 - 6.71^2) = 7.41 and sqrt(10^2 - 6.45^2) = 7.64; sqrt(10^2 - 9.9999^2) = 0.045 and sqrt(10^2 - 9^2) = 4.36
    result = tcl(f"puts [sizing::fault_note {design} {fault} 10e-6]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected


# A2 unity-gain crossing against a nodal solution of its feedback network

def nodal_a2_crossing(gm, cin2, load=1e-12, c1=100e-15, c2=1.25e-12, c4=100e-15):
    """Frequency where the loop gain of A2, broken at its input, falls to one."""

    def loop_gain(f):
        s = 2j * math.pi * f
        # Unknowns: output V and summing node Y for a unit gate voltage; C1 ends on A1's output, held
        m = np.array([
            [s * (load + c4) + s * c2, -s * c2],
            [-s * c2, s * (c1 + cin2) + s * c2],
        ], dtype=complex)
        b = np.array([-gm, 0], dtype=complex)
        return abs(np.linalg.solve(m, b)[1])

    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if loop_gain(middle) > 1:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("gm, cin2", [(1.91e-6, 0.014e-12), (3.03e-6, 0.491e-12)])
def test_a2_crossing_against_nodal_solution(gm, cin2):
    nodal = nodal_a2_crossing(gm, cin2)
    crossing = value(f"dict get [sizing::a2_crossing {gm} {cin2}] crossing")
    print(f"A2 crossing nodal {nodal / 1e3:.1f} kHz, script {crossing / 1e3:.1f} kHz")
    assert crossing == pytest.approx(nodal, rel=1e-3)


def test_a2_crossing_by_hand():
    # C2 in series with C1 + Cin2: 1.25 x 0.591 / 1.841 = 0.401 pF; load 1.501 pF; beta 1.25 / 1.841 = 0.679
    # 0.679 x 3.03 uS / (2 pi x 1.501 pF) = 218 kHz, where the load without the series term gave 298 kHz
    loop = tcl("set loop [sizing::a2_crossing 3.03e-6 0.491e-12]\n"
               "foreach key {beta series load crossing} {puts \"$key [dict get $loop $key]\"}")
    printed = dict((line.split()[0], float(line.split()[1])) for line in loop.stdout.splitlines())
    assert printed["series"] == pytest.approx(0.4013e-12, rel=1e-3)
    assert printed["load"] == pytest.approx(1.5013e-12, rel=1e-3)
    assert printed["beta"] == pytest.approx(0.6790, rel=1e-3)
    assert printed["crossing"] == pytest.approx(218.1e3, rel=2e-3)


# Saturation rows

def table_without(pattern, tmp_path, extra=""):
    lines = [line for line in (CASES / "sizing_devices.txt").read_text().splitlines() if pattern not in line]
    table = tmp_path / "device.txt"
    table.write_text("\n".join(lines) + "\n" + extra)
    return table


@pytest.mark.parametrize("pattern, extra, message", [
    ("cold sat", "", "no saturation rows for pfet 4/4 um"),
    ("cold sat nfet", "", "no saturation rows for nfet 4/4 um"),
    ("cold sat pfet 4 4 0.8u", "cold sat pfet 4 4 0.08u 1.10 0.10\n", "outside its saturation rows"),
])
def test_missing_saturation_rows_fail(pattern, extra, message, tmp_path):
    table = table_without(pattern, tmp_path, extra)
    result = subprocess.run(["tclsh", str(SCRIPT), str(table), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "out.rst").exists()


# Substrate-current screen at ff

CURRENTS = ("0.1u", "0.3u", "1.2u")


def screen_table(tmp_path, ratios, reverse=False):
    """The screen case with ff rows of isub = ratio x current for each candidate and corner."""
    lines = (CASES / "sizing_screen.txt").read_text().splitlines()
    blocks = []
    for width in ("200", "210"):
        block = [line for line in lines if line.split()[1:3] == [width, "2"]]
        hot, cold = ratios[width]
        rows = {kind: [f"{kind} ff {width} 2 {current} {ratio * float(current[:-1]) * 1e-6:.10g}"
                       for current in CURRENTS]
                for kind, ratio in (("hot", hot), ("cold", cold))}
        block += rows["cold"] + rows["hot"] if reverse else rows["hot"] + rows["cold"]
        blocks.append(block)
    if reverse:
        blocks.reverse()
    table = tmp_path / "device.txt"
    table.write_text("\n".join(sum(blocks, []) + [line for line in lines if " sat " in line]) + "\n")
    return table


def run_sizing(table, tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT), str(table), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def chosen_pair(stdout):
    line = next(line for line in stdout.splitlines() if line.strip().startswith("Input pair, W/L"))
    return line.split()[3]


PAST, INSIDE, LOW = 0.010001, 0.009999, 0.005


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("ratios, expected", [
    ({"210": (PAST, PAST), "200": (INSIDE, INSIDE)}, "200/2"),
    ({"210": (INSIDE, INSIDE), "200": (PAST, PAST)}, "210/2"),
    ({"210": (PAST, LOW), "200": (LOW, LOW)}, "200/2"),
    ({"210": (LOW, PAST), "200": (LOW, LOW)}, "200/2"),
    ({"210": (INSIDE, LOW), "200": (LOW, LOW)}, "210/2"),
    ({"210": (LOW, INSIDE), "200": (LOW, LOW)}, "210/2"),
])
def test_substrate_screen_just_past_and_inside(ratios, expected, reverse, tmp_path):
    # 210/2 is the quieter candidate and both meet the 0.85 mV offset cap
    result = run_sizing(screen_table(tmp_path, ratios, reverse), tmp_path)
    assert result.returncode == 0
    assert chosen_pair(result.stdout) == expected


def test_substrate_screen_rejects_every_candidate(tmp_path):
    result = run_sizing(screen_table(tmp_path, {"210": (PAST, LOW), "200": (LOW, PAST)}), tmp_path)
    assert result.returncode == 2
    assert "the substrate-current screen" in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_substrate_screen_is_printed(tmp_path):
    ratios = {"210": (PAST, LOW), "200": (LOW, INSIDE)}
    result = run_sizing(screen_table(tmp_path, ratios), tmp_path)
    assert result.returncode == 0
    report = (tmp_path / "out.rst").read_text()
    assert "     - 1 at ff_70, over 1 %" in report
    assert "     - 1 at ff_0\n" in report
    assert "isub at ff, Vsd = 1.6 V, at most 1 % of Id" in result.stdout


@pytest.mark.parametrize("rows, expected", [
    ("{hot 0.1e-6 2e-9} {hot 1e-6 2e-8} {cold 0.1e-6 1e-9} {cold 1e-6 1e-8}", "ff_70 0.02"),
    ("{cold 0.1e-6 2e-9} {cold 1e-6 2e-8} {hot 0.1e-6 1e-9} {hot 1e-6 1e-8}", "ff_0 0.02"),
    ("{hot 0.1e-6 1e-9} {hot 1e-6 1e-8} {cold 0.1e-6 2e-9} {cold 1e-6 2e-8}", "ff_0 0.02"),
    ("{cold 0.1e-6 1e-9} {cold 1e-6 1e-8} {hot 0.1e-6 2e-9} {hot 1e-6 2e-8}", "ff_70 0.02"),
])
def test_screen_takes_the_worse_corner(rows, expected):
    result = tcl(f"set screen [sizing::screen [dict create 100,4 {{{rows}}}] 100 4 0.55e-6]\n"
                 "puts \"[dict get $screen substrate_corner] [dict get $screen substrate]\"")
    assert result.returncode == 0, result.stderr
    corner, ratio = result.stdout.split()
    assert f"{corner} {float(ratio):.6g}" == expected


@pytest.mark.parametrize("edit, message", [
    ("no_ff", "too few hot substrate-current rows at ff for 199/2 um"),
    ("no_hot_200", "too few hot substrate-current rows at ff for 200/2 um"),
    ("no_cold_200", "too few cold substrate-current rows at ff for 200/2 um"),
    ("one_cold_200", "too few cold substrate-current rows at ff for 200/2 um"),
    ("orphan", "substrate-current rows for 300/2 um but no candidate rows"),
    ("short_range", "lies outside its substrate-current rows at ff_70"),
])
def test_missing_substrate_rows_fail(edit, message, tmp_path):
    lines = (CASES / "sizing_devices.txt").read_text().splitlines()
    drop = {
        "no_ff": lambda line: " ff " in line,
        "no_hot_200": lambda line: line.startswith("hot ff 200 "),
        "no_cold_200": lambda line: line.startswith("cold ff 200 "),
        "one_cold_200": lambda line: line.startswith("cold ff 200 ") and " 0.1u " not in line,
        "orphan": lambda line: False,
        "short_range": lambda line: line.startswith(("hot ff 200 2 1.2u", "hot ff 199 2 1.2u")),
    }[edit]
    lines = [line for line in lines if not drop(line)]
    if edit == "orphan":
        lines += ["hot ff 300 2 0.1u 1e-12", "hot ff 300 2 0.3u 3e-12"]
    table = tmp_path / "device.txt"
    table.write_text("\n".join(lines) + "\n")
    result = run_sizing(table, tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_no_a2_pair_fails(tmp_path):
    # At 0.1 uA every device reads 60 uVrms, so no A2 pair keeps the rise under 0.1 uVrms
    text = (CASES / "sizing_devices.txt").read_text().replace("6.0e-08 6.0e-06", "6.0e-08 6.0e-05")
    table = tmp_path / "device.txt"
    table.write_text(text)
    result = subprocess.run(["tclsh", str(SCRIPT), str(table), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert "no candidate meets the gm floor, the offset limit, the substrate-current screen and the A2 rule" in result.stderr


def test_a2_current_outside_the_table_fails(tmp_path):
    table = table_without(" 0.1u ", tmp_path)
    result = subprocess.run(["tclsh", str(SCRIPT), str(table), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert "no candidate meets" in result.stderr


def test_headroom_rows_from_the_table(tmp_path):
    # Fixture: pfet 0.09 V at 50 nA, 0.18 V at 800 nA; nfet 0.14 V and 0.19 V
    # Pair at 0.635 uA, folded 0.0635 uA: sink nfet at 0.699 uA 0.1833 V, cascode 0.1408 V, PMOS 0.0908 V
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / "sizing_devices.txt"), str(tmp_path / "out.rst")],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "0.18 + 0.50 + 0.14 = 0.82 V" in result.stdout
    assert "0.09 + 0.09 = 0.18 V" in result.stdout


@pytest.fixture(scope="module")
def device_run(tmp_path_factory):
    """The sizing deck run once, as make sizing runs it."""
    folder = tmp_path_factory.mktemp("sizing")
    (folder / "combined").symlink_to(kit_library().parent)
    deck = folder / "device.sp"
    deck.write_text((ROOT / "sizing" / "device.sp").read_text())
    print("running sizing/device.sp")
    result = run_ngspice(deck, folder, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower()
    return folder, result.stdout


UNIT_DECK = """Second reading of a 4/4 um unit
.lib {library} ss
VS s 0 3.0
VG {gate} {vg}
VD {drain} 0
XM {terminals} 4 l=4
.control
set noaskquit
option temp = 0
dc vd 0 1.6 0.001
wrdata {out} {current}
.endc
.end
"""


@pytest.mark.parametrize("kind, current", [("pfet", "0.1u"), ("nfet", "0.1u"), ("nfet", "0.8u")])
def test_saturation_against_second_reading(kind, current, device_run, tmp_path):
    folder, log = device_run
    row = next(line.split() for line in log.splitlines() if line.startswith(f"cold sat {kind} 4 4 {current} "))
    vg, vsat = float(row[6]), float(row[7])

    # Sweep the drain alone and find the 95 % point from the raw points
    if kind == "pfet":
        setup = dict(gate="s g", drain="s d", terminals="d g s s sky130_fd_pr__pfet_g5v0d10v5 w=4",
                     current="-i(vd)")
    else:
        setup = dict(gate="g 0", drain="d 0", terminals="d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4",
                     current="-i(vd)")
    out = tmp_path / "unit.txt"
    deck = tmp_path / "unit.sp"
    deck.write_text(UNIT_DECK.format(library=kit_library(), vg=vg, out=out, **setup))
    result = run_ngspice(deck, tmp_path)
    assert result.returncode == 0, result.stderr
    points = np.loadtxt(out)
    vds, ids = points[:, 0], points[:, 1]
    middle, end = np.interp(1.0, vds, ids), np.interp(1.5, vds, ids)
    ratio = ids / (middle + (end - middle) * (vds - 1.0) / 0.5)
    index = int(np.argmax(ratio >= 0.95))
    assert index > 0
    second = np.interp(0.95, ratio[index - 1:index + 1], vds[index - 1:index + 1])
    print(f"{kind} 4/4 um at {current}: device.sp {vsat:.4f} V, second reading {second:.4f} V")
    assert end == pytest.approx(float(current.rstrip("u")) * 1e-6, rel=0.01)
    assert vsat == pytest.approx(second, abs=0.002)


TERMINAL_DECK = """Second reading of the substrate current, drain current less source current
.lib {library} ff
.temp {celsius}
VB b 0 3.6
VG g 0 1.8
IS b s {current}
ED x 0 s 0 1
VD x d 1.6
XM d g s b sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
.control
set noaskquit
op
echo "excess = $&i(vd)"
.endc
.end
"""


@pytest.mark.parametrize("kind, w, l", [("hot", "200", "2"), ("cold", "200", "2"), ("cold", "100", "4")])
def test_substrate_current_against_terminal_currents(kind, w, l, device_run, tmp_path):
    folder, log = device_run
    row = next(line.split() for line in log.splitlines() if line.startswith(f"{kind} ff {w} {l} 0.6u "))
    isub = float(row[5])

    # The drain carries the source current and isub; the rest is junction and gate leakage
    deck = tmp_path / "terminal.sp"
    deck.write_text(TERMINAL_DECK.format(library=kit_library(), celsius=70 if kind == "hot" else 0,
                                         current="0.6u", w=w, l=l))
    result = run_ngspice(deck, tmp_path)
    assert result.returncode == 0, result.stderr
    excess = -figures(result.stdout)["excess"] - 0.6e-6
    print(f"{w}/{l} um {kind}: isub {isub:.4g} A, drain less source {excess:.4g} A")
    if l == "2":
        assert isub / 0.6e-6 > 0.01
        assert isub == pytest.approx(excess, rel=0.01)
    else:
        assert 0 <= isub < 1e-4 * 0.6e-6
        assert abs(excess) < 1e-4 * 0.6e-6


SINK_DECK = """Plain A2 sink, nfet_g5v0d10v5 4/4 um at ss, 70 C
.lib {library} ss
VG g 0 0.7 ac 1
VD d 0 1.5
XM d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
HS sense 0 VD 1
.control
set noaskquit
option temp = 70
dc vg 0.3 2.0 0.001
let id = -i(vd)
let gm = deriv(id)
meas dc vg_set when id={current} cross=1
meas dc gm_set find gm when id={current} cross=1
set vg_text = "$&vg_set"
echo "gm = $&gm_set"
alter vg dc = $vg_text
noise v(sense) vg dec 10 10 10k
echo "total = $&inoise_total"
.endc
.end
"""


@pytest.mark.xfail(strict=True, reason="listed miss: the A2 noise counts only the white noise of its plain sinks, "
                                       "and with 4/4 um nfet sinks the device run gives about twice the mirror noise")
def test_a2_sink_noise_against_single_device(tmp_path):
    # A2 as sized: 0.134 uA and 1.63 uS per input device, so 0.147 uA in each sink
    a2 = {"id": 0.134e-6, "gm": 1.63e-6, "device_noise": 0.0, "cin": 0.013e-12}
    deck = tmp_path / "sink.sp"
    deck.write_text(SINK_DECK.format(library=kit_library(), current=1.1 * a2["id"]))
    result = run_ngspice(deck, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    sink = 2 * (values["gm"] / a2["gm"]) ** 2 * values["total"] ** 2
    loads = 2 * 2 * CHARGE * (0.1 * a2["id"]) * WIDTH / a2["gm"] ** 2
    mirrors = value(f"dict get [sizing::input_noise {a2['id']} {a2['gm']} 0 0] mirrors")
    print(f"A2 mirrors: script {mirrors * 1e6:.2f} uVrms, sinks from the device run and loads "
          f"{math.sqrt(sink + loads) * 1e6:.2f} uVrms")
    assert mirrors == pytest.approx(math.sqrt(sink + loads), rel=0.1)
