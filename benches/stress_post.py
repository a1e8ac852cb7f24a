# ============================================================================
# stress_post.py   worst device voltage of the stress bench
# ============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

MACRO = "xdut"
LISTING = "stress_listing.txt"
RAW = "stress.raw"
SHOWN = 5

# bench nets read for the events
SUPPLY = "vdd"
ENABLE = "en"
BITS = ("b0", "b1", "b2")

# Every event window must hold at least WINDOW_S, and the three bits must
# cross within BIT_SKEW_S of each other. The steady bands 0 and 7 are read
# over STEADY_S that ends STEADY_GAP_S before the bits rise or fall, since
# the switches start to move before the bits cross mid-rail.
WINDOW_S = 20e-9
BIT_SKEW_S = 1e-9
STEADY_S = 5e-9
STEADY_GAP_S = 0.5e-9
LEVEL_S = 5e-9

# events in the order of the run, as (name, figure prefix, band after it)
EVENTS = (("enable", "enable", 0), ("band 0 to 7", "up", 7), ("band 7 to 0", "down", 0))

# terminal pairs, as (name, first, second) over d g s b
PAIRS = (("VGS", 1, 2), ("VGD", 1, 0), ("VGB", 1, 3),
         ("VDS", 0, 2), ("VDB", 0, 3), ("VSB", 2, 3))

# safe operating area of the kit's model cards (sg13g2_mos*_parm.lib)
LIMITS = {
    "lv": {"VGS": 1.6, "VGD": 1.6, "VGB": 1.6, "VDS": 1.6, "VDB": 1.6, "VSB": 1.6},
    "hv": {"VGS": 3.0, "VGD": 3.0, "VGB": 3.0, "VDS": 3.0, "VDB": 1.6, "VSB": 1.6},
}
FIGURE_LIMIT = 1.6

# The kit's MOS subcircuit holds one PSP instance named after the subcircuit,
# so the expanded line reads n.<path>.nsg13_lv_nmos d g s b <path>:sg13g2_lv_nmos_psp.
ELEMENT = re.compile(r"n\.(?P<path>\S+)\.nsg13_(?P<kind>lv|hv)_(?P<type>nmos|pmos)$")


# ----------------------------------------------------------------------------
# Devices from the expanded netlist (listing e)
# ----------------------------------------------------------------------------

def read_devices(path, macro=MACRO):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise waves.WaveError(f"cannot read {path}: {error.strerror}") from None

    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 3 or words[1] != ":":
            continue
        match = ELEMENT.match(words[2])
        if not match:
            continue
        kind, kind_type = match["kind"], match["type"]
        model = f"sg13g2_{kind}_{kind_type}_psp"
        if len(words) < 8 or not words[7].endswith(model):
            raise waves.WaveError(f"{path}: unreadable device line '{line.strip()[:120]}'")
        if match["path"].split(".")[0] != macro:
            continue
        devices.append({"name": match["path"], "kind": kind, "type": kind_type,
                        "cell": f"sg13_{kind}_{kind_type}", "nodes": words[3:7]})

    if not devices:
        raise waves.WaveError(f"{path}: no MOS device under {macro}")
    return devices


def saved_nodes(devices):
    """Every terminal of the devices and the bench nets that mark the events."""
    nodes = {node for device in devices for node in device["nodes"]}
    nodes |= {SUPPLY, ENABLE, *BITS}
    return sorted(nodes - {"0"})


def bank_plates(devices):
    """The plates of each bit: both channel terminals of every NMOS whose gate
    is on the bit and whose channel touches neither rail (the bank switch)."""
    plates = {}
    for bit in BITS:
        found = []
        for device in devices:
            drain, gate, source, _ = device["nodes"]
            if device["type"] != "nmos" or gate != bit:
                continue
            if drain in ("0", SUPPLY) or source in ("0", SUPPLY):
                continue
            found += [node for node in (drain, source) if node not in found]
        if not found:
            raise waves.WaveError(f"no bank switch on {bit} in the listing")
        plates[bit] = found
    return plates


# ----------------------------------------------------------------------------
# Node voltages from a binary ngspice raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise waves.WaveError(f"cannot read {path}: {error.strerror}") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise waves.WaveError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise waves.WaveError(f"{path}: unreadable variable line '{line.strip()}'")
            names.append(words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise waves.WaveError(f"{path}: not a real transient ({fields.get('Flags')})")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise waves.WaveError(f"{path}: no variable or point count") from None
    if count != len(names) or not names or names[0] != "time":
        raise waves.WaveError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise waves.WaveError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise waves.WaveError(f"{path}: data holds nan or inf")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise waves.WaveError(f"{path}: time does not increase")

    voltages = {}
    for column, name in enumerate(names[1:], start=1):
        if not (name.startswith("v(") and name.endswith(")")):
            raise waves.WaveError(f"{path}: unexpected variable {name}")
        voltages[name[2:-1]] = table[:, column]
    return time, voltages


def check_saved(voltages, nodes, path):
    """The raw must hold exactly the save list; anything else means that the
    deck's save step did not take."""
    missing = sorted(set(nodes) - set(voltages))
    if missing:
        raise waves.WaveError(f"{path}: no voltage of node {missing[0]} "
                              f"({len(missing)} saved nodes missing)")
    extra = sorted(set(voltages) - set(nodes))
    if extra:
        raise waves.WaveError(f"{path}: {len(extra)} nodes beyond the save list, "
                              f"for example {extra[0]}")


# ----------------------------------------------------------------------------
# Events from the enable and band bits
# ----------------------------------------------------------------------------

def find_events(time, voltages, path):
    """Start of each event window, in the order of EVENTS."""
    level = 0.5 * float(np.mean(voltages[SUPPLY]))
    enable = waves.crossings(time, voltages[ENABLE], level, "rise")
    if len(enable) != 1 or len(waves.crossings(time, voltages[ENABLE], level, "fall")):
        raise waves.WaveError(f"{path}: en must rise exactly once and never fall")

    edges = []
    for edge in ("rise", "fall"):
        per_bit = [waves.crossings(time, voltages[bit], level, edge) for bit in BITS]
        if any(len(found) != 1 for found in per_bit):
            raise waves.WaveError(f"{path}: every band bit must {edge} exactly once")
        first = min(found[0] for found in per_bit)
        if max(found[0] for found in per_bit) - first > BIT_SKEW_S:
            raise waves.WaveError(f"{path}: the band bits {edge} more than "
                                  f"{BIT_SKEW_S * 1e9:g} ns apart")
        edges.append(first)

    starts = [enable[0]] + edges
    if starts != sorted(starts):
        raise waves.WaveError(f"{path}: the events are not in the order en, band 0 to 7, band 7 to 0")
    stops = starts[1:] + [time[-1]]
    for (name, _, _), start, stop in zip(EVENTS, starts, stops):
        if stop - start < WINDOW_S - 1e-12:
            raise waves.WaveError(f"{path}: {stop - start:.3g} s after {name}, "
                                  f"shorter than {WINDOW_S:g} s")
    return list(zip(starts, stops))


# ----------------------------------------------------------------------------
# Peak voltage of every terminal pair
# ----------------------------------------------------------------------------

def node_voltage(voltages, node, path):
    if node == "0":
        return 0.0
    if node not in voltages:
        raise waves.WaveError(f"{path}: no voltage of node {node}")
    return voltages[node]


def stresses(devices, time, voltages, window, event, path):
    """One entry per device and pair over the window; an hv pair with the
    3.0 V limit enters the figure scaled to 1.6 V, so that one figure holds
    every limit."""
    inside = (time >= window[0]) & (time <= window[1])
    found = []
    for device in devices:
        levels = [node_voltage(voltages, node, path) for node in device["nodes"]]
        for pair, first, second in PAIRS:
            across = np.abs(np.broadcast_to(levels[first] - levels[second], time.shape)[inside])
            peak = int(np.argmax(across))
            limit = LIMITS[device["kind"]][pair]
            found.append({"device": device["name"], "cell": device["cell"], "pair": pair,
                          "event": event, "volts": float(across[peak]),
                          "at": float(time[inside][peak]), "limit": limit,
                          "scaled": float(across[peak]) * FIGURE_LIMIT / limit})
    return found


def worst(found):
    return max(found, key=lambda entry: entry["scaled"])


def worst_by_device(found):
    ranked = {}
    for entry in found:
        name = entry["device"]
        if name not in ranked or entry["scaled"] > ranked[name]["scaled"]:
            ranked[name] = entry
    return sorted(ranked.values(), key=lambda entry: entry["scaled"], reverse=True)


def describe(entry):
    state = "over" if entry["volts"] > entry["limit"] else "within"
    return (f"{entry['device']} ({entry['cell']}) {entry['pair']} {entry['event']} "
            f"at {entry['at'] * 1e9:.2f} ns: {entry['volts']:.4f} V, "
            f"{state} the {entry['limit']:.1f} V limit")


# ----------------------------------------------------------------------------
# Plate levels
# ----------------------------------------------------------------------------

def time_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def plate_lines(plates, time, voltages, window, band):
    inside = (time >= window[0]) & (time <= window[1])
    lines = []
    for index, bit in enumerate(BITS):
        state = "on" if band >> index & 1 else "off"
        for node in plates[bit]:
            value = voltages[node]
            late = time_mean(time, value, window[1] - LEVEL_S, window[1])
            lines.append(f"  plate {node} (bit {index}, {state}): min {value[inside].min():.3f} V, "
                         f"max {value[inside].max():.3f} V, mean of the last "
                         f"{LEVEL_S * 1e9:g} ns {late:.3f} V")
    return lines


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    devices = read_devices(os.path.join(folder, LISTING))
    plates = bank_plates(devices)
    path = os.path.join(folder, RAW)
    time, voltages = read_raw(path)
    check_saved(voltages, saved_nodes(devices), path)
    windows = find_events(time, voltages, path)

    print(f"{len(devices)} MOS devices under {MACRO}, {len(voltages)} nodes saved")
    found = []
    for (name, prefix, band), window in zip(EVENTS, windows):
        event_found = stresses(devices, time, voltages, window, name, path)
        print(f"{name}, {window[0] * 1e9:.2f} ns to {window[1] * 1e9:.2f} ns, "
              f"worst {describe(worst(event_found))}")
        for line in plate_lines(plates, time, voltages, window, band):
            print(line)
        waves.figure(f"{prefix}_worst_v", worst(event_found)["scaled"])
        found += event_found

    for band, end in ((0, windows[1][0]), (7, windows[1][1])):
        steady = (end - STEADY_GAP_S - STEADY_S, end - STEADY_GAP_S)
        waves.figure(f"band{band}_worst_v", worst(stresses(devices, time, voltages, steady,
                                                           f"band {band}", path))["scaled"])

    ranked = worst_by_device(found)
    for entry in ranked[:SHOWN]:
        print(describe(entry))
    over = sum(1 for entry in ranked if entry["volts"] > entry["limit"])
    print(f"devices over their limit: {over}")
    waves.figure("worst_v", ranked[0]["scaled"])


def print_save_list(listing):
    for node in saved_nodes(read_devices(listing)):
        print(f"v({node})")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--save":
        waves.main(lambda: print_save_list(sys.argv[2]))
    elif len(sys.argv) == 1:
        waves.main(run)
    else:
        sys.exit("usage: stress_post.py [--save LISTING]")
