#!/usr/bin/env python3
"""Papavol logic: the figures of the OpenROAD flow's runs, read from its own reports.

    python3 scripts/flow_figures.py WORK DESIGN...      (WORK: build/flow, as scripts/flow.sh leaves it)

For each design, the final report's metrics (logs/.../6_report.json: worst setup and hold slack over
the flow's corners, with its derates and parasitics) and detailed routing's (logs/.../5_2_route.json:
DRC violations and antenna-violating nets left). Prints the worst over the designs and each design's
own. A report or a figure that is missing is an error, never a zero.
"""
import json
import math
import sys
from pathlib import Path

PLATFORM = "sky130hd"


def metric(path, key):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        sys.exit(f"flow_figures: cannot read {path}: {err}")
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        sys.exit(f"flow_figures: {path} has no finite {key} (found {value!r})")
    return value


def main():
    work = Path(sys.argv[1])
    designs = sys.argv[2:]
    if not designs:
        sys.exit("flow_figures: name the designs")
    rows = {}
    for d in designs:
        logs = work / d / "logs" / PLATFORM / d / "base"
        final = work / d / "results" / PLATFORM / d / "base" / "6_final.v"
        if not final.is_file():
            sys.exit(f"flow_figures: {final} is missing")
        rows[d] = {
            "setup": metric(logs / "6_report.json", "finish__timing__setup__ws"),
            "hold": metric(logs / "6_report.json", "finish__timing__hold__ws"),
            "drc": metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
            "antenna": metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"),
            "cells": metric(logs / "6_report.json", "finish__design__instance__count__stdcell"),
        }
    for d, r in rows.items():
        short = d.replace("papavol_", "")
        print(f"setup_slack_{short}_ns = {r['setup']:.4f}")
        print(f"hold_slack_{short}_ns = {r['hold']:.4f}")
        print(f"route_drc_{short} = {int(r['drc'])}")
        print(f"route_antenna_nets_{short} = {int(r['antenna'])}")
        print(f"cells_{short} = {int(r['cells'])}")
    print(f"setup_slack_ns = {min(r['setup'] for r in rows.values()):.4f}")
    print(f"hold_slack_ns = {min(r['hold'] for r in rows.values()):.4f}")
    print(f"route_violations = {int(sum(r['drc'] + r['antenna'] for r in rows.values()))}")


if __name__ == "__main__":
    main()
