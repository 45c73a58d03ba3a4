"""Zero crossings of the phase detector's characteristic, pulse width and window timing.

python -m rxlane.zc [folder] reads pd_curve.txt and pd_wave.txt written by benches/pd.sp.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from rxlane.spice import SimulationError, read_wrdata

# averaging window at the end of each segment, as in benches/pd.sp
AVERAGE = 8e-9


def wrap(x, period=1.0):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


def crossings(t, x, level=0.0, rising=True):
    """Times where x crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float) - level
    if rising:
        index = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        index = np.where((x[:-1] >= 0) & (x[1:] < 0))[0]
    return t[index] - x[index] * (t[index + 1] - t[index]) / (x[index + 1] - x[index])


def zeros(phase, value):
    """Zeros of a curve periodic in 1 UI, as (phase, slope) pairs with the slope in V/UI.

    Points are sorted by phase, and the last point is joined to the first across the period.
    """
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or phase.size < 3:
        raise ValueError("a curve needs at least three points of phase and value")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(value))):
        raise ValueError("curve holds values that are not finite")
    order = np.argsort(phase % 1.0)
    phase = phase[order] % 1.0
    value = value[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two points share a phase")
    found = []
    for k in range(phase.size):
        p0, v0 = phase[k], value[k]
        p1, v1 = phase[(k + 1) % phase.size], value[(k + 1) % phase.size]
        if k == phase.size - 1:
            p1 += 1.0
        if v0 == 0 or v0 * v1 < 0:
            if v0 == v1:
                continue
            z = p0 + (p1 - p0) * v0 / (v0 - v1)
            found.append((z % 1.0, (v1 - v0) / (p1 - p0)))
    return found


def stable_zero(phase, value):
    """The one zero with a rising slope (data later, output higher) and its slope in V/UI."""
    found = zeros(phase, value)
    rising = [z for z in found if z[1] > 0]
    if len(rising) != 1:
        raise ValueError(f"{len(rising)} stable zeros in one UI, wanted exactly one")
    return rising[0]


def zc_shift(curve_a, curve_b):
    """Magnitude of the stable zero's shift between two curves, in UI."""
    za, _ = stable_zero(*curve_a)
    zb, _ = stable_zero(*curve_b)
    return abs(float(wrap(zb - za)))


def pulse_widths(t, x):
    """Durations of the low pulses of a CMOS signal (active-low pulse)."""
    level = 0.5 * (np.min(x) + np.max(x))
    falls = crossings(t, x, level, rising=False)
    rises = crossings(t, x, level, rising=True)
    widths = []
    for fall in falls:
        after = rises[rises > fall]
        if after.size:
            widths.append(after[0] - fall)
    return np.array(widths)


def measured_phase(t, data, reference, start, stop):
    """Circular mean phase of the data transitions against the ring, in UI.

    reference holds the rising crossings of one ring phase, four UI apart.
    """
    edges = np.sort(np.r_[crossings(t, data, 0, True), crossings(t, data, 0, False)])
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise ValueError(f"no data transitions between {start:.3e} and {stop:.3e} s")
    if reference.size < 2:
        raise ValueError("fewer than two reference crossings")
    edges = edges[(edges >= reference[0]) & (edges < reference[-1])]
    if edges.size == 0:
        raise ValueError("no data transition between reference crossings")
    index = np.searchsorted(reference, edges, side="right") - 1
    local_ui = (reference[index + 1] - reference[index]) / 4
    angle = 2 * math.pi * (edges - reference[index]) / local_ui
    return (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi)) % 1.0


def window_offsets(t, windows, sampled, gate, pulse, ui):
    """Centre of each window at the switch against its sampled crossing, in seconds.

    windows: the four active-low window signals (b = 0, 90, 180, 270 degrees); sampled: the
    follower outputs of S1 and S3; gate: path 0's switch gate; pulse: the active-low pulse.
    The gate's own delay is taken from path 0, where pulse edges pass the same NOR.
    """
    level = 0.5 * (np.min(gate) + np.max(gate))
    g_rise = crossings(t, gate, level, True)
    g_fall = crossings(t, gate, level, False)
    p_fall = crossings(t, pulse, 0.5 * (pulse.min() + pulse.max()), False)
    p_rise = crossings(t, pulse, 0.5 * (pulse.min() + pulse.max()), True)
    delays = []
    for edge, sources in ((g_rise, p_fall), (g_fall, p_rise)):
        for g in edge:
            before = sources[(sources < g) & (sources > g - ui)]
            if before.size:
                delays.append(g - before[-1])
    if not delays:
        raise ValueError("no gate edge follows a pulse edge")
    gate_delay = float(np.median(delays))
    refs = [
        crossings(t, sampled[0], 0, True),
        crossings(t, sampled[1], 0, True),
        crossings(t, sampled[0], 0, False),
        crossings(t, sampled[1], 0, False),
    ]
    offsets = []
    for window, ref in zip(windows, refs):
        widths = pulse_widths(t, window)
        level = 0.5 * (window.min() + window.max())
        falls = crossings(t, window, level, False)[: widths.size]
        if falls.size == 0 or ref.size == 0:
            raise ValueError("a window never opens")
        centres = falls + widths / 2 + gate_delay
        nearest = ref[np.abs(ref[None, :] - centres[:, None]).argmin(axis=1)]
        offsets.append(float(np.median(centres - nearest)))
    return offsets, gate_delay


def analyse(folder):
    folder = Path(folder)
    curve = read_wrdata(folder / "pd_curve.txt")
    wave = read_wrdata(folder / "pd_wave.txt")
    for name in ("phase_ui", "density", "vpd", "ui_s", "t_end"):
        if name not in curve:
            raise SimulationError(f"pd_curve.txt has no column {name}")
    if np.any(np.abs(curve["vpd"]) > 10):
        raise SimulationError("a segment average did not run")
    ui = float(curve["ui_s"][0])
    if not 1e-10 < ui < 1e-9:
        raise SimulationError(f"UI of {ui} s is out of range")
    t = wave["time"]
    names = [
        "v(pdp,pdn)", "v(xpd.pulse_b)", "v(xpd.g0)", "v(xpd.win0_b)", "v(xpd.win1_b)",
        "v(xpd.win2_b)", "v(xpd.win3_b)", "v(xpd.f1p,xpd.f1n)", "v(xpd.f3p,xpd.f3n)", "v(dp,dn)",
    ]
    for name in names:
        if name not in wave:
            raise SimulationError(f"pd_wave.txt has no column {name}")

    # the bench averages the last 8 ns of each segment; phases are measured at the detector's input
    ends = curve["t_end"]
    if np.any(ends > t[-1] * (1 + 1e-9)) or np.any(ends < AVERAGE):
        raise SimulationError("segment ends outside the waveform")
    reference = crossings(t, wave["v(xpd.f1p,xpd.f1n)"], 0, True)
    phases = np.array([measured_phase(t, wave["v(dp,dn)"], reference, end - AVERAGE, end) for end in ends])

    figures = {}
    curves = {}
    for density in (0.25, 0.75):
        pick = np.isclose(curve["density"], density)
        if pick.sum() < 3:
            raise SimulationError(f"fewer than three points at density {density}")
        curves[density] = (phases[pick], curve["vpd"][pick])
        found = zeros(*curves[density])
        tag = f"{int(round(density * 100)):03d}"
        figures[f"zeros_{tag}"] = len(found)
        figures[f"stable_zeros_{tag}"] = sum(1 for z in found if z[1] > 0)
    slopes = []
    for density in (0.25, 0.75):
        z, slope = stable_zero(*curves[density])
        figures[f"zc_{int(round(density * 100)):03d}_ui"] = z
        slopes.append(slope)
    figures["zc_shift_ui"] = zc_shift(curves[0.25], curves[0.75])
    figures["kpd_v_per_rad"] = float(np.mean(slopes)) / (math.pi / 2)

    # pulses inside the averaging windows, away from the phase steps
    keep = np.zeros(t.size, dtype=bool)
    for end in ends:
        keep |= (t >= end - AVERAGE) & (t < end)
    pulse = wave["v(xpd.pulse_b)"]
    level = 0.5 * (pulse.min() + pulse.max())
    falls = crossings(t, pulse, level, False)
    rises = crossings(t, pulse, level, True)
    edges = np.sort(np.r_[crossings(t, wave["v(dp,dn)"], 0, True), crossings(t, wave["v(dp,dn)"], 0, False)])
    inside = np.interp(falls, t, keep.astype(float)) > 0.5
    # latency from pulses after runs of three or more bits, where the edge is unambiguous
    widths, pulses = [], []
    for fall in falls[inside]:
        after = rises[rises > fall]
        if after.size:
            widths.append(after[0] - fall)
            pulses.append(fall + widths[-1] / 2)
    gaps = np.diff(edges)
    clear = [c - edges[edges < c][-1] for c in pulses
             if (edges < c).sum() >= 2 and gaps[(edges < c).sum() - 2] > 2.5 * ui]
    centres = {}
    if clear:
        latency = float(np.median(clear))
        for c in pulses:
            k = int(np.argmin(np.abs(c - edges - latency)))
            if k >= 1:
                run = int(round((edges[k] - edges[k - 1]) / ui))
                centres.setdefault(run, []).append(c - edges[k])
    if not widths:
        raise SimulationError("no detector pulse")
    widths = np.array(widths)
    figures["W_ui"] = float(np.median(widths)) / ui
    figures["W_spread_ps"] = float(widths.max() - widths.min()) * 1e12
    if len(centres) < 2:
        raise SimulationError("pulses after fewer than two run lengths")
    means = [np.mean(c) for c in centres.values()]
    figures["pulse_centre_spread_ps"] = float(max(means) - min(means)) * 1e12

    windows = [wave[f"v(xpd.win{k}_b)"] for k in range(4)]
    sampled = [wave["v(xpd.f1p,xpd.f1n)"], wave["v(xpd.f3p,xpd.f3n)"]]
    offsets, gate_delay = window_offsets(t, windows, sampled, wave["v(xpd.g0)"], wave["v(xpd.pulse_b)"], ui)
    for k, offset in enumerate(offsets):
        figures[f"window{k}_offset_ps"] = offset * 1e12
    figures["window_offset_ps"] = max(abs(x) for x in offsets) * 1e12
    figures["gate_delay_ps"] = gate_delay * 1e12
    return figures, curves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, curves = analyse(folder)
    except (SimulationError, ValueError, OSError) as error:
        print(f"zc: {error}", file=sys.stderr)
        return 1
    for density, (phase, value) in curves.items():
        for p, v in sorted(zip(phase, value)):
            print(f"# density {density:.2f} phase {p:.3f} UI pd {v:+.4f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
