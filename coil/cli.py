# ============================================================================
# cli.py   command line of the coil synthesis
# ============================================================================

import argparse
import re
import shlex
import sys
import time
from pathlib import Path

from . import inductance, search, spice, stack
from .geometry import TOP2, Segments, segments
from .model import pi_model

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "M": 1e6, "G": 1e9, "T": 1e12}

NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumkMGT]?)(H|Hz)?$")


def quantity(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number with an SI prefix: {text!r}")
    value = float(match.group(1)) * PREFIX[match.group(2)]
    if value <= 0:
        raise ValueError(f"must be positive: {text!r}")
    return value


def target_from(settings):
    values = {}
    for setting in settings:
        name, _, text = setting.partition("=")
        if name not in ("L", "Q", "F") or not text:
            raise ValueError(f"expected L=, Q= or F=, not {setting!r}")
        values[name] = quantity(text)
    missing = [name for name in ("L", "Q", "F") if name not in values]
    if missing:
        raise ValueError("missing " + ", ".join(f"{name}=" for name in missing))
    return search.Target(inductance=values["L"], quality=values["Q"], frequency=values["F"])


def command_line(argv):
    """The command for the file header, without its --out.

    The output path is left out so that a copy rebuilt elsewhere for the
    comparison with the committed file is identical to it.
    """
    executable = Path(sys.executable)
    try:
        executable = executable.relative_to(Path.cwd())
    except ValueError:
        executable = Path("python")
    kept = []
    skip = False
    for argument in argv:
        if skip:
            skip = False
        elif argument == "--out":
            skip = True
        elif not argument.startswith("--out="):
            kept.append(argument)
    return shlex.join([str(executable), "-m", "coil", *kept])


def percent(value, reference):
    return f"{100 * (value / reference - 1):+.1f}%"


def report(target, outcome, model, the_stack, seconds):
    best = outcome.best
    spiral = best.spiral
    frequency = target.frequency
    srf = model.self_resonance()
    srf_text = f"{srf / 1e9:.2f} GHz" if srf else "above 1 THz"

    # spiral alone, for the current-sheet check
    segs = segments(spiral, the_stack.height_top2, the_stack.height_top1)
    keep = segs.layer == TOP2
    alone = Segments(segs.start[keep], segs.end[keep], segs.width[keep], segs.layer[keep])
    greenhouse = inductance.greenhouse_sum(alone, {TOP2: the_stack.top2.thickness})
    sheet = inductance.current_sheet(spiral.outer, spiral.inner, spiral.turns)

    print(f"target     L {target.inductance * 1e9:.3f} nH, Q {target.quality:.2f}"
          f" at {frequency / 1e9:.3f} GHz, within {100 * search.TOLERANCE:.0f}%")
    print(f"search     {outcome.generations} generations of {search.POPULATION},"
          f" {outcome.evaluations} evaluations, seed {search.SEED}")
    print("geometry   octagonal TopMetal2 spiral, underpass on TopMetal1")
    print(f"  outer diameter     {spiral.outer * 1e6:8.2f} um")
    print(f"  inner diameter     {spiral.inner * 1e6:8.2f} um")
    print(f"  turns              {spiral.turns:8.3f}")
    print(f"  width              {spiral.width * 1e6:8.2f} um")
    print(f"  spacing            {spiral.spacing * 1e6:8.2f} um")
    print(f"result at {frequency / 1e9:.3f} GHz, 27 C, n grounded")
    print(f"  L                  {best.inductance * 1e9:8.3f} nH  {percent(best.inductance, target.inductance)}")
    print(f"  Q                  {best.quality:8.2f}     {percent(best.quality, target.quality)}")
    print(f"  Q at 85 C          {model.quality(frequency, 85.0):8.2f}")
    print(f"  Q p to n           {model.differential_quality(frequency):8.2f}     (VSS floating)")
    print(f"  SRF                {srf_text}")
    print("pi model")
    print(f"  Ls                 {model.ls * 1e9:8.3f} nH")
    print(f"  Rs                 {model.rs:8.3f} ohm, tc1 {model.tc1 * 1e6:.0f} ppm/K")
    print(f"  Cp                 {model.cp * 1e15:8.2f} fF")
    print(f"  Cox (each side)    {model.cox * 1e15:8.2f} fF")
    print(f"  Rsub (each side)   {model.rsub:8.0f} ohm")
    print(f"  Csub (each side)   {model.csub * 1e15:8.2f} fF")
    print("inductance cross-check, spiral without underpass")
    print(f"  Greenhouse sum     {greenhouse * 1e9:8.3f} nH")
    print(f"  current sheet      {sheet * 1e9:8.3f} nH  (c1..c4 = "
          + " ".join(f"{c:.2f}" for c in inductance.OCTAGON_SHEET) + ")")
    print(f"  difference         {100 * (greenhouse / sheet - 1):+8.1f}%")
    print(f"seconds    {seconds:.2f}")
    return srf


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python -m coil",
        description="Synthesize an octagonal TopMetal2 spiral and write its pi model.")
    parser.add_argument("settings", nargs="+", metavar="NAME=VALUE",
                        help="L=2.0n Q=10 F=2.4G")
    parser.add_argument("--out", type=Path, help="SPICE file to write")
    parser.add_argument("--stack", type=Path, default=stack.DEFAULT_PATH,
                        help="metal stack file (TOML)")
    arguments = parser.parse_args(argv)

    try:
        target = target_from(arguments.settings)
    except ValueError as error:
        parser.error(str(error))
    try:
        the_stack = stack.load(arguments.stack)
    except stack.StackError as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 2

    began = time.perf_counter()
    outcome = search.synthesize(target, the_stack)
    seconds = time.perf_counter() - began

    best = outcome.best
    if not outcome.met:
        print(f"coil: error: no geometry meets L {target.inductance * 1e9:.3f} nH and"
              f" Q {target.quality:.2f} at {target.frequency / 1e9:.3f} GHz within"
              f" {100 * search.TOLERANCE:.0f}% after {outcome.generations} generations"
              f" ({seconds:.2f} s). Nearest: L {best.inductance * 1e9:.3f} nH"
              f" ({percent(best.inductance, target.inductance)}),"
              f" Q {best.quality:.2f} ({percent(best.quality, target.quality)}).",
              file=sys.stderr)
        return 1

    model = pi_model(best.spiral, the_stack, target.frequency)
    srf = report(target, outcome, model, the_stack, seconds)

    if arguments.out:
        text = spice.subcircuit(model, best.spiral, best, target.frequency,
                                command_line(argv), model.quality(target.frequency, 85.0), srf)
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
        print(f"wrote      {arguments.out}")
    return 0
