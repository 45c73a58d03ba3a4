#!/usr/bin/env python3
"""Transistor lane bench: start codes from block decks, then PRBS7 through pads and channel."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import eye, lanedeck, prbs, spice  # noqa: E402
from rxlane.lanestart import start_codes  # noqa: E402

UI = lanedeck.UI
SETTLE_BITS = 320
COMPARE_BITS = 256
TAIL_BITS = 24
VICTIM_SEED = 0x7F
AGGRESSOR_SEED = 0x1ACE


def corner_setup(args):
    """Model header, cell netlist, run folder and supply, from signoff or from the command line."""
    header = os.environ.get("SIGNOFF_HEADER")
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "tools" / "spiceinit"))
    if not header:
        header = ROOT / "build" / "hdr" / f"{args.corner}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(subprocess.run([str(ROOT / "tools" / "header"), args.corner], check=True,
                                         capture_output=True, text=True).stdout)
    netlist = os.environ.get("SIGNOFF_NETLIST") or args.netlist
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or args.vdd)
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in sorted((ROOT / "lane").glob("*.sp"))
                                   if path.name != "rx_lane.sp"))
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SystemExit(f"lane: missing {path}")
    return Path(header), Path(netlist), folder, vdd, corner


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
        "sampler_bits_errors": sampler_errors,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default=1.8, type=float)
    parser.add_argument("--netlist", default=None)
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args()
    started = time.time()
    header, netlist, folder, vdd, corner = corner_setup(args)

    total = SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    bits = prbs.prbs7(total, VICTIM_SEED)
    aggressor = prbs.prbs15(total, AGGRESSOR_SEED)

    codes, initial, start = start_codes(folder / "start", header, netlist, vdd, corner, bits, aggressor)
    (folder / "start.json").write_text(json.dumps({"codes": codes, "initial": initial, "figures": start}, indent=1))

    stop = lanedeck.DRIVER_START + (total + 24) * UI
    deck = lanedeck.write(folder, "lane", header, netlist, vdd, codes, initial, bits, aggressor, stop)
    spice.run(deck, folder, timeout=7200)
    data = spice.read_wrdata(folder / "lane.txt")
    figures = measure(folder, data, vdd, corner, not args.no_plot)
    figures.update(start)
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: not measured")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"lane: simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
