#!/usr/bin/env python3
"""Papavol flow figures"""
import argparse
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
    parser = argparse.ArgumentParser(
        description="Worst setup and hold slack and the routing violations left, from the OpenROAD flow's own reports.")
    parser.add_argument("work", type=Path, help="the flow's work folder, as scripts/flow.sh leaves it (build/flow)")
    parser.add_argument("designs", nargs="+", help="the designs run in it")
    args = parser.parse_args()

    # read each design's final and routing reports
    rows = {}
    for design in args.designs:
        logs = args.work / design / "logs" / PLATFORM / design / "base"
        final = args.work / design / "results" / PLATFORM / design / "base" / "6_final.v"
        if not final.is_file():
            sys.exit(f"flow_figures: {final} is missing")
        rows[design] = {
            "setup": metric(logs / "6_report.json", "finish__timing__setup__ws"),
            "hold": metric(logs / "6_report.json", "finish__timing__hold__ws"),
            "drc": metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
            "antenna": metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"),
            "cells": metric(logs / "6_report.json", "finish__design__instance__count__stdcell"),
        }

    # print each design's figures, then the worst over the designs
    for design, row in rows.items():
        block = design.replace("papavol_", "")
        print(f"setup_slack_{block}_ns = {row['setup']:.4f}")
        print(f"hold_slack_{block}_ns = {row['hold']:.4f}")
        print(f"route_drc_{block} = {int(row['drc'])}")
        print(f"route_antenna_nets_{block} = {int(row['antenna'])}")
        print(f"cells_{block} = {int(row['cells'])}")
    print(f"setup_slack_ns = {min(row['setup'] for row in rows.values()):.4f}")
    print(f"hold_slack_ns = {min(row['hold'] for row in rows.values()):.4f}")
    print(f"route_violations = {int(sum(row['drc'] + row['antenna'] for row in rows.values()))}")


if __name__ == "__main__":
    main()
