# ============================================================================
# test_stress.py   tests of the device voltage measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stress_post.py"

# events as the bench places them: en rises, band 0 to 7, band 7 to 0
VDD = 1.2
ENABLE = 1e-9
UP = 26e-9
DOWN = 46.5e-9
STOP = 67e-9
TIME = np.arange(0.0, STOP + 1e-15, 10e-12)
FREQUENCY = 2.4e9


def device_line(path, cell, nodes):
    kind, kind_type = cell.split("_")[1:]
    model = f"{path}:sg13g2_{kind}_{kind_type}_psp"
    return (f"   386 : n.{path}.n{cell} {' '.join(nodes)} {model} "
            f"w=    1.000000000000000e-06     l=    1.300000000000000e-07\n")


def write_listing(folder, devices):
    lines = ["   12 : vdd vdd 0    1.200000000000000e+00\n",
             "  1297 : n.xdut.x9.nr1 a 0 b xdut.x9.dt xdut.x9:res_rppd l=    6e-05\n"]
    lines += [device_line(*device) for device in devices]
    (folder / "stress_listing.txt").write_text("".join(lines))


def write_raw(path, nodes):
    names = ["time"] + list(nodes)
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{index}\tv({name})\tvoltage" if index else "\t0\ttime\ttime"
               for index, name in enumerate(names)]
    table = np.column_stack([TIME] + [nodes[name] for name in nodes])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


def edge(at, rising=True, width=100e-12):
    ramp = np.clip((TIME - at) / width, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def band_bit():
    return edge(UP) - VDD + edge(DOWN, rising=False)


def plate(spikes=()):
    """Off plates swing 0.4 V about 0.8 V, and on plates sit at 0 V from the
    bits' mid-rail crossing; each spike (time, level) sets the plate to level
    at one point."""
    off = (TIME < UP + 50e-12) | (TIME > DOWN + 1e-9)
    value = np.where(off, 0.8 + 0.4 * np.sin(2 * np.pi * FREQUENCY * TIME), 0.0)
    for at, level in spikes:
        value[np.argmin(np.abs(TIME - at))] = level
    return value


# Bank switches between plates pa and na of each bit, with gates on the bits,
# a plate tie from the tank gated by the inverted bit 0, and a load buffer
# outside the macro that must not count.
DEVICES = [
    ("xdut.xcore.x1", "sg13_lv_nmos", ["xdut.xcore.pa0", "b0", "xdut.xcore.na0", "0"]),
    ("xdut.xcore.x2", "sg13_lv_nmos", ["xdut.xcore.pa1", "b1", "xdut.xcore.na1", "0"]),
    ("xdut.xcore.x3", "sg13_lv_nmos", ["xdut.xcore.pa2", "b2", "xdut.xcore.na2", "0"]),
    ("xdut.xcore.x4", "sg13_lv_nmos", ["xdut.xcore.tank", "xdut.xcore.i0", "xdut.xcore.pa0", "0"]),
    ("xdut.xcore.x5", "sg13_lv_nmos", ["vdd", "en", "xdut.xcore.tail", "0"]),
    ("xload.xroot.x1", "sg13_lv_nmos", ["tree", "in", "0", "0"]),
]


def run_nodes(spikes=None):
    """Node voltages of the run; spikes maps a node to its (time, level) list."""
    spikes = spikes or {}
    nodes = {"vdd": np.full_like(TIME, VDD), "en": edge(ENABLE, width=75e-12),
             "xdut.xcore.tank": 0.6 + 0.4 * np.sin(2 * np.pi * FREQUENCY * TIME),
             "xdut.xcore.i0": VDD - band_bit(), "xdut.xcore.tail": np.full_like(TIME, 0.3)}
    for bit in range(3):
        nodes[f"b{bit}"] = band_bit()
        for side in ("pa", "na"):
            name = f"xdut.xcore.{side}{bit}"
            nodes[name] = plate(spikes.get(name, ()))
    return nodes


def write_run(folder, devices=DEVICES, nodes=None):
    write_listing(folder, devices)
    write_raw(folder / "stress.raw", run_nodes() if nodes is None else nodes)


def run_script(folder):
    return post_script.run_post(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_worst_of_each_event(tmp_path):
    spikes = {"xdut.xcore.pa2": [(10e-9, 1.45), (50e-9, 1.55)],
              "xdut.xcore.na1": [(UP + 0.2e-9, 1.50)]}
    write_run(tmp_path, nodes=run_nodes(spikes))
    code, printed, text = run_script(tmp_path)
    assert code == 0, text
    assert printed["enable_worst_v"] == pytest.approx(1.45)
    assert printed["up_worst_v"] == pytest.approx(1.50)
    assert printed["down_worst_v"] == pytest.approx(1.55)
    assert printed["worst_v"] == pytest.approx(1.55)
    assert "5 MOS devices under xdut, 14 nodes saved" in text
    assert "xdut.xcore.x3 (sg13_lv_nmos) VGD band 7 to 0 at 50.00 ns: 1.5500 V, within the 1.6 V limit" in text
    assert "devices over their limit: 0" in text


def test_steady_band_7(tmp_path):
    # the switch gates at VDD against the grounded bulk, with every plate on
    write_run(tmp_path)
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert printed["band7_worst_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("early, late", [(1.45, 1.35), (1.35, 1.45)])
def test_steady_band_0(tmp_path, early, late):
    # Steady band 0 is the 5 ns that ends 0.5 ns before the bits cross
    # mid-rail at 26.05 ns, so 25 ns is inside it and 19 ns is not.
    write_run(tmp_path, nodes=run_nodes({"xdut.xcore.pa1": [(19e-9, early), (25e-9, late)]}))
    code, printed, _ = run_script(tmp_path)
    assert code == 0
    assert printed["band0_worst_v"] == pytest.approx(late)
    assert printed["enable_worst_v"] == pytest.approx(max(early, late))


def test_event_window_over_the_limit(tmp_path):
    # 1.7 V in the 20 ns after band 7 to 0 sets the figure over the row's 1.6 V
    write_run(tmp_path, nodes=run_nodes({"xdut.xcore.pa2": [(60e-9, 1.7)]}))
    code, printed, text = run_script(tmp_path)
    assert code == 0
    assert printed["down_worst_v"] == pytest.approx(1.7)
    assert printed["worst_v"] == pytest.approx(1.7)
    assert printed["worst_v"] > 1.6
    assert printed["enable_worst_v"] < 1.6
    assert "xdut.xcore.x3 (sg13_lv_nmos) VGD band 7 to 0 at 60.00 ns: 1.7000 V, over the 1.6 V limit" in text
    assert "devices over their limit: 1" in text


def test_plate_levels(tmp_path):
    write_run(tmp_path)
    code, _, text = run_script(tmp_path)
    assert code == 0
    lines = text.splitlines()
    enable = lines.index(next(line for line in lines if line.startswith("enable, ")))
    assert lines[enable + 5] == ("  plate xdut.xcore.pa2 (bit 2, off): min 0.400 V, max 1.200 V, "
                                 "mean of the last 5 ns 0.800 V")
    up = lines.index(next(line for line in lines if line.startswith("band 0 to 7, ")))
    assert lines[up + 1].startswith("  plate xdut.xcore.pa0 (bit 0, on): ")
    assert lines[up + 1].endswith("mean of the last 5 ns 0.000 V")


def test_hv_limits(tmp_path):
    # 2.4 V gate to source stays within the hv card's 3.0 V, and enters the
    # figure scaled to 1.28 V; its 1.7 V drain to bulk is over 1.6 V.
    devices = DEVICES[:3] + [("xdut.xcore.x6", "sg13_hv_nmos", ["xdut.xcore.hv", "xdut.xcore.vg", "0", "0"])]
    nodes = run_nodes()
    nodes["xdut.xcore.vg"] = np.full_like(TIME, 2.4)
    nodes["xdut.xcore.hv"] = np.full_like(TIME, 1.7)
    del nodes["xdut.xcore.tank"], nodes["xdut.xcore.i0"], nodes["xdut.xcore.tail"]
    write_run(tmp_path, devices, nodes)
    code, printed, text = run_script(tmp_path)
    assert code == 0, text
    assert printed["worst_v"] == pytest.approx(1.7)
    assert "xdut.xcore.x6 (sg13_hv_nmos) VDB enable at 1.04 ns: 1.7000 V, over the 1.6 V limit" in text

    nodes["xdut.xcore.hv"] = np.full_like(TIME, 1.0)
    write_run(tmp_path, devices, nodes)
    code, printed, text = run_script(tmp_path)
    assert printed["worst_v"] == pytest.approx(2.4 * 1.6 / 3.0)
    assert "xdut.xcore.x6 (sg13_hv_nmos) VGS enable at 1.04 ns: 2.4000 V, within the 3.0 V limit" in text


def test_save_list(tmp_path):
    write_listing(tmp_path, DEVICES)
    result = subprocess.run([sys.executable, str(SCRIPT), "--save", str(tmp_path / "stress_listing.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    saved = result.stdout.split()
    assert saved == sorted(f"v({name})" for name in run_nodes())
    assert "v(tree)" not in saved and "v(0)" not in saved


def test_save_list_without_a_listing_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--save", str(tmp_path / "stress_listing.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def assert_fails(folder):
    code, printed, _ = run_script(folder)
    assert code != 0
    assert "worst_v" not in printed


def test_missing_listing_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "stress_listing.txt").unlink()
    assert_fails(tmp_path)


def test_missing_raw_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "stress.raw").unlink()
    assert_fails(tmp_path)


def test_listing_without_macro_devices_fails(tmp_path):
    write_run(tmp_path, DEVICES[5:])
    assert_fails(tmp_path)


def test_garbled_device_line_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "stress_listing.txt"
    path.write_text(path.read_text().replace(" xdut.xcore.x2:sg13g2_lv_nmos_psp", ""))
    assert_fails(tmp_path)


def test_bit_without_a_bank_switch_fails(tmp_path):
    write_run(tmp_path, [device for device in DEVICES if device[0] != "xdut.xcore.x2"])
    assert_fails(tmp_path)


def test_truncated_raw_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "stress.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert_fails(tmp_path)


def test_missing_node_fails(tmp_path):
    nodes = run_nodes()
    del nodes["xdut.xcore.na2"]
    write_run(tmp_path, nodes=nodes)
    assert_fails(tmp_path)


def test_raw_beyond_the_save_list_fails(tmp_path):
    # a save step that did not take leaves every node in the raw
    nodes = run_nodes()
    nodes["tree"] = np.full_like(TIME, 5.0)
    write_run(tmp_path, nodes=nodes)
    assert_fails(tmp_path)


def test_run_without_the_enable_edge_fails(tmp_path):
    nodes = run_nodes()
    nodes["en"] = np.full_like(TIME, VDD)
    write_run(tmp_path, nodes=nodes)
    assert_fails(tmp_path)


def test_bits_apart_fail(tmp_path):
    nodes = run_nodes()
    nodes["b1"] = edge(UP + 2e-9) - VDD + edge(DOWN, rising=False)
    write_run(tmp_path, nodes=nodes)
    assert_fails(tmp_path)


def test_event_window_under_20_ns_fails(tmp_path):
    nodes = run_nodes()
    for bit in range(3):
        nodes[f"b{bit}"] = edge(UP) - VDD + edge(STOP - 19e-9, rising=False)
    write_run(tmp_path, nodes=nodes)
    assert_fails(tmp_path)
