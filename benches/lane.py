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

from rxlane import ami, benchenv, characterise, driver, eye, lanedeck, prbs, spice, training  # noqa: E402

UI = lanedeck.UI
SETTLE_BITS = 320
COMPARE_BITS = 256
TAIL_BITS = 24
VICTIM_SEED = 0x7F
AGGRESSOR_SEED = 0x1ACE
DRIVER_JITTER = 3e-12
# simulated time between progress lines of the transient
PROGRESS_STEP = 20e-9


def received_bits(data, vdd, start):
    """Deserialiser words captured on clk250 rising, q0 first in time."""
    edges = eye.rising_edges(data["time"], data["v(clk250)"], vdd / 2)
    edges = edges[edges >= start]
    words = np.stack([np.interp(edges, data["time"], data[f"v(q{bit})"]) > vdd / 2 for bit in range(8)], axis=1)
    return words.reshape(-1).astype(np.uint8), edges


def sampling_instants(data, vdd, start, stop):
    """Sampler clock edges (ck1, ck3, ck5, ck7 rising) between start and stop."""
    clocks = [eye.rising_edges(data["time"], data[f"v(xlane.ck{phase})"], vdd / 2) for phase in (1, 3, 5, 7)]
    instants = np.sort(np.concatenate(clocks))
    return instants[(instants >= start) & (instants < stop)]


def measure(folder, data, vdd, corner, plot):
    time_axis = data["time"]
    volts = data["v(xlane.dp)"] - data["v(xlane.dn)"]
    arrival = lanedeck.arrival(data)
    settle_end = arrival + SETTLE_BITS * UI

    # bits from the deserialiser
    received, edges = received_bits(data, vdd, settle_end)
    if received.size < COMPARE_BITS:
        raise SystemExit(f"lane: only {received.size} bits were captured after the settling window")
    pattern = prbs.prbs7(127, VICTIM_SEED)
    errors, count, _ = prbs.count_errors(received[:COMPARE_BITS], pattern)

    # eye at the sampler inputs over the compared bits
    start, stop = settle_end, settle_end + COMPARE_BITS * UI
    instants = sampling_instants(data, vdd, start, stop)
    sampled = (np.interp(instants, time_axis, volts) > 0).astype(np.uint8)
    sampler_errors, _, lag = prbs.count_errors(sampled, pattern)
    expected = pattern[(np.arange(instants.size) + lag) % pattern.size]
    lane_eye = eye.measure_eye(time_axis, volts, instants, expected, UI)
    first = eye.eye_width(time_axis, volts, instants[:32], UI)[1]

    # supply current and pads over the compared bits, ring frequency before the data arrives
    window = (time_axis >= start) & (time_axis < stop)
    span = time_axis[window][-1] - time_axis[window][0]
    current = -np.trapezoid(data["i(vdd)"][window], time_axis[window]) / span
    pads = 0.5 * (data["v(padp)"] + data["v(padn)"])[window].mean()
    ring = eye.rising_edges(time_axis, data["v(xlane.s1p)"] - data["v(xlane.s1n)"], 0.0)
    ring = ring[(ring > 2e-9) & (ring < arrival)]
    ring_error = ((ring.size - 1) / (ring[-1] - ring[0]) / 500e6 - 1) * 100 if ring.size > 2 else float("nan")

    if plot:
        eye.plot_eye(folder / "eye.png", time_axis, volts, instants, UI,
                     title=f"sampler inputs, transistors, {corner}")
    return {
        "errors": errors,
        "bits": count,
        "eye_height_mv": lane_eye.height * 1e3,
        "eye_width_ui": lane_eye.width / UI,
        "energy_pj_per_bit": current * vdd / 2e9 * 1e12,
        "supply_current_ma": current * 1e3,
        "pad_dc_v": pads,
        "ring_freq_err_pct": ring_error,
        "sample_offset_ui": -lane_eye.centre / UI,
        "phase_error_first_ui": -first / UI,
        "phase_error_ui": eye.phase_error(time_axis, volts, instants, UI),
        "sampler_bits_errors": sampler_errors,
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


def model_eye(folder, params, codes, bits):
    """The model on the same bits and driver edges as the transistor deck, and its hand-off state."""
    bits_file, edges_file, out = folder / "bits.txt", folder / "edges.txt", folder / "model_eye.csv"
    bits_file.write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    edges = driver_edges(bits.size, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    edges_file.write_text("\n".join(f"{edge:.6e}" for edge in edges) + "\n")
    command = [training.MODEL, "eye", folder / "params.json", "--band", codes["band"], "--code", codes["delay_code"],
               "--vctrl", f"{codes['vctrl_v']:.6f}", "--gm", codes["gm"], "--rd", codes["rd"], "--cs", codes["cs"],
               "--bits-file", bits_file, "--start", f"{lanedeck.DRIVER_START:.6e}", "--settle", SETTLE_BITS,
               "--compare", COMPARE_BITS, "--out", out, "--edges-file", edges_file]
    found, _ = training.run(command, timeout=300)
    training.require(found, ("handoff.ring_phase_rad", "handoff.vctrl_v", "handoff.vz_v", "model.eye_errors"),
                     "rxmodel eye")
    time_axis, volts, instants, sent = training.read_model_eye(out)
    return found, eye.measure_eye(time_axis, volts, instants, sent, UI), (time_axis, volts, instants)


def ami_eye(folder, codes, bits, aggressor, stop):
    """The AMI library through pyibis-ami on the pads' waveform of the same bits, edges and aggressor."""
    victim_edges = driver_edges(bits.size, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    aggressor_edges = driver_edges(aggressor.size, lanedeck.AGGRESSOR_JITTER_SEED, lanedeck.AGGRESSOR_START)
    found, errors, _ = ami.lane_eye(folder / "params.json", codes, bits, victim_edges, aggressor, aggressor_edges,
                                    SETTLE_BITS, COMPARE_BITS, lanedeck.DRIVER_START, stop)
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

    total = SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    bits = prbs.prbs7(total, VICTIM_SEED)
    aggressor = prbs.prbs15(total, AGGRESSOR_SEED)
    say("model and AMI eyes on the lane's bits")
    handoff, model, model_wave = model_eye(folder, params, codes, bits)
    stop = lanedeck.DRIVER_START + (total + 24) * UI
    ami_found, ami_errors = ami_eye(folder, codes, bits, aggressor, stop)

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
    figures.update(measure(folder, data, setup.vdd, setup.corner, not args.no_plot))

    # the model's eye on the same bits, defined alike
    figures["model_eye_height_mv"] = model.height * 1e3
    figures["model_eye_width_ui"] = model.width / UI
    figures["model_sample_offset_ui"] = -model.centre / UI
    figures["model_phase_error_first_ui"] = -eye.eye_width(model_wave[0], model_wave[1], model_wave[2][:32], UI)[1] / UI
    figures["model_phase_error_ui"] = eye.phase_error(*model_wave, UI)
    figures["model_eye_errors"] = handoff["model.eye_errors"]
    figures["model_pad_dc_v"] = params["common_mode"]["final_v"]
    figures["model_height_err_pct"] = error_pct(model.height * 1e3, figures["eye_height_mv"])
    figures["model_width_err_pct"] = error_pct(model.width / UI, figures["eye_width_ui"])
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
