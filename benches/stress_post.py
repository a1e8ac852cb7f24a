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
BANDS = (0, 7)
LISTING = "stress_listing.txt"
RAW = "stress_band{band}.raw"
SHOWN = 5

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
        devices.append({"name": match["path"], "kind": kind,
                        "cell": f"sg13_{kind}_{kind_type}", "nodes": words[3:7]})

    if not devices:
        raise waves.WaveError(f"{path}: no MOS device under {macro}")
    return devices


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
    if np.any(np.diff(table[:, 0]) <= 0):
        raise waves.WaveError(f"{path}: time does not increase")

    voltages = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1]] = table[:, column]
    return voltages


# ----------------------------------------------------------------------------
# Peak voltage of every terminal pair
# ----------------------------------------------------------------------------

def node_voltage(voltages, node, path):
    if node == "0":
        return 0.0
    if node not in voltages:
        raise waves.WaveError(f"{path}: no voltage of node {node}")
    return voltages[node]


def stresses(devices, voltages, band, path):
    """One entry per device and pair; an hv pair with the 3.0 V limit enters
    the figure scaled to 1.6 V, so that one figure holds every limit."""
    found = []
    for device in devices:
        levels = [node_voltage(voltages, node, path) for node in device["nodes"]]
        for pair, first, second in PAIRS:
            peak = float(np.max(np.abs(np.asarray(levels[first] - levels[second]))))
            limit = LIMITS[device["kind"]][pair]
            found.append({"device": device["name"], "cell": device["cell"], "pair": pair,
                          "band": band, "volts": peak, "limit": limit,
                          "scaled": peak * FIGURE_LIMIT / limit})
    return found


def worst_by_device(found):
    worst = {}
    for entry in found:
        name = entry["device"]
        if name not in worst or entry["scaled"] > worst[name]["scaled"]:
            worst[name] = entry
    return sorted(worst.values(), key=lambda entry: entry["scaled"], reverse=True)


def describe(entry):
    state = "over" if entry["volts"] > entry["limit"] else "within"
    return (f"{entry['device']} ({entry['cell']}) {entry['pair']} band {entry['band']}: "
            f"{entry['volts']:.4f} V, {state} the {entry['limit']:.1f} V limit")


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    devices = read_devices(os.path.join(folder, LISTING))

    found = []
    for band in BANDS:
        path = os.path.join(folder, RAW.format(band=band))
        band_found = stresses(devices, read_raw(path), band, path)
        waves.figure(f"band{band}_worst_v", max(entry["scaled"] for entry in band_found))
        found += band_found

    ranked = worst_by_device(found)
    print(f"{len(devices)} MOS devices under {MACRO}, bands {', '.join(map(str, BANDS))}")
    for entry in ranked[:SHOWN]:
        print(describe(entry))
    over = sum(1 for entry in ranked if entry["volts"] > entry["limit"])
    print(f"devices over their limit: {over}")
    waves.figure("worst_v", ranked[0]["scaled"])


if __name__ == "__main__":
    waves.main(run)
