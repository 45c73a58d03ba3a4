#!/usr/bin/env python3
"""Transistor lane bench: rx_logic trains on the model at the corner, then PRBS7 through pads and channel."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import ami, benchenv, characterise, driver, eye, lanedeck, prbs, ringchar, spice, training  # noqa: E402

UI = lanedeck.UI
SETTLE_BITS = 320
COMPARE_BITS = 256
TAIL_BITS = 24
# Bits after SETTLE_BITS in which the compare window may start. With the hand-off exact, every corner took
# the first window. A bit of transient costs 1.6 to 2.2 s of wall time with three lanes and other benches
# sharing the machine, so we keep the margin short of the bench's 70 minutes under CI's load.
SEARCH_BITS = 128
VICTIM_SEED = 0x7F
AGGRESSOR_SEED = 0x1ACE
DRIVER_JITTER = 3e-12
RING_PERIOD = 4 * UI
# the ring's edges count from here, after its start from the hand-off state
RING_START = 2e-9
# The ring leaves the deck's initial state with a time constant of about 2 ns at ss (494 MHz in its
# first period), so its hand-off frequency is read from 10 ns until the data first moves vctrl by
# HANDOFF_STEP from its level there.
HANDOFF_FROM = 10e-9
HANDOFF_STEP = 1e-3
# The compare window is the first from SETTLE_BITS on over which the ring's phase walks less than this
# against the data (about 80 ppm over 256 bits).
SETTLE_WALK_UI = 0.02
# trainings on the table with points at the trained vctrl, before the bench gives up
HANDOFF_ROUNDS = 3
# figures taken on the compared bits, withheld while the loop is still pulling in
COMPARED = ("errors", "bits", "eye_height_mv", "eye_width_ui", "sample_offset_ui", "phase_error_first_ui",
            "phase_error_ui", "sampler_bits_errors")
COMPARED_MODEL = ("model_eye_height_mv", "model_eye_width_ui", "model_sample_offset_ui", "model_phase_error_first_ui",
                  "model_phase_error_ui", "model_eye_errors", "model_height_err_pct", "model_width_err_pct",
                  "sample_offset_gap_ui", "ami_eye_height_mv", "ami_eye_width_ui", "ami_eye_errors",
                  "ami_height_err_pct", "ami_width_err_pct")
# simulated time between progress lines of the transient
PROGRESS_STEP = 20e-9


def received_bits(data, vdd, start):
    """Deserialiser words captured on clk250 rising, q0 first in time."""
    edges = eye.rising_edges(data["time"], data["v(clk250)"], vdd / 2)
    edges = edges[edges >= start]
    words = np.stack([np.interp(edges, data["time"], data[f"v(q{bit})"]) > vdd / 2 for bit in range(8)], axis=1)
    return words.reshape(-1).astype(np.uint8), edges


def sampling_instants(data, vdd, start, stop, aperture=0.0):
    """Decision instants between start and stop: the sampler clock edges (ck1, ck3, ck5, ck7 rising) plus the
    samplers' aperture delay, the instant the model samples at."""
    clocks = [eye.rising_edges(data["time"], data[f"v(xlane.ck{phase})"], vdd / 2) for phase in (1, 3, 5, 7)]
    instants = np.sort(np.concatenate(clocks)) + aperture
    return instants[(instants >= start) & (instants < stop)]


def phase_walk(edges, start, stop):
    """The ring's phase walk against the data between start and stop in UI, from a line fit through its
    rising edges; positive when the ring runs slow, so the sampling clocks fall later."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise ValueError(f"only {inside.size} ring periods fall in {start:.4g}..{stop:.4g} s")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return float((period / RING_PERIOD - 1) * (stop - start) / UI)


def compare_start(edges, arrival, first, last, bits=COMPARE_BITS, limit=SETTLE_WALK_UI):
    """The first bit count from first to last after the data's arrival whose following `bits` walk less than
    limit.

    Returns (start, walk), with start None if no window qualifies, and walk that of the window found (of
    the last one if none).
    """
    if last < first:
        raise ValueError(f"the deck holds no compare window after {first} bits")
    for start in range(first, last + 1):
        begin = arrival + start * UI
        walk = phase_walk(edges, begin, begin + bits * UI)
        if abs(walk) < limit:
            return start, walk
    return None, walk


def loop_drift(data, ring, start, stop):
    """Detector output, vctrl against its handed value and its drift, and the ring's phase walk over one window.

    The walk is positive when the ring runs slower than the data, so the sampling clocks fall later.
    """
    time_axis = data["time"]
    window = (time_axis >= start) & (time_axis < stop)
    span = time_axis[window][-1] - time_axis[window][0]
    detector = data["v(xlane.pdp)"] - data["v(xlane.pdn)"]
    mean_detector = np.trapezoid(detector[window], time_axis[window]) / span

    # The slopes come from line fits because vctrl carries a few mV of ripple and the ring the driver's jitter.
    grid = np.arange(start, stop, UI / 8)
    vctrl = np.interp(grid, time_axis, data["v(xlane.vctrl)"])
    vctrl_slope = np.polyfit(grid, vctrl, 1)[0]
    inside = ring[(ring >= start) & (ring < stop)]
    if inside.size < 3:
        raise ValueError(f"only {inside.size} ring periods fall in the compared window")
    return {"compare_detector_mv": mean_detector * 1e3,
            "compare_vctrl_drift_mv": vctrl_slope * (stop - start) * 1e3,
            "compare_vctrl_from_handoff_mv": (vctrl.mean() - data["v(xlane.vctrl)"][0]) * 1e3,
            "compare_phase_walk_ui": phase_walk(ring, start, stop)}


def handoff_error(time_axis, ring, vctrl, arrival, start=HANDOFF_FROM, step=HANDOFF_STEP):
    """The ring's frequency against 500 MHz in ppm, from S1's crossings both ways, between start and the
    first time after the data's arrival that vctrl's mean over a ring period has moved step from its level
    at start; and that time."""
    grid = np.arange(start, time_axis[-1], UI / 8)
    mean = np.convolve(np.interp(grid, time_axis, vctrl), np.full(32, 1 / 32), mode="valid")
    moved = np.flatnonzero((grid[31:] > arrival) & (np.abs(mean - mean[0]) > step))
    if moved.size == 0:
        raise ValueError("vctrl never moved after the data arrived")
    stop = float(grid[31 + moved[0]])
    try:
        rate = ringchar.frequency(time_axis, ring, start, stop)
    except ValueError as error:
        raise ValueError(f"hand-off window {start * 1e9:.1f} to {stop * 1e9:.1f} ns: {error}") from None
    return (rate * RING_PERIOD - 1) * 1e6, stop


def measure(folder, data, vdd, corner, plot, sent=SETTLE_BITS + SEARCH_BITS + COMPARE_BITS + TAIL_BITS,
            aperture=0.0):
    """Figures of the transistor lane from `sent` bits, with the compared window's start in bits after arrival.

    When the loop had not settled before the bits ran out, the start and the figures on the compared bits
    are nan, and the settling figures are those of the last window the deck holds.
    """
    time_axis = data["time"]
    volts = data["v(xlane.dp)"] - data["v(xlane.dn)"]
    arrival = lanedeck.arrival(data)

    # first window at or after SETTLE_BITS whose phase walk is within SETTLE_WALK_UI
    s1 = data["v(xlane.s1p)"] - data["v(xlane.s1n)"]
    ring = eye.rising_edges(time_axis, s1, 0.0)
    ring = ring[ring > RING_START]
    last = sent - COMPARE_BITS - TAIL_BITS
    start_bits, _ = compare_start(ring, arrival, SETTLE_BITS, last)
    settled = start_bits is not None
    start = arrival + (start_bits if settled else last) * UI
    stop = start + COMPARE_BITS * UI
    error, moved = handoff_error(time_axis, s1, data["v(xlane.vctrl)"], arrival)
    figures = {"handoff_error_ppm": error, "handoff_window_ns": (moved - HANDOFF_FROM) * 1e9, "settled": int(settled),
               "compare_start_bits": start_bits if settled else float("nan"),
               "settle_ns": start_bits * UI * 1e9 if settled else float("nan")}
    figures.update(loop_drift(data, ring, start, stop))

    # supply current and pads over the compared bits
    window = (time_axis >= start) & (time_axis < stop)
    span = time_axis[window][-1] - time_axis[window][0]
    current = -np.trapezoid(data["i(vdd)"][window], time_axis[window]) / span
    figures.update({
        "energy_pj_per_bit": current * vdd / 2e9 * 1e12,
        "supply_current_ma": current * 1e3,
        "pad_dc_v": 0.5 * (data["v(padp)"] + data["v(padn)"])[window].mean(),
    })
    if not settled:
        return figures | dict.fromkeys(COMPARED, float("nan"))

    # bits from the deserialiser
    received, edges = received_bits(data, vdd, start)
    if received.size < COMPARE_BITS:
        raise SystemExit(f"lane: only {received.size} bits were captured after the settling window")
    pattern = prbs.prbs7(127, VICTIM_SEED)
    errors, count, _ = prbs.count_errors(received[:COMPARE_BITS], pattern)

    # eye at the sampler inputs over the compared bits
    instants = sampling_instants(data, vdd, start, stop, aperture)
    sampled = (np.interp(instants, time_axis, volts) > 0).astype(np.uint8)
    sampler_errors, _, lag = prbs.count_errors(sampled, pattern)
    expected = pattern[(np.arange(instants.size) + lag) % pattern.size]
    lane_eye = eye.measure_eye(time_axis, volts, instants, expected, UI)
    first = eye.eye_width(time_axis, volts, instants[:32], UI)[1]

    if plot:
        eye.plot_eye(folder / "eye.png", time_axis, volts, instants, UI,
                     title=f"sampler inputs, transistors, {corner}")
    figures.update({
        "errors": errors,
        "bits": count,
        "eye_height_mv": lane_eye.height * 1e3,
        "eye_width_ui": lane_eye.width / UI,
        "sample_offset_ui": -lane_eye.centre / UI,
        "phase_error_first_ui": -first / UI,
        "phase_error_ui": eye.phase_error(time_axis, volts, instants, UI),
        "sampler_bits_errors": sampler_errors,
    })
    return figures


def model_figures(model, model_wave, transistors):
    """The model's eye on the same bits, defined alike, and its distance from the transistors' figures."""
    offset = -model.centre / UI
    return {
        "model_eye_height_mv": model.height * 1e3,
        "model_eye_width_ui": model.width / UI,
        "model_sample_offset_ui": offset,
        "model_phase_error_first_ui": -eye.eye_width(model_wave[0], model_wave[1], model_wave[2][:32], UI)[1] / UI,
        "model_phase_error_ui": eye.phase_error(*model_wave, UI),
        "model_height_err_pct": error_pct(model.height * 1e3, transistors["eye_height_mv"]),
        "model_width_err_pct": error_pct(model.width / UI, transistors["eye_width_ui"]),
        "sample_offset_gap_ui": abs(transistors["sample_offset_ui"] - offset),
    }


def say(text):
    # The bench's stdout goes to a file, so each line is flushed to show the run's progress.
    print(f"lane: {text}", flush=True)


def transient_progress(stop, step=PROGRESS_STEP):
    """A callback for spice.run that reports each step of simulated time passed."""
    passed = 0

    def report(simulated):
        nonlocal passed
        steps = int(min(simulated, stop) / step + 1e-6)
        if steps > passed:
            passed = steps
            say(f"transient at {steps * step * 1e9:.0f} ns of {stop * 1e9:.0f} ns")

    return report


def driver_edges(count, seed, start):
    """Edge times of a bench driver, as the deck's PWL source has them."""
    return driver.edge_times(count, UI, DRIVER_JITTER, seed, start)


def model_eye(folder, params, codes, bits, settle=SETTLE_BITS):
    """The model on the same bits and driver edges as the transistor deck, and its hand-off state at settle."""
    bits_file, edges_file, out = folder / "bits.txt", folder / "edges.txt", folder / "model_eye.csv"
    bits_file.write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    edges = driver_edges(bits.size, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    edges_file.write_text("\n".join(f"{edge:.6e}" for edge in edges) + "\n")
    command = [training.MODEL, "eye", folder / "params.json", "--band", codes["band"], "--code", codes["delay_code"],
               "--vctrl", f"{codes['vctrl_v']:.6f}", "--gm", codes["gm"], "--rd", codes["rd"], "--cs", codes["cs"],
               "--bits-file", bits_file, "--start", f"{lanedeck.DRIVER_START:.6e}", "--settle", settle,
               "--compare", COMPARE_BITS, "--out", out, "--edges-file", edges_file]
    found, _ = training.run(command, timeout=300)
    training.require(found, ("handoff.ring_phase_rad", "handoff.vctrl_v", "handoff.vz_v", "model.eye_errors"),
                     "rxmodel eye")
    time_axis, volts, instants, sent = training.read_model_eye(out)
    return found, eye.measure_eye(time_axis, volts, instants, sent, UI), (time_axis, volts, instants)


def ami_eye(folder, codes, bits, aggressor, stop, settle):
    """The AMI library through pyibis-ami on the pads' waveform of the same bits, edges and aggressor."""
    victim_edges = driver_edges(bits.size, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    aggressor_edges = driver_edges(aggressor.size, lanedeck.AGGRESSOR_JITTER_SEED, lanedeck.AGGRESSOR_START)
    found, errors, _ = ami.lane_eye(folder / "params.json", codes, bits, victim_edges, aggressor, aggressor_edges,
                                    settle, COMPARE_BITS, lanedeck.DRIVER_START, stop)
    return found, errors


def ami_figures(found, errors, figures):
    """The AMI eye's figures and its errors against the transistors' eye, as the model's."""
    height, width = found.height * 1e3, found.width / UI
    return {"ami_eye_height_mv": height, "ami_eye_width_ui": width, "ami_eye_errors": errors,
            "ami_height_err_pct": error_pct(height, figures["eye_height_mv"]),
            "ami_width_err_pct": error_pct(width, figures["eye_width_ui"])}


def error_pct(model, transistors):
    """Model figure against the transistors' in percent of the transistors'; a closed eye has no figure."""
    if transistors <= 0:
        raise ValueError(f"the transistors' eye is closed ({transistors:.4g}), so the model has nothing to match")
    return abs(model - transistors) / transistors * 100


def settled_ring_error(setup, folder, band, vctrl):
    """The ring at vctrl on an ideal source, loaded as for its table and given 40 ns to settle, against
    500 MHz in ppm."""
    say(f"ring at band {band} fixed at the handed C1 voltage {vctrl:.4f} V")
    rows, _ = ringchar.fixed_band(setup.header, setup.netlist, folder / "handoff_check", band, [vctrl / setup.vdd])
    return (rows[0][2] * RING_PERIOD - 1) * 1e6


def exact_handoff(setup, folder, params, codes):
    """The table made exact at the trained point, and rx_logic trained again on it.

    The chosen band runs fixed at the trained vctrl and either side, those points join its curve in
    params.json, and the logic trains again from reset. Should the new band or vctrl fall outside the
    points measured so far, they get their own points and another training; after HANDOFF_ROUNDS the bench
    stops."""
    figures = {"first_band": codes["band"], "first_vctrl_v": codes["vctrl_v"]}
    measured = {}
    for attempt in range(HANDOFF_ROUNDS):
        band, vctrl = codes["band"], codes["vctrl_v"]
        say(f"ring at band {band} fixed around the trained vctrl {vctrl:.4f} V")
        rows = ringchar.handoff_points(setup.header, setup.netlist, folder / f"handoff{attempt}", band, vctrl, setup.vdd)
        if attempt == 0:
            centre = min(rows, key=lambda row: abs(row[1] - vctrl))
            table = [(entry["band"], point, rate) for entry in params["ring"]["bands"]
                     for point, rate in zip(entry["vctrl_v"], entry["f_hz"])]
            figures["ring_table_error_ppm"] = (ringchar.frequency_at(table, band, centre[1]) / centre[2] - 1) * 1e6
        params = params | {"ring": ringchar.with_points(params["ring"], band, rows)}
        measured.setdefault(band, []).extend(row[1] for row in rows)
        (folder / "params.json").write_text(json.dumps(params, indent=1))
        training.check(folder / "params.json")
        say(f"training rx_logic again with {len(rows)} more points at band {band}")
        codes = training.codes(training.train(folder / "params.json", folder / f"train{attempt + 1}"))
        points = measured.get(codes["band"], [])
        if points and min(points) <= codes["vctrl_v"] <= max(points):
            break
        say(f"the training moved to band {codes['band']} at {codes['vctrl_v']:.4f} V, outside the points measured")
    else:
        raise ValueError(f"after {HANDOFF_ROUNDS} rounds the training still lands outside the measured points "
                         f"(band {codes['band']}, vctrl {codes['vctrl_v']:.4f} V)")
    figures["retrained_vctrl_shift_mv"] = (codes["vctrl_v"] - figures["first_vctrl_v"]) * 1e3
    figures["handoff_rounds"] = attempt + 1
    return params, codes, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args()
    started = time.time()
    setup = benchenv.corner_setup(args.corner)
    folder = setup.folder

    # the model at this corner, and rx_logic trained on it from reset
    say(f"characterisation at {setup.corner}")
    params = characterise.characterise(setup.header, setup.netlist, folder / "char", setup.corner, setup.vdd,
                                       setup.temp, workers=2)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    figures = {"characterise_s": time.time() - started}
    training.check(folder / "params.json")
    say("training rx_logic on the model")
    trained = training.train(folder / "params.json", folder / "train")
    codes = training.codes(trained)
    figures["train_s"] = time.time() - started - figures["characterise_s"]
    refined = time.time()
    params, codes, handoff_figures = exact_handoff(setup, folder, params, codes)
    figures.update(handoff_figures)
    figures["handoff_s"] = time.time() - refined

    total = SETTLE_BITS + SEARCH_BITS + COMPARE_BITS + TAIL_BITS
    bits = prbs.prbs7(total, VICTIM_SEED)
    aggressor = prbs.prbs15(total, AGGRESSOR_SEED)
    say("model on the lane's bits")
    handoff, model, model_wave = model_eye(folder, params, codes, bits, SETTLE_BITS)
    # The handed vctrl carries the detector's ripple through R (0.7 mV, 150 ppm, at ss); C1's voltage is
    # the mean the locked ring runs at, and vctrl falls to it through R and C2 within a ns of the deck's start.
    figures["handoff_vctrl_v"] = handoff["handoff.vctrl_v"]
    figures["handoff_vz_v"] = handoff["handoff.vz_v"]
    figures["handoff_ring_error_ppm"] = settled_ring_error(setup, folder, codes["band"], handoff["handoff.vz_v"])
    stop = lanedeck.DRIVER_START + (total + 24) * UI

    # the transistor lane from the model's hand-off: codes, vctrl on C1 and C2, ring phase at full swing
    initial = lanedeck.ring_state(handoff["handoff.ring_phase_rad"])
    initial.update(lanedeck.vctrl_state(handoff["handoff.vctrl_v"], handoff["handoff.vz_v"]))
    controls = lanedeck.codes_from(codes["band"], codes["delay_code"], pd_en=True, rd=codes["rd"], cs=codes["cs"],
                                   gm=codes["gm"])
    deck = lanedeck.write(folder, "lane", setup.header, setup.netlist, setup.vdd, controls, initial, bits, aggressor,
                          stop)
    say(f"transient of the transistor lane to {stop * 1e9:.0f} ns")
    spice.run(deck, folder, timeout=7200, progress=transient_progress(stop))
    say("comparison of transistors, model and AMI")
    data = spice.read_wrdata(folder / "lane.txt")
    figures.update(measure(folder, data, setup.vdd, setup.corner, not args.no_plot, bits.size,
                           params["clock_path"]["t_ap_s"]))
    figures["model_pad_dc_v"] = params["common_mode"]["final_v"]

    # model and AMI on the compared bits, none while the transistor loop still pulls in
    if not figures["settled"]:
        say(f"no window of {COMPARE_BITS} bits from bit {SETTLE_BITS} to the deck's end walked less than "
            f"{SETTLE_WALK_UI} UI (the last walked {figures['compare_phase_walk_ui']:+.4f} UI), so no bits were compared")
        figures.update(dict.fromkeys(COMPARED_MODEL, float("nan")))
    else:
        start_bits = figures["compare_start_bits"]
        model_errors = handoff["model.eye_errors"]
        if start_bits != SETTLE_BITS:
            found, model, model_wave = model_eye(folder, params, codes, bits, start_bits)
            model_errors = found["model.eye_errors"]
        figures.update(model_figures(model, model_wave, figures))
        figures["model_eye_errors"] = model_errors
        ami_found, ami_errors = ami_eye(folder, codes, bits, aggressor, stop, start_bits)
        figures.update(ami_figures(ami_found, ami_errors, figures))
    figures.update({f"start_{name}": value for name, value in codes.items()})
    figures["start_ring_phase_rad"] = handoff["handoff.ring_phase_rad"]
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: not measured")

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, training.ModelError, ami.AmiError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
