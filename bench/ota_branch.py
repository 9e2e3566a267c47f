#!/usr/bin/env python3
"""Folded-branch currents of a folded-cascode amplifier"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from op_range import RawError, read_raw  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
OUTPUTS = ("OUTP", "OUTN")
CASCODE_GATE = "CN"


class NetlistError(Exception):
    pass


def base_net(net):
    # Strip the piece suffix of resistance extraction (NET__3, NET__label3xt1, net__a_n7540_32600t0)
    return re.sub(r"__.*$", "", net).upper()


def cell_lines(path, cell):
    """The element lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in pathlib.Path(path).read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    body = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if body is not None:
                raise NetlistError(f"two subcircuits named {cell}")
            body = []
        elif words[0].lower() == ".ends" and body is not None and body[-1:] != ["END"]:
            body.append("END")
        elif body is not None and body[-1:] != ["END"]:
            body.append(line)
    if body is None:
        raise NetlistError(f"no subcircuit {cell}")
    if body[-1:] != ["END"]:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return body[:-1]


def cascodes(lines):
    """NMOS cascodes of each output: an nfet with its gate on CN and a drain or source on it.

    The extraction may name the output terminal the source, since the device is
    symmetric. ngspice reports the drain current of the PDK's nfet in the sense of
    conduction for either naming (checked on a device with its drain 1 V under its
    source), so both namings add with the same sign.
    """
    found = {output: [] for output in OUTPUTS}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].upper().startswith("X") or len(words) != 6 or words[5] != NFET:
            continue
        drain, gate, source = base_net(words[1]), base_net(words[2]), base_net(words[3])
        if gate != CASCODE_GATE:
            continue
        if drain in found:
            found[drain].append(words[0].lower())
        elif source in found:
            found[source].append(words[0].lower())
    for output, devices in found.items():
        if not devices:
            raise NetlistError(f"no NMOS cascode with its drain on {output} and its gate on {CASCODE_GATE}")
    return found


def branch_currents(op_raw, netlist, cell, instance):
    devices = cascodes(cell_lines(netlist, cell))
    currents = {name.lower(): value for name, kind, value in read_raw(op_raw) if kind == "current"}
    result = {}
    for output, names in devices.items():
        total = 0.0
        for name in names:
            vector = f"i(@m.{instance.lower()}.{name}.m{NFET}[id])"
            if vector not in currents:
                raise RawError(f"no current {vector} in {op_raw}")
            total += currents[vector]
        result[output] = total
    return result


def main(argv):
    if len(argv) != 6:
        print("usage: ota_branch.py OP_RAW NETLIST CELL INSTANCE RESULT_RAW", file=sys.stderr)
        return 1
    op_raw, netlist, cell, instance, result = argv[1:]
    try:
        currents = branch_currents(op_raw, netlist, cell, instance)
    except (OSError, RawError, NetlistError) as error:
        print(f"ota_branch: {error}", file=sys.stderr)
        return 1

    for output in OUTPUTS:
        print(f"ota_branch: {output} branch {currents[output] * 1e9:.6g} nA")
    body = [
        "Title: folded branches",
        "Date: none",
        "Plotname: folded branches",
        "Flags: real",
        "No. Variables: 2",
        "No. Points: 1",
        "Variables:",
        "\t0\tbranch_outp\tcurrent",
        "\t1\tbranch_outn\tcurrent",
        "Values:",
        f" 0\t{currents['OUTP']:.9e}",
        f"\t{currents['OUTN']:.9e}",
    ]
    pathlib.Path(result).write_text("\n".join(body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
