"""Drift of the samplers' place in the eye between the condition the lane was trained at and the one it runs at."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from rxlane import characterise, driver, eye, lanedeck, prbs, ringchar, training

PROCESSES = ("tt", "ss", "ff")
CONDITIONS = ("cold_low", "cold_high", "hot_low", "hot_high")
BUDGET_UI = 0.1
TARGET_HZ = 500e6
UI = 500e-12

# the model's eye run, on the bits and driver edges of bench lane
SETTLE_BITS = 320
COMPARE_BITS = 256
TAIL_BITS = 24
VICTIM_SEED = 0x7F

# terms of the lock sum, in the order the drift table prints them
TERMS = ("delay", "t_pg", "half_width", "t_tap", "t_ckbuf", "t_ap", "curve")


class DriftError(RuntimeError):
    pass


def wrap(ui):
    """A phase in UI brought into (-0.5, 0.5]."""
    value = ui - math.floor(ui)
    return value - 1 if value > 0.5 else value


def load(path):
    """params.json of one condition, every key of the model's table present and finite."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
        characterise.validate(params)
    except (OSError, json.JSONDecodeError, characterise.CharacterisationError) as error:
        raise DriftError(f"{path}: {error}") from None
    return params


@dataclass
class Cover:
    band: int
    vctrl_v: float
    inside: bool      # within the characterised points (30 to 70 % of VDD)
    on_rail: bool     # within the loop filter's vctrl range, extrapolated past the points as the model does


def ring_cover(params, band, target=TARGET_HZ):
    """vctrl for the target frequency in one band, and whether the band reaches it."""
    entries = [entry for entry in params["ring"]["bands"] if entry["band"] == band]
    if len(entries) != 1:
        raise DriftError(f"ring.bands holds {len(entries)} entries for band {band}")
    table = [(band, vctrl, rate) for vctrl, rate in zip(entries[0]["vctrl_v"], entries[0]["f_hz"])]
    try:
        points, rates = ringchar.band_curves(table)[band]
    except ValueError as error:
        raise DriftError(f"ring.bands, band {band}: {error}") from None
    low, high = params["gmlf"]["vctrl_min_v"], params["gmlf"]["vctrl_max_v"]
    vctrl = ringchar.vctrl_for(points, rates, target)
    if vctrl is not None:
        return Cover(band, vctrl, True, low <= vctrl <= high)

    # past the points the model's not-a-knot spline goes on along its end slope
    end = 0 if target < rates[0] else -1
    if points.size == 2:
        slope = float((rates[1] - rates[0]) / (points[1] - points[0]))
    else:
        slope = float(CubicSpline(points, rates)(points[end], 1))
    if not slope > 0:
        raise DriftError(f"ring.bands, band {band}: frequency does not rise at the end of its points")
    vctrl = float(points[end] + (target - rates[end]) / slope)
    return Cover(band, vctrl, False, low <= vctrl <= high)


def terms(params, code, stable_zero_ui):
    """Terms of the samplers' offset from the eye centre at a delay code, in UI, and their wrapped sum.

    The samplers decide t_dly + t_pg + W/2 - t_tap + t_ckbuf + t_ap after a data crossing, less half a UI.
    `curve` is what the detector's curve adds to that (window decode, gm offset), read from its stable zero."""
    ui = params["ui_s"]
    delays = params["delay"]["code_s"]
    pd, clock = params["pd"], params["clock_path"]
    if not 0 <= code < len(delays):
        raise DriftError(f"no delay code {code}")
    found = {
        "delay": delays[code] / ui,
        "t_pg": pd["t_pg_s"] / ui,
        "half_width": pd["width_s"] / 2 / ui,
        "t_tap": -clock["t_tap_s"] / ui,
        "t_ckbuf": clock["t_ckbuf_s"] / ui,
        "t_ap": clock["t_ap_s"] / ui,
    }
    # The stable zero sits where a data crossing comes -(t_dly + t_pg + W/2 - t_tap) after a ring boundary,
    # at the curve's own code, up to this rest.
    data_path = delays[pd["curve_code"]] / ui + found["t_pg"] + found["half_width"] + found["t_tap"]
    found["curve"] = wrap(-stable_zero_ui - data_path)
    found["offset"] = wrap(sum(found[name] for name in TERMS))
    return found


def term_figures(params):
    """The lock sum's parts at one condition, as the characterisation bench prints them."""
    delays = params["delay"]["code_s"]
    pd, clock = params["pd"], params["clock_path"]
    return {
        "delay_code0_ps": delays[0] * 1e12,
        "delay_code32_ps": delays[32] * 1e12,
        "delay_code63_ps": delays[63] * 1e12,
        "t_pg_ps": pd["t_pg_s"] * 1e12,
        "width_ps": pd["width_s"] * 1e12,
        "t_tap_ps": clock["t_tap_s"] * 1e12,
        "t_ckbuf_ps": clock["t_ckbuf_s"] * 1e12,
        "t_ap_ps": clock["t_ap_s"] * 1e12,
    } | {f"gm{field}_offset_mv": offset * 1e3 for field, offset in enumerate(params["gmlf"]["offset_v"])}


def with_delay(params, delays_s):
    """params with another delay line's table, the detector curve moved to match it at the curve's code.

    A later data path at the curve's code puts its stable zero that much earlier in detector phase."""
    delays_s = [float(delay) for delay in delays_s]
    if len(delays_s) != len(params["delay"]["code_s"]) or not all(math.isfinite(d) and d > 0 for d in delays_s):
        raise DriftError(f"a delay table needs {len(params['delay']['code_s'])} positive delays")
    code = params["pd"]["curve_code"]
    shift = (delays_s[code] - params["delay"]["code_s"][code]) / params["ui_s"]
    # rounded first, so a point moved onto a whole UI lands at 0 and not just below 1
    phases = np.mod(np.round(np.asarray(params["pd"]["curve_phase_ui"]) - shift, 12), 1.0)
    order = np.argsort(phases, kind="stable")
    moved = json.loads(json.dumps(params))
    moved["delay"]["code_s"] = delays_s
    moved["pd"]["curve_phase_ui"] = phases[order].tolist()
    moved["pd"]["curve_v"] = np.asarray(params["pd"]["curve_v"])[order].tolist()
    return moved


def drift(trained_ui, run_ui):
    """Change of the samplers' offset from the eye centre, run condition against training condition."""
    return wrap(run_ui - trained_ui)


@dataclass
class Case:
    process: str
    trained: str
    run: str
    band: int
    code: int
    cover: Cover
    trained_ui: float
    run_ui: float | None      # None where the band does not reach 500 MHz on the rail
    terms: dict               # change of each term, run against trained, in UI

    @property
    def drift_ui(self):
        return None if self.run_ui is None else drift(self.trained_ui, self.run_ui)


def worst(cases):
    """The case whose drift is largest in magnitude; cases the ring cannot re-lock in are left out."""
    measured = [case for case in cases if case.drift_ui is not None]
    if not measured:
        raise DriftError("no case re-locked, so there is no drift to judge")
    return max(measured, key=lambda case: abs(case.drift_ui))


def eye_offset(path):
    """Samplers' offset from the eye centre in UI, positive when they decide late; and the eye."""
    try:
        time_axis, volts, instants, sent = training.read_model_eye(path)
        found = eye.measure_eye(time_axis, volts, instants, sent, UI)
    except (training.ModelError, ValueError) as error:
        raise DriftError(f"{path}: {error}") from None
    return -found.centre / UI, found


def model_offset(params_path, codes, vctrl, folder):
    """The model locked at fixed codes on one condition's parameters: offset from the eye centre and the eye."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    total = SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    bits = prbs.prbs7(total, VICTIM_SEED)
    bits_file, edges_file, out = folder / "bits.txt", folder / "edges.txt", folder / "model_eye.csv"
    bits_file.write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    edges = driver.edge_times(bits.size, UI, 3e-12, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    edges_file.write_text("\n".join(f"{edge:.6e}" for edge in edges) + "\n")
    if out.exists():
        out.unlink()
    command = [training.MODEL, "eye", Path(params_path).resolve(), "--band", codes["band"],
               "--code", codes["delay_code"], "--vctrl", f"{vctrl:.6f}", "--gm", codes["gm"], "--rd", codes["rd"],
               "--cs", codes["cs"], "--bits-file", bits_file, "--start", f"{lanedeck.DRIVER_START:.6e}",
               "--settle", SETTLE_BITS, "--compare", COMPARE_BITS, "--out", out, "--edges-file", edges_file]
    found, _ = training.run(command, timeout=300)
    training.require(found, ("model.eye_errors",), "rxmodel eye")
    offset, measured = eye_offset(out)
    return offset, measured, int(found["model.eye_errors"])
