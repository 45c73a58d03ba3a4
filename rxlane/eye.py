"""Inner eye at the sampler inputs: height at the sampling instants, width at 0 V."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float       # V, lowest one minus highest zero at the sampling instants, negative when closed
    width: float        # s, widest span of the folded UI that no trace crosses 0 V in
    centre: float       # s, middle of that span after the sampling instant, within (-UI/2, UI/2]
    crossings: int


def _waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, volts


def _instants(time, instants, ui=None):
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a non-empty 1-D array of times")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("instants must rise strictly")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("an instant falls outside the waveform")
    if ui is not None:
        if not (np.isfinite(ui) and ui > 0):
            raise ValueError("ui must be a positive time")
        # catches a UI in the wrong unit or instants that are not one a bit
        if instants.size > 1 and abs(np.median(np.diff(instants)) / ui - 1) > 0.1:
            raise ValueError("instants are not spaced by one UI")
    return instants


def _bits(bits, count):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size != count:
        raise ValueError("bits must hold one expected bit per instant")
    if not np.issubdtype(bits.dtype, np.number) and bits.dtype != bool:
        raise ValueError("bits holds values that are not bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits holds values other than 0 and 1")
    return bits.astype(bool)


def sample(time, volts, instants):
    """Waveform values at the instants (linear interpolation)."""
    time, volts = _waveform(time, volts)
    return np.interp(_instants(time, instants), time, volts)


def eye_height(time, volts, instants, bits):
    """Inner eye height: lowest sampled one minus highest sampled zero.

    `bits` are the expected bits at the instants (the sent pattern, aligned).
    The result is negative when some one is sampled below some zero.
    """
    time, volts = _waveform(time, volts)
    instants = _instants(time, instants)
    bits = _bits(bits, instants.size)
    if bits.all() or not bits.any():
        raise ValueError("the compared bits must hold both ones and zeros")
    values = np.interp(instants, time, volts)
    return float(values[bits].min() - values[~bits].max())


def crossing_times(time, volts, start=None, stop=None):
    """Times at which the waveform crosses 0 V, linearly interpolated."""
    time, volts = _waveform(time, volts)
    positive = volts > 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    before, after = volts[index], volts[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times < stop]
    return times


def rising_edges(time, volts, level=0.0):
    """Times at which the waveform rises through `level`, linearly interpolated."""
    time, volts = _waveform(time, volts)
    above = volts > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (time[index + 1] - time[index]) * (level - volts[index]) / (volts[index + 1] - volts[index])


def _after_instants(time, volts, instants, ui):
    """Time of each 0 V crossing within half a UI of the compared bits after the latest sampling instant."""
    time, volts = _waveform(time, volts)
    instants = _instants(time, instants, ui)
    crossings = crossing_times(time, volts, instants[0] - ui / 2, instants[-1] + ui / 2)
    if crossings.size == 0:
        raise ValueError("the waveform never crosses 0 V near the compared bits")
    latest = np.clip(np.searchsorted(instants, crossings, side="right") - 1, 0, None)
    return crossings - instants[latest]


def eye_width(time, volts, instants, ui):
    """Inner eye width at 0 V and its centre, as (width, centre) in seconds.

    Each crossing within half a UI of the compared bits is folded onto one UI
    by its time after the latest sampling instant.  The width is the largest
    gap between the folded crossings, counted around the circle, and the
    centre is the middle of that gap relative to the sampling instant.
    """
    phases = np.sort(np.mod(_after_instants(time, volts, instants, ui), ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    centre = np.mod(phases[widest] + gaps[widest] / 2 + ui / 2, ui) - ui / 2
    return float(gaps[widest]), float(centre)


def phase_error(time, volts, instants, ui):
    """Mean phase error over the compared bits in UI, positive when the sampling instants are late.

    Each crossing within half a UI of the compared bits gives one error, its distance from half a UI
    after the latest sampling instant, wrapped into [-UI/2, UI/2).
    """
    errors = 0.5 - _after_instants(time, volts, instants, ui) / ui
    return float(np.mean(errors - np.floor(errors + 0.5)))


def measure_eye(time, volts, instants, bits, ui):
    height = eye_height(time, volts, instants, bits)
    width, centre = eye_width(time, volts, instants, ui)
    crossings = crossing_times(time, volts, instants[0] - ui / 2, instants[-1] + ui / 2)
    return Eye(height, width, centre, int(crossings.size))


def plot_eye(path, time, volts, instants, ui, title=None):
    """Overlay each compared bit's trace over +-1 UI of its sampling instant and save a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, volts = _waveform(time, volts)
    instants = _instants(time, instants, ui)
    offsets = np.linspace(-ui, ui, 201)

    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    for instant in instants:
        trace = np.interp(instant + offsets, time, volts, left=np.nan, right=np.nan)
        axes.plot(offsets / ui, trace * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("differential (mV)")
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
