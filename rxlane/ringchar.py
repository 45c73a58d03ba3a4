"""Ring characterisation: a survey of every band in one stepped transient, the chosen band's
f(vctrl) with the band fixed, and the jitter of one stage crossing from .noise."""

import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq, curve_fit

from rxlane import eye, spice

BANDS = tuple(range(16))
LEVELS = (0.30, 0.4333, 0.5667, 0.70)
STEP = 20e-12
START = 20e-9
FIRST = 12e-9
DWELL = 7e-9
MEASURE = 4.5e-9
EDGE = 100e-12
TARGET = 500e6
# A band step that switches a cap on pulls the outputs' common mode down, and the ring recovers through
# its tail bias in about 2 ns, so a one-transient table good to 0.1 % needs some 10 ns a step. The
# survey therefore runs at mid vctrl on the detector's taps with 4 ns to settle, and the chosen band
# runs fixed. The window is 7 ns because the slowest bands at ss and -40 C cross zero only every
# 2.9 ns, and a frequency needs two crossings.
SURVEY_LEVEL = 0.5
SURVEY_DWELL = 11e-9
SURVEY_MEASURE = 7e-9
# survey against the fixed-band run at the chosen band, beyond which the survey is broken
SURVEY_AGREEMENT = 0.02
NOISE_START = 1e6
NOISE_STOP = 100e9
# vctrl stepped on an ideal source, so the response is the ring's own: its tail bias node nb carries
# the gates of every tail on one diode
CONTROL_STEP = 0.01
CONTROL_AT = 35e-9
CONTROL_STOP = 80e-9
CONTROL_FIT_FROM = 15e-9
CONTROL_TIME_STEP = 5e-12
# The chosen band's fixed run: after each vctrl step the ring settles through its control pole (2.2 ns at
# ss) and its bias, so each window opens 15 ns after its step and the first 40 ns after start-up. Windows
# opened 7.5 ns after the table's 228 mV steps read 0.14 to 0.26 % low at ss.
FIXED_FIRST = 40e-9
FIXED_DWELL = 30e-9
FIXED_WINDOW = 15e-9
# Points for the hand-off: the chosen band at the trained vctrl and either side, wide enough for the 7 to 9 mV
# the trained vctrl moves at ss. Even a settled table's spline reads 0.06 % off there.
HANDOFF_OFFSETS = (-0.012, -0.006, 0.0, 0.006, 0.012)
HANDOFF_CLEARANCE = 0.03


@dataclass
class Step:
    band: int
    level: float
    start: float
    stop: float
    measure: float = MEASURE

    @property
    def window(self):
        return self.stop - self.measure, self.stop


def schedule(bands=BANDS, levels=LEVELS, dwell=DWELL, measure=MEASURE):
    """Steps in run order: every band at each vctrl level, bands serpentine so each change is one LSB."""
    steps = []
    time = 0.0
    for index, level in enumerate(levels):
        order = list(bands) if index % 2 == 0 else list(reversed(bands))
        for position, band in enumerate(order):
            if not steps:
                length = START
            elif position == 0:
                length = FIRST
            else:
                length = dwell
            steps.append(Step(band, level, time, time + length, measure))
            time += length
    return steps


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def _staircase(steps, value):
    """PWL points holding value(step) over each step, with EDGE-long transitions."""
    points = [(0.0, value(steps[0]))]
    for previous, step in zip(steps, steps[1:]):
        if value(step) != value(previous):
            points.append((step.start, value(previous)))
            points.append((step.start + EDGE, value(step)))
    points.append((steps[-1].stop, value(steps[-1])))
    return points


PHASES = ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")


def has_subckt(netlist, name):
    text = Path(netlist).read_text().lower()
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.MULTILINE) is not None


def detector_taps(netlist):
    """The detector's instance lines that touch a ring phase (its taps), with their own loads only.

    A light load for the band survey: it costs a third of the run with the whole detector, but at tt it
    reads 0.2 % low because the taps' outputs lack the detector's loads."""
    taps = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pd"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any(node in PHASES for node in words[1:]):
            taps.append(" ".join(["xpd_" + words[0]] + ["0" if node.lower() == "vss" else node for node in words[1:]]))
    return taps


DETECTOR = [
    "Vdcm dcm 0 1.45",
    "Vddf ddf dcm 50m",
    "Rdp ddf dinp 400",
    "Rdn dcm dinn 400",
    "xpd dinp dinn s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 0 0 0 0 pdp pdn vbn vdd 0 pd",
    "Cpdp pdp 0 11f",
    "Cpdn pdn 0 11f",
]


def ring_loads(detector=()):
    """The ring's loads in the lane: detector lines (or a tap estimate), wires, four clock buffers and their loads."""
    # 60 um of wire a phase
    lines = list(detector)
    lines += [f"C{node} {node} 0 {14 if detector else 29}f" for node in PHASES]
    for index, (positive, negative) in enumerate((("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n"))):
        lines.append(f"xck{index} {positive} {negative} ck{index} ck{index + 4} vbn vdd 0 ckbuf")
    # sampler clocks on the odd phases, deserialiser flops on the even ones, each with 80 um of wire
    lines += [f"Cck{phase} ck{phase} 0 {37 if phase % 2 else 27}f" for phase in range(8)]
    return lines


def ring_deck(control, bands, detector, time_step, stop, probes, output):
    """The loaded ring: bias, vctrl and band sources, ring, detector lines (or a tap estimate), four clock
    buffers and their loads, and a transient that writes `probes` to `output`."""
    lines = ["Vdd vdd 0 {vdd}", "Iref vdd iref 50u", "xbias iref vbn vdd 0 bias", "Cwvbn vbn 0 70f"] + control
    for bit, level in enumerate(bands):
        lines.append(f"Vb{bit} b{bit}s 0 {level}")
        lines.append(f"Rb{bit} b{bit}s b{bit} 1k")
    lines += [
        "xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
        ".ic v(s1p)=1.7 v(s1n)=0.9",
    ]
    lines += ring_loads(detector)
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {time_step:.3g} {stop:.6g}",
        "let sdiff = v(s1p) - v(s1n)",
    ]
    if "vc" in probes:
        lines.append("let vc = v(vctrl)")
    lines += [
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {output} {' '.join(probes)}",
        ".endc",
    ]
    return "\n".join(lines)


def deck_body(steps, detector=()):
    """The loaded ring with band and vctrl stepped by `steps`."""
    vctrl = _staircase(steps, lambda step: f"{{{step.level}*vdd}}")
    control = [f"Vctl vset 0 {_pwl(vctrl)}", "Rctl vset vctrl 1k", "Cctl vctrl 0 0.2p"]
    bands = [_pwl(_staircase(steps, lambda step, bit=bit: "{vdd}" if step.band >> bit & 1 else "0"))
             for bit in range(4)]
    return ring_deck(control, bands, detector, STEP, steps[-1].stop, ["sdiff", "vc"], "ringchar.txt")


def frequency(time, signal, start, stop):
    """Mean frequency of a differential signal from its zero crossings between start and stop.

    Both directions count, so a window of one period is enough. A differential ring has no offset,
    so its half periods are equal."""
    found = eye.crossing_times(time, signal)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        raise ValueError(f"fewer than two zero crossings in {start:.4g}..{stop:.4g} s")
    return (found.size - 1) / (2 * (found[-1] - found[0]))


def measure(data, steps):
    """Rows (band, vctrl, f) from the deck's output, one a step."""
    for name in ("time", "sdiff", "vc"):
        if name not in data:
            raise spice.SimulationError(f"ringchar output has no column {name}")
    time = data["time"]
    if time[-1] < steps[-1].stop * 0.999:
        raise spice.SimulationError(f"ringchar output ends at {time[-1]:.4g} s, before {steps[-1].stop:.4g} s")
    rows = []
    for step in steps:
        start, stop = step.window
        try:
            rate = frequency(time, data["sdiff"], start, stop)
        except ValueError as error:
            raise spice.SimulationError(f"band {step.band}, vctrl level {step.level}: {error}") from error
        inside = (time >= start) & (time <= stop)
        rows.append((step.band, float(np.mean(data["vc"][inside])), rate))
    return rows


def slope(time, signal, start, stop):
    """Mean magnitude of a signal's slope at its zero crossings between start and stop, in V/s."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    positive = signal > 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    index = index[(time[index] >= start) & (time[index + 1] <= stop)]
    if index.size < 2:
        raise ValueError(f"fewer than two zero crossings in {start:.4g}..{stop:.4g} s")
    rates = np.abs(signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    if not np.all(np.isfinite(rates)):
        raise ValueError("slope that is not finite")
    return float(np.mean(rates))


def _inputs(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise spice.SimulationError(f"no such file {path}")
    return folder


def _detector(netlist, quick=False):
    if not has_subckt(netlist, "pd"):
        return ()
    return detector_taps(netlist) if quick else DETECTOR


def _run(header, netlist, folder, steps, detector, title):
    body = deck_body(steps, detector)
    deck = spice.write_deck(folder / "ringchar.sp", title, [header, netlist], body)
    output = folder / "ringchar.txt"
    if output.exists():
        output.unlink()
    spice.run(deck, folder)
    return spice.read_wrdata(output)


def characterise(header, netlist, folder, bands=BANDS, levels=LEVELS, quick=False, dwell=DWELL, window=MEASURE):
    """Run the stepped deck in folder and return the table as rows (band, vctrl, f).

    The ring is loaded by the whole detector where the netlist has one, by its taps alone if quick."""
    folder = _inputs(header, netlist, folder)
    steps = schedule(bands, levels, dwell, window)
    data = _run(header, netlist, folder, steps, _detector(netlist, quick),
                "* ringchar: loaded ring, band and vctrl stepped")
    rows = measure(data, steps)
    write_table(rows, folder / "ringchar.csv")
    return rows


def fixed_band(header, netlist, folder, band, levels=LEVELS, dwell=FIXED_DWELL, window=FIXED_WINDOW,
               first=FIXED_FIRST):
    """vctrl stepped at one band held from the start, as in the lane, with the whole detector.

    Returns rows (band, vctrl, f) and the slope of S1 at its crossings in each step, in V/s."""
    folder = _inputs(header, netlist, folder)
    steps, time = [], 0.0
    for index, level in enumerate(levels):
        length = first if index == 0 else dwell
        steps.append(Step(band, level, time, time + length, window))
        time += length
    data = _run(header, netlist, folder, steps, _detector(netlist), f"* ringchar: loaded ring, band {band} fixed")
    rows = measure(data, steps)
    slopes = []
    for step in steps:
        try:
            slopes.append(slope(data["time"], data["sdiff"], *step.window))
        except ValueError as error:
            raise spice.SimulationError(f"band {band} fixed: {error}") from error
    return rows, slopes


def handoff_points(header, netlist, folder, band, vctrl, vdd, offsets=HANDOFF_OFFSETS):
    """The chosen band fixed at the trained vctrl and a few mV either side: rows (band, vctrl, f)."""
    levels = [(vctrl + offset) / vdd for offset in offsets]
    rows, _ = fixed_band(header, netlist, folder, band, levels)
    return rows


def with_points(ring, band, rows, clearance=HANDOFF_CLEARANCE):
    """A copy of params.json's ring entry whose band also holds rows (band, vctrl, f).

    A table point within clearance of an added one is dropped, so that the spline does not swing between
    two points a few mV apart that came from different runs."""
    if not rows or any(int(row[0]) != band for row in rows):
        raise ValueError(f"added points must all be of band {band}")
    entries = [entry for entry in ring["bands"] if entry["band"] == band]
    if len(entries) != 1:
        raise ValueError(f"ring.bands holds {len(entries)} entries for band {band}")
    added = [(float(vctrl), float(rate)) for _, vctrl, rate in rows]
    kept = [(vctrl, rate) for vctrl, rate in zip(entries[0]["vctrl_v"], entries[0]["f_hz"])
            if min(abs(vctrl - point) for point, _ in added) > clearance]
    table = [(band, vctrl, rate) for vctrl, rate in kept + added]
    points, rates = band_curves(table)[band]

    # the model reads the band as a not-a-knot spline and carries its end slopes on past the points
    spline = CubicSpline(points, rates)
    dense = spline(np.linspace(points[0], points[-1], 50 * points.size))
    if np.any(np.diff(dense) <= 0) or spline(points[0], 1) <= 0 or spline(points[-1], 1) <= 0:
        raise ValueError(f"band {band}: the spline through the added points does not rise throughout")
    updated = {name: value for name, value in ring.items() if name != "bands"}
    updated["bands"] = [dict(entry) for entry in ring["bands"]]
    for entry in updated["bands"]:
        if entry["band"] == band:
            entry["vctrl_v"], entry["f_hz"] = [float(item) for item in points], [float(item) for item in rates]
    return updated


def noise_body(band, vctrl, detector=()):
    """The ring opened before its first stage, that stage's inputs held at the balanced level, every
    stage, tap and clock buffer loaded as in the ring; .noise of the first stage's differential output."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd 0 bias",
        "Cwvbn vbn 0 70f",
        f"Vctl vset 0 {vctrl:.6g}",
        "Rctl vset vctrl 1k",
        "Cctl vctrl 0 0.2p",
    ]
    for bit in range(4):
        lines.append(f"Vb{bit} b{bit}s 0 {'{vdd}' if band >> bit & 1 else '0'}")
        lines.append(f"Rb{bit} b{bit}s b{bit} 1k")
        lines.append(f"Cwb{bit} b{bit} 0 28f")
    lines += [
        "xringbias vctrl nb vbp vdd 0 ring_bias",
        "",
        "* balanced level, from a stage in unity feedback",
        "xlevel ln lp lp ln nb vbp b0 b1 b2 b3 vdd 0 ring_cell",
        "Vip ip 0 dc 1.2 ac 1",
        "Vin in 0 1.2",
        "",
        "* stages, and a fifth in the first one's place on S4",
        "x1 ip in s1p s1n nb vbp b0 b1 b2 b3 vdd 0 ring_cell",
        "x2 s1p s1n s2p s2n nb vbp b0 b1 b2 b3 vdd 0 ring_cell",
        "x3 s2p s2n s3p s3n nb vbp b0 b1 b2 b3 vdd 0 ring_cell",
        "x4 s3p s3n s4p s4n nb vbp b0 b1 b2 b3 vdd 0 ring_cell",
        "x5 s4n s4p s5p s5n nb vbp b0 b1 b2 b3 vdd 0 ring_cell",
    ]
    lines += ring_loads(detector)
    # KLU breaks .noise, so the default solver runs here
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let level = v(lp)",
        "let skew = v(lp) - v(ln)",
        "echo ringnoise.level_v = $&level",
        "echo ringnoise.skew_v = $&skew",
        "alter vip dc = $&level",
        "alter vin dc = $&level",
        f"noise v(s1p,s1n) vip dec 20 {NOISE_START:.6g} {NOISE_STOP:.6g}",
        "let total = onoise_total",
        "echo ringnoise.onoise_v = $&total",
        ".endc",
    ]
    return "\n".join(lines)


def read_echo(text, key):
    """The value of an `echo key = value` line in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} lines of {key} in the log")
    try:
        value = float(found[0])
    except ValueError as error:
        raise spice.SimulationError(f"{key} = {found[0]!r} is not a number") from error
    if not np.isfinite(value):
        raise spice.SimulationError(f"{key} is not finite")
    return value


def stage_noise(header, netlist, folder, band, vctrl):
    """rms differential output noise of one loaded stage at its balanced point, in V."""
    folder = _inputs(header, netlist, folder)
    body = noise_body(band, vctrl, _detector(netlist))
    deck = spice.write_deck(folder / "ringnoise.sp", f"* ringnoise: one ring stage, band {band}",
                            [header, netlist], body)
    log = spice.run(deck, folder)
    text = log.read_text()
    if abs(read_echo(text, "ringnoise.skew_v")) > 1e-3:
        raise spice.SimulationError("the level stage is not balanced")
    noise = read_echo(text, "ringnoise.onoise_v")
    if noise <= 0:
        raise spice.SimulationError(f"output noise {noise} V")
    return noise


def control_body(band, vctrl, detector=()):
    """The loaded ring at a fixed band, vctrl stepped by CONTROL_STEP at CONTROL_AT from an ideal source."""
    step = f"pwl(0 {vctrl:.6g} {CONTROL_AT:.6g} {vctrl:.6g} {CONTROL_AT + 1e-12:.6g} {vctrl + CONTROL_STEP:.6g})"
    bands = ["{vdd}" if band >> bit & 1 else "0" for bit in range(4)]
    return ring_deck([f"Vctl vctrl 0 {step}"], bands, detector, CONTROL_TIME_STEP, CONTROL_STOP, ["sdiff"],
                     "ringstep.txt")


def _lag(time, rise, tau, delay):
    """Timing of a ring whose frequency rises by `rise` (a fraction) after a delay and a pole."""
    after = np.maximum(time - CONTROL_AT - delay, 0.0)
    return -rise * (after - tau * -np.expm1(-after / tau))


def control_response(time, signal):
    """Pole time constant and delay of the ring's frequency after the vctrl step, and the fraction it rises.

    Every zero crossing is compared with where the ring would have crossed at its frequency before the
    step; the lag of that timing error behind a ramp gives the pole and the delay."""
    crossings = eye.crossing_times(time, signal)
    count = np.arange(crossings.size)
    before = (crossings > CONTROL_FIT_FROM) & (crossings < CONTROL_AT)
    after = crossings > CONTROL_AT
    if np.count_nonzero(before) < 8 or np.count_nonzero(after) < 8:
        raise ValueError(f"{np.count_nonzero(before)} crossings before the step and {np.count_nonzero(after)} after")
    line = np.polyfit(count[before], crossings[before], 1)
    error = crossings - np.polyval(line, count)

    # fitted in ps, ns and parts per thousand, so that the solver's steps suit every parameter
    def lag(time_ns, rise, tau, delay):
        return 1e12 * _lag(time_ns * 1e-9, rise * 1e-3, tau * 1e-9, delay * 1e-9)

    try:
        (rise, tau, delay), _ = curve_fit(lag, crossings[after] * 1e9, error[after] * 1e12, p0=[1.0, 1.0, 0.2],
                                          bounds=([-1e3, 1e-3, 0], [1e3, 20, 10]))
    except RuntimeError as failure:
        raise ValueError(f"no fit of the step response: {failure}") from failure
    if rise <= 0:
        raise ValueError("the ring did not speed up after vctrl rose")
    return float(tau * 1e-9), float(delay * 1e-9), float(rise * 1e-3)


def control_step(header, netlist, folder, band, vctrl):
    """The ring's response to a small vctrl step at its band and vctrl: pole time constant and delay, in s."""
    folder = _inputs(header, netlist, folder)
    deck = spice.write_deck(folder / "ringstep.sp", f"* ringstep: loaded ring, band {band}, vctrl stepped",
                            [header, netlist], control_body(band, vctrl, _detector(netlist)))
    output = folder / "ringstep.txt"
    if output.exists():
        output.unlink()
    spice.run(deck, folder)
    data = spice.read_wrdata(output)
    if data["time"][-1] < CONTROL_STOP * 0.999:
        raise spice.SimulationError(f"ringstep output ends at {data['time'][-1]:.4g} s")
    try:
        tau, delay, _ = control_response(data["time"], data["sdiff"])
    except ValueError as error:
        raise spice.SimulationError(f"ring step: {error}") from error
    return tau, delay


def control_params(tau, delay):
    """The ring entry's control pole and delay, from control_step."""
    if not (tau > 0 and delay >= 0):
        raise spice.SimulationError(f"ring step: pole time constant {tau} s and delay {delay} s")
    return {"control_pole_hz": float(1 / (2 * np.pi * tau)), "control_delay_s": float(delay)}


@dataclass
class Result:
    table: list
    band: int
    vctrl: float
    survey_error: float
    slope_v_per_s: float
    noise_v: float
    cpu_s: float

    # rms .noise of a loaded stage's output at its balanced point (1 MHz to 100 GHz) over S1's slope at its crossings
    # It leaves out the pair's steering at a real crossing, noise that stages share through bias and supply,
    # flicker below 1 MHz, and the detector's and clock buffers' own noise.
    @property
    def stage_jitter_s(self):
        return self.noise_v / self.slope_v_per_s


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def survey_pick(survey, target):
    """Band whose survey frequency lies nearest the target, as a ratio."""
    return min(survey, key=lambda row: abs(np.log(row[2] / target)))[0]


def scaled(survey, fixed, band):
    """The table: every fixed band's own rows, and every other band's as the given band's fixed curve
    times that band's survey ratio to it."""
    rates = {row[0]: row[2] for row in survey}
    if sorted(rates) != list(BANDS) or len(survey) != len(BANDS):
        raise spice.SimulationError(f"survey holds bands {sorted(rates)}")
    own = {row[0] for row in fixed}
    table = list(fixed)
    for other in BANDS:
        if other not in own:
            table += [(other, vctrl, rate * rates[other] / rates[band])
                      for owner, vctrl, rate in fixed if owner == band]
    return table


def run(header, netlist, folder, vdd, target=TARGET):
    """Survey, chosen band fixed, handed vctrl, and the stage noise there."""
    folder = _inputs(header, netlist, folder)
    if not has_subckt(netlist, "pd"):
        raise spice.SimulationError(f"{netlist} holds no detector to load the ring as in the lane")
    before = cpu_seconds()
    survey = characterise(header, netlist, folder / "survey", levels=(SURVEY_LEVEL,), quick=True,
                          dwell=SURVEY_DWELL, window=SURVEY_MEASURE)

    # A fixed band whose table moves the choice to another band gets that band fixed as well.
    band = survey_pick(survey, target)
    fixed, slopes = [], {}
    for attempt in range(2):
        rows, slopes[band] = fixed_band(header, netlist, folder / f"band{band}", band)
        fixed += rows
        table = scaled(survey, fixed, band)
        try:
            band, vctrl = pick(table, target, middle=0.5 * vdd)
        except ValueError as error:
            raise spice.SimulationError(f"ring table: {error}") from error
        if band in slopes:
            break
    else:
        raise spice.SimulationError(f"band choice moves on to band {band}")

    points, rates = band_curves(fixed)[band]
    survey_rate = next(row[2] for row in survey if row[0] == band)
    error = survey_rate / curve(points, rates)(SURVEY_LEVEL * vdd) - 1
    if abs(error) > SURVEY_AGREEMENT:
        raise spice.SimulationError(f"survey and fixed-band run differ by {100 * error:+.2f} % at band {band}")

    rate_of_change = float(np.interp(vctrl, points, slopes[band]))
    noise = stage_noise(header, netlist, folder / "noise", band, vctrl)
    return Result(table, band, vctrl, error, rate_of_change, noise, cpu_seconds() - before)


def to_params(result):
    """The `ring` entry of params.json."""
    try:
        curves = band_curves(result.table)
    except ValueError as error:
        raise spice.SimulationError(f"ring table: {error}") from error
    if sorted(curves) != list(BANDS):
        raise spice.SimulationError(f"ring table holds bands {sorted(curves)}")
    bands = [{"band": band, "vctrl_v": [float(item) for item in curves[band][0]],
              "f_hz": [float(item) for item in curves[band][1]]} for band in BANDS]
    return {"bands": bands, "stage_jitter_s": float(result.stage_jitter_s)}


def params(header, netlist, folder, vdd):
    """The `ring` entry of params.json from the loaded ring at this corner; raises spice.SimulationError
    where a run fails.

    Only the chosen band's points come from a fixed-band run with the whole detector. Every other band
    carries that curve scaled by the survey, good to about 1 % for a band search but not for a hand-off."""
    return to_params(run(header, netlist, folder, vdd))


def write_table(rows, path):
    lines = ["band,vctrl,f_hz"] + [f"{band},{vctrl:.5f},{rate:.6e}" for band, vctrl, rate in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        fields = line.split(",")
        try:
            band, vctrl, rate = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError) as error:
            raise ValueError(f"{path}:{number}: {line!r}") from error
        rows.append((band, vctrl, rate))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def band_curves(table):
    """Per band, vctrl and f sorted by vctrl."""
    curves = {}
    for band, vctrl, rate in table:
        curves.setdefault(int(band), []).append((float(vctrl), float(rate)))
    result = {}
    for band, points in curves.items():
        points.sort()
        vctrl = np.array([point[0] for point in points])
        rate = np.array([point[1] for point in points])
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(rate))):
            raise ValueError(f"band {band}: values that are not finite")
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"band {band}: needs two or more distinct vctrl points")
        if np.any(np.diff(rate) <= 0):
            raise ValueError(f"band {band}: frequency does not rise with vctrl")
        result[band] = (vctrl, rate)
    return result


def curve(vctrl, rate):
    """f(vctrl) through one band's points: a cubic spline, which follows the knee where the vctrl branch
    turns on better than a monotone interpolant (0.1 % against 0.2 % at mid range on four points)."""
    if vctrl.size == 2:
        return lambda point: float(np.interp(point, vctrl, rate))
    spline = CubicSpline(vctrl, rate)
    dense = spline(np.linspace(vctrl[0], vctrl[-1], 200))
    # At ss and -40 C the knee is sharp enough that the spline dips below its first point, so there
    # the monotone interpolant is used instead.
    if np.any(np.diff(dense) <= 0):
        spline = PchipInterpolator(vctrl, rate)
    return lambda point: float(spline(point))


def vctrl_for(vctrl, rate, target):
    """vctrl giving the target frequency within one band's points, None outside them."""
    if target < rate[0] or target > rate[-1]:
        return None
    function = curve(vctrl, rate)
    return float(brentq(lambda point: function(point) - target, vctrl[0], vctrl[-1], xtol=1e-7))


def frequency_at(table, band, vctrl):
    """Interpolated f at one band and vctrl inside the characterised range."""
    points, rates = band_curves(table)[band]
    if vctrl < points[0] or vctrl > points[-1]:
        raise ValueError(f"vctrl {vctrl} outside {points[0]}..{points[-1]}")
    return curve(points, rates)(vctrl)


def pick(table, f=500e6, middle=None):
    """Band whose vctrl for f lies nearest the middle of the characterised range, and that vctrl."""
    curves = band_curves(table)
    if middle is None:
        every = np.concatenate([points for points, _ in curves.values()])
        middle = 0.5 * (every.min() + every.max())
    best = None
    for band in sorted(curves):
        vctrl = vctrl_for(*curves[band], f)
        if vctrl is not None and (best is None or abs(vctrl - middle) < abs(best[1] - middle)):
            best = (band, vctrl)
    if best is None:
        raise ValueError(f"no band reaches {f:.4g} Hz inside the characterised vctrl range")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="model header of the corner")
    parser.add_argument("netlist", help="cell netlist with ring, ckbuf, pd and bias")
    parser.add_argument("folder", help="work folder")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--target", type=float, default=TARGET)
    args = parser.parse_args(argv)
    try:
        result = run(args.header, args.netlist, args.folder, args.vdd, args.target)
        to_params(result)
        control = control_params(*control_step(args.header, args.netlist, Path(args.folder) / "step", result.band,
                                               result.vctrl))
    except (spice.SimulationError, ValueError) as error:
        print(f"ringchar: {error}", file=sys.stderr)
        return 1
    for row in sorted(result.table):
        print(f"band {row[0]:2d}  vctrl {row[1]:.4f} V  f {row[2] / 1e6:8.2f} MHz")
    print(f"ringchar.band = {result.band}")
    print(f"ringchar.vctrl = {result.vctrl:.4f}")
    print(f"ringchar.survey_error_pct = {100 * result.survey_error:+.3f}")
    print(f"ringchar.slope_v_per_ns = {result.slope_v_per_s * 1e-9:.4f}")
    print(f"ringchar.noise_mv = {result.noise_v * 1e3:.4f}")
    print(f"ringchar.stage_jitter_fs = {result.stage_jitter_s * 1e15:.2f}")
    print(f"ringchar.control_pole_mhz = {control['control_pole_hz'] * 1e-6:.1f}")
    print(f"ringchar.control_delay_ps = {control['control_delay_s'] * 1e12:.0f}")
    print(f"ringchar.cpu_s = {result.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
