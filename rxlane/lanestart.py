"""Start codes for the transistor lane, found from block decks and short lane runs at the corner.

The band and vctrl come from short runs of the loaded ring, each at a fixed band with vctrl stepped.
The delay code comes from the detector's lock phase, measured in two short lane runs in which the
ring is held a little off frequency so that the data slips through every phase, once each way. The
ring then starts at the lock phase with its outputs at full swing.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import delaytab, eye, lanedeck, ringchar, spice

UI = lanedeck.UI
RATE = 2e9
SLIP = 0.04
PROBE_BANDS = (0, 5, 10, 15)
RING_LEVELS = (0.35, 0.45, 0.55, 0.65)
RING_FIRST = 20e-9
RING_DWELL = 9e-9
SLIP_BITS = 96
PULSE_LATENCY = 600e-12
ARRIVAL_MARGIN = 12e-9
ROOT = Path(__file__).resolve().parents[1]


def wrap(value, period=UI):
    """Value folded into [-period/2, period/2)."""
    return (np.asarray(value) + period / 2) % period - period / 2


def circular_mean(times, period=UI):
    """Mean phase of event times, in [0, period)."""
    angles = 2 * np.pi * np.asarray(times) / period
    if angles.size == 0:
        raise ValueError("no events to average")
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float((mean / (2 * np.pi) * period) % period)


def ring_run(folder, header, netlist, band, levels, dwell):
    """One stepped run of the loaded ring at a fixed band: rows (band, vctrl, f) at each vctrl level.

    The band stays fixed from the start, as in the lane: a band cap switched off during a run keeps its
    floating plate's history, which moved the frequency by several per cent in a run that stepped bands.
    """
    steps, time = [], 0.0
    for index, level in enumerate(levels):
        length = RING_FIRST if index == 0 else dwell
        steps.append(ringchar.Step(band, level, time, time + length))
        time += length
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = ringchar.deck_body(steps, ringchar.DETECTOR)
    deck = spice.write_deck(folder / "ring.sp", f"* loaded ring, band {band}, vctrl stepped", [header, netlist], body)
    spice.run(deck, folder)
    return ringchar.measure(spice.read_wrdata(folder / "ringchar.txt"), steps)


def ring_codes(folder, header, netlist, vdd, pool):
    """Band and vctrl for 500 MHz: a coarse look at four bands at mid vctrl, then vctrl stepped in the
    two bands that bracket 500 MHz, keeping the band whose vctrl lies nearest mid range."""
    folder = Path(folder)
    probes = list(pool.map(lambda band: ring_run(folder / f"probe{band}", header, netlist, band, [0.5], 0)[0],
                           PROBE_BANDS))
    bands = np.array([row[0] for row in probes], dtype=float)
    periods = np.array([1 / row[2] for row in probes])
    slope, offset = np.polyfit(bands, periods, 1)
    estimate = (4 / RATE - offset) / slope
    low = int(np.clip(np.floor(estimate), 0, 14))
    table = []
    for rows in pool.map(lambda band: ring_run(folder / f"band{band}", header, netlist, band, RING_LEVELS, RING_DWELL),
                         (low, low + 1)):
        table += rows
    band, vctrl = ringchar.pick(table, RATE / 4, middle=0.5 * vdd)
    return band, vctrl, table


def delay_table(folder, header, netlist):
    """Delay of every code from the delay bench, in ps."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / "delay.sp").read_text().splitlines()
    deck = spice.write_deck(folder / "delay.sp", text[0], [header, netlist], "\n".join(text[1:]).replace(".end\n", ""))
    spice.run(deck, folder)
    return np.asarray(delaytab.read_table(folder / delaytab.TABLE), dtype=float)


def lock_phase(data, vdd, start, latency=0.0):
    """Lock phase of the detector from a slipping run.

    Returns the data crossing at the sampler inputs after the latest S1 rising zero crossing at the
    ring, at the detector's stable zero, with the sampler clock's delay after S1 and the ring period.
    """
    time = data["time"]
    data_volts = data["v(xlane.dp)"] - data["v(xlane.dn)"]
    ring_volts = data["v(xlane.s1p)"] - data["v(xlane.s1n)"]
    detector = data["v(xlane.pdp)"] - data["v(xlane.pdn)"]

    s1 = eye.rising_edges(time, ring_volts)
    s1 = s1[s1 >= start]
    if s1.size < 8:
        raise spice.SimulationError("the ring did not run in the slipping run")
    period = float(np.median(np.diff(s1)))
    clock = eye.rising_edges(time, data["v(xlane.ck1)"], vdd / 2)
    clock = clock[clock >= start]
    clock_delay = float(np.median([(edge - s1[s1 <= edge][-1]) for edge in clock if np.any(s1 <= edge)]))

    crossings = eye.crossing_times(time, data_volts, start, time[-1] - latency)
    if crossings.size < 20:
        raise spice.SimulationError("too few data crossings in the slipping run")
    # phase of each data crossing after the latest S1 crossing, folded onto one UI
    latest = np.searchsorted(s1, crossings) - 1
    keep = latest >= 0
    crossings, latest = crossings[keep], latest[keep]
    phase = (crossings - s1[latest]) % UI
    # the detector's output once this crossing's own pulse has charged C_S
    value = np.interp(crossings + latency, time, detector)
    return phase, value, clock_delay, period


def stable_zero(phase, value, slip_sign, bins=12):
    """Phase where the detector's output rises through zero with phase (its stable point).

    The slip direction sets how the output lags the phase, and the mean of the zeros found for both
    directions cancels that lag.
    """
    edges = np.linspace(0, UI, bins + 1)
    centre = 0.5 * (edges[1:] + edges[:-1])
    index = np.clip(np.digitize(phase, edges) - 1, 0, bins - 1)
    means = np.array([value[index == k].mean() if np.any(index == k) else np.nan for k in range(bins)])
    if np.any(np.isnan(means)):
        raise ValueError("the slip did not cover every phase")
    # stable zero: the output rises through zero as the data comes later against the ring, since a
    # positive output slows the ring
    following = np.roll(means, -1)
    found = np.flatnonzero((means < 0) & (following >= 0))
    if found.size == 0:
        raise ValueError(f"no stable zero in one UI (slip {slip_sign:+d})")

    # A few crossings a bin leave noise that can cross zero twice near a weak slope: keep the
    # crossing with the clearly largest rise over two bins either side, and fail where none stands out.
    rise = np.array([np.roll(means, -k - 1)[:2].sum() - np.roll(means, 1 - k)[:2].sum() for k in found])
    order = np.argsort(rise)[::-1]
    if found.size > 1 and rise[order[1]] > 0.5 * rise[order[0]]:
        raise ValueError(f"{found.size} stable zeros in one UI (slip {slip_sign:+d})")
    k = int(found[order[0]])
    fraction = means[k] / (means[k] - following[k])
    return float((centre[k] + fraction * UI / bins) % UI)


def slip_run(folder, name, header, netlist, vdd, band, vctrl, bits, aggressor):
    """A lane run with the loop held (pd_en low) and the ring at vctrl, so the data slips past it."""
    codes = lanedeck.codes_from(band, 0, pd_en=False)
    initial = lanedeck.ring_state(0.0)
    initial.update(lanedeck.vctrl_state(vctrl))
    stop = lanedeck.DRIVER_START + ARRIVAL_MARGIN + SLIP_BITS * UI
    deck = lanedeck.write(folder, name, header, netlist, vdd, codes, initial, bits, aggressor, stop)
    spice.run(deck, folder)
    return spice.read_wrdata(folder / f"{name}.txt")


def start_codes(folder, header, netlist, vdd, corner, bits, aggressor):
    """Band, vctrl, delay code and the ring's initial state for the lane run at this corner."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        delay_job = pool.submit(delay_table, folder / "delay", header, netlist)
        band, vctrl, table = ring_codes(folder / "ring", header, netlist, vdd, pool)
        delays = delay_job.result()
    # vctrl a little either side, from the band's local Kvco: the slipping runs measure their own
    # frequency, so the levels may lie a little outside the characterised points
    points, rates = ringchar.band_curves(table)[band]
    kvco = float(np.interp(vctrl, points[:-1] + np.diff(points) / 2, np.diff(rates) / np.diff(points)))
    step = SLIP * RATE / 4 / kvco
    slow, fast = max(vctrl - step, 0.2 * vdd), min(vctrl + step, 0.8 * vdd)

    slip_bits = bits[: SLIP_BITS + 40]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(slip_run, folder / "slip", name, header, netlist, vdd, band, level, slip_bits, aggressor)
                for name, level in (("slip_slow", slow), ("slip_fast", fast))]
        runs = [job.result() for job in jobs]

    start = lanedeck.arrival(runs[0]) + 4e-9
    zeros, clock_delays = [], []
    for run, sign in zip(runs, (-1, 1)):
        phase, value, clock_delay, _ = lock_phase(run, vdd, start, delays[0] * 1e-12 + PULSE_LATENCY)
        zeros.append(stable_zero(phase, value, sign))
        clock_delays.append(clock_delay)
    lock = circular_mean(zeros)
    clock_delay = float(np.mean(clock_delays))

    # eye centre against the mean data crossing, from the slow run's sampler inputs
    volts = runs[0]["v(xlane.dp)"] - runs[0]["v(xlane.dn)"]
    time = runs[0]["time"]
    crossings = eye.crossing_times(time, volts, start, time[-1])
    mean_crossing = circular_mean(crossings)
    instants = np.arange(start + 2 * UI, time[-1] - 2 * UI, UI)
    instants = instants - (instants % UI) + mean_crossing + UI / 2
    _, centre = eye.eye_width(time, volts, instants[1:-1], UI)

    # delay code: the sampler's clock, in the lock phase at that code, nearest the eye centre
    shift = (delays - delays[0]) * 1e-12
    offsets = wrap(clock_delay - lock + shift - UI / 2 - centre)
    code = int(np.argmin(np.abs(offsets)))

    # ring phase at time 0, so that S1 rises through zero at the lock phase of that code
    rise = (mean_crossing - (lock - shift[code])) % UI
    ring_phase = -2 * np.pi * RATE / 4 * rise
    initial = lanedeck.ring_state(ring_phase)
    initial.update(lanedeck.vctrl_state(vctrl))

    codes = lanedeck.codes_from(band, code, pd_en=True)
    figures = {
        "start_band": band,
        "start_vctrl_v": vctrl,
        "start_delay_code": code,
        "lock_phase_ui": lock / UI,
        "lock_zero_spread_ui": abs(float(wrap(zeros[0] - zeros[1]))) / UI,
        "clock_delay_ui": clock_delay / UI,
        "predicted_offset_ui": float(offsets[code]) / UI,
        "delay_range_ui": (delays[-1] - delays[0]) * 1e-12 / UI,
    }
    return codes, initial, figures
