#!/usr/bin/env python3
"""Behavioural lane: PRBS7 through the channel into the behavioural blocks, CDR closed."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rxlane.driver import driver_subckt  # noqa: E402
from rxlane.eye import crossing_times, measure_eye, plot_eye  # noqa: E402
from rxlane import zc  # noqa: E402
from rxlane.prbs import count_errors, prbs7, prbs15  # noqa: E402

UI = 500e-12
FREQUENCY = 500e6
START = 1e-9
VICTIM_SEED = 0x7F
AGGRESSOR_SEED = 0x1D2B
JITTER_SEED = 7

# behavioural block values the measurement relies on
KVCO = 200e6
VMID = 0.9
STEP = 10e-12
APERTURE = 30e-12

SWEEP_CODE = 20
SETTLE_BITS = 300
COMPARE_BITS = 254
SLIP = 0.0025               # ring offset of the detector sweep
SWEEP_TIME = 200e-9         # one UI of slip at SLIP
LOCK_BAND = 0.05            # UI, for the pull-in time

COLUMNS = ("time data delayed pdout vctrl ringx ringy pulse ck1 ck3 ck5 ck7 "
           "decision0 decision1 decision2 decision3 "
           "out0 out1 out2 out3 out4 out5 out6 out7 word").split()


def bits_of(value, count):
    return [(value >> k) & 1 for k in range(count)]


def write_case(folder, stop, code, phase, vctrl, polarity, arguments):
    count = int((stop - START) / UI) + 2
    text = driver_subckt("victim_driver", prbs7(count, VICTIM_SEED), ui=UI, seed=JITTER_SEED, t0=START)
    text += driver_subckt("aggressor_driver", prbs15(count, AGGRESSOR_SEED), ui=UI,
                          seed=JITTER_SEED + 1, t0=START)
    text += f".include {arguments.channel}\n"

    controls = {}
    for name, value, width in (("band", 8, 4), ("code", code, 6), ("rdcode", arguments.rd, 2),
                               ("cscode", arguments.cs, 2), ("gmcode", 2, 2)):
        for k, bit in enumerate(bits_of(value, width)):
            controls[f"{name}{k}"] = bit
    controls["pden"] = 1 if polarity else 0
    text += "".join(f".param {key}={value}\n" for key, value in controls.items())
    text += f".csparam tstop={stop:.6e}\n"

    # ring started at full amplitude at the wanted phase, filter at the wanted vctrl
    text += (f".ic v(xlane.xring.x)={np.cos(phase):.6f} v(xlane.xring.y)={np.sin(phase):.6f} "
             f"v(xlane.vctrl)={vctrl:.6f} v(xlane.xgmlf.zero)={vctrl:.6f}\n")
    (folder / "case.sp").write_text(text)


def inverted_deck(folder, deck):
    """A copy of the deck whose gm has the opposite sign, to show which sign locks."""
    gmlf = (deck.parent / "gmlf.sp").read_text().replace("polarity=1", "polarity=-1")
    if "polarity=-1" not in gmlf:
        raise RuntimeError("gmlf.sp has no polarity parameter to invert")
    (folder / "gmlf_inverted.sp").write_text(gmlf)
    text = []
    for line in deck.read_text().splitlines():
        if line.startswith(".include ") and not line.endswith("case.sp"):
            name = line.split(None, 1)[1]
            target = folder / "gmlf_inverted.sp" if name == "gmlf.sp" else (deck.parent / name).resolve()
            line = f".include {target}"
        text.append(line)
    copy = folder / "behav_lane_inverted.sp"
    copy.write_text("\n".join(text) + "\n")
    return copy


def simulate(folder, deck):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")


def load(folder, stop):
    path = folder / "lane.txt"
    if not path.exists():
        raise RuntimeError(f"no waveforms in {folder}")
    with open(path) as handle:
        header = handle.readline().split()
    if header != COLUMNS:
        raise RuntimeError(f"unexpected columns in {path}: {header}")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or table[-1, 0] < 0.999 * stop:
        raise RuntimeError(f"waveforms in {path} are short or garbled")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


def rising(time, volts, level):
    edges = crossing_times(time, volts - level)
    return edges[np.interp(edges - 1e-12, time, volts) < level]


def pulses(wave):
    """Centre and width of every detector pulse, and the ring phase error there in UI."""
    edges = crossing_times(wave["time"], wave["pulse"] - 0.5)
    if edges.size < 4:
        raise RuntimeError("the detector made no pulses")
    before = np.interp(edges - 1e-12, wave["time"], wave["pulse"])
    if before[0] > 0.5:
        edges = edges[1:]
    count = edges.size // 2
    start, end = edges[0:2 * count:2], edges[1:2 * count:2]

    # the step from the pattern mean to the first bit makes a short pulse: not a transition
    width = end - start
    full = np.abs(width / np.median(width) - 1) < 0.2
    start, end = start[full], end[full]
    centre = 0.5 * (start + end)
    x = np.interp(centre, wave["time"], wave["ringx"])
    y = np.interp(centre, wave["time"], wave["ringy"])
    # S1 rises through zero at theta = 0 and the paths sit every 90 degrees
    error = np.mod(np.arctan2(y, x) / (np.pi / 2) + 0.5, 1.0) - 0.5
    held = np.interp(end + 50e-12, wave["time"], wave["pdout"])
    return centre, end - start, error, held


def first_data(wave):
    """When the victim's data reaches the samplers; crosstalk toggles the limiter earlier."""
    large = np.abs(wave["data"]) > 0.6 * np.max(np.abs(wave["data"]))
    return wave["time"][np.argmax(large)]


def circular_mean(values, period):
    angle = 2 * np.pi * values / period
    return np.mod(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi), period)


def characteristic(errors, outputs, bins=40):
    edges = np.linspace(-0.5, 0.5, bins + 1)
    index = np.digitize(errors, edges) - 1
    centres = 0.5 * (edges[1:] + edges[:-1])
    means = np.array([outputs[index == k].mean() if np.any(index == k) else np.nan
                      for k in range(bins)])
    if np.isnan(means).any():
        raise RuntimeError("the sweep left a phase bin empty")
    return centres, means


def sweep(arguments, deck):
    """Open loop: the ring runs SLIP fast, then slow, so the data phase sweeps the detector."""
    stop = START + SWEEP_TIME
    folders = []
    for direction in (1, -1):
        folder = arguments.build / f"sweep_{'fast' if direction > 0 else 'slow'}"
        folder.mkdir(parents=True, exist_ok=True)
        vctrl = VMID + direction * SLIP * FREQUENCY / KVCO
        write_case(folder, stop, arguments.code, 0.3, vctrl, 0, arguments)
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda folder: simulate(folder, deck), folders))

    results = []
    for folder in folders:
        wave = load(folder, stop)
        centre, width, error, held = pulses(wave)
        arrival = centre[np.searchsorted(centre, first_data(wave))]
        keep = centre > arrival + 20e-9
        results.append((centre[keep], width[keep], error[keep], held[keep], wave))

    errors = np.concatenate([r[2] for r in results])
    outputs = np.concatenate([r[3] for r in results])
    centres, means = characteristic(errors, outputs)
    found = [(float(zc.wrap(zero)), slope) for zero, slope in zc.zeros(centres, means)]
    stable = [z for z in found if z[1] > 0]
    unstable = [z for z in found if z[1] < 0]

    # pulse centres after the driver's edges, and the delays on the way
    centre = results[0][0]
    path = circular_mean(centre - START, UI)
    wave = results[0][4]
    clock = rising(wave["time"], wave["ck1"], 0.9)
    clock = clock[clock > arrival + 20e-9]
    theta = np.arctan2(np.interp(clock, wave["time"], wave["ringy"]),
                       np.interp(clock, wave["time"], wave["ringx"]))
    ckbuf = np.median(np.mod(theta - np.pi / 4, 2 * np.pi)) / (2 * np.pi * FREQUENCY)
    data_edges = crossing_times(wave["time"], wave["data"], arrival + 20e-9)
    delayed_edges = crossing_times(wave["time"], wave["delayed"], arrival + 20e-9)
    delay = np.median(delayed_edges[np.searchsorted(delayed_edges, data_edges[:-2])] - data_edges[:-2])
    pulse_after = np.median(centre - delayed_edges[np.searchsorted(delayed_edges, centre) - 1])

    print(f"pd_zero_count = {len(found)}")
    for zero, _ in stable:
        # slope from a straight fit within 0.1 UI of the zero, as V per radian of ring phase
        near = np.abs(np.mod(errors - zero + 0.5, 1.0) - 0.5) < 0.1
        slope = np.polyfit(errors[near], outputs[near], 1)[0]
        print(f"pd_stable_zero_ui = {zero:.4f}")
        print(f"kpd_v_per_rad = {slope / (np.pi / 2):.4f}")
    for zero, _ in unstable:
        print(f"pd_unstable_zero_ui = {zero:.4f}")
    print(f"pd_peak_mv = {1e3 * np.max(np.abs(means)):.1f}")
    print(f"pulse_width_ui = {np.median(np.concatenate([r[1] for r in results])) / UI:.4f}")
    print(f"delay_ui = {delay / UI:.4f}")
    print(f"delay_to_pulse_centre_ui = {pulse_after / UI:.4f}")
    print(f"ckbuf_delay_ui = {ckbuf / UI:.4f}")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
        axes.plot(errors, outputs * 1e3, ".", markersize=1, color="tab:blue", alpha=0.3)
        axes.plot(centres, means * 1e3, color="tab:red")
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_xlabel("pulse centre after sampled crossing (UI)")
        axes.set_ylabel("pdp - pdn (mV)")
        axes.set_title("detector, behavioural model", fontsize=9)
        figure.tight_layout()
        figure.savefig(arguments.build / "pd_sweep.png")
        plt.close(figure)

    if len(stable) != 1 or len(unstable) != 1:
        raise RuntimeError(f"expected one stable and one unstable zero, found {found}")
    print(f"arrival_ns = {1e9 * (arrival - START):.2f}")
    return {"path": path, "delay": delay, "pulse": pulse_after, "ckbuf": ckbuf,
            "zero": stable[0][0], "arrival": arrival}


def lock(arguments, deck, timing, phase_error, ppm):
    """Closed loop from a given phase and frequency error; settle, then compare bits and take the eye."""
    name = f"lock_{arguments.code}_{phase_error:+.2f}_{ppm:+.0f}"
    if arguments.polarity != 1:
        name += "_inverted"
    folder = arguments.build / name
    folder.mkdir(parents=True, exist_ok=True)
    settle = timing["arrival"] + SETTLE_BITS * UI
    stop = settle + (COMPARE_BITS + 40) * UI

    # ring phase at t = 0 that puts each pulse centre phase_error UI after its crossing
    shift = (arguments.code - timing["code"]) * STEP
    omega = 2 * np.pi * FREQUENCY
    phase = omega * (phase_error * UI - timing["path"] - shift - START)
    vctrl = VMID + ppm * 1e-6 * FREQUENCY / KVCO
    write_case(folder, stop, arguments.code, phase, vctrl, arguments.polarity, arguments)
    simulate(folder, deck if arguments.polarity == 1 else inverted_deck(folder, deck))
    wave = load(folder, stop)
    time = wave["time"]

    # phase error at every pulse, and when it last left the band around the detector's zero
    centre, _, error, _ = pulses(wave)
    late = centre > first_data(wave)
    centre, error = centre[late], error[late]
    final = np.median(error[centre > settle])
    running = np.convolve(error, np.ones(16) / 16, mode="same")
    outside = np.flatnonzero(np.abs(running - timing["zero"]) > LOCK_BAND)
    settled = outside.size == 0 or centre[outside[-1]] < settle
    pull_in = centre[outside[-1]] - centre[0] if outside.size else 0.0

    # sampler decisions, one a UI, in time order
    instants, decisions = [], []
    for clock, decision in (("ck1", "decision0"), ("ck3", "decision1"),
                            ("ck5", "decision2"), ("ck7", "decision3")):
        edges = rising(time, wave[clock], 0.9)
        edges = edges[(edges > settle) & (edges < stop - 2 * UI)]
        instants.append(edges + APERTURE)
        decisions.append(np.interp(edges + UI, time, wave[decision]) > 0.9)
    order = np.argsort(np.concatenate(instants))
    instants = np.concatenate(instants)[order][:COMPARE_BITS]
    decisions = np.concatenate(decisions)[order][:COMPARE_BITS].astype(int)
    if instants.size < COMPARE_BITS:
        raise RuntimeError("fewer sampling instants than bits to compare")

    period = prbs7(127, VICTIM_SEED)
    sampler_errors, _, lag = count_errors(decisions, period)
    expected = period[(np.arange(COMPARE_BITS) + lag) % 127]

    # deserialiser words: q0..q7 read at clk250 rising, oldest first
    words = rising(time, wave["word"], 0.9)
    words = words[words > settle + 20 * UI]
    received = np.array([[wave[f"out{k}"][np.searchsorted(time, edge)] > 0.9 for k in range(8)]
                         for edge in words]).astype(int).ravel()[:COMPARE_BITS]
    if received.size < COMPARE_BITS:
        raise RuntimeError("fewer deserialised bits than bits to compare")
    errors, bits, _ = count_errors(received, period)

    eye = measure_eye(time, wave["data"], instants, expected, UI)
    x = np.interp(instants, time, wave["ringx"])
    y = np.interp(instants, time, wave["ringy"])
    turns = np.unwrap(np.arctan2(y, x)) / (2 * np.pi)
    frequency = np.polyfit(instants, turns, 1)[0]

    # where the clock-path sum puts the samplers, against the eye
    delay = timing["delay"] + shift
    predicted = delay + timing["pulse"] + timing["ckbuf"] + APERTURE - final * UI
    predicted = np.mod(predicted / UI + 0.5, 1.0) - 0.5

    lines = [f"errors = {errors}"]
    lines.append(f"bits = {bits}")
    lines.append(f"sampler_errors = {sampler_errors}")
    lines.append(f"eye_height_mv = {1e3 * eye.height:.1f}")
    lines.append(f"eye_width_ui = {eye.width / UI:.4f}")
    lines.append(f"sampling_offset_ui = {-eye.centre / UI:.4f}")
    lines.append(f"sampling_offset_predicted_ui = {predicted:.4f}")
    lines.append(f"phase_error_initial_ui = {np.median(error[:3]):.4f}")
    lines.append(f"phase_error_first_compared_ui = {np.interp(instants[0], centre, error):.4f}")
    lines.append(f"phase_error_lock_ui = {final:.4f}")
    lines.append(f"phase_error_rms_ui = {np.std(error[centre > settle]):.4f}")
    lines.append(f"pull_in_ns = {1e9 * pull_in:.1f}")
    lines.append(f"settled_before_compare = {int(settled)}")
    lines.append(f"ring_frequency_error_ppm = {1e6 * (frequency / FREQUENCY - 1):.0f}")
    lines.append(f"vctrl_v = {np.mean(wave['vctrl'][time > settle]):.4f}")
    if arguments.plot:
        plot_eye(folder / "eye.png", time, wave["data"], instants, UI,
                 title="sampler input, behavioural lane")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=None, help="delay code (default: centred from the sweep)")
    parser.add_argument("--phase", type=float, nargs="+", default=[0.3],
                        help="initial phase errors, UI, one closed-loop run each")
    parser.add_argument("--ppm", type=float, nargs="+", default=[0.0],
                        help="initial ring frequency errors, ppm, one closed-loop run each")
    parser.add_argument("--rd", type=int, default=1, choices=range(4), help="R_D code")
    parser.add_argument("--cs", type=int, default=1, choices=range(4), help="C_S code")
    parser.add_argument("--sweep-only", action="store_true", help="detector sweep without the closed loop")
    parser.add_argument("--polarity", type=int, default=1, choices=(1, -1), help="gm sign")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "behav")
    parser.add_argument("--standin", action="store_true", help="RC stand-in instead of the channel model")
    parser.add_argument("--plot", action="store_true")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found")
    here = Path(__file__).resolve().parent
    deck = here / "behav_lane.sp"
    arguments.channel = here / "chan_rc.sp" if arguments.standin else ROOT / "channel" / "channel.sp"
    if not arguments.channel.exists():
        raise SystemExit(f"no channel model at {arguments.channel}")
    arguments.build.mkdir(parents=True, exist_ok=True)

    requested = arguments.code
    arguments.code = SWEEP_CODE
    timing = sweep(arguments, deck)
    timing["code"] = SWEEP_CODE
    if requested is None:
        # the samplers sit half a UI after the lock point, so the delay must bring the
        # clock-path sum to 0 (mod UI) for them to land on the eye centre
        rest = timing["delay"] - SWEEP_CODE * STEP + timing["pulse"] + timing["ckbuf"] + APERTURE
        requested = int(round(np.mod(-rest + timing["zero"] * UI, UI) / STEP)) % 64
        print(f"centred_code = {requested}")
    arguments.code = requested
    if arguments.sweep_only:
        return

    # at most two simulations at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [(phase, ppm, pool.submit(lock, arguments, deck, timing, phase, ppm))
                for phase in arguments.phase for ppm in arguments.ppm]
        for phase, ppm, run in runs:
            print(f"# closed loop from {phase:+.2f} UI and {ppm:+.0f} ppm, code {arguments.code}")
            print("\n".join(run.result()))


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as failure:
        print(f"run.py: {failure}", file=sys.stderr)
        sys.exit(1)
