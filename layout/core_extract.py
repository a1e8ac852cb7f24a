#!/usr/bin/env python3
# ============================================================================
# core_extract.py   drawn core netlist with the varactors put back
# ============================================================================
"""Magic reads the kit's SVaricap cell as a few tiny PMOS devices whose bulk is
the varactor well. This script drops those and adds the schematic's
sg13_hv_svaricap instances on the core's nets.

The kit's varactor model already holds the capacitance inside the cell (gate
to gate coupling, gate fringe to the well), so what Magic finds inside one
cell, extracted alone with its terminals labelled G1, W and G2, is taken off
the core's capacitors once a varactor.

Magic splits every MOS finger into a device of its own and puts the whole
diffusion of a net on one of them, with as=0 on the others. The kit's MOS
subcircuit replaces as=0 by its own default, so those figures double count.
The fingers are therefore merged back into one device per set of nets,
finger width and length, with ng set and no junction areas, and the kit
computes the areas from w and ng as in the schematic."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
VARACTOR = "sg13_hv_svaricap"
CELL_TERMINALS = ("G1", "W", "G2")
JUNCTION = ("ad", "as", "pd", "ps")

# a negative remainder up to this is taken as rounding and set to zero
TOLERANCE_FF = 0.5

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractError(Exception):
    pass


# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ExtractError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def number(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum])?[a-zA-Z]*",
                         text.strip(), re.IGNORECASE)
    if not match:
        raise ExtractError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * (1e6 if suffix == "meg" else SCALE.get(suffix, 1.0))


def subcircuit(text, name):
    """Ports and body lines of subcircuit NAME."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise ExtractError(f"no complete subcircuit {name}")


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    parameters = [w for w in words[1:] if "=" in w]
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise ExtractError(f"instance without nodes and model: {line}")
    return words[0], positional[:-1], positional[-1], parameters


def parameter(parameters, key):
    for item in parameters:
        name, _, value = item.partition("=")
        if name.lower() == key:
            return value
    return None


# ----------------------------------------------------------------------------
# Varactors of the schematic, on the core's nets
# ----------------------------------------------------------------------------

def schematic_varactors(core_text, varactor_text):
    core_ports, core_body = subcircuit(core_text, "vco_core")
    pair_ports, pair_body = subcircuit(varactor_text, "varactor_pair")
    instance = [line for line in core_body if line.split()[0].upper().startswith("X")
                and split_instance(line)[2] == "varactor_pair"]
    if len(instance) != 1:
        raise ExtractError(f"vco_core holds {len(instance)} varactor_pair instances, expected 1")
    _, nodes, _, _ = split_instance(instance[0])
    if len(nodes) != len(pair_ports):
        raise ExtractError("the varactor_pair instance and its subcircuit differ in port count")
    net = dict(zip(pair_ports, nodes))

    devices = []
    for line in pair_body:
        name, nodes, model, parameters = split_instance(line)
        if model != VARACTOR:
            raise ExtractError(f"varactor_pair holds {model}, expected only {VARACTOR}")
        if len(nodes) != 4:
            raise ExtractError(f"{name}: a varactor has four terminals (G1 W G2 substrate)")
        devices.append((name, [net.get(node, node) for node in nodes], parameters))
    if not devices:
        raise ExtractError("varactor_pair holds no varactor")
    return core_ports, devices


# ----------------------------------------------------------------------------
# Magic's extraction
# ----------------------------------------------------------------------------

def magic_devices(magic_text):
    """Devices and capacitors of Magic's netlist, with its top ports if any."""
    lines = logical_lines(magic_text)
    ports, devices, capacitors = None, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword in (".ends", ".end", ".option", ".options"):
            continue
        elif keyword.startswith("x"):
            devices.append(split_instance(line))
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise ExtractError(f"capacitor without a value: {line}")
            capacitors.append((words[1], words[2], number(words[3]) * 1e15))
        else:
            raise ExtractError(f"unexpected line in Magic's netlist: {line}")
    if not devices:
        raise ExtractError("Magic's netlist holds no device")
    return ports, devices, capacitors


def cell_capacitors(cell_text):
    """Capacitors of the varactor cell alone, in fF, by terminal name."""
    found = []
    nets = set()
    for line in logical_lines(cell_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("c"):
            if len(words) < 4:
                raise ExtractError(f"capacitor without a value in the cell netlist: {line}")
            found.append((words[1], words[2], number(words[3]) * 1e15))
            nets.update(words[1:3])
        elif keyword.startswith(("x", ".")):
            continue
        else:
            raise ExtractError(f"unexpected line in the cell netlist: {line}")
    missing = [name for name in CELL_TERMINALS if name not in nets]
    if missing:
        raise ExtractError(f"the cell netlist has no capacitor on {' '.join(missing)}; "
                           "are its terminals labelled G1 W G2?")
    return found


# ----------------------------------------------------------------------------
# Devices: fingers merged, junction areas left to the kit
# ----------------------------------------------------------------------------

def merge_fingers(devices):
    """One MOS device per nets, finger width and length; others unchanged."""
    groups = {}
    order = []
    others = []
    shorted = 0
    for name, nodes, model, parameters in devices:
        if model not in MOS_MODELS:
            others.append((name, nodes, model, parameters))
            continue
        if len(nodes) != 4:
            raise ExtractError(f"{name}: a MOS device has four terminals")
        if len(set(nodes)) == 1:
            shorted += 1
            continue
        width, length = parameter(parameters, "w"), parameter(parameters, "l")
        if width is None or length is None:
            raise ExtractError(f"{name}: no w or l")
        fingers = int(number(parameter(parameters, "ng") or parameter(parameters, "nf") or "1"))
        finger_width = number(width) / fingers
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)),
               round(finger_width * 1e9), round(number(length) * 1e9))
        if key not in groups:
            groups[key] = [name, nodes, model, length, 0.0, 0]
            order.append(key)
        groups[key][4] += number(width)
        groups[key][5] += fingers

    merged = []
    for key in order:
        name, nodes, model, length, width, fingers = groups[key]
        merged.append((name, nodes, model, [f"w={width * 1e6:.6g}u", f"l={length}", f"ng={fingers}"]))
    return merged + others, shorted


# ----------------------------------------------------------------------------
# Capacitors: the varactor cells' own taken off
# ----------------------------------------------------------------------------

def pair(a, b):
    return tuple(sorted((a, b)))


def wiring_capacitors(capacitors, cell, varactors, nets):
    """Capacitance per net pair, less the varactor cells' own, in fF.

    A capacitor on a node that no device or port touches is dropped. Magic
    gives the rppd body such a node, and the kit's rppd model holds its
    capacitance."""
    total = defaultdict(float)
    floating = 0.0
    for a, b, value in capacitors:
        if a == b:
            continue
        if a not in nets or b not in nets:
            floating += value
            continue
        total[pair(a, b)] += value

    inside = defaultdict(float)
    for _, nodes, _ in varactors:
        terminal = dict(zip(CELL_TERMINALS, nodes[:3]))
        substrate = nodes[3]
        for a, b, value in cell:
            net_a, net_b = terminal.get(a, substrate), terminal.get(b, substrate)
            if net_a != net_b:
                inside[pair(net_a, net_b)] += value

    for key, value in inside.items():
        left = total.get(key, 0.0) - value
        if left < -TOLERANCE_FF:
            raise ExtractError(f"the varactor cells hold {value:.2f} fF between {key[0]} and {key[1]}, "
                               f"more than the core's {total.get(key, 0.0):.2f} fF")
        total[key] = max(left, 0.0)
    return {key: value for key, value in total.items() if value > 0.0}, sum(inside.values()), floating


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def build(magic_text, cell_text, core_text, varactor_text):
    core_ports, varactors = schematic_varactors(core_text, varactor_text)
    _, devices, capacitors = magic_devices(magic_text)
    cell = cell_capacitors(cell_text)

    # The varactor well is the second terminal of each varactor (G1 W G2 bulk).
    wells = {nodes[1] for _, nodes, _ in varactors}
    kept, dropped = [], []
    for device in devices:
        name, nodes, model, parameters = device
        if model in MOS_MODELS and len(nodes) == 4 and nodes[3] in wells:
            dropped.append(device)
        else:
            kept.append(device)
    if not dropped:
        raise ExtractError("no varactor cell found: no device in Magic's netlist sits on the varactor well")

    nets = {node for _, nodes, _, _ in devices for node in nodes}
    for _, nodes, _ in varactors:
        missing = [node for node in nodes if node not in nets]
        if missing:
            raise ExtractError(f"varactor nets not in Magic's netlist: {' '.join(missing)}")

    merged, shorted = merge_fingers(kept)
    connected = set(core_ports)
    for _, nodes, _, _ in merged:
        connected.update(nodes)
    wiring, removed, floating = wiring_capacitors(capacitors, cell, varactors, connected)

    out = [f".subckt vco_core {' '.join(core_ports)}"]
    for name, nodes, model, parameters in merged:
        out.append(" ".join([name, *nodes, model, *parameters]))
    for name, nodes, parameters in varactors:
        out.append(" ".join([f"Xvar_{name[1:]}", *nodes, VARACTOR, *parameters]))
    for index, (key, value) in enumerate(sorted(wiring.items())):
        out.append(f"C{index} {key[0]} {key[1]} {value:.5g}f")
    out.append(".ends vco_core")
    summary = {"artefacts": len(dropped), "varactors": len(varactors), "devices": len(merged),
               "shorted": shorted, "removed_ff": removed, "floating_ff": floating,
               "wiring_ff": sum(wiring.values())}
    return "\n".join(out) + "\n", summary


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="put the varactors back into the drawn core's netlist")
    parser.add_argument("magic", type=Path, help="Magic's capacitance-only netlist of vco_core")
    parser.add_argument("--cell", type=Path, required=True,
                        help="Magic's netlist of the varactor cell alone, terminals labelled G1 W G2")
    parser.add_argument("--core", type=Path, default=Path("spice/vco_core.spice"))
    parser.add_argument("--varactor", type=Path, default=Path("spice/varactor_pair.spice"))
    parser.add_argument("-o", "--out", type=Path, default=Path("build/layout/vco_core.extracted.spice"))
    args = parser.parse_args(argv)

    try:
        texts = [path.read_text() for path in (args.magic, args.cell, args.core, args.varactor)]
        netlist, summary = build(*texts)
    except (OSError, UnicodeDecodeError, ExtractError) as error:
        print(f"core_extract.py: {error}", file=sys.stderr)
        return 1

    header = ("* vco_core extracted: Magic's devices and wiring capacitance; "
              f"{summary['artefacts']} varactor artefacts dropped, {summary['varactors']} sg13_hv_svaricap added;\n"
              f"* fingers merged into {summary['devices']} devices with kit junction areas, "
              f"{summary['shorted']} shorted dummies dropped;\n"
              f"* {summary['removed_ff']:.1f} fF inside the varactor cells and {summary['floating_ff']:.1f} fF "
              f"on unconnected nodes removed, {summary['wiring_ff']:.1f} fF of wiring kept\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + netlist)
    print(f"core_extract.py: wrote {args.out} ({summary['devices']} devices, {summary['varactors']} varactors, "
          f"{summary['wiring_ff']:.1f} fF kept, {summary['removed_ff']:.1f} fF of varactor cells removed)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
