#!/usr/bin/env python3
"""Logic bench: rx_logic's closed-loop cases under Verilator and its Icarus reset test."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# case name and the parameter file it runs on
CASES = [
    ("bringup_tt", "params_tt.json"),
    ("bringup_ff", "params_ff.json"),
    ("no_band", "params_tt.json"),
    ("gm_offset_pos", "params_tt.json"),
    ("gm_offset_neg", "params_tt.json"),
    ("clk_stopped_reset", "params_tt.json"),
    ("cm_settle", "params_tt.json"),
    ("align_cut_low", "params_tt.json"),
    ("align_cut_high", "params_tt.json"),
    ("fll_timeout", "params_tt.json"),
    ("loss_of_lock", "params_tt.json"),
]
WORKERS = 2
CASE_TIMEOUT_S = 900
RESET_TIMEOUT_S = 120

VERDICT = re.compile(r"^case (\S+): (PASS|FAIL)(?: (.*))?$")
UNKNOWN = re.compile(r"^logic\.reset_unknown_bits = (\d+)$")
CLK_WORD = re.compile(r"^max_clk_word_mhz = (\S+)$")


class BenchError(Exception):
    pass


def verdict(name, output):
    """Return (passed, line) from one case's output, which must carry exactly one verdict for it."""
    lines = [line for line in output.splitlines() if VERDICT.match(line)]
    if len(lines) != 1:
        raise BenchError(f"case {name}: {len(lines)} verdict lines")
    match = VERDICT.match(lines[0])
    if match.group(1) != name:
        raise BenchError(f"case {name}: verdict names {match.group(1)}")
    if match.group(2) == "FAIL" and not match.group(3):
        raise BenchError(f"case {name}: FAIL without a reason")
    return match.group(2) == "PASS", lines[0]


def clk_word_mhz(name, output):
    """Return the case's highest clk_word frequency in MHz, which every verdict comes with."""
    values = [m.group(1) for m in map(CLK_WORD.match, output.splitlines()) if m]
    if len(values) != 1:
        raise BenchError(f"case {name}: {len(values)} max_clk_word_mhz lines")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"case {name}: max_clk_word_mhz is {values[0]!r}") from None
    if not (value >= 0 and math.isfinite(value)):
        raise BenchError(f"case {name}: max_clk_word_mhz is {value}")
    return value


def unknown_bits(output):
    """Return the reset test's count of unknown output bits."""
    counts = [int(m.group(1)) for m in map(UNKNOWN.match, output.splitlines()) if m]
    if len(counts) != 1:
        raise BenchError(f"reset test: {len(counts)} result lines")
    return counts[0]


def run(command, timeout, codes=(0,)):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))}: no end within {timeout} s")
    if result.returncode not in codes:
        raise BenchError(f"{' '.join(map(str, command))}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def judge(name, result):
    """Return (passed, verdict line, max clk_word MHz); a PASS must exit 0 and a FAIL 1 ($fatal)."""
    passed, line = verdict(name, result.stdout)
    if result.returncode != (0 if passed else 1):
        raise BenchError(f"case {name}: exit {result.returncode} after {line!r}\n{result.stderr}")
    return passed, line, clk_word_mhz(name, result.stdout)


def run_case(binary, cases, name, params):
    result = run([str(binary), f"+case={name}", f"+params={cases / params}"], CASE_TIMEOUT_S, codes=(0, 1))
    return judge(name, result)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build/rtl"))
    parser.add_argument("--cases", type=Path, default=Path("tests/cases"))
    args = parser.parse_args(argv)

    binary = args.build / "rx_bench"
    reset = args.build / "reset.vvp"
    for path in [binary, reset] + [args.cases / params for _, params in CASES]:
        if not path.is_file():
            print(f"logic: missing {path}", file=sys.stderr)
            return 2

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(run_case, binary, args.cases, name, params) for name, params in CASES]
            results = [job.result() for job in jobs]
        unknown = unknown_bits(run(["vvp", "-n", str(reset)], RESET_TIMEOUT_S).stdout)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for _, line, _ in results:
        print(line)
    for (name, _), (_, _, mhz) in zip(CASES, results):
        print(f"clk_word reached {mhz:.3f} MHz in case {name}")
    print(f"failures = {sum(not passed for passed, _, _ in results)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"max_clk_word_mhz = {max(mhz for _, _, mhz in results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
