"""The receive AMI library through pyibis-ami, on the bench channel's waveform at the pads."""

import json
from ctypes import c_double
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from traits.api import TraitError

from rxlane import eye

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "ami" / "rx.so"
AMI_FILE = ROOT / "ami" / "rx.ami"
SAMPLES_PER_UI = 32
# the bench driver's edge, 10-90 % of 60 ps, as a linear ramp from 0 to 100 %
RAMP = 60e-12 / 0.8


class AmiError(RuntimeError):
    pass


@dataclass
class Run:
    time: np.ndarray        # s, from the first pad sample
    volts: np.ndarray       # V, sampler inputs
    instants: np.ndarray    # s, sampling instants (clock_times plus half a UI)
    impulse: np.ndarray     # 1/s, AMI_Init's rows: the channel and each aggressor through the CTLE
    status: str


def read_params(path, keys):
    """Values of dotted keys in params.json. A missing file, or a missing or garbled key, fails and names it."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise AmiError(f"{path}: {error}") from error
    values = []
    for key in keys:
        value = params
        for part in key.split("."):
            value = value.get(part) if isinstance(value, dict) else None
        try:
            value = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            value = None
        if value is None or value.size == 0 or not np.all(np.isfinite(value)):
            raise AmiError(f"{path}: key {key} is missing or not a number")
        values.append(float(value) if value.ndim == 0 else value)
    return values


def configure(ami_file, settings):
    """Parameters of the .ami file with the given values set. A garbled file or a value out of range fails."""
    ami_file = Path(ami_file)
    try:
        configurator = AMIParamConfigurator(ami_file.read_text())
    except (OSError, RuntimeError, ValueError) as error:
        raise AmiError(f"{ami_file}: {error}") from error
    if configurator.ami_parsing_errors:
        raise AmiError(f"{ami_file}: " + "; ".join(configurator.ami_parsing_errors))
    for name, value in settings.items():
        try:
            configurator.set_param_val(["Model_Specific", name], value)
        except (ValueError, TypeError, TraitError) as error:
            raise AmiError(f"{ami_file}: parameter {name} = {value!r}: {error}") from error
    return configurator


def settings_from(params_path, codes, seed=1):
    """Model-specific AMI parameters from the codes that the logic found (training.codes)."""
    return {"params": str(Path(params_path).resolve()), "band": codes["band"], "delay_code": codes["delay_code"],
            "vctrl": codes["vctrl_v"], "gm": codes["gm"], "rd": codes["rd"], "cs": codes["cs"], "seed": seed}


def step_response(pulse, per_ui=SAMPLES_PER_UI):
    """Response to a +1 V driver step whose ramp starts at t = 0: the one-UI pulse response summed a UI apart."""
    step = np.array(pulse, dtype=float)
    if step.ndim != 1 or step.size < 2 * per_ui or not np.all(np.isfinite(step)):
        raise AmiError("a pulse response must hold at least two UI of finite samples")
    for start in range(per_ui, step.size, per_ui):
        count = min(per_ui, step.size - start)
        step[start:start + count] += step[start - per_ui:start - per_ui + count]
    return step


def impulse_response(pulse, dt):
    """Impulse response (1/s) whose convolution with ideal steps gives the driver's ramped steps."""
    return np.diff(step_response(pulse), prepend=0.0) / dt


def pad_wave(count, dt, amplitude, drivers):
    """Differential pad voltage at count samples dt apart from t = 0.

    `drivers` holds (pulse response, bits, edge times) for each driver. A driver starts at its bits' mean
    level and ramps to each new level at its edge, so every level change adds one step response."""
    time = np.arange(count) * dt
    wave = np.zeros(count)
    for pulse, bits, edges in drivers:
        bits, edges = np.asarray(bits), np.asarray(edges, dtype=float)
        if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
            raise AmiError("driver bits must be a non-empty sequence of 0 and 1")
        if edges.shape != bits.shape or not np.all(np.isfinite(edges)):
            raise AmiError("a driver needs one finite edge time a bit")
        step = step_response(pulse)
        grid = np.arange(step.size) * dt
        settled = step[-SAMPLES_PER_UI:].mean()
        levels = amplitude * (2.0 * bits - 1.0)
        base = levels.mean()
        jumps = np.diff(levels, prepend=base)
        wave += base * settled
        for edge, jump in zip(edges[jumps != 0], jumps[jumps != 0]):
            wave += jump * np.interp(time - (edge - RAMP / 2), grid, step, left=0.0, right=settled)
    return wave


def initialise(params_path, codes, rows, seed=1, library=LIBRARY, ami_file=AMI_FILE):
    """AMI_Init through pyibis-ami on the impulse rows (channel, then aggressors): the model and its rows."""
    ui, dt = read_params(params_path, ("ui_s", "channel.dt_s"))
    configurator = configure(ami_file, settings_from(params_path, codes, seed))
    if not Path(library).is_file():
        raise AmiError(f"{library} is not built (make ami)")

    model = AMIModel(str(library))
    initializer = AMIModelInitializer(configurator.input_ami_params, info_params=configurator.info_ami_params,
                                      bit_time=c_double(ui), sample_interval=c_double(dt))
    # row_size and num_aggressors go after channel_response, whose setter takes the whole matrix as one row
    initializer.channel_response = np.concatenate(rows)
    initializer.row_size = len(rows[0])
    initializer.num_aggressors = len(rows) - 1
    model.initialize(initializer)
    message = (model.msg or b"").decode(errors="replace")
    if not message or message.startswith("error"):
        raise AmiError(f"AMI_Init: {message or 'no message'}")
    return model, np.array(model.initOut).reshape(len(rows), -1)


def get_wave(model, pads):
    """AMI_GetWave on the pads in one call: sampler inputs, sampling instants and the model's status."""
    pads = np.asarray(pads, dtype=float)
    if pads.ndim != 1 or pads.size == 0 or pads.size % SAMPLES_PER_UI:
        raise AmiError(f"the pads' waveform must be a whole number of UI at {SAMPLES_PER_UI} samples each")
    volts, clocks, outputs = model.getWave(pads, bits_per_call=pads.size // SAMPLES_PER_UI)
    status = outputs[-1] if outputs else ""
    if any('status "error' in text for text in outputs) or not np.all(np.isfinite(volts)):
        raise AmiError(f"AMI_GetWave: {status}")
    ended = np.flatnonzero(clocks < 0)
    clocks = clocks[:ended[0]] if ended.size else clocks
    return volts, clocks + model.bit_time / 2, status


def compared(instants, sampled, bits, start, ui, settle, compare):
    """Instants of the driver's bits settle .. settle + compare - 1 and those bits.

    Each instant is named by the driver boundary it follows, rounded against the instants' mean phase,
    and the lag (to 127 bits) with the fewest errors maps it on the bits sent, as rxmodel eye does."""
    position = (instants - start) / ui
    phase = np.angle(np.exp(2j * np.pi * position).sum()) / (2 * np.pi)
    index = np.rint(position - phase).astype(int)
    best = None
    for lag in range(128):
        k = index - lag
        chosen = (k >= settle) & (k < settle + compare)
        if np.count_nonzero(chosen) != compare:
            continue
        errors = int(np.count_nonzero(sampled[chosen] != bits[k[chosen]]))
        if best is None or errors < best[0]:
            best = (errors, chosen, k[chosen])
    if best is None:
        raise AmiError(f"the AMI clock did not sample each of bits {settle}..{settle + compare - 1} once")
    errors, chosen, k = best
    return instants[chosen], bits[k], errors


def lane_eye(params_path, codes, bits, edges, aggressor, aggressor_edges, settle, compare, start, stop,
             library=LIBRARY, ami_file=AMI_FILE):
    """Eye at the sampler inputs from the AMI library on the bench's bits and edges, defined as the model's.

    Returns the eye, the errors over the compared bits and the run."""
    ui, dt, thru, crosstalk, swing = read_params(
        params_path, ("ui_s", "channel.dt_s", "channel.thru_v", "channel.next_v", "driver.swing_v"))
    amplitude = swing / 2
    bits = np.asarray(bits)
    count = int(np.ceil(stop / ui)) * SAMPLES_PER_UI
    pads = pad_wave(count, dt, amplitude, [(thru, bits, edges), (crosstalk, aggressor, aggressor_edges)])
    rows = [impulse_response(thru, dt), impulse_response(crosstalk, dt)]
    model, impulse = initialise(params_path, codes, rows, library=library, ami_file=ami_file)
    volts, clocks, status = get_wave(model, pads)
    result = Run(np.arange(count) * dt, volts, clocks, impulse, status)
    if clocks.size < settle + compare:
        raise AmiError(f"AMI_GetWave gave {clocks.size} clock times for {settle + compare} bits")
    sampled = (eye.sample(result.time, volts, clocks) > 0).astype(np.uint8)
    instants, sent, errors = compared(clocks, sampled, bits, start, ui, settle, compare)
    return eye.measure_eye(result.time, volts, instants, sent, ui), errors, result
