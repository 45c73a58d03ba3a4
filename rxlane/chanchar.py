"""Pulse responses of the bench channel at the pads, loaded by the receiver."""

import numpy as np

from channel import channel

UI = 500e-12
STEP_HZ = 10e6
MAX_HZ = 80e9
TAIL = 1e-3
SOURCES = {"thru": (0, 1), "next": (4, 5)}
RECEIVER = (2, 3)


def loaded_transfer(f, r_side, c_side, path="thru"):
    """Differential pad voltage per volt of differential driver EMF, every other port on 50 ohm.

    The receiver ends on r_side parallel to c_side a side, to AC ground at the centre tap."""
    if not (r_side > 0 and c_side >= 0):
        raise ValueError("receiver load must be a positive resistance and a capacitance")
    if path not in SOURCES:
        raise ValueError(f"path must be one of {sorted(SOURCES)}, got {path!r}")
    f = np.asarray(f, dtype=float)
    s = channel.link_s(f, ac_coupled=False)
    load = r_side / (1 + 2j * np.pi * f * r_side * c_side)
    gamma = (load - channel.Z0) / (load + channel.Z0)

    reflection = np.zeros(s.shape, dtype=complex)
    for port in RECEIVER:
        reflection[:, port, port] = gamma
    incident = np.zeros(s.shape[:2], dtype=complex)
    # a 50 ohm source of EMF E sends E/2 into a 50 ohm reference, so +-1/4 for 1 V differential
    positive, negative = SOURCES[path]
    incident[:, positive], incident[:, negative] = 0.25, -0.25
    identity = np.eye(s.shape[1])
    outgoing = np.linalg.solve(identity - s @ reflection, (s @ incident[:, :, None]))[:, :, 0]
    volts = (reflection @ outgoing[:, :, None])[:, :, 0] + incident + outgoing
    return volts[:, RECEIVER[0]] - volts[:, RECEIVER[1]]


def loaded_pulse(dt, r_side, c_side, path="thru", width=UI, edge=60e-12, step=STEP_HZ, f_max=MAX_HZ):
    """Pad voltage for a one-UI pulse of 1 V differential EMF, first edge at t = 0, on a grid of dt.

    DC-coupled as channel.pulse_response is: the coupling capacitors' corner near 16 kHz is the
    common-mode model's business and lies far below the pulse's band."""
    f = np.arange(int(round(f_max / step)) + 1) * step
    evaluated = f.copy()
    evaluated[0] = channel.F_DC
    transfer = loaded_transfer(evaluated, r_side, c_side, path)
    transfer[0] = transfer[0].real
    spectrum = transfer * channel.trapezoid_spectrum(f, width, edge)
    response = np.fft.irfft(spectrum) * (2 * (f.size - 1)) * step
    grid = np.arange(response.size) / (2 * (f.size - 1) * step)
    time = np.arange(0, grid[-1] / 2, dt)
    return np.interp(time, grid, response)


def trim(pulses, reference, tail=TAIL, margin=2 * UI, dt=UI / 32):
    """Cut every response where the largest of them has stayed below tail times the reference's peak."""
    level = tail * np.max(np.abs(reference))
    last = max(int(np.flatnonzero(np.abs(pulse) > level)[-1]) for pulse in pulses)
    end = min(last + int(round(margin / dt)), min(pulse.size for pulse in pulses))
    return [pulse[:end] for pulse in pulses]


def characterise(r_side, c_side, dt=UI / 32):
    """channel figures for the receiver's per-side load."""
    thru = loaded_pulse(dt, r_side, c_side, "thru")
    crosstalk = loaded_pulse(dt, r_side, c_side, "next")
    if not (np.all(np.isfinite(thru)) and np.all(np.isfinite(crosstalk))):
        raise ValueError("pulse response holds values that are not finite")
    thru, crosstalk = trim([thru, crosstalk], thru)
    return {"dt_s": dt, "thru_v": [float(v) for v in thru], "next_v": [float(v) for v in crosstalk]}
