# Step and power-up benches on linear stand-ins for the block

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, ROOT, assignments, run_bench

WINDOW = 0.01
STEP = 0.1
VDD = 3.3
GRID = 3_000_001
STEP_FIGURES = ["settle_ms", "pre_mv", "end_mv", "peak_mv", "length_ms"]
POWERUP_FIGURES = ["settle_ms", "outp_settle_ms", "outn_settle_ms", "outp_end_mv", "outn_end_mv", "length_ms"]


def bench_timing(bench):
    """The .param line of a bench deck, in seconds."""
    text = (ROOT / "bench" / bench).read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param "))
    return assignments(line)


def model_parameters(case, model, parts):
    """Each instance of model in a case, with the defaults of its subcircuit line."""
    header = []
    for line in (CASES / parts).read_text().splitlines():
        if line.lower().startswith(f".subckt {model}") or (header and line.startswith("+")):
            header.append(line.lstrip("+"))
        elif header:
            break
    defaults = assignments(" ".join(header).split("params:")[1])
    instances = {}
    for line in (CASES / case).read_text().splitlines():
        if line.startswith("X") and f" {model}" in line:
            instances[line.split()[0]] = dict(defaults, **assignments(line.split(model, 1)[1]))
    return instances


def last_exit(error, duration, empty):
    """Last time at which |error(t)| leaves the window, or the bench's reading without one."""
    times = np.linspace(0.0, duration, GRID)
    outside = np.abs(error(times)) > WINDOW
    if not outside.any():
        return empty
    if outside[-1]:
        return duration
    k = np.flatnonzero(outside)[-1]
    return brentq(lambda t: abs(error(np.array([t]))[0]) - WINDOW, times[k], times[k + 1], xtol=1e-12)


# Step bench: the error is OUTP - OUTN less its value before the step
def section_step(t, gain, tau, rise):
    held = np.minimum(t, rise)
    charged = gain * STEP * (tau / rise) * -np.expm1(-held / tau)
    return charged * np.exp(-np.maximum(t - rise, 0.0) / tau)


def step_error(p, rise):
    def error(t):
        return (section_step(t, p["gain"], p["tau"], rise) + section_step(t, p["gain2"], p["tau2"], rise)
                + p["through"] * STEP * np.minimum(t / rise, 1.0))
    return error


def step_hand_values(case):
    timing = bench_timing("step.sp")
    p = model_parameters(case, "step_model", "step_parts.spice")["X1"]
    duration = timing["run_length"]
    error = step_error(p, timing["step_rise"])
    times = np.linspace(0.0, duration, GRID)
    excursion = error(times)
    far = np.argmax(np.abs(excursion))
    return {
        "settle_ms": last_exit(error, duration, duration) * 1e3,
        "pre_mv": p["offset"] * 1e3,
        "end_mv": (p["offset"] + excursion[-1]) * 1e3,
        "peak_mv": (p["offset"] + excursion[far]) * 1e3,
        "length_ms": duration * 1e3,
    }


# Power-up bench: each output against VCM, which ramps to VDD/2
def lag_error(t, tau, ramp):
    slope = VDD / 2 / ramp
    held = np.minimum(t, ramp)
    behind = -slope * tau * -np.expm1(-held / tau)
    return behind * np.exp(-np.maximum(t - ramp, 0.0) / tau)


def output_error(p, ramp):
    def error(t):
        return (p["weight"] * lag_error(t, p["tau"], ramp) + (1 - p["weight"]) * lag_error(t, p["tau2"], ramp)
                + p["offset"])
    return error


def powerup_hand_values(case):
    timing = bench_timing("powerup.sp")
    duration = timing["run_length"]
    outputs = model_parameters(case, "powerup_model", "powerup_parts.spice")
    values = {"length_ms": duration * 1e3}
    for name, instance in (("outp", "XOUTP"), ("outn", "XOUTN")):
        error = output_error(outputs[instance], timing["ramp"])
        values[f"{name}_settle_ms"] = last_exit(error, duration, 0.0) * 1e3
        values[f"{name}_end_mv"] = error(np.array([duration]))[0] * 1e3
    values["settle_ms"] = max(values["outp_settle_ms"], values["outn_settle_ms"])
    return values


def run_transient(bench, case, folder):
    # Select the compatibility modes that the sign-off runs report (hs, a)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return run_bench(bench, case, folder, options="gmin=1e-14")


def output_of(result):
    return result.stdout + result.stderr


def compare(values, expected, names):
    for name in names:
        assert name in values, f"{name} not printed"
        print(f"{name}: {values[name]:.6g}, hand {expected[name]:.6g}")


STEP_CASES = [
    "step_first_order.spice",
    "step_never.spice",
    "step_window_inside.spice",
    "step_window_past.spice",
    "step_from_above.spice",
    "step_from_below.spice",
    "step_no_gain.spice",
]


@pytest.mark.parametrize("case", STEP_CASES)
def test_step_against_hand_values(case, tmp_path):
    expected = step_hand_values(case)
    result, values = run_transient("step.sp", case, tmp_path)
    assert result.returncode == 0
    assert "error" not in output_of(result).lower()
    compare(values, expected, STEP_FIGURES)
    assert values["settle_ms"] == pytest.approx(expected["settle_ms"], rel=0.02)
    assert values["length_ms"] == pytest.approx(expected["length_ms"], rel=1e-9)
    assert values["pre_mv"] == pytest.approx(expected["pre_mv"], abs=0.01)
    assert values["end_mv"] == pytest.approx(expected["end_mv"], abs=0.05)
    assert values["peak_mv"] == pytest.approx(expected["peak_mv"], rel=0.005)


POWERUP_CASES = [
    "powerup_first_order.spice",
    "powerup_p_slower.spice",
    "powerup_n_slower.spice",
    "powerup_never.spice",
    "powerup_window_inside.spice",
    "powerup_window_past.spice",
    "powerup_from_above.spice",
    "powerup_from_below.spice",
    "powerup_follower.spice",
]


@pytest.mark.parametrize("case", POWERUP_CASES)
def test_powerup_against_hand_values(case, tmp_path):
    expected = powerup_hand_values(case)
    result, values = run_transient("powerup.sp", case, tmp_path)
    assert result.returncode == 0
    assert "error" not in output_of(result).lower()
    compare(values, expected, POWERUP_FIGURES)
    for name in ("settle_ms", "outp_settle_ms", "outn_settle_ms"):
        assert values[name] == pytest.approx(expected[name], rel=0.02, abs=1e-3), name
    assert values["length_ms"] == pytest.approx(expected["length_ms"], rel=1e-9)
    for name in ("outp_end_mv", "outn_end_mv"):
        assert values[name] == pytest.approx(expected[name], abs=0.05), name


# The first-order cases against the closed form of one exponential
def test_first_order_closed_forms():
    step = step_hand_values("step_first_order.spice")["settle_ms"]
    step_closed = 100 * math.log(10 * STEP / WINDOW)
    print(f"step: {step:.6g} ms, tau ln(1 V / 10 mV) = {step_closed:.6g} ms")
    assert step == pytest.approx(step_closed, rel=1e-4)

    ramp = bench_timing("powerup.sp")["ramp"]
    behind = VDD / 2 / ramp * 0.1 * -math.expm1(-ramp / 0.1)
    powerup_closed = (ramp + 0.1 * math.log(behind / WINDOW)) * 1e3
    powerup = powerup_hand_values("powerup_first_order.spice")["settle_ms"]
    print(f"power-up: {powerup:.6g} ms, ramp + tau ln(lag / 10 mV) = {powerup_closed:.6g} ms")
    assert powerup == pytest.approx(powerup_closed, rel=1e-4)


def step_case_error(case):
    rise = bench_timing("step.sp")["step_rise"]
    return step_error(model_parameters(case, "step_model", "step_parts.spice")["X1"], rise)


def output_case_error(case, instance):
    ramp = bench_timing("powerup.sp")["ramp"]
    return output_error(model_parameters(case, "powerup_model", "powerup_parts.spice")[instance], ramp)


def side_of_last_exit(error, duration):
    """+1 when the last exit from the window is from above, -1 from below."""
    return np.sign(error(np.array([last_exit(error, duration, 0.0)]))[0])


# Each pair of cases lies either side of what the bench must tell apart
def test_cases_lie_either_side_of_their_limits():
    step_length = bench_timing("step.sp")["run_length"]
    step_rise = bench_timing("step.sp")["step_rise"]
    powerup_length = bench_timing("powerup.sp")["run_length"]
    far_future = np.array([1e6])
    checks = [
        ("step window_inside, final error (mV)",
         abs(step_case_error("step_window_inside.spice")(far_future)[0]) * 1e3, 9.85, 9.95),
        ("step window_past, final error (mV)",
         abs(step_case_error("step_window_past.spice")(far_future)[0]) * 1e3, 10.05, 10.15),
        ("powerup window_inside, OUTP's final error (mV)",
         abs(output_case_error("powerup_window_inside.spice", "XOUTP")(far_future)[0]) * 1e3, 9.85, 9.95),
        ("powerup window_past, OUTP's final error (mV)",
         abs(output_case_error("powerup_window_past.spice", "XOUTP")(far_future)[0]) * 1e3, 10.05, 10.15),
        ("step from_above, first excursion",
         np.sign(step_case_error("step_from_above.spice")(np.array([step_rise]))[0]), -1.5, -0.5),
        ("step from_above, last exit",
         side_of_last_exit(step_case_error("step_from_above.spice"), step_length), 0.5, 1.5),
        ("step from_below, first excursion",
         np.sign(step_case_error("step_from_below.spice")(np.array([step_rise]))[0]), 0.5, 1.5),
        ("step from_below, last exit",
         side_of_last_exit(step_case_error("step_from_below.spice"), step_length), -1.5, -0.5),
        ("powerup from_above, OUTN's last exit",
         side_of_last_exit(output_case_error("powerup_from_above.spice", "XOUTN"), powerup_length), 0.5, 1.5),
        ("powerup from_below, OUTN's last exit",
         side_of_last_exit(output_case_error("powerup_from_below.spice", "XOUTN"), powerup_length), -1.5, -0.5),
    ]
    for name, value, low, high in checks:
        print(f"{name}: {value:.4f}")
        assert low < value < high, name

    # Check that the output named sets the figure, in both orders
    for case, worse in (("powerup_p_slower.spice", "outp"), ("powerup_n_slower.spice", "outn"),
                        ("powerup_from_above.spice", "outn"), ("powerup_from_below.spice", "outn")):
        values = powerup_hand_values(case)
        other = "outn" if worse == "outp" else "outp"
        print(f"{case}: {worse} {values[worse + '_settle_ms']:.6g} ms, {other} {values[other + '_settle_ms']:.6g} ms")
        assert values[worse + "_settle_ms"] > 1.2 * values[other + "_settle_ms"], case


# Cases that a bench must refuse with an ngspice error and no figure
REFUSED = [
    ("step.sp", "step_garbled.spice", "mismatch of .subckt", STEP_FIGURES),
    ("step.sp", "step_missing.spice", "could not find include file", STEP_FIGURES),
    ("powerup.sp", "powerup_garbled.spice", "mismatch of .subckt", POWERUP_FIGURES),
    ("powerup.sp", "powerup_missing.spice", "could not find include file", POWERUP_FIGURES),
]


@pytest.mark.parametrize("bench, case, message, names", REFUSED)
def test_refused_case_gives_no_figure(bench, case, message, names, tmp_path):
    if "missing" in case:
        assert not (CASES / case).exists()
    result, values = run_transient(bench, case, tmp_path)
    output = output_of(result)
    assert result.returncode != 0
    assert "error" in output.lower()
    assert message.lower() in output.lower()
    for name in names:
        assert name not in values, name
