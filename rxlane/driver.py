"""Bench data drivers as SPICE text: seeded PWL sources behind 50 ohm and a pad per side."""

import numpy as np

from rxlane.prbs import prbs7, prbs15

__all__ = ["driver_subckt", "edge_times", "pwl_points", "prbs7", "prbs15"]


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must hold only 0 and 1")
    return bits.astype(int)


def edge_times(count, ui, jitter_rms, seed, t0):
    """Nominal bit boundary k at t0 + k ui, moved by one Gaussian draw per boundary."""
    rng = np.random.default_rng(seed)
    return t0 + ui * np.arange(count) + rng.normal(0.0, jitter_rms, count)


def pwl_points(bits, ui=500e-12, swing=0.8, edge_10_90=60e-12, jitter_rms=3e-12, seed=1, t0=1e-9):
    """Time and level of the p source (the n source is its negative).

    Each side swings swing / 2 peak to peak, so the two sources together give
    2 swing peak to peak of EMF and `swing` into a matched 100 ohm load.  The
    level starts at the pattern mean, so a series capacitor downstream starts
    charged to its long-run value.  Edges are linear, 50 % at the jittered
    boundary.
    """
    bits = _bits(bits)
    for name, value in (("ui", ui), ("swing", swing), ("edge_10_90", edge_10_90)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    if not (np.isfinite(jitter_rms) and jitter_rms >= 0):
        raise ValueError(f"jitter_rms must not be negative, got {jitter_rms}")
    if not (np.isfinite(t0) and t0 >= 0):
        raise ValueError(f"t0 must not be negative, got {t0}")
    if seed is None:
        raise ValueError("a seed is required")
    ramp = edge_10_90 / 0.8
    if ramp + 12 * jitter_rms >= ui:
        raise ValueError("edges and jitter leave no flat part of the bit")

    amplitude = swing / 2
    levels = amplitude * (2 * bits - 1)
    mean = levels.mean()
    edges = edge_times(bits.size, ui, jitter_rms, seed, t0)
    if edges[0] - ramp / 2 <= 0:
        raise ValueError("t0 must leave room for the first edge")

    times, values = [0.0], [mean]
    previous = mean
    for edge, level in zip(edges, levels):
        if level != previous:
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [previous, level]
            previous = level
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError("jittered edges overlap")
    return times, np.array(values)


def _pwl(times, values, sign):
    pairs = [f"{t * 1e12:.3f}p {sign * v:.6g}" for t, v in zip(times, values)]
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def driver_subckt(name, bits, ui=500e-12, swing=0.8, edge_10_90=60e-12, jitter_rms=3e-12, seed=1,
                  t0=1e-9, pad=200e-15, rs=50):
    """`.subckt NAME outp outn`: PWL sources behind rs per side with a pad capacitor per side.

    The source EMF swings 2 swing peak to peak differential, so a matched
    100 ohm load sees `swing` (0.8 gives 800 mVppd).  The first bit starts at
    t0; before it both sources sit at the pattern mean.
    """
    if not name or not str(name).replace("_", "").isalnum():
        raise ValueError(f"bad subcircuit name {name!r}")
    if not (np.isfinite(rs) and rs > 0):
        raise ValueError(f"rs must be positive, got {rs}")
    if not (np.isfinite(pad) and pad >= 0):
        raise ValueError(f"pad must not be negative, got {pad}")
    times, values = pwl_points(bits, ui, swing, edge_10_90, jitter_rms, seed, t0)

    lines = [
        f"* {len(_bits(bits))} bits at {ui * 1e12:g} ps, {swing * 1e3:g} mVppd into 100 ohm, "
        f"{edge_10_90 * 1e12:g} ps edges, {jitter_rms * 1e12:g} ps rms jitter, seed {seed}",
        f".subckt {name} outp outn",
        f"Vp ep 0 {_pwl(times, values, 1)}",
        f"Vn en 0 {_pwl(times, values, -1)}",
        f"Rp ep outp {rs:g}",
        f"Rn en outn {rs:g}",
    ]
    if pad > 0:
        lines += [f"Cpadp outp 0 {pad:g}", f"Cpadn outn 0 {pad:g}"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
