"""Detector curve with the lane's loads: data slipping past the transistor ring once each way, then placed
in phase by the detector's loop closed on the ring."""

import argparse
import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import prbs, spice, zc
from rxlane.gmlfchar import device, log_figures, read_subckt

UI = 500e-12
STEP = 25e-12
EDGE = 75e-12
SEED = 0x5B
# The data runs 1/32 off the ring's rate, slow in one run and fast in the other, so each sweeps
# 1.4 UI of phase and still covers one UI with the ring 0.8 % off.
SLIP = 1 / 32
SETTLE_BITS = 8
SLIP_BITS = 44
TAIL_BITS = 3
BINS = 24
UPDATE_LEAST = 0.05
# Weight of the curve's second difference against the pulses' misfit. At 0.02 the pattern's scatter
# left two stable zeros at ss and ff; at 2 the tt peaks fall by about 5 %.
SMOOTH = 0.5
CURVE_CODE = 32
# LOOP's reset fields, so that the update measured here includes the sampling switch
CURVE_RD = 3
CURVE_CS = 0
GM_FIELD = 0
RING_COMMON = 1.2
RING_AMPLITUDE = 0.5
# limiter input from the equaliser: 300 ohm loads, 0.3 V under the supply, 600 mVppd
SOURCE_OHM = 300
SOURCE_DROP = 0.3
SOURCE_SWING = 0.15
PROBES = ["dd", "dl", "s1", "vpd", "vcm", "pulse"]
# The detector then closes a loop onto the ring and settles on PRBS7, and the swept curve is placed in
# phase through the lock point found. The sweeps' fit left the stable zero 0.01 to 0.04 UI from where
# the closed loop settles (tt, ss, ff), a larger error than any other term.
# The lock run's loop is ideal, with no offset and about twice the lane's crossover and five times its zero,
# so it settles in about 200 bits where gmlf's 20 pF take several hundred more to pull the ring in.
LOCK_GM = 20e-6
LOCK_R = 10e3
LOCK_C = 4.2e-12
LOCK_SETTLE_BITS = 256
LOCK_BITS = 64
# between the two halves of the measured window
LOCK_DRIFT = 0.01
# between the swept curve's point at the lock output and the lock phase
LOCK_SHIFT_MOST = 0.1


def bit_times(direction, ring_hz=500e6, count_settle=SETTLE_BITS, count_slip=SLIP_BITS, count_tail=TAIL_BITS,
              start=1e-9):
    """Start time of every bit, and the sweep's window: the data slow (direction +1) or fast (-1)."""
    ui = 0.25 / ring_hz
    periods = np.r_[np.full(count_settle, ui), np.full(count_slip + count_tail, ui * (1 + direction * SLIP))]
    times = start + np.r_[0.0, np.cumsum(periods)]
    return times, (times[count_settle], times[count_settle + count_slip])


def data_pwl(bits, times, level_high, level_low):
    """PWL points of one input leg: each edge a ramp of EDGE centred on its bit boundary."""
    points = [(0.0, level_high if bits[0] else level_low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            before = level_high if bits[index - 1] else level_low
            after = level_high if bits[index] else level_low
            points.append((times[index] - EDGE / 2, before))
            points.append((times[index] + EDGE / 2, after))
    lines, row = [], []
    for time, value in points:
        row.append(f"{time:.6e} {value:.4f}")
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "pwl(\n" + "\n".join(lines) + " )"


def ring_ic(phase=math.pi / 2):
    nodes = []
    for stage in range(4):
        value = RING_AMPLITUDE * math.sin(phase - stage * math.pi / 4)
        nodes.append(f"v(s{stage + 1}p)={RING_COMMON + value:.4f} v(s{stage + 1}n)={RING_COMMON - value:.4f}")
    return ".ic " + " ".join(nodes)


def deck_body(vdd, band, vctrl, code, rd, cs, gm, bits, times, stop, step=STEP, ring_phase=math.pi / 2,
              closed=False):
    """The detector in the lane's surroundings: limiter, delay line, ring, clock buffers, gmlf.

    The ring is held at vctrl, or with `closed` an ideal loop on the detector's output drives it from vctrl.
    The samplers are left out for their cost, as capacitors on the data and their clocks."""
    common = vdd - SOURCE_DROP
    high, low = common + SOURCE_SWING, common - SOURCE_SWING
    controls = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    controls.update({f"c{bit}": code >> bit & 1 for bit in range(6)})
    controls.update({f"rd{bit}": rd >> bit & 1 for bit in range(2)})
    controls.update({f"cs{bit}": cs >> bit & 1 for bit in range(2)})
    controls.update({f"g{bit}": gm >> bit & 1 for bit in range(2)})
    controls.update({"pd_en": 1, "fll_up": 0, "fll_dn": 0, "lf_rst": 0})
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd 0 bias",
        "Cwvbn vbn 0 70f",
        "",
        "* controls as register outputs through 1 kohm",
    ]
    for name, level in controls.items():
        lines.append(f"Vk_{name} k_{name} 0 {vdd if level else 0}")
        lines.append(f"Rk_{name} k_{name} {name} 1k")
    lines += [
        "",
        "* equaliser output into the limiter",
        f"Vsp srcp 0 {data_pwl(bits, times, high, low)}",
        f"Vsn srcn 0 {data_pwl(bits, times, low, high)}",
        f"Rsp srcp eqp {SOURCE_OHM}",
        f"Rsn srcn eqn {SOURCE_OHM}",
        "Cweqp eqp 0 7f",
        "Cweqn eqn 0 7f",
        "xlim eqp eqn dp dn vbn vdd 0 lim",
        "Cwdp dp 0 29f",
        "Cwdn dn 0 29f",
        "* four samplers' inputs, 8 fF a leg each with the clock low and 17 fF with it high at tt",
        "Csap dp 0 48f",
        "Csan dn 0 48f",
        "",
        "* delay line, detector and the transconductor's input",
        "xdly dp dn c0 c1 c2 c3 c4 c5 dlp dln vbn vdd 0 dly",
        "Cwdlp dlp 0 9f",
        "Cwdln dln 0 9f",
        "xpd dlp dln s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1 pdp pdn vbn vdd 0 pd",
        "Cwpdp pdp 0 11f",
        "Cwpdn pdn 0 11f",
    ]
    lines += [
        f"Vfilt vfilt 0 {vctrl}",
        "xgmlf pdp pdn pd_en fll_up fll_dn lf_rst g0 g1 vfilt vbn vdd 0 gmlf",
        "",
    ]
    if closed:
        # a positive output lowers vctrl and slows the ring, as gmlf does; 1 Gohm gives C's node a DC path
        lines += [
            "* ring on an ideal loop from the detector's output, charged to vctrl",
            f"Glock vctrl 0 pdp pdn {LOCK_GM:.4g}",
            f"Rlock vctrl vlock {LOCK_R:.4g}",
            f"Clock vlock 0 {LOCK_C:.4g}",
            "Rleak vlock 0 1g",
            "Cwvctrl vctrl 0 22f",
            "xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
            ring_ic(ring_phase) + f" v(vctrl)={vctrl:.5f} v(vlock)={vctrl:.5f}",
        ]
    else:
        lines += [
            "* ring held at its control voltage through the filter's resistor",
            f"Vctl vset 0 {vctrl}",
            "Rctl vset vctrl 10k",
            "Cctl vctrl 0 0.1p",
            "Cwvctrl vctrl 0 22f",
            "xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
            ring_ic(ring_phase),
        ]
    lines += [f"Cw{node} {node} 0 14f" for node in ("s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n")]
    lines += [
        "xck0 s1p s1n ck0 ck4 vbn vdd 0 ckbuf",
        "xck1 s2p s2n ck1 ck5 vbn vdd 0 ckbuf",
        "xck2 s3p s3n ck2 ck6 vbn vdd 0 ckbuf",
        "xck3 s4p s4n ck3 ck7 vbn vdd 0 ckbuf",
    ]
    # sampler clocks: 80 um of wire and a sampler's 19 fF; retiming clocks: the wire and two flops
    lines += [f"Cwck{phase} ck{phase} 0 {36 if phase % 2 else 27}f" for phase in range(8)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(dp) v(dn) v(dlp) v(dln) v(s1p) v(s1n) v(pdp) v(pdn) v(xpd.pulse_b)",
        f"tran {step:.3g} {stop:.6e}",
        "let dd = v(dp) - v(dn)",
        "let dl = v(dlp) - v(dln)",
        "let s1 = v(s1p) - v(s1n)",
        "let vpd = v(pdp) - v(pdn)",
        "let vcm = 0.5*(v(pdp) + v(pdn))",
        "let pulse = v(xpd.pulse_b)",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata pdchar.txt {' '.join(PROBES)}",
        ".endc",
    ]
    return "\n".join(lines)


def pair_in_order(early, late, most=12):
    """Each early event with the late event it causes, where the cause keeps the order of events.

    Tries the first `most` offsets into `late` and keeps the one whose delays spread least."""
    early, late = np.asarray(early, dtype=float), np.asarray(late, dtype=float)
    best = None
    for shift in range(min(most, late.size)):
        count = min(early.size, late.size - shift)
        if count < 8:
            break
        delays = late[shift:shift + count] - early[:count]
        if np.any(delays <= 0):
            continue
        spread = float(delays.max() - delays.min())
        if best is None or spread < best[0]:
            best = (spread, shift, count)
    if best is None:
        raise ValueError("no consistent pairing of events")
    spread, shift, count = best
    # a lost or extra event shifts the later pairs by a whole gap between events
    if spread > 0.5 * float(np.min(np.diff(early[:count]))):
        raise ValueError(f"paired delays spread by {spread:.3g} s, an event is missing or extra")
    return early[:count], late[shift:shift + count]


def detector_phase(crossings, ring_rises):
    """Phase e of each data crossing after the latest ring boundary, in ring UI, in [0, 1)."""
    ring_rises = np.asarray(ring_rises, dtype=float)
    if ring_rises.size < 2:
        raise ValueError("fewer than two ring crossings")
    crossings = np.asarray(crossings, dtype=float)
    index = np.searchsorted(ring_rises, crossings, side="right") - 1
    if np.any(index < 0) or np.any(index >= ring_rises.size - 1):
        raise ValueError("a data crossing lies outside the ring's crossings")
    quarter = (ring_rises[index + 1] - ring_rises[index]) / 4
    return ((crossings - ring_rises[index]) / quarter) % 1.0


def circular_mean(phase):
    """Mean of phases in UI, in [0, 1)."""
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phase, dtype=float)))) / (2 * np.pi)) % 1.0


def sweep_span(phase):
    """UI of phase that a sweep covers; its phase must move one way through it."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 4 or not np.all(np.isfinite(phase)):
        raise ValueError("a sweep needs four or more finite phases")
    steps = np.diff(np.unwrap(2 * np.pi * np.mod(phase, 1.0)) / (2 * np.pi))
    if not (np.all(steps >= -0.02) or np.all(steps <= 0.02)):
        raise ValueError("the phase does not move one way through the sweep")
    return float(abs(steps.sum()))


def interpolation(phase, bins):
    """Weights that interpolate a periodic curve on `bins` equal phases (bin centres) at each phase."""
    position = np.mod(np.asarray(phase, dtype=float), 1.0) * bins - 0.5
    lower = np.floor(position)
    fraction = position - lower
    rows = np.zeros((position.size, bins))
    index = np.arange(position.size)
    rows[index, lower.astype(int) % bins] += 1 - fraction
    rows[index, (lower.astype(int) + 1) % bins] += fraction
    return rows


def restoring_range(phase, value, offset=0.0):
    """Restoring range of curve plus offset on each side of its stable zero, as magnitudes (V).

    Early side: the most negative value between the unstable zero and the stable zero.
    Late side: the most positive value between the stable zero and the unstable zero."""
    phase, value = np.asarray(phase, dtype=float), np.asarray(value, dtype=float) + offset
    stable, _ = zc.stable_zero(phase, value)
    falling = [z for z, slope in zc.zeros(phase, value) if slope < 0]
    if len(falling) != 1:
        raise ValueError(f"{len(falling)} falling zeros in one UI, wanted exactly one")
    unstable = falling[0]
    late = (phase - stable) % 1.0 < (unstable - stable) % 1.0
    if not np.any(late) or np.all(late):
        raise ValueError("the curve has points on one side of its zeros only")
    return float(max(0.0, -value[~late].min())), float(max(0.0, value[late].max()))


def measure(data, window, vdd):
    """Phase and held value of every pulse in one sweep, with the pulses' timing."""
    for name in ["time"] + PROBES:
        if name not in data:
            raise spice.SimulationError(f"pdchar output has no column {name}")
    time = data["time"]
    start, stop = window
    if time[-1] < stop:
        raise spice.SimulationError(f"pdchar output ends at {time[-1]:.4g} s, before {stop:.4g} s")

    rises = zc.crossings(time, data["s1"], 0.0, True)
    inputs = np.sort(np.r_[zc.crossings(time, data["dd"], 0.0, True), zc.crossings(time, data["dd"], 0.0, False)])
    outputs = np.sort(np.r_[zc.crossings(time, data["dl"], 0.0, True), zc.crossings(time, data["dl"], 0.0, False)])
    starts = zc.crossings(time, data["pulse"], vdd / 2, False)
    ends = zc.crossings(time, data["pulse"], vdd / 2, True)

    # each input crossing, its crossing at the delay line's output and the pulse that follows
    chosen = inputs[(inputs >= start) & (inputs < stop)]
    if chosen.size < 16:
        raise spice.SimulationError(f"only {chosen.size} data crossings in the sweep")
    chosen, delayed = pair_in_order(chosen, outputs[outputs > chosen[0]])
    delayed, pulses = pair_in_order(delayed, starts[starts > delayed[0]])
    chosen = chosen[:pulses.size]
    following = np.searchsorted(starts, pulses, side="right")
    keep = following < starts.size
    chosen, delayed, pulses, following = chosen[keep], delayed[keep], pulses[keep], following[keep]
    later = np.searchsorted(ends, pulses, side="right")
    if np.any(later >= ends.size):
        raise spice.SimulationError("a detector pulse never ends")
    # the value each pulse leaves on C_S, held until the next pulse starts
    held = np.interp(starts[following], time, data["vpd"])
    before = np.interp(pulses, time, data["vpd"])
    inside = (time >= start) & (time < stop)
    # phase of the data before the slip begins, where the lock run starts from
    settling = inputs[(inputs > rises[0]) & (inputs < start)]
    return {
        "start_phase": circular_mean(detector_phase(settling, rises)) if settling.size else float("nan"),
        "phase": detector_phase(chosen, rises),
        "held": held,
        "before": before,
        "width_s": ends[later] - pulses,
        "t_pg_s": pulses - delayed,
        "delay_s": delayed - chosen,
        "ring_hz": float((rises[-1] - rises[0]) / (rises.size - 1)) ** -1,
        "common_mode_v": float(np.mean(data["vcm"][inside])),
    }


def settle_fit(sweeps, bins, update, smooth=None):
    """The curve on `bins` phases that best explains every pulse's step, for one per-pulse update.

    A pulse at phase e moves C_S from `before` to `held` = before + update * (curve(e) - before). The
    curve is solved by least squares over all pulses, with a light penalty on its second difference
    that keeps bins with few pulses in line. Returns the curve and the rms misfit of `held`."""
    smooth = SMOOTH if smooth is None else smooth
    rows = np.vstack([interpolation(sweep["phase"], bins) for sweep in sweeps])
    target = np.concatenate([sweep["held"] - (1 - update) * sweep["before"] for sweep in sweeps])
    second = np.roll(np.eye(bins), -1, axis=1) - 2 * np.eye(bins) + np.roll(np.eye(bins), 1, axis=1)
    weight = math.sqrt(smooth * rows.shape[0] / bins) * update
    system = np.vstack([update * rows, weight * second])
    curve = np.linalg.lstsq(system, np.r_[target, np.zeros(bins)], rcond=None)[0]
    return curve, float(np.sqrt(np.mean((update * rows @ curve - target) ** 2)))


def combine(slow, fast, bins=BINS):
    """The settled curve on a grid of `bins` phases, with the per-pulse update found from the sweeps.

    A pulse moves C_S only part of the way to the value its phase settles to, so a sweep's held values
    lag its phase, the slow sweep one way and the fast one the other. The update is the one whose
    curve explains both sweeps best. Returns the grid, the curve, the update, the rms misfit and
    the largest difference between curves fitted to each sweep alone."""
    for name, sweep in (("slow", slow), ("fast", fast)):
        try:
            span = sweep_span(sweep["phase"])
        except ValueError as error:
            raise spice.SimulationError(f"{name} sweep: {error}") from error
        if span < 1.0:
            raise spice.SimulationError(f"{name} sweep: covers {span:.2f} UI, less than one")
    empty = np.flatnonzero(interpolation(np.r_[slow["phase"], fast["phase"]], bins).max(axis=0) <= 0)
    if empty.size:
        raise spice.SimulationError(f"{empty.size} of {bins} phases have no pulse within a bin of them")
    updates = np.arange(UPDATE_LEAST, 1.0 + 1e-9, 0.01)
    misfits = [settle_fit((slow, fast), bins, update)[1] for update in updates]
    update = float(updates[int(np.argmin(misfits))])
    if update < UPDATE_LEAST + 0.005:
        raise spice.SimulationError(f"the per-pulse update sits at the end of its search, {UPDATE_LEAST}")
    curve, misfit = settle_fit((slow, fast), bins, update)
    alone = [settle_fit((sweep,), bins, update)[0] for sweep in (slow, fast)]
    grid = (np.arange(bins) + 0.5) / bins
    return grid, curve, update, misfit, float(np.max(np.abs(alone[0] - alone[1])))


def lock_point(data, start, stop):
    """Data phase and time-averaged detector output over a window of the closed loop, and the phase's drift
    from the window's first half to its second."""
    for name in ("time", "dd", "s1", "vpd"):
        if name not in data:
            raise spice.SimulationError(f"lock run output has no column {name}")
    time = data["time"]
    if time[-1] < stop:
        raise spice.SimulationError(f"lock run output ends at {time[-1]:.4g} s, before {stop:.4g} s")
    rises = zc.crossings(time, data["s1"], 0.0, True)
    inputs = np.sort(np.r_[zc.crossings(time, data["dd"], 0.0, True), zc.crossings(time, data["dd"], 0.0, False)])
    if rises.size < 2:
        raise spice.SimulationError("the ring does not run in the lock run")
    # crossings the ring's rises enclose, so a stopped ring leaves too few
    inputs = inputs[(inputs >= rises[0]) & (inputs < rises[-1])]
    middle = 0.5 * (start + stop)
    halves = [inputs[(inputs >= start) & (inputs < middle)], inputs[(inputs >= middle) & (inputs < stop)]]
    if min(half.size for half in halves) < 8:
        raise spice.SimulationError("fewer than 8 data crossings in half of the lock window")
    first, second = (circular_mean(detector_phase(half, rises)) for half in halves)
    inside = (time >= start) & (time <= stop)
    output = np.trapezoid(data["vpd"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"phase": circular_mean(detector_phase(np.r_[halves[0], halves[1]], rises)), "output_v": float(output),
            "drift_ui": float(zc.wrap(second - first))}


def place(phase, value, lock_phase, lock_value):
    """The curve moved in phase to pass through the lock point, on the rising side nearest to it.

    Returns the moved grid, its values in the same order and the shift in UI."""
    phase, value = np.asarray(phase, dtype=float), np.asarray(value, dtype=float)
    rising = [z for z, slope in zc.zeros(phase, value - lock_value) if slope > 0]
    if not rising:
        raise ValueError(f"the curve never rises through the lock output {lock_value * 1e3:.1f} mV")
    shift = min((float(zc.wrap(lock_phase - z)) for z in rising), key=abs)
    moved = np.mod(np.round(phase + shift, 12), 1.0)
    order = np.argsort(moved)
    return moved[order], value[order], shift


def run_lock(header, netlist, folder, vdd, band, vctrl, ring_phase, ring_hz=500e6, code=CURVE_CODE, rd=CURVE_RD,
             cs=CURVE_CS, gm=GM_FIELD):
    """Write and run the closed-loop deck in folder; return what lock_point() finds over its last bits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    times, _ = bit_times(0, ring_hz, LOCK_SETTLE_BITS + LOCK_BITS, 0, TAIL_BITS)
    bits = prbs.prbs7(times.size, SEED)
    body = deck_body(vdd, band, vctrl, code, rd, cs, gm, bits, times, times[-1], ring_phase=ring_phase, closed=True)
    deck = spice.write_deck(folder / "pdchar.sp", "* pdchar: detector loop closed on the ring, data at the ring's rate",
                            [header, netlist], body)
    output = folder / "pdchar.txt"
    if output.exists():
        output.unlink()
    spice.run(deck, folder)
    return lock_point(spice.read_wrdata(output), times[LOCK_SETTLE_BITS], times[LOCK_SETTLE_BITS + LOCK_BITS])


def slope_at(phase, value, zero, span=0.1):
    """Slope in V/UI of a line through the curve's points within `span` UI of a zero."""
    offset = zc.wrap(np.asarray(phase, dtype=float) - zero)
    pick = np.abs(offset) <= span
    if pick.sum() < 3:
        raise ValueError(f"fewer than three points within {span} UI of the zero at {zero:.3f} UI")
    return float(np.polyfit(offset[pick], np.asarray(value, dtype=float)[pick], 1)[0])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sweep(header, netlist, folder, vdd, band, vctrl, direction, ring_hz=500e6, code=CURVE_CODE, rd=CURVE_RD,
              cs=CURVE_CS, gm=GM_FIELD):
    """Write and run one sweep's deck in folder; return what measure() finds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    times, window = bit_times(direction, ring_hz)
    bits = prbs.prbs7(times.size, SEED)
    body = deck_body(vdd, band, vctrl, code, rd, cs, gm, bits, times, times[-1])
    name = "slow" if direction > 0 else "fast"
    deck = spice.write_deck(folder / "pdchar.sp", f"* pdchar: detector curve, data {name} against the ring",
                            [header, netlist], body)
    output = folder / "pdchar.txt"
    if output.exists():
        output.unlink()
    spice.run(deck, folder)
    return measure(spice.read_wrdata(output), window, vdd)


def network_devices(netlist):
    """pd's R_D and C_S devices: everything reached from pdp and pdn through resistors, capacitors and
    switch channels, up to the sampling nodes xp and xn."""
    devices = [found for found in map(device, read_subckt(netlist, "pd")) if found]

    def terminals(found):
        nodes = found[1]
        return [nodes[0], nodes[2]] if "fet" in found[2].lower() else nodes[:2]

    reached, boundary, chosen = {"pdp", "pdn"}, {"xp", "xn", "vss"}, []
    grown = True
    while grown:
        grown = False
        for found in devices:
            ends = terminals(found)
            if found in chosen or not any(node in reached - boundary for node in ends):
                continue
            chosen.append(found)
            reached.update(ends)
            grown = True
    if not {"xp", "xn"} <= reached:
        raise spice.SimulationError("pd's R_D network does not reach xp and xn")
    return chosen


def network_body(devices, vdd, common_mode):
    """R_D per side for each rd field from DC current, and the differential capacitance between pdp and
    pdn for each cs field from AC current at 10 MHz, both about the detector's common mode."""
    ports = ["xp", "xn", "pdp", "pdn", "rd0", "rd1", "cs0", "cs1", "vss"]
    for found in devices:
        if "fet" in found[2].lower() and not {found[1][1], found[1][3]} <= set(ports):
            raise spice.SimulationError(f"pd's switch {found[0]} is driven from outside the code ports")
    lines = [f".subckt pdchar_rdcs {' '.join(ports)}"]
    lines += [" ".join([found[0]] + found[1] + [found[2]] + found[3]) for found in devices]
    lines += [".ends pdchar_rdcs", f"Vcm cm 0 {common_mode}", f"Vrs rs cm 0.05"]
    lines += [f"V{name} {name} 0 0" for name in ("rd0", "rd1", "cs0", "cs1")]
    lines += [
        "xr rs cm cm cm rd0 rd1 cs0 cs1 0 pdchar_rdcs",
        "* pdp and pdn driven in antiphase, so C_S counts in full and each side's load to ground in half",
        "Vcp cp cm dc 0 ac 0.5",
        "Vcn cn cm dc 0 ac 0.5 180",
        "xc open_p open_n cp cn rd0 rd1 cs0 cs1 0 pdchar_rdcs",
        ".control",
        "set num_threads=1",
    ]
    for field in range(4):
        lines += [
            f"alter vrd0 dc={vdd if field & 1 else 0}",
            f"alter vrd1 dc={vdd if field & 2 else 0}",
            "op",
            f"let r{field} = -0.05/i(vrs)",
            f"echo pdchar rd{field} = $&r{field}",
        ]
    for field in range(4):
        lines += [
            f"alter vcs0 dc={vdd if field & 1 else 0}",
            f"alter vcs1 dc={vdd if field & 2 else 0}",
            "ac lin 1 10e6 10e6",
            f"let c{field} = -imag(i(vcp))/(2*pi*10e6)",
            f"echo pdchar cs{field} = $&c{field}",
        ]
    lines.append(".endc")
    return lines


def network(header, netlist, folder, vdd, common_mode):
    """R_D and C_S by field, from pd's own devices at the corner."""
    devices = network_devices(netlist)
    deck = spice.write_deck(Path(folder) / "rdcs.sp", "* pdchar: R_D and C_S by field", [header],
                            "\n".join(network_body(devices, vdd, common_mode)))
    found = log_figures(spice.run(deck, folder), "pdchar")
    try:
        return [found[f"rd{field}"] for field in range(4)], [found[f"cs{field}"] for field in range(4)]
    except KeyError as error:
        raise spice.SimulationError(f"R_D and C_S run printed no {error}") from error


def characterise(header, netlist, folder, vdd, band, vctrl, workers=2, ring_hz=500e6, code=CURVE_CODE,
                 rd=CURVE_RD, cs=CURVE_CS, bins=BINS, figures=None):
    """The pd entry of params.json at one corner, the ring at `band` and `vctrl` (about ring_hz).

    figures, where given, receives the detector's common mode, the zeros, the sweeps' difference,
    the ring's frequency in the runs and the CPU time."""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise spice.SimulationError(f"no such file {path}")
    before = cpu_seconds()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_sweep, header, netlist, folder / name, vdd, band, vctrl, direction, ring_hz, code,
                            rd, cs) for name, direction in (("slow", 1), ("fast", -1))]
        slow, fast = [job.result() for job in jobs]
    phase, value, update, misfit, lag = combine(slow, fast, bins)
    common_mode = 0.5 * (slow["common_mode_v"] + fast["common_mode_v"])

    if figures is not None:
        figures["curve"] = [(float(p), float(v)) for p, v in zip(phase, value)]

    # the loop closed from the swept curve's zero, and the curve placed through the point it settles at
    try:
        fitted, _ = zc.stable_zero(phase, value)
    except ValueError as error:
        if figures is not None:
            figures.update({"curve_error": str(error), "common_mode_v": common_mode, "update": update})
        raise spice.SimulationError(f"swept detector curve: {error}") from error
    if not np.isfinite(slow["start_phase"]):
        raise spice.SimulationError("no data crossing before the slow sweep's slip")
    ring_phase = math.pi / 2 + float(zc.wrap(fitted - slow["start_phase"])) * math.pi / 2
    # The lock run's data keeps the rate the ring ran at in the sweeps, so the loop has little to pull in.
    ring_rate = 0.5 * (slow["ring_hz"] + fast["ring_hz"])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        lock_job = pool.submit(run_lock, header, netlist, folder / "lock", vdd, band, vctrl, ring_phase, ring_rate,
                               code, rd, cs)
        network_job = pool.submit(network, header, netlist, folder, vdd, common_mode)
        lock = lock_job.result()
        resistances, capacitances = network_job.result()
    if abs(lock["drift_ui"]) > LOCK_DRIFT:
        raise spice.SimulationError(f"the closed detector loop still moved {lock['drift_ui']:+.3f} UI in its window")
    try:
        phase, value, shift = place(phase, value, lock["phase"], lock["output_v"])
    except ValueError as error:
        raise spice.SimulationError(f"lock point: {error}") from error
    if abs(shift) > LOCK_SHIFT_MOST:
        raise spice.SimulationError(f"the swept curve misses the lock point by {shift:+.3f} UI")
    if figures is not None:
        figures["curve"] = [(float(p), float(v)) for p, v in zip(phase, value)]
        figures.update({"swept_zero_ui": fitted, "lock_phase_ui": lock["phase"], "lock_output_v": lock["output_v"],
                        "lock_drift_ui": lock["drift_ui"], "lock_shift_ui": shift})
    try:
        zero, _ = zc.stable_zero(phase, value)
        slope = slope_at(phase, value, zero)
    except ValueError as error:
        zero, slope = None, None
        if figures is None:
            raise spice.SimulationError(f"detector curve: {error}") from error
        figures["curve_error"] = str(error)
    pulses = {name: np.r_[slow[name], fast[name]] for name in ("width_s", "t_pg_s", "delay_s")}
    if figures is not None:
        figures.update({
            "common_mode_v": common_mode,
            "zeros": [(float(z), float(s)) for z, s in zc.zeros(phase, value)],
            "stable_zero_ui": zero,
            "sweep_difference_v": lag,
            "update": update,
            "fit_rms_v": misfit,
            "ring_hz": [slow["ring_hz"], fast["ring_hz"]],
            "delay_s": float(np.median(pulses["delay_s"])),
            "width_spread_s": float(np.ptp(pulses["width_s"])),
            "cpu_s": cpu_seconds() - before,
        })
    if slope is None:
        raise spice.SimulationError(f"detector curve: {figures['curve_error']}")
    return {
        "curve_phase_ui": [float(x) for x in phase],
        "curve_v": [float(x) for x in value],
        "curve_code": code,
        "curve_rd": rd,
        "curve_cs": cs,
        "width_s": float(np.median(pulses["width_s"])),
        "t_pg_s": float(np.median(pulses["t_pg_s"])),
        "rd_ohm": resistances,
        "cs_f": capacitances,
        "kpd_v_per_rad": slope / (math.pi / 2),
        "update": update,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--ring-hz", type=float, default=500e6)
    parser.add_argument("--gm-offset", type=float, default=0.0, help="added to the curve for the restoring range")
    args = parser.parse_args(argv)
    figures = {}
    try:
        result = characterise(args.header, args.netlist, args.folder, args.vdd, args.band, args.vctrl,
                              ring_hz=args.ring_hz, figures=figures)
    except (spice.SimulationError, ValueError) as error:
        print(f"pdchar: {error}", file=sys.stderr)
        print(json.dumps(figures, indent=1), file=sys.stderr)
        return 1
    for phase, value in zip(result["curve_phase_ui"], result["curve_v"]):
        print(f"# phase {phase:.4f} UI  pd {value * 1e3:+7.1f} mV")
    early, late = restoring_range(result["curve_phase_ui"], result["curve_v"], args.gm_offset)
    print(json.dumps(result, indent=1))
    print(json.dumps(figures, indent=1))
    print(f"pdchar.restoring_early_v = {early:.4f}")
    print(f"pdchar.restoring_late_v = {late:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
