#!/usr/bin/env python3
"""Run bench lane at one corner through `signoff sim`, keep its eye plot and say what was judged."""

import argparse
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")
# rows the lane must meet for the command to succeed
REQUIRED = ("prbs_errors_tt", "prbs_bits_tt")


def parse_rows(text):
    """Verdict of each row that `signoff sim` printed, as {row: (verdict, rest of the line)}."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3).lstrip(": ,"))
    if not rows:
        raise ValueError("signoff sim printed no row verdict")
    return rows


def pending_reasons(path):
    """Reason of each pending row keyed by its row name (lane:spec:ROW)."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def summary(rows, reasons):
    """Lines for the reader and whether the lane run counts as a success."""
    lines, success = [], True
    for name in REQUIRED:
        if rows.get(name, ("absent",))[0] != "met":
            lines.append(f"lane: row {name} is {rows.get(name, ('absent',))[0]}")
            success = False
    for name, (verdict, rest) in sorted(rows.items()):
        if verdict == "met":
            continue
        why = reasons.get(name)
        if verdict == "missed":
            if why is None:
                success = False
                lines.append(f"missed and not pending: {name} ({rest})")
            else:
                lines.append(f"missed, pending: {name} ({why})")
        else:
            lines.append(f"not judged: {name} ({why or rest})")
    return lines, success


def run_folder(corner):
    return ROOT / "build" / "signoff" / "lane.sim.lane" / "spec" / "lane" / corner


def follow(path, started, done, show, poll=1.0):
    """Pass the bench's own 'lane:' lines to show as they are written to its log, until done is set.

    A log older than started is left from an earlier run, so it is read only once it is written again.
    """
    position, rest = None, ""
    while True:
        finished = done.wait(poll)
        try:
            status = path.stat()
        except FileNotFoundError:
            status = None
        if status is not None and (position is not None or status.st_mtime >= started):
            if position is None or status.st_size < position:
                position, rest = 0, ""
            with path.open("rb") as handle:
                handle.seek(position)
                data = handle.read()
            position += len(data)
            *lines, rest = (rest + data.decode(errors="replace")).split("\n")
            for line in lines:
                if line.startswith("lane:"):
                    show(line)
        if finished:
            return


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=None, help="where to copy the eye plot")
    args = parser.parse_args(argv)
    log = ROOT / "build" / f"lane_{args.corner}.sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)

    # signoff keeps the bench's output in its log, so the bench's progress is read from there
    done = threading.Event()
    follower = threading.Thread(target=follow, args=(run_folder(args.corner) / "command.log", time.time(), done,
                                                     lambda line: print(line, flush=True)), daemon=True)
    follower.start()
    output = []
    try:
        with subprocess.Popen(["signoff", "sim", "signoff/lane.toml", "lane", "--corner", args.corner], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                print(line, end="", flush=True)
                output.append(line)
    finally:
        done.set()
        follower.join()
    text = "".join(output)
    log.write_text(text)
    try:
        rows = parse_rows(text)
    except ValueError as error:
        print(f"lane: {error}; see {log}", file=sys.stderr)
        return 1
    lines, success = summary(rows, pending_reasons(ROOT / "signoff" / "pending"))
    print("\n".join(lines))

    plot = run_folder(args.corner) / "eye.png"
    if not plot.is_file():
        print(f"lane: no eye plot at {plot}", file=sys.stderr)
        return 1
    if args.plot:
        shutil.copy(plot, ROOT / args.plot)
    return 0 if success else 1


if __name__ == "__main__":
    sys.exit(main())
