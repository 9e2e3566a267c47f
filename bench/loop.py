#!/usr/bin/env python3
# Loop gain bench of nap_bioamp

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from op_range import MARGIN, RawError, node_name, read_raw  # noqa: E402

CELL = "nap_bioamp"
PORTS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
         "vcm": "vcm", "ibias": "ibias", "vdd": "vdd", "vss": "0"}
NODESETS = ["xp", "xn", "yp", "yn", "v2p", "v2n", "outp", "outn"]
START_HZ = 1e-6
STOP_HZ = 1e9
POINTS_PER_DECADE = 100

# A loop above unity at 1 uHz counts as DC-coupled only while its gain is flat there
FLAT_START_DB = 1.0
MAX_PHASE_STEP_DEG = 90.0

# Loops, each broken on its P and N sides
# A plate side names the driven net and the summing net that the capacitor joins.
# A2's loop is read with the C1 plates on OUTP and OUTN held at AC ground (held),
# which opens the signal loop around it. With the signal loop closed the circuit
# broken at C2 has poles in the right half-plane, and its phase margins mean
# nothing. The plates of every capacitor from an A1 output to A2's nets are
# held, because on the extraction each output also couples into A2's nets
# inside the array: 0.0175 fF from OUTP to YN and from OUTN to YP close a loop
# through C4 and A1 around the break at C2, and with only C1 held the bench read
# -80 deg at tt_27 for a loop that crosses unity with 100 deg of phase; holding
# those two plates as well read 80 deg. The 16 to 30 fF from OUTP and OUTN into
# V2P and V2N are held for the same reason.
LOOPS = [
    {"name": "signal", "parts": "plates", "mode": "differential", "sides": (("v2p", "xn"), ("v2n", "xp"))},
    {"name": "a2", "parts": "plates", "mode": "differential", "sides": (("v2p", "yp"), ("v2n", "yn")),
     "held": (("outp", ("yp", "yn", "v2p", "v2n")), ("outn", ("yn", "yp", "v2n", "v2p")))},
    {"name": "a1_cm", "parts": "senses", "mode": "common", "sides": (("outp",), ("outn",))},
    {"name": "a2_cm", "parts": "senses", "mode": "common", "sides": (("v2p",), ("v2n",))},
]
PART_NAMES = {"plates": "capacitor plate", "senses": "common-mode sense input"}

TWO_NODES = set("rclvid")
UNSUPPORTED = set("bkqjzswtoupan")


class BenchError(Exception):
    pass


class Device:
    """One element line, with the token positions of its nets."""

    def __init__(self, tokens, nets, gates=(), controls=(), plates=(), sources=()):
        self.tokens = tokens
        self.nets = list(nets)
        self.gates = list(gates)
        self.controls = list(controls)
        self.plates = list(plates)
        self.sources = list(sources)

    @property
    def name(self):
        return self.tokens[0]

    @property
    def letter(self):
        return self.tokens[0][0]

    def line(self):
        return " ".join(self.tokens)


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []


def split_tokens(line):
    """Split on blanks outside braces, quotes and parentheses."""
    tokens, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif not quote and char in "{(":
            depth += 1
        elif not quote and char in "})":
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    if depth != 0 or quote:
        raise BenchError(f"unbalanced brackets or quotes in: {line}")
    return tokens


def logical_lines(text):
    """Join continuation lines and drop comments, all in lower case."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0]
        line = re.split(r"\s\$", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return [(number, re.sub(r"\s*=\s*", "=", line.lower())) for number, line in lines]


def parse_device(tokens, number):
    """Find the nets of one element from its letter and form."""
    letter = tokens[0][0]
    where = f"line {number} ({tokens[0]})"
    if letter in UNSUPPORTED or not letter.isalpha():
        raise BenchError(f"{where}: element type {letter.upper()} is not handled")

    if letter in TWO_NODES:
        if len(tokens) < (3 if letter in "vi" else 4):
            raise BenchError(f"{where}: expected two nets and a value or model")
        plates = [1, 2] if letter == "c" else []
        return Device(tokens, [1, 2], plates=plates)

    if letter == "m":
        if len(tokens) < 6:
            raise BenchError(f"{where}: a MOS device needs four nets and a model")
        return Device(tokens, [1, 2, 3, 4], gates=[2])

    if letter in "eg":
        if len(tokens) < 4:
            raise BenchError(f"{where}: too few fields")
        form = tokens[3]
        poly = re.fullmatch(r"poly\((\d+)\)", form)
        if poly:
            count = 2 * int(poly.group(1))
            if len(tokens) < 4 + count + 1:
                raise BenchError(f"{where}: too few controlling nets for {form}")
            controls = list(range(4, 4 + count))
            return Device(tokens, [1, 2] + controls, controls=controls)
        if "=" in form or form.startswith("{") or form in ("value", "table", "laplace", "vol", "cur"):
            raise BenchError(f"{where}: a behavioural expression hides its controlling nets")
        if len(tokens) != 6:
            raise BenchError(f"{where}: expected two output nets, two controlling nets and a gain")
        return Device(tokens, [1, 2, 3, 4], controls=[3, 4])

    if letter in "fh":
        if len(tokens) != 5 or tokens[3].startswith("poly"):
            raise BenchError(f"{where}: expected two nets, a controlling source and a gain")
        return Device(tokens, [1, 2], sources=[3])

    if letter == "x":
        end = next((k for k, token in enumerate(tokens) if "=" in token or token == "params:"), len(tokens))
        if end < 3:
            raise BenchError(f"{where}: a subcircuit instance needs a net and a subcircuit name")
        model = tokens[end - 1]
        nets = list(range(1, end - 1))
        gates = [2] if re.search(r"[np]fet", model) and len(nets) >= 4 else []
        plates = [1, 2] if "cap_mim" in model and len(nets) >= 2 else []
        return Device(tokens, nets, gates=gates, plates=plates)

    raise BenchError(f"{where}: element type {letter.upper()} is not handled")


def read_netlist(text):
    """Subcircuits and the lines outside them."""
    cells, outside, global_nets = {}, [], {"0", "gnd"}
    cell = None
    for number, line in logical_lines(text):
        tokens = split_tokens(line)
        keyword = tokens[0]
        if keyword == ".subckt":
            if cell is not None:
                raise BenchError(f"line {number}: .subckt inside .subckt {cell.name}")
            if len(tokens) < 2:
                raise BenchError(f"line {number}: .subckt with no name")
            if any("=" in token or token == "params:" for token in tokens[2:]):
                raise BenchError(f"line {number}: parameters of .subckt {tokens[1]} are not handled")
            if tokens[1] in cells:
                raise BenchError(f"line {number}: .subckt {tokens[1]} is defined twice")
            cell = Cell(tokens[1], tokens[2:])
        elif keyword == ".ends":
            if cell is None:
                raise BenchError(f"line {number}: .ends with no .subckt")
            if len(tokens) > 1 and tokens[1] != cell.name:
                raise BenchError(f"line {number}: .ends {tokens[1]} closes .subckt {cell.name}")
            cells[cell.name] = cell
            cell = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            if cell is not None:
                raise BenchError(f"line {number}: {keyword} inside .subckt {cell.name} is not handled")
            if keyword == ".global":
                global_nets.update(tokens[1:])
            outside.append(line)
        elif cell is None:
            raise BenchError(f"line {number}: element {keyword} outside any .subckt")
        else:
            cell.devices.append(parse_device(tokens, number))
    if cell is not None:
        raise BenchError(f".subckt {cell.name} has no .ends")
    return cells, outside, global_nets


def local_name(prefix, name):
    """Name of a device inside an instance path, in ngspice's own form."""
    if not prefix:
        return name
    if name[0] == "x":
        return prefix + name
    return f"{name[0]}.{prefix}{name}"


def flatten(cells, top, global_nets=("0", "gnd")):
    """Expand every instance of a netlist subcircuit into one flat list of devices."""
    if top not in cells:
        raise BenchError(f"no .subckt {top} in the netlist")
    devices = []

    def expand(cell, prefix, mapping, stack):
        for device in cell.devices:
            tokens = list(device.tokens)

            def net(name):
                if name in global_nets:
                    return name
                return mapping.get(name, prefix + name)

            for position in device.nets:
                tokens[position] = net(tokens[position])
            for position in device.sources:
                tokens[position] = local_name(prefix, tokens[position])

            child = cells.get(tokens[len(device.nets) + 1]) if device.letter == "x" else None
            if child is not None:
                if child.name in stack:
                    raise BenchError(f"subcircuit {child.name} contains itself")
                if len(device.tokens) > len(device.nets) + 2:
                    raise BenchError(f"instance {device.name} of {child.name} has parameters, which are not handled")
                if len(device.nets) != len(child.ports):
                    raise BenchError(f"instance {device.name} has {len(device.nets)} nets and "
                                     f"{child.name} has {len(child.ports)} ports")
                nets = [tokens[position] for position in device.nets]
                expand(child, local_name(prefix, device.name) + ".", dict(zip(child.ports, nets)),
                       stack + [child.name])
                continue

            if device.letter == "x" and not tokens[len(device.nets) + 1].startswith("sky130_fd_pr__"):
                raise BenchError(f"instance {device.name} names {tokens[len(device.nets) + 1]}, "
                                 "which is neither in the netlist nor a device of the kit")
            tokens[0] = local_name(prefix, device.name)
            devices.append(Device(tokens, device.nets, device.gates, device.controls,
                                  device.plates, device.sources))

    expand(cells[top], "", {port: port for port in cells[top].ports}, [top])
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise BenchError("two devices share a name after flattening")
    return devices


def on_net(name, net):
    """True for the net itself and for its pieces under rc extraction (NET__n)."""
    return re.fullmatch(re.escape(net) + r"(__\d+)?", name) is not None


def find_terminals(devices, kind, side):
    """Token positions, device by device, that a loop side breaks."""
    found = []
    for index, device in enumerate(devices):
        if kind == "plates":
            driven, summing = side
            targets = (summing,) if isinstance(summing, str) else summing
            if len(device.plates) != 2:
                continue
            first, second = (device.tokens[position] for position in device.plates)
            if on_net(first, driven) and any(on_net(second, net) for net in targets):
                found.append((index, device.plates[0]))
            elif on_net(second, driven) and any(on_net(first, net) for net in targets):
                found.append((index, device.plates[1]))
        else:
            for position in device.gates + device.controls:
                if on_net(device.tokens[position], side[0]):
                    found.append((index, position))
    return found


def place_probe(devices, found, tag):
    """Move the terminals found onto a new net, tied to the piece that holds most of them."""
    pieces = [devices[index].tokens[position] for index, position in found]
    driver = min(set(pieces), key=lambda piece: (-pieces.count(piece), piece))
    load = tag
    for index, position in found:
        devices[index].tokens[position] = load
    return {"driver": driver, "load": load, "count": len(found), "pieces": sorted(set(pieces))}


def break_loops(devices, loops=LOOPS):
    """Break every loop on both sides and list the probes."""
    probes = {}
    for loop in loops:
        name, parts = loop["name"], loop["parts"]
        probes[name] = {"tian": [], "held": []}
        for group, key, kind in (("tian", "sides", parts), ("held", "held", "plates")):
            for label, side in zip("pn", loop.get(key, ())):
                found = find_terminals(devices, kind, side)
                if not found:
                    what = " to ".join(net.upper() if isinstance(net, str) else " or ".join(n.upper() for n in net)
                                       for net in side)
                    raise BenchError(f"loop {name}: no {PART_NAMES[kind]} on {what}")
                tag = f"{'loop' if group == 'tian' else 'hold'}_{name}_{label}"
                probe = place_probe(devices, found, tag)
                probe["tag"] = tag
                probes[name][group].append(probe)
                action = "breaks" if group == "tian" else "holds"
                print(f"loop: {name} {action} {probe['count']} {PART_NAMES[kind]}s on "
                      f"{', '.join(piece.upper() for piece in probe['pieces'])}")
    return probes


def write_flat(path, cell, devices, outside, probes):
    lines = ["* " + cell.name + ", flattened, with its loops broken by probes"]
    lines += outside
    lines.append(".subckt " + cell.name + " " + " ".join(cell.ports))
    lines += [device.line() for device in devices]
    for loop in probes.values():
        for probe in loop["tian"] + loop["held"]:
            lines.append(f"v{probe['tag']} {probe['load']} {probe['driver']} dc 0 ac 0")
        for probe in loop["tian"]:
            lines.append(f"i{probe['tag']} 0 {probe['load']} dc 0 ac 0")
    lines.append(".ends " + cell.name)
    path.write_text("\n".join(lines) + "\n")


def vector(net, ports):
    return f"v({net})" if net in ports else f"v(xdut.{net})"


def runs_of(loop):
    """Each AC run of a loop with the sources that it drives."""
    tian = [probe["tag"] for probe in loop["tian"]]
    runs = [("voltage", ["v" + tag for tag in tian]), ("current", ["i" + tag for tag in tian])]
    runs += [(f"held_{probe['tag'][-1]}", ["v" + probe["tag"]]) for probe in loop["held"]]
    return runs


def write_deck(path, header, flat, cell, loops, probes, files, op_file):
    ports = set(cell.ports)
    connections = " ".join(PORTS[port] for port in cell.ports)
    nodesets = [f"{vector(net, ports)}={{vdd/2}}" for net in NODESETS]
    deck = [
        f"Loop gains of {cell.name}",
        f".include {header}",
        f".include {flat}",
        "",
        "* Supply, mid-rail reference and bias",
        "VDD vdd 0 {vdd}",
        "EVCM vcm 0 vdd 0 0.5",
        "IBIAS vdd ibias 100n",
        f"XDUT {connections} {cell.name}",
        "",
        "* Output loads and inputs at VCM",
        "CLOADP outp 0 1p",
        "CLOADN outn 0 1p",
        "VINP inp vcm 0",
        "VINN inn vcm 0",
        "",
        "* Start the floating nets at mid supply",
        ".nodeset " + " ".join(nodesets[:4]),
        ".nodeset " + " ".join(nodesets[4:]),
        "",
        ".control",
        "set noaskquit",
        "set strict_errorhandling",
        "optran 0 1 1 0 1u 0",
        "op",
        "set filetype = ascii",
        f"write {op_file}",
    ]

    # Turn the N side of a differential loop in antiphase
    for loop in loops:
        if loop["mode"] == "differential":
            for letter in "vi":
                deck.append(f"alter @{letter}.xdut.{letter}loop_{loop['name']}_n[acphase] = 180")

    # Run each injection with every other probe at zero
    for loop in loops:
        tian = probes[loop["name"]]["tian"]
        held = probes[loop["name"]]["held"]
        columns = []
        for probe in tian:
            columns += [vector(probe["driver"], ports), vector(probe["load"], ports), f"i(v.xdut.v{probe['tag']})"]
        columns += [vector(probe["load"], ports) for probe in held]
        for run, sources in runs_of(probes[loop["name"]]):
            deck += [f"alter @{source[0]}.xdut.{source}[acmag] = 1" for source in sources]
            deck.append(f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}")
            deck.append(f"wrdata {files[loop['name'], run]} " + " ".join(columns))
            deck += [f"alter @{source[0]}.xdut.{source}[acmag] = 0" for source in sources]
    deck += [".endc", "", ".end"]
    path.write_text("\n".join(deck) + "\n")


def read_run(path, points, vectors):
    """Frequency and the complex vectors that wrdata wrote, each as frequency, real and imaginary part."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 3 * vectors):
        raise BenchError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {points} rows of {3 * vectors}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not a finite number")
    hz = data[:, 0]
    columns = [data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, data.shape[1], 3)]
    return hz, columns


def hold_at_ground(runs):
    """Add the held probes' runs to the Tian runs so that the held plates sit at AC ground."""
    # The last two vectors of every run are the P and the N plate voltages
    held_p, held_n = runs["held_p"], runs["held_n"]
    determinant = held_p[-2] * held_n[-1] - held_n[-2] * held_p[-1]
    if np.any(determinant == 0):
        raise BenchError("the held plates do not follow their probes")

    # Solve for the two drives that bring both plates to zero
    for run in ("voltage", "current"):
        columns = runs[run]
        weight_p = (held_n[-2] * columns[-1] - held_n[-1] * columns[-2]) / determinant
        weight_n = (held_p[-1] * columns[-2] - held_p[-2] * columns[-1]) / determinant
        runs[run] = [column + weight_p * p + weight_n * n for column, p, n in zip(columns, held_p, held_n)]
    return runs


def tian_gain(voltage_run, current_run, mode):
    """Loop gain from the voltage and the current injection, positive for negative feedback."""
    weight = -1 if mode == "differential" else 1
    driver_p, load_p, _, driver_n, load_n, _ = voltage_run[:6]
    _, _, current_p, _, _, current_n = current_run[:6]

    # Return ratio of the voltage injection
    voltage_return = -(driver_p + weight * driver_n) / (load_p + weight * load_n)

    # Current from the driver nets into the probes under the current injection
    # ngspice's i(v) flows from the load net through the probe into the driver net.
    from_driver = -(current_p + weight * current_n)

    # Combine the two as T = (Tv Ti - 1) / (Tv + Ti + 2), with Ti = -d / (d + 2)
    # multiplied out, so that a load that draws no current (d = -2) gives Tv.
    return -(from_driver * (voltage_return + 1) + 2) / (voltage_return * (from_driver + 2) + from_driver + 4)


def crossings(hz, gain):
    """Unity crossings with their margins, and the low end of a DC-coupled loop."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)) or np.any(magnitude == 0):
        raise BenchError("the loop gain is zero or not a finite number somewhere in the sweep")
    level = np.log10(magnitude)
    unwrapped = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(magnitude))

    # Refuse ends that hide a crossing
    if level[-1] >= 0:
        raise BenchError(f"the loop gain is {20 * level[-1]:.1f} dB at {hz[-1]:g} Hz, "
                         "so a crossing lies above the sweep")
    if level[0] >= 0:
        decade = int(np.searchsorted(hz, hz[0] * 10))
        change = 20 * abs(level[decade] - level[0])
        if change > FLAT_START_DB:
            raise BenchError(f"the loop gain is {20 * level[0]:.1f} dB at {hz[0]:g} Hz and changes by "
                             f"{change:.1f} dB over the first decade, so a crossing lies below the sweep")

    above = level >= 0
    if not np.any(above):
        raise BenchError(f"the loop gain never reaches unity from {hz[0]:g} to {hz[-1]:g} Hz "
                         f"(largest {20 * level[peak]:.1f} dB at {hz[peak]:g} Hz)")

    # Read each band above unity on its own branch of the phase
    # The branch puts the phase at the band's peak in (-180, 180], so a band
    # that passes through 180 degrees gives one crossing a negative margin.
    found = []
    for start, stop in bands(above):
        band_peak = start + int(np.argmax(magnitude[start:stop + 1]))
        phase = unwrapped - 360 * np.ceil((unwrapped[band_peak] - 180) / 360)
        low, high = max(start - 1, 0), stop + 1
        step = np.max(np.abs(np.diff(phase[low:high + 1])))
        if step > MAX_PHASE_STEP_DEG:
            raise BenchError(f"the phase steps by {step:.0f} deg between two points from {hz[low]:g} to "
                             f"{hz[high]:g} Hz, too far to unwrap")
        if start == 0:
            found.append({"direction": "dc", "hz": hz[0], "phase": phase[0]})
        else:
            found.append(crossing(hz, level, phase, start - 1, "rising"))
        found.append(crossing(hz, level, phase, stop, "falling"))
    for entry in found:
        entry["margin"] = 180 - abs(entry["phase"])
    return found


def bands(above):
    """First and last point of each run of points above unity."""
    runs = []
    for k, flag in enumerate(above):
        if flag and (k == 0 or not above[k - 1]):
            runs.append([k, k])
        elif flag:
            runs[-1][1] = k
    return runs


def crossing(hz, level, phase, k, direction):
    """Unity crossing between points k and k + 1, linear in log frequency."""
    share = level[k] / (level[k] - level[k + 1])
    return {"direction": direction, "hz": hz[k] * (hz[k + 1] / hz[k]) ** share,
            "phase": phase[k] + share * (phase[k + 1] - phase[k])}


def check_operating_point(path):
    """Refuse an operating point with a node outside -0.5 V to VDD + 0.5 V."""
    # The PDK's xhigh_po model has a second solution with kilovolts on a
    # resistor node, and margins read about it would look like a result.
    try:
        variables = read_raw(path)
    except (OSError, RawError) as error:
        raise BenchError(f"the operating point can't be read from {path.name}: {error}") from None
    voltages = {node_name(name).lower(): value for name, kind, value in variables if kind == "voltage"}
    if "vdd" not in voltages:
        raise BenchError(f"no supply node VDD in {path.name}")
    low, high = -MARGIN, voltages["vdd"] + MARGIN
    outside = sorted(((node, value) for node, value in voltages.items() if not low <= value <= high),
                     key=lambda item: -abs(item[1]))
    print(f"loop: operating point of {len(voltages)} nodes, {len(outside)} outside {low:g} to {high:g} V")
    if outside:
        listed = ", ".join(f"{node.upper()} at {value:.6g} V" for node, value in outside)
        raise BenchError(f"{len(outside)} nodes of the operating point lie outside the rails: {listed}")


def run_ngspice(folder, deck, log):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or output.splitlines())[-15:])
        raise BenchError(f"ngspice failed (exit {result.returncode}), see {log}:\n{tail}")


def measure(folder, header, netlist, loops=LOOPS):
    """Break every loop of the cell, run one deck and return each loop's gain and crossings."""
    folder = pathlib.Path(folder)
    netlist = pathlib.Path(netlist)
    copy = folder / "loop_cells.spice"
    if copy.resolve() != netlist.resolve():
        shutil.copyfile(netlist, copy)

    # Flatten the cell and break its loops
    cells, outside, global_nets = read_netlist(copy.read_text())
    devices = flatten(cells, CELL, global_nets)
    cell = cells[CELL]
    if sorted(cell.ports) != sorted(PORTS):
        raise BenchError(f"{CELL} has ports {' '.join(cell.ports).upper()}, "
                         f"expected {' '.join(PORTS).upper()}")
    nets = {device.tokens[position] for device in devices for position in device.nets} | set(cell.ports)
    for net in NODESETS:
        if net not in nets:
            raise BenchError(f"no net {net.upper()} in {CELL}, so its nodeset can't be placed")
    probes = break_loops(devices, loops)

    # Write and run the deck
    flat = folder / "loop_flat.spice"
    write_flat(flat, cell, devices, outside, probes)
    files = {(loop["name"], run): f"loop_{loop['name']}_{run}.txt"
             for loop in loops for run, _ in runs_of(probes[loop["name"]])}
    op_file = folder / "loop_op.raw"
    for name in list(files.values()) + [op_file.name]:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    deck = folder / "loop.sp"
    write_deck(deck, pathlib.Path(header).resolve(), flat.name, cell, loops, probes, files, op_file.name)
    print(f"loop: running {deck}")
    run_ngspice(folder, deck, folder / "loop.log")
    check_operating_point(op_file)

    # Read each loop
    points = round(np.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE) + 1
    results = {}
    for loop in loops:
        name = loop["name"]
        runs = {}
        vectors = 3 * len(probes[name]["tian"]) + len(probes[name]["held"])
        for run, _ in runs_of(probes[name]):
            hz, runs[run] = read_run(folder / files[name, run], points, vectors)
        if probes[name]["held"]:
            runs = hold_at_ground(runs)
        gain = tian_gain(runs["voltage"], runs["current"], loop["mode"])
        try:
            results[name] = (hz, gain, crossings(hz, gain))
        except BenchError as error:
            raise BenchError(f"loop {name}: {error}") from None
    return results


def report(results):
    """Print every crossing, each loop's least margin and the least of all."""
    least = {}
    for name, (_, _, found) in results.items():
        count = 0
        for entry in found:
            if entry["direction"] == "dc":
                print(f"loop: {name} is above unity from {entry['hz']:g} Hz with {entry['phase']:.1f} deg of "
                      f"phase, margin {entry['margin']:.2f} deg")
                print(f"{name}_dc_pm_deg = {entry['margin']:.4f}")
                continue
            count += 1
            print(f"loop: {name} crossing {count}, {entry['direction']} at {entry['hz']:.6g} Hz, "
                  f"margin {entry['margin']:.2f} deg")
            print(f"{name}_cross{count}_hz = {entry['hz']:.6g}")
            print(f"{name}_cross{count}_pm_deg = {entry['margin']:.4f}")
        least[name] = min(entry["margin"] for entry in found)
        print(f"{name}_pm_deg = {least[name]:.4f}")
    worst = min(least, key=least.get)
    print(f"loop: least margin {least[worst]:.2f} deg in loop {worst}")
    print(f"pm_deg = {least[worst]:.4f}")
    return least


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"loop: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        report(measure(folder, header, netlist))
    except (BenchError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
