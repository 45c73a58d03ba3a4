"""Detector and gm offsets from bench pdoffset, and the restoring range they leave.

python -m rxlane.pdoffset [folder] reads the files that benches/pdoffset.sp wrote.
"""

import os
import sys
from pathlib import Path

import numpy as np

from rxlane import zc
from rxlane.spice import SimulationError, read_wrdata

SEGMENTS = {0: "trough", 1: "zero", 2: "peak"}
SETTLE_WINDOWS = 3
# pattern periods in each averaging window, one stop of the deck's schedule each
WINDOW_PERIODS = 2
# the detector's fast settling after a change of phase, left out of the averages
SETTLE_UI = 2
PHASE_TOLERANCE_UI = 0.02
# the gm lowers vctrl for a positive input, so the stable zero is where the curve rises
LOOP_SIGN = -1
# Window averages that move less than this are taken as settled. Above it they must close in
# geometrically, by at most this ratio a window.
SETTLED_STEP_V = 1e-3
RATIO_MOST = 0.8
# The gm copy's inputs sit at the detector's nominal common mode, which mismatch moves by some 30 mV.
# The gm's offset moves 0.3 to 0.4 mV per 50 mV of input common mode (four mismatch samples at tt).
COMMON_MODE_TOLERANCE_V = 0.06


def window_averages(time, value, ends):
    """Time-weighted mean of value over each window [ends[k - 1], ends[k]]."""
    time, value, ends = (np.asarray(x, dtype=float) for x in (time, value, ends))
    if np.any(np.diff(ends) <= 0):
        raise ValueError("window ends do not rise")
    if ends[0] < time[0] or ends[-1] > time[-1] * (1 + 1e-9):
        raise ValueError("a window lies outside the waveform")
    averages = []
    for start, stop in zip(ends[:-1], ends[1:]):
        inside = (time > start) & (time < stop)
        if inside.sum() < 3:
            raise ValueError(f"fewer than three points between {start:.4g} and {stop:.4g} s")
        points = np.r_[start, time[inside], stop]
        values = np.interp(points, time, value)
        averages.append(float(np.trapezoid(values, points) / (stop - start)))
    return np.array(averages)


def window_phases(time, data, ring, ends):
    """Circular mean phase of the data crossings in each window, in UI after the latest ring boundary.

    The UI is a quarter of the ring period that ends at that boundary, so a crossing after the last
    rising edge of S1 still has one."""
    rises = zc.crossings(time, ring, 0.0, True)
    edges = np.sort(np.r_[zc.crossings(time, data, 0.0, True), zc.crossings(time, data, 0.0, False)])
    phases = []
    for start, stop in zip(ends[:-1], ends[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size == 0:
            raise ValueError(f"no data crossing between {start:.4g} and {stop:.4g} s")
        index = np.searchsorted(rises, inside, side="right") - 1
        if np.any(index < 1):
            raise ValueError(f"a data crossing at {inside[0]:.4g} s has fewer than two ring periods before it")
        ui = (rises[index] - rises[index - 1]) / 4
        angle = 2 * np.pi * (inside - rises[index]) / ui
        phases.append((np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0)
    return np.array(phases)


def settled(averages):
    """The value that window averages close in on, from the last three.

    Each window holds the same pulses at the same phase, so every window takes C_S the same fraction
    of the way to its settled level, and the averages approach it geometrically."""
    first, second, third = (float(x) for x in averages[-3:])
    step, last = second - first, third - second
    if abs(last) <= SETTLED_STEP_V:
        return third
    if step * last <= 0 or last / step > RATIO_MOST:
        raise ValueError(f"window averages {first:.4g}, {second:.4g}, {third:.4g} V do not settle")
    ratio = last / step
    return third + last * ratio / (1 - ratio)


def spans(schedule):
    """Bounds (s) of the last SETTLE_WINDOWS averaging windows of each segment, by segment name.

    Window 0 of the schedule is the ring's start-up. After a segment's first stop, each stop comes one
    pattern period after the one before. An averaging window runs over WINDOW_PERIODS of these, so its
    bounds are stops, where the pattern is whole. A segment's spans must begin SETTLE_UI or more after
    the stop that set its phase."""
    ends = np.asarray(schedule["window_end_s"], dtype=float)
    codes = np.asarray(schedule["segment"], dtype=float)
    ui = float(np.median(schedule["ui_s"]))
    if np.any(np.diff(ends) <= 0):
        raise ValueError("window ends do not rise")
    found = {}
    for code, name in SEGMENTS.items():
        index = np.flatnonzero(np.isclose(codes, code))
        index = index[index > 0]
        if index.size == 0 or np.any(np.diff(index) != 1):
            raise ValueError(f"the {name} has no windows or they are apart")
        picked = index[-1] - WINDOW_PERIODS * np.arange(SETTLE_WINDOWS, -1, -1)
        if picked[0] < index[0] - 1 or ends[picked[0]] < ends[index[0] - 1] + SETTLE_UI * ui:
            raise ValueError(f"the {name} is too short for {SETTLE_WINDOWS} settled windows of "
                             f"{WINDOW_PERIODS} pattern periods")
        found[name] = (ends[picked], float(schedule["target_ui"][index[-1]]))
    return found


def segments(wave, schedule):
    """Settled output, phase and target of each segment, from the averages over its spans."""
    found = {}
    for name, (bounds, target) in spans(schedule).items():
        averages = window_averages(wave["time"], wave["vpd"], bounds)
        phases = window_phases(wave["time"], wave["dd"], wave["s1"], bounds)
        error = zc.wrap(phases - target)
        worst = float(np.max(np.abs(error)))
        if worst > PHASE_TOLERANCE_UI:
            raise ValueError(f"the {name} sat {worst:.3f} UI off its target phase {target:.3f} UI")
        found[name] = {"value": settled(averages), "target": target, "phase_error": worst,
                       "phases": phases, "averages": averages, "ends": bounds[1:]}
    return found


def gm_offset(inputs, currents):
    """The gm's input offset (V, added to the detector's output) and gm (A/V), from a line through
    its output current against differential input. The model takes current = sign * gm * (input + offset)."""
    inputs, currents = np.asarray(inputs, dtype=float), np.asarray(currents, dtype=float)
    if inputs.shape != currents.shape or inputs.size < 2 or np.ptp(inputs) == 0:
        raise ValueError("the gm needs two or more distinct inputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(currents))):
        raise ValueError("gm points not finite")
    slope, intercept = np.polyfit(inputs, currents, 1)
    if abs(slope) * np.ptp(inputs) <= 1e-6 * np.max(np.abs(currents)):
        raise ValueError("the gm's output current does not move with its input")
    if np.sign(slope) != LOOP_SIGN:
        raise ValueError("a positive gm input raises vctrl, so the detector's phases are on the wrong sides")
    return float(intercept / slope), float(abs(slope))


def restoring(trough, peak, offset):
    """Restoring output on the early and late sides of the stable zero, with the gm's offset added.

    trough and peak are the detector's output at those phases and carry its own offset. A side pushed
    past zero has none, as in the model's check."""
    early = max(0.0, -(trough + offset))
    late = max(0.0, peak + offset)
    return early, late, min(early, late)


def read(folder):
    folder = Path(folder)
    wanted = {
        "pdoffset_wave.txt": ("time", "dd", "s1", "vpd"),
        "pdoffset_schedule.txt": ("window_end_s", "ui_s", "segment", "target_ui"),
        "pdoffset_gm.txt": ("gm_input_v", "gm_current_a", "gm_cm_v", "pd_cm_v"),
    }
    tables = []
    for name, columns in wanted.items():
        table = read_wrdata(folder / name)
        for column in columns:
            if column not in table:
                raise SimulationError(f"{name} has no column {column}")
        tables.append(table)
    return tables


def analyse(folder):
    wave, schedule, sweep = read(folder)
    ui = float(np.median(schedule["ui_s"]))
    if not 1e-10 < ui < 1e-9:
        raise SimulationError(f"UI of {ui} s is out of range")
    found = segments(wave, schedule)
    offset, gm = gm_offset(sweep["gm_input_v"], sweep["gm_current_a"])
    common_mode = float(sweep["pd_cm_v"][0])
    if abs(common_mode - float(sweep["gm_cm_v"][0])) > COMMON_MODE_TOLERANCE_V:
        raise ValueError(f"the detector's common mode is {common_mode:.3f} V, the gm copy's inputs sit at "
                         f"{float(sweep['gm_cm_v'][0]):.3f} V")
    trough, zero, peak = (found[name]["value"] for name in ("trough", "zero", "peak"))
    early, late, weaker = restoring(trough, peak, offset)
    figures = {
        "pd_offset_mv": abs(zero) * 1e3,
        "pd_offset_signed_mv": zero * 1e3,
        "gm_offset_mv": abs(offset) * 1e3,
        "gm_offset_signed_mv": offset * 1e3,
        "trough_mv": trough * 1e3,
        "peak_mv": peak * 1e3,
        "restoring_early_mv": early * 1e3,
        "restoring_late_mv": late * 1e3,
        "restoring_weaker_mv": weaker * 1e3,
        "gm_ua_per_v": gm * 1e6,
        "phase_error_ps": max(item["phase_error"] for item in found.values()) * ui * 1e12,
    }
    windows = [(end, name, phase, average) for name, item in found.items()
               for end, phase, average in zip(item["ends"], item["phases"], item["averages"])]
    return figures, windows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, windows = analyse(folder)
    except (SimulationError, ValueError, OSError) as error:
        print(f"pdoffset: {error}", file=sys.stderr)
        return 1
    for end, name, phase, average in windows:
        print(f"# {name} window to {end * 1e9:.2f} ns: phase {phase:.3f} UI, pd {average * 1e3:+.2f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
