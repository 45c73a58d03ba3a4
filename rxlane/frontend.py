"""Eye at the limiter output from the front-end bench's PRBS7 transient."""

import os
import sys
from pathlib import Path

import numpy as np

from rxlane.eye import eye_height, eye_width
from rxlane.prbs import count_errors, prbs7
from rxlane.spice import SimulationError, read_wrdata

UI = 500e-12
FILE = "lim.txt"
SETTLE_BITS = 40
PHASES = 50


def best_eye(time, volts, start, ui=UI, pattern=None, phases=PHASES):
    """Inner eye of a PRBS waveform at its best sampling phase.

    Every phase from `start` over one UI is tried: the samples are decided on
    their sign, aligned on the pattern, and the inner height is taken against
    the aligned pattern.  Returns (height, width, phase, errors, bits) with the
    width at 0 V around the best phase.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    pattern = prbs7(127) if pattern is None else np.asarray(pattern)
    count = int((time[-1] - start) / ui) - 1
    if count < 2 * pattern.size:
        raise ValueError(f"{count} bits after the settling time, need at least {2 * pattern.size}")

    best = None
    for phase in np.arange(phases) * ui / phases:
        instants = start + phase + ui * np.arange(count)
        decided = np.interp(instants, time, volts) > 0
        errors, bits, lag = count_errors(decided, pattern)
        expected = pattern[(np.arange(count) + lag) % pattern.size]
        height = eye_height(time, volts, instants, expected)
        if best is None or height > best[0]:
            best = (height, phase, errors, bits, instants)

    height, phase, errors, bits, instants = best
    width, _ = eye_width(time, volts, instants, ui)
    return height, width, phase, errors, bits


def read_waveforms(path):
    """Time and the differential limiter output (vd), with the ctle output (veq) where written."""
    columns = read_wrdata(path)
    if not {"time", "vd"} <= set(columns):
        raise SimulationError(f"{path}: needs columns time and vd")
    return columns


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    columns = read_waveforms(folder / FILE)
    time = columns["time"]
    start = time[0] + SETTLE_BITS * UI
    height, width, phase, errors, bits = best_eye(time, columns["vd"], start)
    print(f"fe_eye_height_mv = {height * 1e3:.1f}")
    print(f"fe_eye_width_ui = {width / UI:.3f}")
    print(f"fe_errors = {errors}")
    print(f"fe_bits = {bits}")
    if "veq" in columns:
        height, width, *_ = best_eye(time, columns["veq"], start)
        print(f"ctle_eye_height_mv = {height * 1e3:.1f}")
        print(f"ctle_eye_width_ui = {width / UI:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
