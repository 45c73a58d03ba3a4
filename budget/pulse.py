"""Channel loss and the pulse at the limiter input: the params' channel pulses through the CTLE."""

import numpy as np

from channel import channel

# the band-limited pulse is resampled this much finer than channel.dt_s
OVERSAMPLE = 4

# the bench driver's edges, 10 to 90 %, with which the params' pulses are taken
EDGE_10_90_S = 60e-12


def ctle_transfer(f, frontend):
    """gain (1 + s/z1) / (1 + s/p1) / (1 + s/p2) ..., the i-th zero paired with the i-th pole as in the model."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zeros, poles = frontend["ctle_zeros_hz"], frontend["ctle_poles_hz"]
    if len(zeros) > len(poles):
        raise ValueError("frontend: more CTLE zeros than poles")
    transfer = frontend["ctle_gain"] * np.ones_like(s)
    for index, pole in enumerate(poles):
        if index < len(zeros):
            transfer *= 1 + s / (2 * np.pi * zeros[index])
        transfer /= 1 + s / (2 * np.pi * pole)
    return transfer


def equalised(pulse, dt, frontend, oversample=OVERSAMPLE):
    """A pad pulse through the CTLE, resampled at dt / oversample.

    The record is doubled with zeros first so that the CTLE's own tail does not wrap around.
    """
    pulse = np.asarray(pulse, dtype=float)
    length = 2 * pulse.size
    spectrum = np.fft.rfft(pulse, length) * ctle_transfer(np.fft.rfftfreq(length, dt), frontend)
    return np.fft.irfft(spectrum, length * oversample) * oversample


def limiter_input(params, path="thru", oversample=OVERSAMPLE):
    """Limiter input for a one-UI pulse of half the driver's swing, so that bits of +-1 superpose to the data."""
    channel_params = params["channel"]
    key = {"thru": "thru_v", "next": "next_v"}[path]
    amplitude = params["driver"]["swing_v"] / 2
    return amplitude * equalised(channel_params[key], channel_params["dt_s"], params["frontend"], oversample)


def samples_per_ui(params, oversample=OVERSAMPLE):
    per_ui = params["ui_s"] / params["channel"]["dt_s"] * oversample
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ValueError(f"channel.dt_s does not divide ui_s ({per_ui:.4f} samples a UI)")
    return int(round(per_ui))


def link_loss_db(f):
    """SDD21 and NEXT of the bench channel (channel/channel.py), dB."""
    s = channel.link_s(np.asarray(f, dtype=float))
    return (20 * np.log10(np.abs(channel.sdd(s, "vrx", "vtx"))),
            20 * np.log10(np.abs(channel.sdd(s, "vrx", "atx"))))


def loaded_loss_db(params, f):
    """Pads against a matched load, read from the params' thru pulse: 2 P(f) / pulse spectrum.

    This carries the corner's termination and pad capacitance, which SDD21 does not.
    """
    pulse = np.asarray(params["channel"]["thru_v"], dtype=float)
    dt = params["channel"]["dt_s"]
    f = np.atleast_1d(np.asarray(f, dtype=float))
    times = np.arange(pulse.size) * dt
    spectrum = np.exp(-2j * np.pi * f[:, None] * times[None, :]) @ pulse * dt
    source = channel.trapezoid_spectrum(f, params["ui_s"], EDGE_10_90_S)
    return 20 * np.log10(np.abs(2 * spectrum / source))
