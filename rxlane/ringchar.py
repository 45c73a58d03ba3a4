"""Ring characterisation: f(band, vctrl) of the loaded ring from one stepped transient."""

import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from rxlane import eye, spice

BANDS = tuple(range(16))
LEVELS = (0.30, 0.4333, 0.5667, 0.70)
STEP = 20e-12
START = 20e-9
FIRST = 12e-9
DWELL = 7e-9
MEASURE = 4.5e-9
# A band cap that switches off leaves its bottom plate to find a new level through the switch's junction,
# which takes a few periods, so steps that switch off 3 LSB or more wait longer.
RELEASE = 4e-9
EDGE = 100e-12


@dataclass
class Step:
    band: int
    level: float
    start: float
    stop: float

    @property
    def window(self):
        return self.stop - MEASURE, self.stop


def schedule(bands=BANDS, levels=LEVELS):
    """Steps in run order: every band at each vctrl level, bands serpentine so each change is one LSB."""
    steps = []
    time = 0.0
    for index, level in enumerate(levels):
        order = list(bands) if index % 2 == 0 else list(reversed(bands))
        for position, band in enumerate(order):
            if not steps:
                dwell = START
            elif position == 0:
                dwell = FIRST
            else:
                released = steps[-1].band & ~band
                dwell = DWELL + (RELEASE if released >= 3 else 0.0)
            steps.append(Step(band, level, time, time + dwell))
            time += dwell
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

    A quick load for design work: it costs a third of the run with the whole detector, but at tt it reads
    0.2 % low because the taps' outputs lack the detector's loads."""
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


def deck_body(steps, detector=()):
    """The loaded ring: bias, ring, detector lines (or a 15 fF tap estimate), four clock buffers, loads."""
    stop = steps[-1].stop
    vctrl = _staircase(steps, lambda step: f"{{{step.level}*vdd}}")
    lines = [
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd 0 bias",
        "Cwvbn vbn 0 70f",
        f"Vctl vset 0 {_pwl(vctrl)}",
        "Rctl vset vctrl 1k",
        "Cctl vctrl 0 0.2p",
    ]
    for bit in range(4):
        points = _staircase(steps, lambda step, bit=bit: "{vdd}" if step.band >> bit & 1 else "0")
        lines.append(f"Vb{bit} b{bit}s 0 {_pwl(points)}")
        lines.append(f"Rb{bit} b{bit}s b{bit} 1k")
    lines += [
        "xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
        ".ic v(s1p)=1.7 v(s1n)=0.9",
    ]
    # 60 um of wire a phase
    lines += list(detector)
    lines += [f"C{node} {node} 0 {14 if detector else 29}f" for node in PHASES]
    for index, (positive, negative) in enumerate((("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n"))):
        lines.append(f"xck{index} {positive} {negative} ck{index} ck{index + 4} vbn vdd 0 ckbuf")
    # sampler clocks on the odd phases, deserialiser flops on the even ones, each with 80 um of wire
    lines += [f"Cck{phase} ck{phase} 0 {37 if phase % 2 else 27}f" for phase in range(8)]
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {STEP:.3g} {stop:.6g}",
        "let sdiff = v(s1p) - v(s1n)",
        "let vc = v(vctrl)",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata ringchar.txt sdiff vc",
        ".endc",
    ]
    return "\n".join(lines)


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


def characterise(header, netlist, folder, bands=BANDS, levels=LEVELS, quick=False):
    """Run the stepped deck in folder and return the table as rows (band, vctrl, f).

    Note that a band cap switched off mid-run keeps its floating plate's history, which moved f by
    6 to 7 % against a run with the band fixed from the start. The lane bench therefore steps vctrl
    alone at a fixed band (rxlane/lanestart.py), and this table serves design work only.

    The ring is loaded by the whole detector where the netlist has one, by its taps alone if quick."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise spice.SimulationError(f"no such file {path}")
    steps = schedule(bands, levels)
    if not has_subckt(netlist, "pd"):
        detector = ()
    elif quick:
        detector = detector_taps(netlist)
    else:
        detector = DETECTOR
    body = deck_body(steps, detector)
    deck = spice.write_deck(folder / "ringchar.sp", "* ringchar: loaded ring, band and vctrl stepped",
                            [header, netlist], body)
    output = folder / "ringchar.txt"
    if output.exists():
        output.unlink()
    spice.run(deck, folder)
    rows = measure(spice.read_wrdata(output), steps)
    write_table(rows, folder / "ringchar.csv")
    return rows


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
    if np.any(np.diff(dense) <= 0):
        raise ValueError("interpolated frequency does not rise with vctrl")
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
    parser.add_argument("netlist", help="cell netlist with ring, ckbuf and bias")
    parser.add_argument("folder", help="work folder")
    parser.add_argument("--target", type=float, default=500e6)
    parser.add_argument("--quick", action="store_true", help="load the ring with the detector's taps alone")
    args = parser.parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        table = characterise(args.header, args.netlist, args.folder, quick=args.quick)
        band, vctrl = pick(table, args.target)
    except (spice.SimulationError, ValueError) as error:
        print(f"ringchar: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for row in table:
        print(f"band {row[0]:2d}  vctrl {row[1]:.4f} V  f {row[2] / 1e6:8.2f} MHz")
    print(f"ringchar.band = {band}")
    print(f"ringchar.vctrl = {vctrl:.4f}")
    print(f"ringchar.cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
