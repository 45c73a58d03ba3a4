"""Delay line figures from the table that benches/delay.sp writes."""

import math
import os
import sys

UI_PS = 500.0
CODES = 64
TABLE = "delay_table.txt"
HEADER = ["code", "delay_ps"]


def read_table(path):
    """Return the 64 delays in ps, indexed by code. Raise ValueError on a bad table."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and lines[0] == HEADER:
        lines = lines[1:]
    if len(lines) != CODES:
        raise ValueError(f"{path}: {len(lines)} rows, expected {CODES}")

    delays = []
    for expected, fields in enumerate(lines):
        if len(fields) != 2:
            raise ValueError(f"{path}: row for code {expected} has {len(fields)} fields")
        try:
            code = float(fields[0])
            delay = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}: row for code {expected} is not numeric: {' '.join(fields)}")
        if code != expected:
            raise ValueError(f"{path}: code {fields[0]} where {expected} was expected")
        if not math.isfinite(delay) or delay <= 0:
            raise ValueError(f"{path}: code {expected} has delay {fields[1]}")
        delays.append(delay)
    return delays


def figures(delays, ui_ps=UI_PS):
    """Range in UI, largest step between adjacent codes (a magnitude), monotonic flag, delay at code 0."""
    if len(delays) < 2:
        raise ValueError("need at least two codes")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {
        "range_ui": (delays[-1] - delays[0]) / ui_ps,
        "max_step_ps": max(abs(step) for step in steps),
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
        "delay0_ps": delays[0],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, TABLE)
    try:
        delays = read_table(path)
    except (OSError, ValueError) as error:
        print(f"delaytab: {error}", file=sys.stderr)
        return 1

    result = figures(delays)
    print(f"range_ui = {result['range_ui']:.4f}")
    print(f"max_step_ps = {result['max_step_ps']:.2f}")
    print(f"monotonic = {result['monotonic']}")
    print(f"delay0_ps = {result['delay0_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
