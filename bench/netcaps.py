#!/usr/bin/env python3
"""Parasitic capacitances of the summing nets in an extracted netlist.

Reads the capacitor lines of a flat netlist that Magic extracted (nap_caparray
or nap_bioamp) and prints, in fF:
  cxp_ff cxn_ff cyp_ff cyn_ff   parasitic capacitance on each summing net
  dcx_ff dcy_ff                 difference between the P and N halves
  cf_outp_xp_ff ...             coupling of each A1 output to each X net,
                                which adds to Cf
  cf_max_ff                     the largest of the four couplings
Devices (the MIM units, the transistors) are not counted; only the C lines are.

A missing file, a capacitor line that can't be read, or a summing net or
output with no capacitance at all stops the script with an error, so that an
open or renamed net never reads as balanced.

    netcaps.py NETLIST
"""

import re
import sys

SUMMING = ("xp", "xn", "yp", "yn")
OUTPUTS = ("outp", "outn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class NetcapsError(Exception):
    pass


def value_of(text):
    """A SPICE capacitance in farads."""
    match = VALUE.match(text)
    if not match:
        raise NetcapsError(f"can't read the value '{text}'")
    suffix = match.group(2).lower()
    if suffix.endswith("f") and len(suffix) > 1 and suffix[0] in SCALE:
        suffix = suffix[0]
    if suffix not in SCALE:
        raise NetcapsError(f"unknown scale in '{text}'")
    return float(match.group(1)) * SCALE[suffix]


def read(lines):
    """Sum of capacitance on each net and on each pair of nets, in farads."""
    totals = {}
    pairs = {}
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "cC":
            continue
        if len(tokens) < 4:
            raise NetcapsError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        a, b = tokens[1].lower(), tokens[2].lower()
        try:
            farads = value_of(tokens[3])
        except NetcapsError as error:
            raise NetcapsError(f"line {number}: {error}") from None
        totals[a] = totals.get(a, 0.0) + farads
        totals[b] = totals.get(b, 0.0) + farads
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + farads
    return totals, pairs


def figures(totals, pairs):
    """The printed figures, in fF."""
    for net in SUMMING + OUTPUTS:
        if totals.get(net, 0.0) <= 0.0:
            raise NetcapsError(f"no capacitance on {net}: the net is open or named otherwise")
    out = {}
    for net in SUMMING:
        out[f"c{net}_ff"] = totals[net] * 1e15
    out["dcx_ff"] = abs(out["cxp_ff"] - out["cxn_ff"])
    out["dcy_ff"] = abs(out["cyp_ff"] - out["cyn_ff"])
    couplings = []
    for o in OUTPUTS:
        for x in ("xp", "xn"):
            name = f"cf_{o}_{x}_ff"
            out[name] = pairs.get(tuple(sorted((o, x))), 0.0) * 1e15
            couplings.append(out[name])
    out["cf_max_ff"] = max(couplings)
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: netcaps.py NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            totals, pairs = read(handle)
        out = figures(totals, pairs)
    except (OSError, NetcapsError) as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{name}={value:.4g}" for name, value in out.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
