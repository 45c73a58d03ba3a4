#!/usr/bin/env python3
"""Bench channel: per-unit-length RLGC of every piece, the coupled breakout and the link's responses."""

import argparse
import dataclasses
import functools
import sys

import numpy as np
from skrf.network import a2s, connect_s, z2s

Z0 = 50.0
F_REF = 1e9
LOSS_TARGET_DB = -15.0

# wideband Debye (Djordjevic-Sarkar) corners, so that a constant tan(delta) stays causal
F_DEBYE_LOW = 1e3
F_DEBYE_HIGH = 1e12

# The coupled section's Z-parameters are singular at 0 Hz, so the DC point is taken here.
F_DC = 1e3


@dataclasses.dataclass(frozen=True)
class Line:
    """One 50 ohm leg, SI units per metre; c and tan_delta are quoted at F_REF."""

    length: float
    r0: float
    rs: float
    l: float
    c: float
    tan_delta: float

    def __post_init__(self):
        for name, value in dataclasses.asdict(self).items():
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"line {name} must be finite and not negative, got {value}")
        if self.length == 0 or self.l == 0 or self.c == 0:
            raise ValueError("line length, l and c must be positive")

    def series(self, f):
        """Series impedance per metre: R0 + Rs sqrt(f) (1 + j) + j omega L.

        The j part of the skin term is its internal inductance; without it the
        line is not causal and the SPICE ladder cannot match its phase.
        """
        f = np.asarray(f, dtype=float)
        return self.r0 + self.rs * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * self.l

    def shunt(self, f):
        """Shunt admittance per metre: j omega C eps(f), so G = omega C tan(delta) in band."""
        f = np.asarray(f, dtype=float)
        return 2j * np.pi * f * self.c * permittivity(f, self.tan_delta)


@dataclasses.dataclass(frozen=True)
class Connector:
    """Series L, shunt C, series L on each leg."""

    l_half: float
    c: float

    def __post_init__(self):
        if not (self.l_half >= 0 and self.c >= 0):
            raise ValueError("connector elements must not be negative")


def permittivity(f, tan_delta):
    """Relative permittivity scaled to a real part of 1 at F_REF, with tan_delta there."""
    f = np.asarray(f, dtype=float)
    low, high = 2 * np.pi * F_DEBYE_LOW, 2 * np.pi * F_DEBYE_HIGH

    def shape(omega):
        return np.log((high + 1j * omega) / (low + 1j * omega))

    reference = shape(2 * np.pi * F_REF)
    step = -tan_delta / reference.imag
    high_frequency = 1 - step * reference.real
    return high_frequency + step * shape(2 * np.pi * f)


# stripline in FR-4, 127 um wide, half-ounce copper
TRACE = Line(length=0.10, r0=8.0, rs=1.42e-3, l=325e-9, c=130e-12, tan_delta=0.02)

# Foamed-PE twinax leg before its loss is scaled. The scale that meets the link
# budget is about 7, so the cable stands at about 8.9 dB/m at 1 GHz, several
# times a common 30 AWG assembly. The budget sets it, not a part number.
TWINAX = Line(length=1.5, r0=0.4, rs=4.7e-4, l=204e-9, c=81.6e-12, tan_delta=2e-4)

CONNECTOR = Connector(l_half=0.4e-9, c=0.25e-12)

BREAKOUT_LENGTH = 0.020
K_L = 0.05
K_C = 0.05
AC_CAP = 100e-9

# breakout legs in a row: aggressor p, aggressor n, victim p, victim n
BREAKOUT_ADJACENCY = np.diag(np.ones(3), 1) + np.diag(np.ones(3), -1)


def cable(scale):
    """The twinax leg with R0 and Rs multiplied by scale."""
    if not (np.isfinite(scale) and scale > 0):
        raise ValueError(f"cable scale must be positive, got {scale}")
    return dataclasses.replace(TWINAX, r0=TWINAX.r0 * scale, rs=TWINAX.rs * scale)


# two-port chain matrices, shape (frequencies, 2, 2)

def _stack(a, b, c, d):
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def line_abcd(line, f):
    z, y = line.series(f), line.shunt(f)
    gamma_length = np.sqrt(z * y) * line.length
    impedance = np.sqrt(z / y)
    return _stack(np.cosh(gamma_length), impedance * np.sinh(gamma_length),
                  np.sinh(gamma_length) / impedance, np.cosh(gamma_length))


def series_abcd(z):
    one = np.ones_like(z)
    return _stack(one, z, 0 * one, one)


def shunt_abcd(y):
    one = np.ones_like(y)
    return _stack(one, 0 * one, y, one)


def connector_abcd(connector, f):
    omega = 2 * np.pi * np.asarray(f, dtype=complex)
    half = series_abcd(1j * omega * connector.l_half)
    return half @ shunt_abcd(1j * omega * connector.c) @ half


def cascade(*matrices):
    return functools.reduce(np.matmul, matrices)


def abcd_to_s(abcd):
    return a2s(abcd, z0=Z0)


# pieces of a victim leg

def approach_abcd(f, scale, ac_coupled=True):
    """A victim leg from the far-end pads up to the breakout."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    pieces = [
        line_abcd(TRACE, f),
        connector_abcd(CONNECTOR, f),
        line_abcd(cable(scale), f),
        connector_abcd(CONNECTOR, f),
    ]
    if ac_coupled:
        pieces.append(series_abcd(1 / (1j * omega * AC_CAP)))
    pieces.append(line_abcd(dataclasses.replace(TRACE, length=TRACE.length - BREAKOUT_LENGTH), f))
    return cascade(*pieces)


def breakout_z(f, length=BREAKOUT_LENGTH, k_l=K_L, k_c=K_C):
    """Z-parameters of the four coupled breakout legs, shape (frequencies, 8, 8).

    L = l (I + k_l A) and C = c eps(f) (I - k_c A) share the eigenvectors of the
    adjacency A, so each mode is a scalar line.  Ports are the four legs at the
    connector end, then the four at the receiver end.
    """
    if length <= 0:
        raise ValueError(f"breakout length must be positive, got {length}")
    f = np.asarray(f, dtype=float)
    eigenvalues, modes = np.linalg.eigh(BREAKOUT_ADJACENCY)
    omega = 2 * np.pi * f[:, None]
    z = TRACE.series(f)[:, None] + 1j * omega * TRACE.l * k_l * eigenvalues
    y = TRACE.shunt(f)[:, None] * (1 - k_c * eigenvalues)
    gamma_length = np.sqrt(z * y) * length
    impedance = np.sqrt(z / y)
    self_term = impedance / np.tanh(gamma_length)
    transfer = impedance / np.sinh(gamma_length)

    def to_legs(diagonal):
        return np.einsum("im,fm,jm->fij", modes, diagonal, modes)

    near, across = to_legs(self_term), to_legs(transfer)
    return np.block([[near, across], [across, near]])


# the whole link

LINK_PORTS = ("vtxp", "vtxn", "vrxp", "vrxn", "atxp", "atxn")
PAIRS = {"vtx": (0, 1), "vrx": (2, 3), "atx": (4, 5)}


@functools.lru_cache(maxsize=None)
def cable_scale():
    """The cable loss scale that puts SDD21 at 1 GHz on the target."""
    from scipy.optimize import brentq

    def error(scale):
        return loss_db(np.array([F_REF]), scale=scale)[0] - LOSS_TARGET_DB

    return brentq(error, 0.1, 100.0, xtol=1e-9)


def link_s(f, ac_coupled=True, scale=None):
    """Single-ended S-parameters (50 ohm) of the link, ports in LINK_PORTS order."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be a non-empty 1-D array of positive values")
    if scale is None:
        scale = cable_scale()

    breakout = z2s(breakout_z(f), z0=Z0)

    # aggressor far end: 50 ohm per side, which is the reference, so its ports drop out
    keep = [2, 3, 6, 7, 4, 5]
    breakout = breakout[:, keep][:, :, keep]

    # victim legs into the connector end of the breakout; the receive end follows
    approach = abcd_to_s(approach_abcd(f, scale, ac_coupled))
    s = _attach(approach, breakout, 0)
    return _attach(approach, s, 1)


def _attach(two_port, network, port):
    """Connect a two-port's port 2 to `port` of a network; its port 1 takes that place.

    connect_s already puts the free port where the connected one was.
    """
    return connect_s(network, port, two_port, 1)


def sdd(s, output, source):
    """Differential-mode transfer between two pairs of LINK_PORTS (100 ohm reference)."""
    (op, on), (sp, sn) = PAIRS[output], PAIRS[source]
    return 0.5 * (s[:, op, sp] - s[:, op, sn] - s[:, on, sp] + s[:, on, sn])


def sdd21(f, ac_coupled=True, scale=None):
    return sdd(link_s(f, ac_coupled, scale), "vrx", "vtx")


def next_sdd(f, ac_coupled=True, scale=None):
    """Near-end crosstalk from the aggressor's driven end to the victim's receive end."""
    return sdd(link_s(f, ac_coupled, scale), "vrx", "atx")


def loss_db(f, ac_coupled=True, scale=None):
    return 20 * np.log10(np.abs(sdd21(f, ac_coupled, scale)))


def trapezoid_spectrum(f, width, edge_10_90):
    """Fourier transform of a unit pulse, `width` at 50 %, linear edges, first edge starting at t = 0."""
    if not (width > 0 and edge_10_90 > 0):
        raise ValueError("pulse width and edge must be positive")
    ramp = edge_10_90 / 0.8
    centre = ramp / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * centre)


def pulse_response(t, width=500e-12, edge_10_90=60e-12, path="thru", amplitude=1.0,
                   step=10e6, f_max=80e9):
    """Differential receive voltage for a pulse of `amplitude` V differential source EMF.

    Every end sees 50 ohm per side, as in the SPICE pulse check: the source's own
    resistance at vtx (or atx for path "next"), a load at vrx, and the idle port.
    The link is DC-coupled here (the AC coupling's tail would wrap around the
    1/step window).  The pulse's first edge starts at t = 0.
    """
    t = np.asarray(t, dtype=float)
    if path not in ("thru", "next"):
        raise ValueError(f"path must be 'thru' or 'next', got {path!r}")
    if not (step > 0 and f_max > 10 * step):
        raise ValueError("need 0 < step and f_max > 10 step")
    f = np.arange(int(round(f_max / step)) + 1) * step
    evaluated = f.copy()
    evaluated[0] = F_DC
    s = link_s(evaluated, ac_coupled=False)
    transfer = sdd(s, "vrx", "vtx" if path == "thru" else "atx") / 2
    transfer[0] = transfer[0].real
    spectrum = transfer * trapezoid_spectrum(f, width, edge_10_90) * amplitude
    response = np.fft.irfft(spectrum) * (2 * (f.size - 1)) * step
    grid = np.arange(response.size) / (2 * (f.size - 1) * step)
    return np.interp(t, grid, response)


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(7, np.log10(5e9), 400)
    s = link_s(f)
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.semilogx(f / 1e9, 20 * np.log10(np.abs(sdd(s, "vrx", "vtx"))), label="SDD21, victim")
    ax.semilogx(f / 1e9, 20 * np.log10(np.abs(sdd(s, "vrx", "atx"))), label="NEXT, aggressor to victim")
    ax.axvline(1.0, color="0.6", lw=0.8, ls=":")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.set_title("Bench channel, RLGC model (channel/channel.py)", fontsize=10)
    ax.set_ylim(-80, 5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="PNG", help="write SDD21 and NEXT from 10 MHz to 5 GHz")
    args = parser.parse_args(argv)

    f = np.array([F_REF])
    print(f"cable_scale = {cable_scale():.4f}")
    print(f"sdd21_1ghz_db = {loss_db(f)[0]:.3f}")
    print(f"next_1ghz_db = {20 * np.log10(np.abs(next_sdd(f)[0])):.3f}")
    if args.plot:
        plot(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
