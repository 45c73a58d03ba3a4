"""Loop-filter transconductor: gm by field, offset, hold droop, pumps, reset level and output range."""

import argparse
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

from rxlane import spice

ROOT = Path(__file__).resolve().parents[1]
LANE = ROOT / "lane" / "rx_lane.sp"
FIELDS = (0, 1, 2, 3)
PUMP_FIELD = 2
LEVELS = (-0.01, -0.005, 0.0, 0.005, 0.01)
# The mirrors take about 100 ns to settle after a field or input step.
LEVEL_TIME = 250e-9
LEVEL_AVERAGE = 50e-9
RANGE_DRIVE = 0.1
RANGE_START = len(FIELDS) * len(LEVELS) * LEVEL_TIME
RANGE_TIME = 8e-6
RANGE_MARGIN = 0.05
COLLAPSE = 0.5
HOLD_START = 0.2e-6
HOLD_TIME = 10e-6
PUMP_TIME = 1e-6
PUMP_FIT = 0.6e-6
GAP = 0.2e-6
TEST_FREQUENCY = 1e6
# The gm's lag counts where the loop crosses over (8 to 12 MHz), so its pole is fitted around there.
POLE_SWEEP = (1e4, 1e9)
POLE_FIT = (1e6, 30e6)
# C2 is read where the loop crosses over, from AC runs of the whole vctrl node as rx_lane wires it
NODE_FREQUENCIES = (1e6, 10e6, 100e6)
NODE_FREQUENCY = 10e6
NODE_DELAY_CODE = 32


def control_pwl(changes, vdd, stop):
    """PWL points of a control that is high inside each (start, stop) span, with 1 ns edges."""
    points = [(0.0, 0.0)]
    for start, end in changes:
        points += [(start, 0.0), (start + 1e-9, vdd), (end, vdd), (end + 1e-9, 0.0)]
    points.append((stop, 0.0))
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def schedule():
    """Spans of the transient: hold from the lock level, then fll_up, then fll_dn after a short hold."""
    hold = (0.0, HOLD_START + HOLD_TIME)
    up = (hold[1], hold[1] + PUMP_TIME)
    down = (up[1] + GAP, up[1] + GAP + PUMP_TIME)
    return {"hold": hold, "fll_up": up, "fll_dn": down, "stop": down[1] + GAP}


def supply_lines(vdd):
    return ["Iref vdd iref 50u", "xbias iref vbn vdd 0 bias", "Cwvbn vbn 0 70f"]


def control_lines(levels, vdd):
    """Controls as register outputs through 1 kohm; a level is 0, 1 or a PWL string."""
    lines = []
    for name, level in levels.items():
        value = level if isinstance(level, str) else (vdd if level else 0)
        lines.append(f"Vk_{name} k_{name} 0 {value}")
        lines.append(f"Rk_{name} k_{name} {name} 1k")
    return lines


def level_spans():
    """(field, differential input, start, stop) of every step of the gm run."""
    spans = []
    for field in FIELDS:
        for index, level in enumerate(LEVELS):
            start = (field * len(LEVELS) + index) * LEVEL_TIME
            spans.append((field, level, start, start + LEVEL_TIME))
    return spans


def step_pwl(values, length, edge=1e-9):
    """PWL holding each value for `length` in turn, with `edge`-long changes."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index * length, values[index - 1]), (index * length + edge, values[index])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def sweep_body(vdd, common_mode, vctrl):
    """One transient for DC figures, since DC sweeps of gmlf converge slowly point by point.

    xgm holds its output at vctrl and steps each g field through the input levels. xhigh and xlow drive
    a fixed input either way while their outputs ramp over the supply, and xidle, in hold, carries the
    filter's own charging current on the same ramp, which is taken off the other two."""
    spans = level_spans()
    halves = [level / 2 for _, level, _, _ in spans]
    g0 = [vdd if field & 1 else 0 for field, _, _, _ in spans]
    g1 = [vdd if field & 2 else 0 for field, _, _, _ in spans]
    low, high = RANGE_MARGIN, vdd - RANGE_MARGIN
    ramp = f"pwl(0 {low} {RANGE_START:.6e} {low} {RANGE_START + RANGE_TIME:.6e} {high})"
    pump = {"g0": PUMP_FIELD & 1, "g1": PUMP_FIELD >> 1 & 1}
    lines = [f"Vdd vdd 0 {vdd}"] + supply_lines(vdd) + [
        f"Vcm cm 0 {common_mode}",
        f"Vhalf pdp cm {step_pwl(halves, LEVEL_TIME)}",
        "* the other input moves the opposite way about the common mode",
        "Ehalf pdn cm pdp cm -1",
        f"Vg0 g0s 0 {step_pwl(g0, LEVEL_TIME)}",
        f"Vg1 g1s 0 {step_pwl(g1, LEVEL_TIME)}",
        "Rg0 g0s g0 1k",
        "Rg1 g1s g1 1k",
        f"Vlow low 0 0",
        f"Vhigh high 0 {vdd}",
        f"Vpg0 pg0 0 {vdd if pump['g0'] else 0}",
        f"Vpg1 pg1 0 {vdd if pump['g1'] else 0}",
        f"Vout vctrl 0 {vctrl}",
        "xgm pdp pdn high low low low g0 g1 vctrl vbn vdd 0 gmlf",
        f"Vdrivep drivep cm {RANGE_DRIVE / 2}",
        f"Vdriven cm driven {RANGE_DRIVE / 2}",
        f"Vouthigh outhigh 0 {ramp}",
        f"Voutlow outlow 0 {ramp}",
        f"Voutidle outidle 0 {ramp}",
        "xhigh drivep driven high low low low pg0 pg1 outhigh vbn vdd 0 gmlf",
        "xlow driven drivep high low low low pg0 pg1 outlow vbn vdd 0 gmlf",
        "xidle cm cm low low low low pg0 pg1 outidle vbn vdd 0 gmlf",
        f".ic v(xhigh.vz)={low} v(xlow.vz)={low} v(xidle.vz)={low} v(xgm.vz)={vctrl}",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran 1n {RANGE_START + RANGE_TIME:.6e} 0 4n",
        "let igm = i(vout)",
        "let ihigh = i(vouthigh) - i(voutidle)",
        "let ilow = i(voutlow) - i(voutidle)",
        "let vramp = v(outhigh)",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata gmsweep.txt igm ihigh ilow vramp",
        ".endc",
    ]
    return lines


def step_currents(time, current, spans=None):
    """Mean current over the last LEVEL_AVERAGE of each step, by field: {field: (inputs, currents)}."""
    spans = level_spans() if spans is None else spans
    found = {}
    for field, level, start, stop in spans:
        pick = (time >= stop - LEVEL_AVERAGE) & (time < stop)
        if pick.sum() < 2:
            raise ValueError(f"field {field}, input {level}: fewer than two points in its step")
        found.setdefault(field, ([], []))
        found[field][0].append(level)
        found[field][1].append(float(np.mean(current[pick])))
    return found


def tran_body(vdd, common_mode, vctrl):
    """gmlf into its filter and the ring's control inputs: hold from the lock level, then each pump."""
    spans = schedule()
    stop = spans["stop"]
    fields = {
        "g0": PUMP_FIELD & 1,
        "g1": PUMP_FIELD >> 1 & 1,
        "pd_en": 0,
        "fll_up": control_pwl([spans["fll_up"]], vdd, stop),
        "fll_dn": control_pwl([spans["fll_dn"]], vdd, stop),
        "lf_rst": 0,
    }
    lines = [f"Vdd vdd 0 {vdd}"] + supply_lines(vdd) + control_lines(fields, vdd) + [
        f"Vcm cm 0 {common_mode}",
        "xgm cm cm pd_en fll_up fll_dn lf_rst g0 g1 vctrl vbn vdd 0 gmlf",
        "Cwvctrl vctrl 0 22f",
        "xringbias vctrl nb vbp vdd 0 ring_bias",
        f".ic v(vctrl)={vctrl} v(xgm.vz)={vctrl}",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(vctrl)",
        f"tran 2n {stop:.6e} 0 20n",
        "* written against the lock level, so the file keeps the droop's digits",
        f"let vc = v(vctrl) - {vctrl}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata gmlfhold.txt vc",
        ".endc",
    ]
    return lines


def pole_body(vdd, common_mode, vctrl):
    """One AC run of the gm at every g field side by side, each output held at the lock level."""
    lines = [f"Vdd vdd 0 {vdd}"] + supply_lines(vdd) + [
        f"Vcm cm 0 {common_mode}",
        "Vin inp cm dc 0 ac 0.5",
        "Ein inn cm inp cm -1",
        "Vlow low 0 0",
        f"Vhigh high 0 {vdd}",
    ]
    for field in FIELDS:
        g0 = "high" if field & 1 else "low"
        g1 = "high" if field & 2 else "low"
        lines += [f"Vout{field} out{field} 0 {vctrl}",
                  f"xgm{field} inp inn high low low low {g0} {g1} out{field} vbn vdd 0 gmlf"]
    lines += [".control", "set num_threads=1", f"ac dec 20 {POLE_SWEEP[0]:g} {POLE_SWEEP[1]:g}"]
    for field in FIELDS:
        lines += [f"let re{field} = real(i(vout{field}))", f"let im{field} = imag(i(vout{field}))"]
    lines += ["set wr_vecnames", "set wr_singlescale",
              "wrdata gmpole.txt " + " ".join(f"re{field} im{field}" for field in FIELDS), ".endc"]
    return lines


def field_responses(run):
    """Output current against frequency by g field, from the columns that pole_body writes."""
    if "frequency" not in run:
        raise spice.SimulationError("gmpole.txt has no frequency column")
    found = {}
    for field in FIELDS:
        for part in ("re", "im"):
            if f"{part}{field}" not in run:
                raise spice.SimulationError(f"gmpole.txt has no column {part}{field}")
        found[field] = run[f"re{field}"] + 1j * run[f"im{field}"]
    return run["frequency"], found


def gm_pole(frequency, response, band=POLE_FIT):
    """The single pole that gives the gm's phase lag over `band`, fitted as tan(lag) = f / pole.

    The lag is read against the phase at the lowest frequency, which must lie below the band, so
    the gm's sign drops out."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ValueError("frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise")
    if np.any(response == 0):
        raise ValueError("no output current")
    if frequency[0] >= band[0]:
        raise ValueError(f"the sweep starts at {frequency[0]:.3g} Hz, not below the fit band")
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if pick.sum() < 3:
        raise ValueError("fewer than three points in the fit band")
    lag = -np.unwrap(np.angle(response / response[0]))[pick]
    if np.any(lag <= 0) or np.any(lag >= np.pi / 2):
        raise ValueError("the gm does not lag by 0 to 90 degrees over the fit band")
    slope = np.sum(frequency[pick] * np.tan(lag)) / np.sum(frequency[pick] ** 2)
    return float(1 / slope)


def read_subckt(netlist, name):
    """Instance lines of subckt `name` from a netlist, following its .include lines."""
    found = []

    def walk(path, seen):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        inside = False
        lines = path.read_text().splitlines()
        for line in lines:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                target = Path(words[1].strip("'\""))
                walk(target if target.is_absolute() else path.parent / target, seen)
            elif keyword == ".subckt":
                inside = len(words) > 1 and words[1].lower() == name
            elif keyword == ".ends":
                inside = False
            elif inside:
                found.append(words)

    walk(netlist, set())
    if not found:
        raise spice.SimulationError(f"no subckt {name} in {netlist}")
    return found


def device(words):
    """Name, nodes, model and parameters of a kit device instance line."""
    for index, word in enumerate(words):
        if word.lower().startswith("sky130_fd_pr__"):
            return words[0], [node.lower() for node in words[1:index]], word, words[index + 1:]
    return None


def filter_devices(netlist):
    """The filter's resistor, C1 and C2 as instance lines of gmlf: R from vctrl to the node that C1
    holds to vss, C2 from vctrl to vss."""
    devices = [found for found in map(device, read_subckt(netlist, "gmlf")) if found]
    resistors = [d for d in devices if "res_" in d[2].lower() and "vctrl" in d[1][:2]]
    if len(resistors) != 1:
        raise spice.SimulationError(f"gmlf has {len(resistors)} resistors on vctrl, wanted one")
    resistor = resistors[0]
    inner = [node for node in resistor[1][:2] if node != "vctrl"][0]
    capacitors = [d for d in devices if "cap_" in d[2].lower()]
    c1 = [d for d in capacitors if sorted(d[1][:2]) == sorted([inner, "vss"])]
    c2 = [d for d in capacitors if sorted(d[1][:2]) == sorted(["vctrl", "vss"])]
    if len(c1) != 1 or len(c2) != 1:
        raise spice.SimulationError(f"gmlf has {len(c1)} caps from {inner} and {len(c2)} from vctrl to vss")
    return resistor, c1[0], c2[0]


def passives_body(resistor, c1, c2):
    """The three devices alone, each on its own source: R from DC current, C from AC current at 1 MHz."""
    def instance(found, nodes):
        return " ".join([found[0] + "_char"] + nodes + [found[2]] + found[3])

    bulk = ["0"] * (len(resistor[1]) - 2)
    return [
        "Vr nr 0 dc 0.1 ac 0",
        instance(resistor, ["nr", "0"] + bulk),
        "Vc1 nc1 0 dc 0 ac 1",
        instance(c1, ["nc1", "0"] + ["0"] * (len(c1[1]) - 2)),
        "Vc2 nc2 0 dc 0 ac 1",
        instance(c2, ["nc2", "0"] + ["0"] * (len(c2[1]) - 2)),
        ".control",
        "set num_threads=1",
        "op",
        "let r_ohm = -0.1/i(vr)",
        "echo gmlfchar r_ohm = $&r_ohm",
        f"ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}",
        f"let c1_f = -imag(i(vc1))/(2*pi*{TEST_FREQUENCY})",
        f"let c2_f = -imag(i(vc2))/(2*pi*{TEST_FREQUENCY})",
        "echo gmlfchar c1_f = $&c1_f",
        "echo gmlfchar c2_f = $&c2_f",
        ".endc",
    ]


def lane_wiring(path=LANE, name="rx_lane"):
    """Ports and instance lines of the lane's top level, so that its nets can be driven as top-level nodes."""
    ports, lines, inside, header = [], [], False, False
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = header = len(words) > 1 and words[1].lower() == name
            if inside:
                ports = [word.lower() for word in words[2:]]
        elif inside and header and keyword == "+":
            ports += [word.lower() for word in words[1:]]
        elif inside and keyword == ".ends":
            break
        elif inside:
            header = False
            lines.append(" ".join(words))
    if not lines:
        raise spice.SimulationError(f"no subckt {name} in {path}")
    return ports, lines


def node_body(ports, wiring, resistor, c1, vdd, vctrl, band, gm=0, rd=3, cs=0, code=NODE_DELAY_CODE):
    """rx_lane's wiring at its operating point, locked (pd_en high), with vctrl held at the lock level by a
    source that also carries the AC drive. A copy of R1 and C1 on a source of its own gives the filter's
    own branch, which is taken off the node."""
    levels = {"pd_en": 1, "fll_up": 0, "fll_dn": 0, "lf_rst": 0, "rstb": 1}
    for name, value, width in (("b", band, 4), ("c", code, 6), ("rd", rd, 2), ("cs", cs, 2), ("g", gm, 2)):
        for bit in range(width):
            levels[f"{name}{bit}"] = value >> bit & 1
    missing = {"vdd", "vss", "iref"} - set(ports)
    if missing:
        raise spice.SimulationError(f"rx_lane has no port {sorted(missing)[0]}")
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd iref 50u"]
    for name in ports:
        if name in levels:
            lines += [f"Vk_{name} k_{name} 0 {vdd if levels[name] else 0}", f"Rk_{name} k_{name} {name} 1k"]
        elif name.startswith("q") or name == "clk250":
            lines.append(f"Cload_{name} {name} 0 5f")
    lines += ["* the lane's own wiring"] + wiring

    def instance(found, nodes):
        return " ".join([found[0] + "_branch"] + nodes + [found[2]] + found[3])

    lines += [
        f"Vnode vctrl 0 dc {vctrl} ac 1",
        f"Vbranch nbr 0 dc {vctrl} ac 1",
        instance(resistor, ["nbr", "nbz"] + ["0"] * (len(resistor[1]) - 2)),
        instance(c1, ["nbz", "0"] + ["0"] * (len(c1[1]) - 2)),
        ".control",
        "set num_threads=1",
        f"ac dec 1 {NODE_FREQUENCIES[0]:g} {NODE_FREQUENCIES[-1]:g}",
        "let node_re = real(i(vnode))",
        "let node_im = imag(i(vnode))",
        "let branch_re = real(i(vbranch))",
        "let branch_im = imag(i(vbranch))",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata vctrlnode.txt node_re node_im branch_re branch_im",
        ".endc",
    ]
    return lines


def node_capacitance(run, frequency=NODE_FREQUENCY):
    """C2 of the whole node at `frequency`: the imaginary part of its admittance less the filter's R1 and C1
    branch, over omega. Also the same at every frequency of the run, by frequency."""
    for name in ("frequency", "node_re", "node_im", "branch_re", "branch_im"):
        if name not in run:
            raise spice.SimulationError(f"vctrlnode.txt has no column {name}")
    frequencies = np.asarray(run["frequency"], dtype=float)
    node = run["node_re"] + 1j * run["node_im"]
    branch = run["branch_re"] + 1j * run["branch_im"]
    # a source's current flows into its positive node, so a capacitive load draws -j omega C
    capacitance = -np.imag(node - branch) / (2 * np.pi * frequencies)
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise spice.SimulationError(f"vctrl node capacitance not positive: {capacitance}")
    pick = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if pick.size != 1:
        raise spice.SimulationError(f"the vctrl node run has no point at {frequency:g} Hz")
    return float(capacitance[pick[0]]), dict(zip(frequencies.tolist(), capacitance.tolist()))


def vctrl_node(header, netlist, folder, vdd, vctrl, band, lane=LANE):
    """C2 as the loop sees it: the whole vctrl node of rx_lane (the MIM, the ring's and the detector's vctrl
    inputs, the gm's output and the wire) by AC at the lock level, in farads, with the figure by frequency."""
    ports, wiring = lane_wiring(lane)
    resistor, c1, _ = filter_devices(netlist)
    deck = spice.write_deck(Path(folder) / "vctrlnode.sp", "* gmlfchar: vctrl node of rx_lane", [header, netlist],
                            "\n".join(node_body(ports, wiring, resistor, c1, vdd, vctrl, band)))
    spice.run(deck, folder)
    return node_capacitance(spice.read_wrdata(Path(folder) / "vctrlnode.txt"))


def log_figures(log, prefix="gmlfchar"):
    """Figures echoed as 'PREFIX NAME = VALUE' in an ngspice log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        found = re.match(rf"\s*{prefix} (\w+) = (\S+)\s*$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise spice.SimulationError(f"{log}: unreadable figure {line.strip()!r}") from error
    return figures


def reset_level(header, netlist, folder, vdd):
    """vctrl in reset, and gmlf's own vcm reference (the level its idle inputs sit at), from an
    operating point with lf_rst high and the output free."""
    lines = [f"Vdd vdd 0 {vdd}"] + supply_lines(vdd) + [
        f"Vmid mid 0 {0.5 * vdd}",
        f"Vrst rst 0 {vdd}",
        "xgm mid mid 0 0 0 rst 0 0 vctrl vbn vdd 0 gmlf",
        "Cwvctrl vctrl 0 22f",
        ".control",
        "set num_threads=1",
        "op",
        "let vcm = v(xgm.vcm)",
        "let reset_v = v(vctrl)",
        "echo gmlfchar vcm = $&vcm",
        "echo gmlfchar reset_v = $&reset_v",
        ".endc",
    ]
    deck = spice.write_deck(Path(folder) / "gmreset.sp", "* gmlfchar: reset level", [header, netlist],
                            "\n".join(lines))
    found = log_figures(spice.run(deck, folder))
    for name in ("vcm", "reset_v"):
        if name not in found:
            raise spice.SimulationError(f"reset run printed no {name}")
    return found["reset_v"], found["vcm"]


def line_fit(x, y):
    """Slope and intercept of a least-squares line; raises on too few or unusable points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("a line needs three or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("points not finite")
    if np.ptp(x) == 0:
        raise ValueError("all points at one x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def transconductance(drive, current):
    """gm (a magnitude), sign and input offset from output current against differential input.

    The model takes current = sign * gm * (input + offset)."""
    slope, intercept = line_fit(drive, current)
    if abs(slope) * np.ptp(drive) <= 1e-6 * np.max(np.abs(current)):
        raise ValueError("the output current does not move with the input")
    return abs(slope), (1 if slope > 0 else -1), intercept / slope


def output_range(vctrl, current, reference, fraction=COLLAPSE):
    """Lowest and highest vctrl, continuous with `reference`, at which |current| holds `fraction` of its
    value at `reference`."""
    vctrl, current = np.asarray(vctrl, dtype=float), np.abs(np.asarray(current, dtype=float))
    if vctrl.shape != current.shape or vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise ValueError("output sweep needs three or more rising vctrl points")
    if not np.all(np.isfinite(current)):
        raise ValueError("output current not finite")
    if not vctrl[0] <= reference <= vctrl[-1]:
        raise ValueError(f"reference {reference} V outside the sweep")
    level = fraction * float(np.interp(reference, vctrl, current))
    if level <= 0:
        raise ValueError("no output current at the reference level")
    good = current >= level
    centre = int(np.argmin(np.abs(vctrl - reference)))
    if not good[centre]:
        raise ValueError("the current at the reference point is under the threshold")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < vctrl.size - 1 and good[high + 1]:
        high += 1

    def edge(inside, outside):
        c0, c1 = current[inside], current[outside]
        return float(vctrl[inside] + (vctrl[outside] - vctrl[inside]) * (c0 - level) / (c0 - c1))

    lowest = edge(low, low - 1) if low > 0 else float(vctrl[0])
    highest = edge(high, high + 1) if high < vctrl.size - 1 else float(vctrl[-1])
    return lowest, highest


def narrowest(ranges):
    """The range inside every (lowest, highest) pair."""
    if not ranges:
        raise ValueError("no ranges")
    lowest, highest = max(low for low, _ in ranges), min(high for _, high in ranges)
    if lowest >= highest:
        raise ValueError(f"the ranges do not overlap: {ranges}")
    return lowest, highest


def slope_at_end(time, volts, span, fit=PUMP_FIT):
    """Slope of volts over the last `fit` seconds of span."""
    start, stop = span
    pick = (time >= stop - fit) & (time <= stop)
    if pick.sum() < 3:
        raise ValueError(f"fewer than three points in {stop - fit:.4g}..{stop:.4g} s")
    return line_fit(time[pick], volts[pick])[0]


def hold_droop(time, volts, start=HOLD_START, length=HOLD_TIME):
    """Mean vctrl drift over the hold window, in V/s (signed)."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.size < 3 or time[0] > start or time[-1] < start + length:
        raise ValueError("the hold run does not span its window")
    return float((np.interp(start + length, time, volts) - np.interp(start, time, volts)) / length)


def characterise(header, netlist, folder, vdd, common_mode_v=None, vctrl_v=None, figures=None, *, band):
    """The gmlf entry of params.json at one corner.

    common_mode_v is the detector's output common mode (gmlf's own vcm reference where not given),
    vctrl_v the lock level (half the supply where not given) and band the ring's band there. c2_f is the
    whole vctrl node of rx_lane and c2_mim_f the filter's capacitor alone. figures, where given, receives
    the pump asymmetry, the DC pump currents, the node's C2 by frequency and the CPU time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise spice.SimulationError(f"no such file {path}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    vctrl = 0.5 * vdd if vctrl_v is None else float(vctrl_v)
    reset_v, reference = reset_level(header, netlist, folder, vdd)
    if common_mode_v is None:
        common_mode_v = reference

    # C1 at 20 pF behind 10 kohm settles in microseconds, which the DC and hold runs do not resolve
    # as values, so the three passives are simulated alone from their own instance lines
    resistor, c1, c2 = filter_devices(netlist)
    deck = spice.write_deck(folder / "passives.sp", "* gmlfchar: filter passives", [header],
                            "\n".join(passives_body(resistor, c1, c2)))
    passives = log_figures(spice.run(deck, folder))
    c2_node, c2_by_frequency = vctrl_node(header, netlist, folder, vdd, vctrl, band)

    deck = spice.write_deck(folder / "gmsweep.sp", "* gmlfchar: gm steps and output range", [header, netlist],
                            "\n".join(sweep_body(vdd, common_mode_v, vctrl)))
    spice.run(deck, folder)
    run = spice.read_wrdata(folder / "gmsweep.txt")
    for name in ("igm", "ihigh", "ilow", "vramp"):
        if name not in run:
            raise spice.SimulationError(f"gmsweep.txt has no column {name}")
    gms, signs, offsets = [], [], []
    for field, (inputs, currents) in sorted(step_currents(run["time"], run["igm"]).items()):
        gm, sign, offset = transconductance(inputs, currents)
        gms.append(gm)
        signs.append(sign)
        offsets.append(offset)
    if len(set(signs)) != 1:
        raise spice.SimulationError(f"gm changes sign between fields: {signs}")
    sign = signs[0]
    ramp = run["time"] >= RANGE_START + 0.05 * RANGE_TIME
    lowest, highest = narrowest([output_range(run["vramp"][ramp], run[name][ramp], vctrl) for name in ("ihigh", "ilow")])

    deck = spice.write_deck(folder / "gmpole.sp", "* gmlfchar: gm phase lag", [header, netlist],
                            "\n".join(pole_body(vdd, common_mode_v, vctrl)))
    spice.run(deck, folder)
    frequency, responses = field_responses(spice.read_wrdata(folder / "gmpole.txt"))
    poles = [gm_pole(frequency, responses[field]) for field in FIELDS]
    ac_gms = [float(np.abs(responses[field][0])) for field in FIELDS]

    deck = spice.write_deck(folder / "gmhold.sp", "* gmlfchar: hold and pumps", [header, netlist],
                            "\n".join(tran_body(vdd, common_mode_v, vctrl)))
    spice.run(deck, folder)
    run = spice.read_wrdata(folder / "gmlfhold.txt")
    if "vc" not in run:
        raise spice.SimulationError("gmlfhold.txt has no column vc")
    spans = schedule()
    droop = hold_droop(run["time"], run["vc"])
    capacitance = passives["c1_f"] + passives["c2_f"]
    up = slope_at_end(run["time"], run["vc"], spans["fll_up"]) * capacitance
    down = slope_at_end(run["time"], run["vc"], spans["fll_dn"]) * capacitance
    gm = gms[PUMP_FIELD]
    forced_up, forced_down = up / (sign * gm), down / (sign * gm)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name in ("r_ohm", "c1_f", "c2_f"):
        if name not in passives:
            raise spice.SimulationError(f"passives run printed no {name}")
    if figures is not None:
        figures.update({
            "fll_up_a": up,
            "fll_dn_a": down,
            "fll_up_raises_vctrl": bool(up > 0),
            "pump_offset_v": 0.5 * (forced_up + forced_down),
            "ac_gm_a_per_v": ac_gms,
            "common_mode_v": common_mode_v,
            "vctrl_v": vctrl,
            "c2_node_f_by_hz": {f"{frequency:g}": value for frequency, value in c2_by_frequency.items()},
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
        })
    return {
        "gm_a_per_v": gms,
        "pole_hz": poles,
        "offset_v": offsets,
        "droop_v_per_s": droop,
        "r_ohm": passives["r_ohm"],
        "c1_f": passives["c1_f"],
        "c2_f": c2_node,
        "c2_mim_f": passives["c2_f"],
        "reset_v": reset_v,
        "fll_v": 0.5 * (forced_up - forced_down),
        "sign": sign,
        "vctrl_min_v": lowest,
        "vctrl_max_v": highest,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--common-mode", type=float, default=None, help="the detector's output common mode")
    parser.add_argument("--vctrl", type=float, default=None, help="vctrl at lock")
    parser.add_argument("--band", type=int, required=True, help="the ring's band at lock")
    args = parser.parse_args(argv)
    figures = {}
    try:
        result = characterise(args.header, args.netlist, args.folder, args.vdd, args.common_mode, args.vctrl, figures,
                              band=args.band)
    except (spice.SimulationError, ValueError) as error:
        print(f"gmlfchar: {error}", file=sys.stderr)
        return 1
    print(json.dumps({"gmlf": result, "figures": figures}, indent=1))
    if not figures["fll_up_raises_vctrl"]:
        print("gmlfchar: fll_up lowers vctrl", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
