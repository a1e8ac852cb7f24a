# ============================================================================
# test_stress.py   tests of the device voltage measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import post_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stress_post.py"
TIME = np.linspace(0.0, 10e-9, 2001)
FREQUENCY = 2.5e9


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


def tank(peak):
    """A plate sitting at VDD that swings to peak."""
    return 1.2 + (peak - 1.2) * np.sin(2 * np.pi * FREQUENCY * TIME)


# Two bank switches between plates pa/na and pb/nb with their gates at 0.1 V,
# a pull-up, and a load buffer outside the macro that must not count.
DEVICES = [
    ("xdut.xcore.x1", "sg13_lv_nmos", ["xdut.xcore.pa", "b0", "xdut.xcore.na", "0"]),
    ("xdut.xcore.x2", "sg13_lv_nmos", ["xdut.xcore.pb", "b0", "xdut.xcore.nb", "0"]),
    ("xdut.xcore.x3", "sg13_lv_pmos", ["xdut.xcore.pa", "b0", "vdd", "vdd"]),
    ("xload.xroot.x1", "sg13_lv_nmos", ["tree", "in", "0", "0"]),
]


def band_nodes(peak_a, peak_b):
    return {"b0": np.full_like(TIME, 0.1), "vdd": np.full_like(TIME, 1.2),
            "xdut.xcore.pa": tank(peak_a), "xdut.xcore.na": tank(1.0),
            "xdut.xcore.pb": tank(peak_b), "xdut.xcore.nb": tank(1.0),
            "tree": np.full_like(TIME, 5.0), "in": np.zeros_like(TIME)}


def write_run(folder, devices=DEVICES, band0=(1.50, 1.40), band7=(1.55, 1.45)):
    write_listing(folder, devices)
    write_raw(folder / "stress_band0.raw", band_nodes(*band0))
    write_raw(folder / "stress_band7.raw", band_nodes(*band7))


def run_script(folder):
    return post_script.run_post(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_worst_pair(tmp_path):
    write_run(tmp_path)
    code, printed, text = run_script(tmp_path)
    assert code == 0
    assert printed["worst_v"] == pytest.approx(1.55, abs=1e-3)
    assert printed["band0_worst_v"] == pytest.approx(1.50, abs=1e-3)
    assert "xdut.xcore.x1 (sg13_lv_nmos) VDB band 7: 1.5500 V, within the 1.6 V limit" in text
    assert "3 MOS devices under xdut" in text
    assert "devices over their limit: 0" in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_device_over_limit_in_either_order(tmp_path, order):
    devices = [DEVICES[index] for index in order] + DEVICES[2:]
    write_run(tmp_path, devices, band7=(1.62, 1.68))
    code, printed, text = run_script(tmp_path)
    assert code == 0
    assert printed["worst_v"] == pytest.approx(1.68, abs=1e-3)
    assert "xdut.xcore.x2 (sg13_lv_nmos) VDB band 7: 1.6800 V, over the 1.6 V limit" in text
    assert "devices over their limit: 2" in text


def test_hv_limits(tmp_path):
    # 2.4 V gate to source stays within the hv card's 3.0 V, and enters the
    # figure scaled to 1.28 V; its 1.7 V drain to bulk is over 1.6 V.
    devices = [("xdut.xcore.x1", "sg13_hv_nmos", ["xdut.xcore.pa", "vg", "0", "0"])]
    write_listing(tmp_path, devices)
    for band in (0, 7):
        nodes = {"vg": np.full_like(TIME, 2.4), "xdut.xcore.pa": np.full_like(TIME, 1.7)}
        write_raw(tmp_path / f"stress_band{band}.raw", nodes)
    code, printed, text = run_script(tmp_path)
    assert code == 0
    assert printed["worst_v"] == pytest.approx(1.7)
    assert "VDB band 0: 1.7000 V, over the 1.6 V limit" in text

    nodes = {"vg": np.full_like(TIME, 2.4), "xdut.xcore.pa": np.full_like(TIME, 1.0)}
    for band in (0, 7):
        write_raw(tmp_path / f"stress_band{band}.raw", nodes)
    code, printed, text = run_script(tmp_path)
    assert printed["worst_v"] == pytest.approx(2.4 * 1.6 / 3.0)
    assert "VGS band 0: 2.4000 V, within the 3.0 V limit" in text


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


def test_listing_without_macro_devices_fails(tmp_path):
    write_run(tmp_path, DEVICES[3:])
    assert_fails(tmp_path)


def test_garbled_device_line_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "stress_listing.txt"
    path.write_text(path.read_text().replace(" xdut.xcore.x2:sg13g2_lv_nmos_psp", ""))
    assert_fails(tmp_path)


def test_missing_raw_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "stress_band7.raw").unlink()
    assert_fails(tmp_path)


def test_truncated_raw_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "stress_band0.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert_fails(tmp_path)


def test_missing_node_fails(tmp_path):
    write_listing(tmp_path, DEVICES)
    for band in (0, 7):
        nodes = band_nodes(1.5, 1.4)
        del nodes["xdut.xcore.nb"]
        write_raw(tmp_path / f"stress_band{band}.raw", nodes)
    assert_fails(tmp_path)
