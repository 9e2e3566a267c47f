# Loop bench on behavioural fully differential loops

import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
import scipy.linalg
from scipy.optimize import brentq

from conftest import CASES, ROOT, figures, spice_number

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

HEADER = "* Test header\n.param vdd=3.3\n.temp 27\n.option gmin=1e-14 pivrel=0.1 itl1=500\n"
AC_GROUNDS = {"0", "vss", "vdd", "vcm", "inp", "inn"}
BENCH_LOADS = [("cloadp", "c", ["outp", "0"], 1e-12), ("cloadn", "c", ["outn", "0"], 1e-12)]

# Terminals that each loop breaks in the flat behavioural cases, by element and net position
# The driven net comes first, then the terminals on it for the P and the N side.
BREAKS = {
    "signal": ("differential", [("v2p", [("c4p", 0)]), ("v2n", [("c4n", 0)])]),
    "a2": ("differential", [("v2p", [("c2p", 0)]), ("v2n", [("c2n", 0)])]),
    "a1_cm": ("common", [("outp", [("gcm1pp", 2), ("gcm1np", 2)]), ("outn", [("gcm1pn", 2), ("gcm1nn", 2)])]),
    "a2_cm": ("common", [("v2p", [("gcm2pp", 2), ("gcm2np", 2)]), ("v2n", [("gcm2pn", 2), ("gcm2nn", 2)])]),
}
HELD = {"a2": [("c1p", 0), ("c1n", 0)]}
LOOP_NAMES = list(BREAKS)

# Cases read against their hand values, with the loop that holds the least margin
# and the crossing of that loop, counted from 1 (0 for the DC end)
READ = {
    "loop_negative.spice": ("loop_negative.spice", "signal", 2),
    "loop_positive.spice": ("loop_positive.spice", "signal", 1),
    "loop_a1_cm_least.spice": ("loop_a1_cm_least.spice", "a1_cm", 1),
    "loop_a2_least.spice": ("loop_a2_least.spice", "a2", 2),
    "loop_a2_cm_least.spice": ("loop_a2_cm_least.spice", "a2_cm", 1),
    "loop_rising_least.spice": ("loop_rising_least.spice", "signal", 1),
    "loop_cm_positive.spice": ("loop_cm_positive.spice", "a1_cm", 0),
    "loop_inside.spice": ("loop_inside.spice", "signal", 2),
    "loop_hier.spice": ("loop_negative.spice", "signal", 2),
    "loop_pieces.spice": ("loop_negative.spice", "signal", 2),
}

# Cases that the bench must refuse, with a part of its message
REFUSED = [
    ("loop_one_net.spice", "loop signal: no capacitor plate on V2N to XP"),
    ("loop_no_c2.spice", "loop a2: no capacitor plate on V2P to YP"),
    ("loop_no_sense.spice", "loop a1_cm: no common-mode sense input on OUTP"),
    ("loop_outside_low.spice", "loop a2: the loop gain is 37.9 dB at 1e-06 hz"),
    ("loop_outside_high.spice", "loop a2_cm: the loop gain is"),
    ("loop_garbled.spice", ".subckt nap_bioamp has no .ends"),
    ("loop_garbled_line.spice", "expected two output nets, two controlling nets and a gain"),
    ("loop_nokit.spice", "neither in the netlist nor a device of the kit"),
    ("loop_no_op.spice", "ngspice failed"),
    ("loop_sharp_peak.spice", "loop a2: the phase steps by"),
    ("loop_op_outside.spice", "2 nodes of the operating point lie outside the rails: xdut.high at 10 v"),
]


# Hand model of a flat behavioural case

def case_elements(case):
    """R, C, E and G elements of the case's nap_bioamp, with the bench's output loads."""
    elements, inside = [], False
    for line in (CASES / case).read_text().lower().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            inside = tokens[1] == "nap_bioamp"
        elif tokens[0] == ".ends":
            inside = False
        elif inside:
            count = 2 if tokens[0][0] in "rc" else 4
            elements.append([tokens[0], tokens[0][0], tokens[1:1 + count], spice_number(tokens[1 + count])])
    return elements + [list(load) for load in BENCH_LOADS]


def matrices(elements, fixed, sources=()):
    """Conductance and capacitance matrices, with the columns of the fixed nets apart."""
    nets = {net for element in elements for net in element[2]} | {net for source in sources for net in source[1:3]}
    nets = sorted(nets)
    nets = [net for net in nets if net not in AC_GROUNDS and net not in fixed]
    index = {net: k for k, net in enumerate(nets)}
    branches = [element for element in elements if element[1] == "e"] + list(sources)
    size = len(nets) + len(branches)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))
    drive = {net: np.zeros(size) for net in fixed}

    def stamp(matrix, row, column, value):
        if row not in index:
            return
        if column in index:
            matrix[index[row], index[column]] += value
        elif column in fixed:
            drive[column][index[row]] -= value

    for _, kind, nodes, value in elements:
        if kind in "rc":
            matrix, admittance = (conductance, 1 / value) if kind == "r" else (capacitance, value)
            plus, minus = nodes
            for row, column, sign in ((plus, plus, 1), (minus, minus, 1), (plus, minus, -1), (minus, plus, -1)):
                stamp(matrix, row, column, sign * admittance)
        elif kind == "g":
            plus, minus, control_plus, control_minus = nodes
            for row, column, sign in ((plus, control_plus, 1), (plus, control_minus, -1),
                                      (minus, control_plus, -1), (minus, control_minus, 1)):
                stamp(conductance, row, column, sign * value)

    # Voltage sources and E sources carry a branch current from plus to minus
    for k, branch in enumerate(branches):
        row = len(nets) + k
        if branch[1] == "e":
            plus, minus, control_plus, control_minus = branch[2]
            terms = [(plus, 1), (minus, -1), (control_plus, -branch[3]), (control_minus, branch[3])]
        else:
            plus, minus = branch[1], branch[2]
            terms = [(plus, 1), (minus, -1)]
        for net, sign in ((plus, 1), (minus, -1)):
            if net in index:
                conductance[index[net], row] += sign
        for net, sign in terms:
            if net in index:
                conductance[row, index[net]] += sign
            elif net in fixed:
                drive[net][row] -= sign
    return index, [branch[0] for branch in branches], conductance, capacitance, drive


def solve(elements, hz, fixed=None, sources=(), currents=()):
    """AC solution with fixed net voltages, voltage sources (name, plus, minus, value) and currents into nets."""
    fixed = fixed or {}
    index, branches, conductance, capacitance, drive = matrices(elements, fixed, sources)
    size = len(conductance)
    rhs = np.zeros(size, complex)
    for net, value in fixed.items():
        rhs += drive[net] * value
    for source in sources:
        rhs[len(index) + branches.index(source[0])] += source[3]
    for net, value in currents:
        rhs[index[net]] += value
    s = 2j * np.pi * np.asarray(hz, dtype=float)
    system = conductance[None] + s[:, None, None] * capacitance[None]
    solution = np.linalg.solve(system, np.broadcast_to(rhs, (len(s), size))[..., None])[..., 0]

    def voltage(net):
        if net in index:
            return solution[:, index[net]]
        return np.full(len(s), fixed.get(net, 0.0), complex)

    def current(name):
        return solution[:, len(index) + branches.index(name)]
    return voltage, current


def broken(elements, name, hold=True):
    """The case with the loop's terminals moved onto the nets b_p and b_n, and any held plates onto h_p and h_n."""
    _, sides = BREAKS[name]
    copy = [[element[0], element[1], list(element[2]), element[3]] for element in elements]
    by_name = {element[0]: element for element in copy}
    for label, (_, terminals) in zip("pn", sides):
        for element, position in terminals:
            by_name[element][2][position] = "b_" + label
    # Held plates alternate P and N sides
    for index, (element, position) in enumerate(HELD.get(name, []) if hold else []):
        by_name[element][2][position] = "h_" + "pn"[index % 2]
    return copy


def hand_gain(elements, name, hz, hold=True):
    """Loop gain from a voltage and a current injection, each solved on the hand model."""
    mode, sides = BREAKS[name]
    weight = -1 if mode == "differential" else 1
    (driver_p, _), (driver_n, _) = sides
    circuit = broken(elements, name, hold)
    held = {"h_p": 0.0, "h_n": 0.0}

    # Voltage injection in series with each side
    voltage, _ = solve(circuit, hz, held, [("vp", "b_p", driver_p, 1.0), ("vn", "b_n", driver_n, weight)])
    returned = -(voltage(driver_p) + weight * voltage(driver_n)) / (voltage("b_p") + weight * voltage("b_n"))

    # Current injection into each load side
    # With Ti the current return ratio, 1 / (1 + Ti) is the share of the injected
    # current that flows into the load.
    _, current = solve(circuit, hz, held, [("vp", "b_p", driver_p, 0.0), ("vn", "b_n", driver_n, 0.0)],
                       [("b_p", 1.0), ("b_n", weight)])
    load_share = (2 - (current("vp") + weight * current("vn"))) / 2

    # Middlebrook: 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti)
    return 1 / (1 / (1 + returned) + load_share) - 1


def driven_gain(elements, name, hz):
    """Loop gain with the load side driven and the driver side left to answer."""
    mode, sides = BREAKS[name]
    weight = -1 if mode == "differential" else 1
    (driver_p, _), (driver_n, _) = sides
    voltage, _ = solve(broken(elements, name), hz, {"b_p": 1.0, "b_n": weight, "h_p": 0.0, "h_n": 0.0})
    return -(voltage(driver_p) + weight * voltage(driver_n)) / 2


def hand_crossings(gain):
    """Crossings of unity on a fine grid, each solved to the root, with the bench's rule for the phase."""
    hz = np.logspace(-6, 9, 15 * 400 + 1)
    values = gain(hz)
    level = np.log10(np.abs(values))
    phase = np.degrees(np.unwrap(np.angle(values)))
    above = level >= 0
    found = []
    for start, stop in loop.bands(above):
        peak = start + int(np.argmax(level[start:stop + 1]))
        shifted = phase - 360 * math.ceil((phase[peak] - 180) / 360)
        ends = [("dc", 0)] if start == 0 else [("rising", start - 1)]
        ends.append(("falling", stop))
        for direction, k in ends:
            if direction == "dc":
                found.append({"direction": "dc", "hz": hz[0], "margin": 180 - abs(shifted[0])})
                continue
            exponent = brentq(lambda x: np.log10(np.abs(gain(np.array([10 ** x]))[0])),
                              math.log10(hz[k]), math.log10(hz[k + 1]), xtol=1e-12)
            angle = math.degrees(np.angle(gain(np.array([10 ** exponent]))[0]))
            angle += 360 * round((shifted[k] - angle) / 360)
            found.append({"direction": direction, "hz": 10 ** exponent, "margin": 180 - abs(angle)})
    return found


def hand_values(case):
    elements = case_elements(case)
    return {name: hand_crossings(lambda hz, name=name: hand_gain(elements, name, hz)) for name in LOOP_NAMES}


def natural_frequencies(elements):
    """Poles of the closed circuit, in rad/s."""
    _, _, conductance, capacitance, _ = matrices(elements, {})
    values = scipy.linalg.eigvals(conductance, -capacitance)
    return values[np.isfinite(values) & (np.abs(values) < 1e15)]


# Bench runs

def run_loop(case, folder):
    """Run bench/loop.py from the project's root on a case in place of the block."""
    (folder / "header.spice").write_text(HEADER)
    env = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(CASES / case))
    print(f"loop.py on {case}")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "loop.py")], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    print(result.stdout[-4000:], result.stderr[-2000:])
    return result, figures(result.stdout)


def expected_figures(hand):
    values = {}
    for name, found in hand.items():
        count = 0
        for entry in found:
            if entry["direction"] == "dc":
                values[f"{name}_dc_pm_deg"] = entry["margin"]
                continue
            count += 1
            values[f"{name}_cross{count}_hz"] = entry["hz"]
            values[f"{name}_cross{count}_pm_deg"] = entry["margin"]
        values[f"{name}_pm_deg"] = min(entry["margin"] for entry in found)
    values["pm_deg"] = min(values[f"{name}_pm_deg"] for name in hand)
    return values


@pytest.mark.parametrize("case", READ)
def test_margins_against_hand_values(case, tmp_path):
    source, least_loop, least_crossing = READ[case]
    expected = expected_figures(hand_values(source))
    result, values = run_loop(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(values) == sorted(expected)
    for name, hand in expected.items():
        print(f"{name}: {values[name]:.6g}, hand {hand:.6g}")
        if name.endswith("_hz"):
            assert values[name] == pytest.approx(hand, rel=0.01), name
        else:
            assert values[name] == pytest.approx(hand, abs=2), name

    # The least margin is the intended loop's and crossing's
    suffix = "dc_pm_deg" if least_crossing == 0 else f"cross{least_crossing}_pm_deg"
    assert expected["pm_deg"] == expected[f"{least_loop}_{suffix}"]
    assert values["pm_deg"] == values[f"{least_loop}_{suffix}"]
    others = [expected[f"{name}_pm_deg"] for name in LOOP_NAMES if name != least_loop]
    assert min(others) - expected["pm_deg"] > 4


# The least margin is taken over loops and crossings in every order of the cases
def test_cases_put_each_loop_and_crossing_least():
    least = {}
    for case in ("loop_negative.spice", "loop_a1_cm_least.spice", "loop_a2_least.spice",
                 "loop_a2_cm_least.spice", "loop_rising_least.spice"):
        margins = {name: min(entry["margin"] for entry in found) for name, found in hand_values(case).items()}
        least[case] = min(margins, key=margins.get)
        print(case, {name: round(value, 2) for name, value in margins.items()})
    assert sorted(set(least.values())) == sorted(LOOP_NAMES)
    signal = {case: [entry["margin"] for entry in hand_values(case)["signal"]]
              for case in ("loop_negative.spice", "loop_rising_least.spice")}
    print(signal)
    assert signal["loop_negative.spice"][0] > signal["loop_negative.spice"][1] + 4
    assert signal["loop_rising_least.spice"][0] + 4 < signal["loop_rising_least.spice"][1]


# The positive loops read negative margins where the negative loop reads positive ones
def test_polarity_of_the_loops(tmp_path):
    readings = {}
    for case in ("loop_negative.spice", "loop_positive.spice", "loop_cm_positive.spice"):
        folder = tmp_path / case.split(".")[0]
        folder.mkdir()
        result, values = run_loop(case, folder)
        assert result.returncode == 0, result.stderr
        readings[case] = values
    assert readings["loop_negative.spice"]["signal_pm_deg"] > 0
    assert readings["loop_negative.spice"]["a1_cm_dc_pm_deg"] > 0
    assert readings["loop_positive.spice"]["signal_pm_deg"] < 0
    assert readings["loop_cm_positive.spice"]["a1_cm_dc_pm_deg"] < 1


# The closed circuits: no pole of the negative loop and one or more of each positive loop in the right half-plane
@pytest.mark.parametrize("case, stable", [
    ("loop_negative.spice", True),
    ("loop_positive.spice", False),
    ("loop_cm_positive.spice", False),
])
def test_hand_model_poles(case, stable):
    poles = natural_frequencies(case_elements(case))
    fastest = np.max(np.abs(poles))
    right = poles[poles.real > 1e-9 * fastest]
    print(f"{case}: {len(poles)} poles, in the right half-plane {np.round(right, 3)}")
    assert (len(right) == 0) == stable


# The hand model's two readings agree where one side of the break is ideal
@pytest.mark.parametrize("name", ["a1_cm", "a2_cm"])
def test_hand_tian_equals_driven_gain_at_an_ideal_load(name):
    elements = case_elements("loop_negative.spice")
    hz = np.logspace(-6, 9, 151)
    tian = hand_gain(elements, name, hz)
    driven = driven_gain(elements, name, hz)
    print(name, np.max(np.abs(tian / driven - 1)))
    assert np.allclose(tian, driven, rtol=1e-4, atol=0)


# The bench's combination of the two injections equals the return ratio of a single loop
# An amplifier of gain -A drives the break through Zo, and the load Zl feeds Zc,
# whose voltage controls the amplifier, so T = A Zc / (Zo + Zl + Zc).
@pytest.mark.parametrize("mode", ["differential", "common"])
def test_tian_gain_against_return_ratio(mode):
    hz = np.logspace(0, 8, 81)
    gain, output_r, load_c, sense_r, sense_c = 1e3, 1e5, 1e-12, 1e6, 2e-12
    weight = -1 if mode == "differential" else 1
    elements = []
    for side in "pn":
        elements += [
            [f"e{side}", "e", [f"amp_{side}", "0", f"sense_{side}", "0"], -gain],
            [f"ro{side}", "r", [f"amp_{side}", f"driver_{side}"], output_r],
            [f"cl{side}", "c", [f"load_{side}", f"sense_{side}"], load_c],
            [f"rs{side}", "r", [f"sense_{side}", "0"], sense_r],
            [f"cs{side}", "c", [f"sense_{side}", "0"], sense_c],
        ]
    sources = [("vp", "load_p", "driver_p", 1.0), ("vn", "load_n", "driver_n", weight)]
    voltage, current = solve(elements, hz, {}, sources)
    voltage_run = [voltage("driver_p"), voltage("load_p"), current("vp"),
                   voltage("driver_n"), voltage("load_n"), current("vn")]
    voltage, current = solve(elements, hz, {}, [(name, plus, minus, 0.0) for name, plus, minus, _ in sources],
                             [("load_p", 1.0), ("load_n", weight)])
    current_run = [voltage("driver_p"), voltage("load_p"), current("vp"),
                   voltage("driver_n"), voltage("load_n"), current("vn")]
    measured = loop.tian_gain(voltage_run, current_run, mode)

    s = 2j * np.pi * hz
    sense = 1 / (1 / sense_r + s * sense_c)
    expected = gain * sense / (output_r + 1 / (s * load_c) + sense)
    print(mode, np.max(np.abs(measured / expected - 1)))
    assert np.allclose(measured, expected, rtol=1e-9)


# A break of V2P alone misreads the loop: never above unity when negative, a large margin when positive
def test_one_net_break_misreads_the_loop():
    hz = np.logspace(-6, 9, 15 * 200 + 1)
    readings = {}
    for case in ("loop_negative.spice", "loop_positive.spice"):
        elements = [[e[0], e[1], list(e[2]), e[3]] for e in case_elements(case)]
        next(e for e in elements if e[0] == "c4p")[2][0] = "b_p"
        voltage, _ = solve(elements, hz, {}, [("vp", "b_p", "v2p", 1.0)])
        returned = -voltage("v2p") / voltage("b_p")
        _, current = solve(elements, hz, {}, [("vp", "b_p", "v2p", 0.0)], [("b_p", 1.0)])
        load_share = 1 - current("vp")
        readings[case] = 1 / (1 / (1 + returned) + load_share) - 1
    peak = 20 * np.log10(np.max(np.abs(readings["loop_negative.spice"])))
    print(f"negative loop, V2P alone: peak {peak:.2f} dB")
    assert peak < 0
    positive = hand_crossings(lambda f: np.interp(np.log10(f), np.log10(hz), readings["loop_positive.spice"].real)
                              + 1j * np.interp(np.log10(f), np.log10(hz), readings["loop_positive.spice"].imag))
    print("positive loop, V2P alone:", positive)
    assert positive and min(entry["margin"] for entry in positive) > 150


# A2 read at C2 with the signal loop closed gives a negative margin on a stable circuit
def test_a2_loop_needs_the_signal_loop_open():
    elements = case_elements("loop_negative.spice")
    closed = hand_crossings(lambda hz: hand_gain(elements, "a2", hz, hold=False))
    opened = hand_crossings(lambda hz: hand_gain(elements, "a2", hz))
    print("signal loop closed:", closed)
    print("C1 plates held:", opened)
    assert min(entry["margin"] for entry in closed) < 0
    assert min(entry["margin"] for entry in opened) > 0


@pytest.mark.parametrize("case, message", REFUSED)
def test_refused_case_gives_no_figure(case, message, tmp_path):
    result, values = run_loop(case, tmp_path)
    assert result.returncode != 0
    assert message.lower() in result.stderr.lower()
    assert "pm_deg" not in values
    assert not any(name.endswith("_pm_deg") for name in values)


def test_flatten_hierarchy():
    cells, outside, global_nets = loop.read_netlist((CASES / "loop_flatten.spice").read_text())
    devices = loop.flatten(cells, "fl_top", global_nets)
    by_name = {device.name: device for device in devices}
    nets = {name: [device.tokens[k] for k in device.nets] for name, device in by_name.items()}
    print("\n".join(device.line() for device in devices))
    assert ".model nch nmos level=1" in outside
    assert len(devices) == 16
    assert nets["xamp1.xpair.xa"] == ["xamp1.mid", "a", "xamp1.tail", "vbulk"]
    assert nets["xamp2.xpair.xa"] == ["xamp2.mid", "y", "xamp2.tail", "vbulk"]
    assert nets["m.xamp1.msink"] == ["xamp1.tail", "xamp1.bias", "vss", "vss"]
    assert nets["e.xamp1.eavg"] == ["xamp1.sense", "vss", "y", "vss", "a", "vss"]
    assert by_name["f.xamp1.fcopy"].tokens[3] == "v.xamp1.vsense"
    assert "v.xamp1.vsense" in by_name
    assert by_name["e.xamp1.eavg"].tokens[-4:] == ["0", "0.5", "0.5", "0"]

    # Sense inputs and plates on the top net Y
    senses = sorted((devices[k].name, p) for k, p in loop.find_terminals(devices, "senses", ("y",)))
    assert senses == [("e.xamp1.eavg", 4), ("e.xamp2.eavg", 6), ("xamp2.xpair.xa", 2)]
    plates = sorted((devices[k].name, p) for k, p in loop.find_terminals(devices, "plates", ("y", "b")))
    assert plates == [("xamp1.xcap", 1)]


def test_flatten_behavioural_hierarchy_matches_flat_case():
    cells, _, global_nets = loop.read_netlist((CASES / "loop_hier.spice").read_text())
    hierarchy = loop.flatten(cells, "nap_bioamp", global_nets)
    cells, _, global_nets = loop.read_netlist((CASES / "loop_negative.spice").read_text())
    flat = loop.flatten(cells, "nap_bioamp", global_nets)
    assert len(hierarchy) == len(flat) + 8
    top_nets = {"inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss", "xp", "xn", "yp", "yn", "v2p", "v2n"}
    for device in hierarchy:
        for position in device.nets:
            net = device.tokens[position]
            assert net in top_nets or net.startswith(("xa1.", "xa2.")), (device.name, net)
    plates = loop.find_terminals(hierarchy, "plates", ("v2p", "yp"))
    assert sorted(hierarchy[k].name for k, _ in plates) == [f"c.xcap.xc2p.c{k}" for k in range(1, 6)]
    senses = loop.find_terminals(hierarchy, "senses", ("v2p",))
    assert sorted(hierarchy[k].name for k, _ in senses) == ["g.xa2.gcm2np", "g.xa2.gcm2pp"]


def test_break_on_pieces():
    cells, _, global_nets = loop.read_netlist((CASES / "loop_pieces.spice").read_text())
    devices = loop.flatten(cells, "nap_bioamp", global_nets)
    probes = loop.break_loops(devices)
    drivers = {(name, probe["tag"][-1]): (probe["driver"], probe["count"])
               for name, groups in probes.items() for probe in groups["tian"]}
    print(drivers)
    assert drivers[("signal", "p")] == ("v2p__2", 1)
    assert drivers[("signal", "n")] == ("v2n", 1)
    assert drivers[("a2", "p")] == ("v2p", 2)
    assert drivers[("a1_cm", "p")] == ("outp__1", 2)
    assert drivers[("a2_cm", "p")] == ("v2p", 2)
    lines = {device.name: device.line() for device in devices}
    assert lines["c4p"] == "c4p xn__1 loop_signal_p 100f"
    assert lines["c2pa"] == "c2pa loop_a2_p yp 0.625p"
    assert lines["gcm2pp"] == "gcm2pp n2p vcm loop_a2_cm_p vcm 0.5u"


# The schematic of the block, flattened and broken without a run
def test_schematic_breaks():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "netlist").glob("nap_*.spice")))
    cells, _, global_nets = loop.read_netlist(text)
    devices = loop.flatten(cells, "nap_bioamp", global_nets)
    probes = loop.break_loops(devices)
    counts = {(name, probe["tag"][:4], probe["tag"][-1]): (probe["driver"], probe["count"])
              for name, groups in probes.items() for probe in groups["tian"] + groups["held"]}
    print(counts)
    for side in "pn":
        assert counts[("signal", "loop", side)] == (f"v2{side}", 2)
        assert counts[("a2", "loop", side)] == (f"v2{side}", 25)
        assert counts[("a2", "hold", side)] == (f"out{side}", 2)
        assert counts[("a1_cm", "loop", side)] == (f"out{side}", 2)
        assert counts[("a2_cm", "loop", side)] == (f"v2{side}", 2)
    gates = sorted(device.name for device in devices if "loop_a1_cm_p" in device.tokens)
    assert gates == ["xa1.xm1", "xa1.xt1"]


# An output coupled into A2's outputs: the bench holds those plates with C1's
# and reads A2's loop as the hand model does with all four held
def test_output_to_v2_coupling_is_held(tmp_path, monkeypatch):
    cells, _, global_nets = loop.read_netlist((CASES / "loop_out_v2.spice").read_text())
    probes = loop.break_loops(loop.flatten(cells, "nap_bioamp", global_nets))
    held = {probe["tag"]: (probe["driver"], probe["count"]) for probe in probes["a2"]["held"]}
    print(held)
    assert held == {"hold_a2_p": ("outp", 2), "hold_a2_n": ("outn", 2)}

    elements = case_elements("loop_out_v2.spice")
    monkeypatch.setitem(HELD, "a2", [("c1p", 0), ("c1n", 0)])
    only_c1 = hand_crossings(lambda hz: hand_gain(elements, "a2", hz))
    monkeypatch.setitem(HELD, "a2", [("c1p", 0), ("c1n", 0), ("cpvp", 0), ("cpvn", 0)])
    both = hand_crossings(lambda hz: hand_gain(elements, "a2", hz))
    print("C1 held:", only_c1)
    print("C1 and the couplings held:", both)
    result, values = run_loop("loop_out_v2.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["a2_pm_deg"] == pytest.approx(min(entry["margin"] for entry in both), abs=0.05)
