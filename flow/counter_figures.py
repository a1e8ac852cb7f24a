#!/usr/bin/env python3
# ============================================================================
# counter_figures.py   slack and route figures of the counter flow
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SETUP_CHECKS = ("setup", "pulse_width")
HOLD_CHECKS = ("hold", "clear_race")
SLACK_LINE = re.compile(r"^corner (\S+) (\w+)_ns (\S+)$")

# OpenSTA reports an endpoint without a timed path as about 1e30.
NO_PATH = 1e20


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def corner_slacks(text, corner):
    """Every check's worst slack in one corner's timing log, in ns."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        name, check, value = match.groups()
        if name != corner:
            raise FigureError(f"the {corner} log holds a line of corner {name}")
        if check in slacks:
            raise FigureError(f"{corner} reports {check} twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{corner} {check} slack is not a number: {value}") from None
        if slack != slack or abs(slack) >= NO_PATH:
            raise FigureError(f"{corner} {check} has no timed path ({value})")
        slacks[check] = slack
    missing = [check for check in SETUP_CHECKS + HOLD_CHECKS if check not in slacks]
    if missing:
        raise FigureError(f"{corner} log lacks {', '.join(missing)}")
    return slacks


def worst_slack(per_corner, checks):
    """The lowest slack over the corners and checks, with where it was found."""
    return min((per_corner[corner][check], corner, check)
               for corner in per_corner for check in checks)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FigureError(f"unexpected line in the DRC report: {line.strip()}")
    return count


def route_metrics(text):
    """The router's final DRC count and its number of routed nets."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    figures = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__route__net"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool):
            raise FigureError(f"route metrics lack {key}")
        figures.append(value)
    return tuple(figures)


def spef_nets(text):
    """Each net's connections and resistor branches from a SPEF file."""
    if not text.startswith("*SPEF"):
        raise FigureError("the parasitics file is not SPEF")
    nets = {}
    net = section = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*D_NET":
            net = {"connections": [], "branches": []}
            nets[fields[1]] = net
            section = None
        elif fields[0] in ("*CONN", "*CAP", "*RES"):
            section = fields[0]
        elif fields[0] == "*END":
            net = section = None
        elif net is not None and section == "*CONN":
            if fields[0] not in ("*I", "*P") or len(fields) < 3:
                raise FigureError(f"SPEF line {number} is not a connection: {line.strip()}")
            net["connections"].append(fields[1])
        elif net is not None and section == "*RES":
            if len(fields) != 4:
                raise FigureError(f"SPEF line {number} is not a resistor: {line.strip()}")
            net["branches"].append((fields[1], fields[2]))
    if net is not None:
        raise FigureError("the SPEF file ends inside a net")
    if not nets:
        raise FigureError("the SPEF file holds no net")
    return nets


def open_nets(nets):
    """Nets of two or more pins left unrouted, and nets with a pin cut off."""
    unrouted = opened = 0
    for net in nets.values():
        connections = net["connections"]
        if len(connections) < 2:
            continue
        if not net["branches"]:
            unrouted += 1
            continue
        neighbours = {}
        for first, second in net["branches"]:
            neighbours.setdefault(first, set()).add(second)
            neighbours.setdefault(second, set()).add(first)
        reached = {connections[0]}
        frontier = [connections[0]]
        while frontier:
            for node in neighbours.get(frontier.pop(), ()):
                if node not in reached:
                    reached.add(node)
                    frontier.append(node)
        if any(connection not in reached for connection in connections):
            opened += 1
    return unrouted, opened


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(timing_logs, drc_report, metrics_file, spef_file):
    per_corner = {corner: corner_slacks(read_text(timing_logs[corner]), corner)
                  for corner in CORNERS}

    drc = drc_count(read_text(drc_report))
    metric_drc, routed_nets = route_metrics(read_text(metrics_file))
    if drc != metric_drc:
        raise FigureError(f"the DRC report lists {drc} violations and the route "
                          f"metrics {metric_drc}")
    nets = spef_nets(read_text(spef_file))
    unrouted, opened = open_nets(nets)
    missing = max(0, routed_nets - len(nets))

    return {
        "per_corner": per_corner,
        "setup": worst_slack(per_corner, SETUP_CHECKS),
        "hold": worst_slack(per_corner, HOLD_CHECKS),
        "drc": drc,
        "unrouted": unrouted + missing,
        "open": opened,
        "nets": len(nets),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and route figures of the counter flow")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    parser.add_argument("--drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--metrics", required=True, help="5_2_route.json")
    parser.add_argument("--spef", required=True, help="6_final.spef")
    args = parser.parse_args(argv)

    try:
        result = figures({"slow": args.slow, "fast": args.fast},
                         args.drc, args.metrics, args.spef)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, slacks in result["per_corner"].items():
        print(f"{corner:4}  setup {slacks['setup']:.3f} ns, hold {slacks['hold']:.3f} ns, "
              f"pulse width {slacks['pulse_width']:.3f} ns, "
              f"clear race {slacks['clear_race']:.3f} ns")
    print(f"route  {result['drc']} DRC violations, {result['unrouted']} unrouted "
          f"and {result['open']} open nets of {result['nets']}")

    setup, setup_corner, setup_check = result["setup"]
    hold, hold_corner, hold_check = result["hold"]
    print(f"worst  setup side {setup_check} at {setup_corner}, "
          f"hold side {hold_check} at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {result['drc'] + result['unrouted'] + result['open']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
