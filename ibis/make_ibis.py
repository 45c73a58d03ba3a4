#!/usr/bin/env python3
"""Writes ibis/rx.ibs, the IBIS model of the receive pins, from ngspice sweeps of the pad at tt, ss and ff."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from rxlane.spice import SimulationError, read_wrdata, run  # noqa: E402

OUTPUT = ROOT / "ibis" / "rx.ibs"
WORK = ROOT / "build" / "ibis"
LANE_FILES = ("term", "bias", "ctle", "lim")

# IBIS column, lane corner
CORNERS = (("typ", "tt"), ("min", "ss"), ("max", "ff"))

# C_comp is read at the Nyquist frequency of 2 Gb/s
NYQUIST = 1e9
AC_START = 10e6

# table rows at the typical VDD: -VDD to 2 VDD in 60 mV steps, 91 rows against IBIS's 100
TABLE_STEP = 0.06
TABLE_VOLTAGES = np.round(np.arange(-1.8, 3.6 + TABLE_STEP / 2, TABLE_STEP), 2)

# The DC sweep runs on a 10 mV grid wide enough for both tables at every corner's VDD, so every
# table row falls on a swept point and nothing is interpolated.
SWEEP_START, SWEEP_STOP, SWEEP_STEP = -1.95, 3.75, 0.01

# the window around the pin's rest voltage over which its resistance is fitted
RESISTANCE_WINDOW = 0.15

# single-ended thresholds straddle the pad common mode; the receiver decides on the pair
THRESHOLD_HALF = 0.05

# The pad as the lane has it: term loaded by the ctle, the ctle by the limiter. The limiter's
# fan-out (samplers, delay line) is left as its wire load, because with it every point of the DC
# sweep went into gmin stepping and tt ran past 300 s. Two stages past the ctle, it does not move
# the pad (200.4 fF and 49.87 ohm at tt either way).
PAD_CIRCUIT = """\
Vdd vdd 0 {vdd}
Iref vdd iref dc 50u
Xterm padp padn vddterm 0 term
Xbias iref vbn vdd 0 bias
Xctle padp padn eqp eqn vbn vdd 0 ctle
Xlim eqp eqn dp dn vbn vdd 0 lim

* ctle to lim wire, lim to four samplers and the delay line
Cweqp eqp 0 7f
Cweqn eqn 0 7f
Cwdp dp 0 29f
Cwdn dn 0 29f

* term on its own copy of vdd, so that the current its pfet clamps return can be read
Vddterm vddterm 0 {vdd}
"""

BIAS_DECK = """\
* rx pad: operating point with the centre tap free
.control
set num_threads=1
op
let tap = v(xterm.ct)
let pad = v(padp)
echo "tap_v = $&tap"
echo "pad_v = $&pad"
.endc
"""

# Both pads are driven in antiphase about the tap, as the link's signal drives them, with the tap held.
# The tap is then an AC ground by symmetry as well, so this is the capacitance of each pad in the
# differential mode.
AC_DECK = """\
* rx pad: admittance of one pad, pads in antiphase, centre tap held
Vtap xterm.ct 0 dc {tap}
Vp padp 0 dc {tap} ac 0.5
Vn padn 0 dc {tap} ac -0.5
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 20 {start:g} {stop:g}
let y = -i(vp)/v(padp)
let yr = real(y)
let yi = imag(y)
wrdata ac.txt yr yi
.endc
"""

# One pad swept, the other left on its resistor, the tap held at its operating point. The divider's
# current from vdd is fixed with the tap held, so what the term supply takes beyond its value at
# rest (padp at the tap) is the pfet clamp's current.
DC_DECK = """\
* rx pad: DC sweep of padp, centre tap held
Vtap xterm.ct 0 dc {tap}
Vp padp 0 dc {tap}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let rest = i(vddterm)
dc vp {start} {stop} {step}
let vpin = v(padp)
let ipin = -i(vp)
let ipower = i(vddterm) - op1.rest
wrdata dc.txt vpin ipin ipower
.endc
"""


class IbisError(RuntimeError):
    pass


# measurements

def c_comp(frequency, admittance, at=NYQUIST):
    """Capacitance of a pad from its admittance: the susceptance over omega at one swept frequency.

    The conductance is the termination. We read the susceptance at the link's Nyquist frequency,
    not at low frequency, because the ctle's Miller part grows with its peaking.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 2:
        raise IbisError("frequency and admittance must be 1-D and of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise IbisError("admittance sweep with values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise IbisError("frequency must rise strictly")
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise IbisError(f"sweep {frequency[0]:g}-{frequency[-1]:g} Hz has no point at {at:g} Hz")
    capacitance = admittance[index].imag / (2 * np.pi * frequency[index])
    if not capacitance > 0:
        raise IbisError(f"pad susceptance at {at:g} Hz is not capacitive ({capacitance:g} F)")
    return float(capacitance)


def split_clamps(vpin, ipin, ipower):
    """[GND Clamp] and [POWER Clamp] currents at each pin voltage, their sum being the pin's current.

    [POWER Clamp] carries what the pin returns to vdd (the pfet clamps), [GND Clamp] the rest: the
    termination into the held tap, the nfet clamps and the ctle gates.
    """
    vpin, ipin, ipower = (np.asarray(item, dtype=float) for item in (vpin, ipin, ipower))
    if not (vpin.ndim == 1 and vpin.shape == ipin.shape == ipower.shape and vpin.size >= 2):
        raise IbisError("pin voltage and currents must be 1-D and of the same length")
    if not (np.all(np.isfinite(vpin)) and np.all(np.isfinite(ipin)) and np.all(np.isfinite(ipower))):
        raise IbisError("DC sweep with values that are not finite")
    return ipin - ipower, ipower


def pick(vpin, values, wanted):
    """Values at the swept points equal to each wanted voltage; a voltage off the sweep fails."""
    vpin = np.asarray(vpin, dtype=float)
    index = np.searchsorted(vpin, wanted)
    index = np.clip(index, 1, vpin.size - 1)
    index = np.where(np.abs(vpin[index - 1] - wanted) < np.abs(vpin[index] - wanted), index - 1, index)
    off = np.abs(vpin[index] - wanted)
    if np.any(off > 1e-6):
        worst = int(np.argmax(off))
        raise IbisError(f"no swept point at {wanted[worst]:g} V")
    return np.asarray(values, dtype=float)[index]


def pin_resistance(vgnd, ignd, vpower, ipower, vdd, window=RESISTANCE_WINDOW):
    """Rest voltage and small-signal resistance of the pin from one column of its two clamp tables.

    The pin's current is the [GND Clamp] current at the pin voltage plus the [POWER Clamp] current
    at VDD less the pin voltage. The rest voltage is where it crosses zero; the resistance is the
    inverse slope of a straight line through the rows within `window` of it.
    """
    vgnd, ignd, vpower, ipower = (np.asarray(item, dtype=float) for item in (vgnd, ignd, vpower, ipower))
    for name, volts, amps in (("GND Clamp", vgnd, ignd), ("POWER Clamp", vpower, ipower)):
        if volts.ndim != 1 or volts.shape != amps.shape or volts.size < 2:
            raise IbisError(f"[{name}] table needs two or more rows of voltage and current")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
            raise IbisError(f"[{name}] table with values that are not finite")
        if np.any(np.diff(volts) <= 0):
            raise IbisError(f"[{name}] voltages must rise strictly")

    # At the min and max VDD the two tables' pin ranges are offset; only their overlap is read.
    both = (vdd - vgnd >= vpower[0] - 1e-9) & (vdd - vgnd <= vpower[-1] + 1e-9)
    if np.count_nonzero(both) < 2:
        raise IbisError(f"[POWER Clamp] at VDD {vdd:g} V does not overlap the [GND Clamp] range")
    vgnd, ignd = vgnd[both], ignd[both]
    total = ignd + np.interp(vdd - vgnd, vpower, ipower)
    if np.any(np.diff(total) < 0):
        raise IbisError("pin current falls with rising voltage")
    crossing = np.nonzero((total[:-1] <= 0) & (total[1:] > 0))[0]
    if crossing.size != 1:
        raise IbisError("pin current does not cross zero exactly once")
    low = int(crossing[0])
    rest = vgnd[low] - total[low] * (vgnd[low + 1] - vgnd[low]) / (total[low + 1] - total[low])

    near = np.abs(vgnd - rest) <= window
    if np.count_nonzero(near) < 3:
        raise IbisError(f"fewer than three rows within {window:g} V of the rest voltage {rest:.3f} V")
    slope = np.polyfit(vgnd[near], total[near], 1)[0]
    if not slope > 0:
        raise IbisError("pin conductance at rest is not positive")
    return float(rest), float(1 / slope)


def read_resistances(text, model_name="rx"):
    """Rest voltage and resistance of the pin per IBIS column, read from the file's clamp tables.

    The file is parsed with pyibis-ami's IBIS parser, as a channel tool would read it; a parse
    failure or a warning fails.
    """
    from pyibisami.ibis.parser import parse_ibis_file

    status, parsed = parse_ibis_file(text)
    if status != "Success!":
        raise IbisError(f"pyibis-ami: {status}")
    if parsed["warnings"]:
        raise IbisError(f"pyibis-ami: {'; '.join(parsed['warnings'])}")
    model = parsed["models"].get(model_name)
    if model is None:
        raise IbisError(f"no [Model] {model_name}")
    if model.iv_data is None or not {"gnd_clamp", "power_clamp"} <= set(model.iv_data.curves):
        raise IbisError(f"[Model] {model_name} lacks [GND Clamp] or [POWER Clamp]")
    if not (isinstance(model.vrange, list) and len(model.vrange) == 3):
        raise IbisError(f"[Model] {model_name}: [Voltage Range] needs typ, min and max")
    ground, power = model.iv_data.curves["gnd_clamp"], model.iv_data.curves["power_clamp"]
    found = {}
    for (column, _), vdd in zip(CORNERS, model.vrange):
        found[column] = pin_resistance(ground.v, ground.current(column), power.v, power.current(column), vdd)
    return found


# simulation

def header(corner):
    """Model header of a corner from tools/header."""
    result = subprocess.run([str(ROOT / "tools" / "header"), corner], capture_output=True, text=True)
    if result.returncode != 0:
        raise IbisError(f"tools/header {corner}: {result.stderr.strip()}")
    return result.stdout


def header_values(text):
    """Supply and temperature that a model header sets."""
    vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    temp = re.search(r"^\.temp ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not (vdd and temp):
        raise IbisError("model header without a .param vdd or .temp line")
    return float(vdd.group(1)), float(temp.group(1))


def echoed(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{log}: {name} printed {len(found)} times")
    return float(found[0])


def write_deck(folder, name, body, circuit, includes):
    lines = [body.splitlines()[0]]
    lines += [f".include {path}" for path in [folder / "header.spice", *includes]]
    lines += [circuit, *body.splitlines()[1:], ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def sweep(folder, header_text, circuit=PAD_CIRCUIT, includes=None):
    """Operating point, admittance and DC sweep of a pad circuit whose term instance is xterm."""
    if includes is None:
        includes = [ROOT / "lane" / f"{item}.sp" for item in LANE_FILES]
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = header_values(header_text)
    (folder / "header.spice").write_text(header_text)

    def simulate(name, body):
        return run(write_deck(folder, name, body, circuit, includes), folder, timeout=120)

    tap = echoed(simulate("bias", BIAS_DECK), "tap_v")

    simulate("ac", AC_DECK.format(tap=f"{tap:.6e}", start=AC_START, stop=NYQUIST))
    columns = read_wrdata(folder / "ac.txt")
    missing = {"frequency", "yr", "yi"} - set(columns)
    if missing:
        raise SimulationError(f"{folder / 'ac.txt'}: no column {', '.join(sorted(missing))}")
    frequency, admittance = columns["frequency"], columns["yr"] + 1j * columns["yi"]

    simulate("dc", DC_DECK.format(tap=f"{tap:.6e}", start=SWEEP_START, stop=SWEEP_STOP, step=SWEEP_STEP))
    columns = read_wrdata(folder / "dc.txt")
    missing = {"vpin", "ipin", "ipower"} - set(columns)
    if missing:
        raise SimulationError(f"{folder / 'dc.txt'}: no column {', '.join(sorted(missing))}")
    ground, power = split_clamps(columns["vpin"], columns["ipin"], columns["ipower"])
    return {
        "vdd": vdd,
        "temp": temp,
        "tap": tap,
        "c_comp": c_comp(frequency, admittance),
        "c_low": c_comp(frequency, admittance, at=AC_START),
        "gnd": pick(columns["vpin"], ground, TABLE_VOLTAGES),
        "power": pick(columns["vpin"], power, np.round(vdd - TABLE_VOLTAGES, 2)),
    }


# IBIS text

def amps(value):
    text = f"{value:.4E}"
    return "0.0000E+00" if float(text) == 0 else text


def table(rows, columns):
    lines = ["| Voltage    I(typ)       I(min)       I(max)"]
    for index, volts in enumerate(rows):
        lines.append(f"{volts:6.2f}    " + "  ".join(f"{amps(column[index]):>11}" for column in columns))
    return lines


def ibis_text(found):
    typ = found[CORNERS[0][1]]
    ordered = [found[corner] for _, corner in CORNERS]
    figures = []
    for (column, corner), item in zip(CORNERS, ordered):
        rest, resistance = pin_resistance(TABLE_VOLTAGES, item["gnd"], TABLE_VOLTAGES, item["power"], item["vdd"])
        item["rest"], item["resistance"] = rest, resistance
        figures.append(f"|   {column:<4}{corner}  tap {item['tap']:.3f} V, pin at rest {rest:.3f} V, "
                       f"{resistance:.1f} ohm, C_comp {item['c_comp'] * 1e15:.1f} fF "
                       f"({item['c_low'] * 1e15:.1f} fF at {AC_START / 1e6:g} MHz)")
    vinl = round(typ["tap"] - THRESHOLD_HALF, 3)
    vinh = round(typ["tap"] + THRESHOLD_HALF, 3)

    lines = [
        "| Generated by ibis/make_ibis.py from ngspice sweeps of the receive pad (schematic) at tt, ss and",
        "| ff: do not edit by hand.",
        "|",
        "[IBIS Ver]      7.0",
        "[File Name]     rx.ibs",
        "[File Rev]      1.0",
        "[Source]        ngspice DC and AC sweeps of the schematic pad (term with its clamps, loaded by",
        "                the ctle) on the SKY130 models, corners tt, ss and ff.",
        "[Notes]         Each pad has 50 ohm of res_high_po to a centre tap that a divider of about",
        "                4 kohm Thevenin holds near 0.67 VDD, decoupled by a MIM capacitor, with a",
        "                gate-grounded nfet clamp to vss and a gate-tied pfet clamp to vdd. The link is",
        "                AC-coupled at the receive connector (100 nF a leg, board parts outside this",
        "                model), so the pins never see a DC driver and the tap sits at its own level.",
        "                rx.ibs, rx.ami and the library rx.so are shipped in one folder.",
        "|",
        "| Per corner, read back from the tables below:",
        *figures,
        "|",
        "[Component]     rx_lane",
        "[Manufacturer]  allchargecdr",
        "[Package]",
        "| bare die: the board's model carries the bond wire and package",
        "| variable  typ     min     max",
        "R_pkg       0.0     NA      NA",
        "L_pkg       0.0nH   NA      NA",
        "C_pkg       0.0pF   NA      NA",
        "|",
        "[Pin]  signal_name  model_name",
        "padp   padp         rx",
        "padn   padn         rx",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff   tdelay_typ  tdelay_min  tdelay_max",
        f"padp        padn     {2 * THRESHOLD_HALF:.3f}V  0.0ns       NA          NA",
        "|",
        "[Model]  rx",
        "Model_type  Input",
        "| The receiver decides on the pair ([Diff Pin]). The single-ended thresholds straddle the",
        "| typical pad common mode, so that an input impedance read at their midpoint is the pin's.",
        f"Vinl = {vinl:.3f}V",
        f"Vinh = {vinh:.3f}V",
        "|",
        f"| C_comp is the pad's susceptance over omega at {NYQUIST / 1e9:g} GHz, pads driven in antiphase about the",
        "| held tap. It is lower at low frequency, where the ctle's Miller part has not peaked.",
        "|        typ       min       max",
        "C_comp  " + "  ".join(f"{item['c_comp'] * 1e15:.1f}fF" for item in ordered),
        "|",
        "[Temperature Range]  " + "  ".join(f"{item['temp']:.1f}" for item in ordered),
        "[Voltage Range]      " + "  ".join(f"{item['vdd']:.2f}V" for item in ordered),
        "|",
        "| DC sweeps of one pad, the other on its resistor and the centre tap held at its operating",
        "| point, so that the tables carry the 50 ohm the pin shows at signal frequencies. With the",
        "| tap free they would show the divider's 4 kohm and the pin would look open.",
        "| [POWER Clamp] is the current the pin returns to vdd through the pfet clamp. [GND Clamp] is",
        "| the rest: the termination into the tap, the nfet clamp and the ctle gates. Their sum is",
        "| the pin's current, each part counted once. Currents flow into the pin.",
        "|",
        "[GND Clamp]",
        *table(TABLE_VOLTAGES, [item["gnd"] for item in ordered]),
        "|",
        "[POWER Clamp]",
        *table(TABLE_VOLTAGES, [item["power"] for item in ordered]),
        "|",
        "[Algorithmic Model]",
        "Executable Linux_gcc_64 rx.so rx.ami",
        "[End Algorithmic Model]",
        "|",
        "[End]",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the decks and their output")
    args = parser.parse_args(argv)

    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "tools" / "spiceinit"))
    corners = [corner for _, corner in CORNERS]
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(corners, pool.map(lambda corner: sweep(args.work.resolve() / corner, header(corner)), corners)))
        text = ibis_text(found)
        read_back = read_resistances(text)
    except (SimulationError, IbisError) as error:
        print(f"make_ibis: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    for column, corner in CORNERS:
        item = found[corner]
        rest, resistance = read_back[column]
        print(f"{column} ({corner}): c_comp_ff = {item['c_comp'] * 1e15:.1f}  r_pin_ohm = {resistance:.2f}  "
              f"tap_v = {item['tap']:.4f}  rest_v = {rest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
