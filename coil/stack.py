# ============================================================================
# stack.py   metal stack file reader
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).with_name("sg13g2_stack.toml")

REQUIRED = {
    "topmetal2": ("thickness_um", "sheet_mohm", "tc1_ppm", "min_width_um",
                  "min_space_um", "wide_space_um", "wide_width_um"),
    "topmetal1": ("thickness_um", "sheet_mohm", "tc1_ppm"),
    "layers": ("sti_um", "ild0_um", "metal1_um", "ild1_um", "metal2_um",
               "ild2_um", "metal3_um", "ild3_um", "metal4_um", "ild4_um",
               "metal5_um", "ildtm1_um", "iltm2_um"),
    "oxide": ("permittivity",),
    "substrate": ("resistivity_ohm_cm",),
}


class StackError(Exception):
    pass


@dataclass(frozen=True)
class Metal:
    thickness: float      # m
    sheet: float          # ohm per square
    tc1: float            # 1/K

    @property
    def resistivity(self):
        return self.sheet * self.thickness


@dataclass(frozen=True)
class Stack:
    top2: Metal
    top1: Metal
    min_width: float      # m
    min_space: float
    wide_space: float
    wide_width: float
    height_top2: float    # silicon surface to the bottom of TopMetal2, m
    height_top1: float
    gap_top1_top2: float
    permittivity: float
    substrate_resistivity: float   # ohm m
    path: str


def _number(path, section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StackError(f"{path}: [{section}] {key} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise StackError(f"{path}: [{section}] {key} must be positive, not {value!r}")
    return float(value)


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise StackError(f"metal stack file not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StackError(f"metal stack file unreadable: {path}: {error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StackError(f"{path}: not valid TOML: {error}") from None

    # every figure present, numeric and positive
    figures = {}
    for section, keys in REQUIRED.items():
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise StackError(f"{path}: section [{section}] missing")
        for key in keys:
            if key not in entries:
                raise StackError(f"{path}: [{section}] {key} missing")
            figures[section, key] = _number(path, section, key, entries[key])

    def metal(section):
        return Metal(thickness=figures[section, "thickness_um"] * 1e-6,
                     sheet=figures[section, "sheet_mohm"] * 1e-3,
                     tc1=figures[section, "tc1_ppm"] * 1e-6)

    # TopMetal1 itself sits between the last two layers
    layers = [figures["layers", key] * 1e-6 for key in REQUIRED["layers"]]
    gap = figures["layers", "iltm2_um"] * 1e-6
    height_top1 = sum(layers) - gap
    height_top2 = height_top1 + figures["topmetal1", "thickness_um"] * 1e-6 + gap

    return Stack(
        top2=metal("topmetal2"),
        top1=metal("topmetal1"),
        min_width=figures["topmetal2", "min_width_um"] * 1e-6,
        min_space=figures["topmetal2", "min_space_um"] * 1e-6,
        wide_space=figures["topmetal2", "wide_space_um"] * 1e-6,
        wide_width=figures["topmetal2", "wide_width_um"] * 1e-6,
        height_top2=height_top2,
        height_top1=height_top1,
        gap_top1_top2=gap,
        permittivity=figures["oxide", "permittivity"],
        substrate_resistivity=figures["substrate", "resistivity_ohm_cm"] * 1e-2,
        path=str(path),
    )
