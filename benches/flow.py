#!/usr/bin/env python3
"""Flow bench: rx_logic through the stock ORFS flow, with its DRC, antenna and slack figures."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxlane import flowreport  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
FOLDERS = ("logs", "objects", "reports", "results")
PLATFORM = "sky130hd"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 90 * 60


def variant_folder(kind, variant):
    return WORK / kind / PLATFORM / DESIGN / variant


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", default=os.environ.get("FLOW_VARIANT", "base"))
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args(argv)

    start = time.monotonic()
    log = WORK / f"{args.variant}.log"
    if not args.reports_only:
        # every run starts clean, so no report is left from an earlier one
        for kind in FOLDERS:
            shutil.rmtree(variant_folder(kind, args.variant), ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, FLOW_VARIANT=args.variant)
        try:
            with open(log, "w") as output:
                done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment, stdout=output,
                                      stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            print(f"flow: no end within {FLOW_TIMEOUT_S} s; see {log}", file=sys.stderr)
            return 1
        if done.returncode != 0:
            print(f"flow: ORFS exit {done.returncode}; see {log}", file=sys.stderr)
            return 1
    if not (variant_folder("results", args.variant) / "6_final.odb").is_file():
        print("flow: no 6_final.odb", file=sys.stderr)
        return 1

    try:
        figures = flowreport.figures(variant_folder("reports", args.variant), variant_folder("logs", args.variant),
                                     CORNERS)
    except flowreport.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("violations", "drc_violations", "antenna_violations", "cells"):
        print(f"{name} = {figures[name]}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]:.4f}")
    for corner in CORNERS:
        for check in flowreport.CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
