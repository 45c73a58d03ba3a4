import json
from pathlib import Path

import numpy as np
import pytest

from channel import channel
from rxlane import chanchar, characterise, clockchar, frontchar

VDD = 1.8


def test_one_zero_one_pole_fit():
    f = np.logspace(7, np.log10(2e10), 200)
    h = frontchar.response(f, 2.0, [150e6], [1.2e9], delay=12e-12)
    fit = frontchar.fit_rational(f, h, 1, 1)
    assert fit["zeros_hz"][0] == pytest.approx(150e6, rel=0.02)
    assert fit["poles_hz"][0] == pytest.approx(1.2e9, rel=0.02)
    assert fit["gain"] == pytest.approx(2.0, rel=0.02)
    assert fit["delay_s"] == pytest.approx(12e-12, abs=1e-12)
    assert fit["error_db"] < 0.01


def test_fit_rejects_inverting_or_garbled_response():
    f = np.logspace(7, 10, 50)
    with pytest.raises(ValueError):
        frontchar.fit_rational(f, -frontchar.response(f, 1.0, [], [1e9]), 0, 1)
    garbled = frontchar.response(f, 1.0, [], [1e9])
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        frontchar.fit_rational(f, garbled, 0, 1)


def test_tanh_fit():
    x = np.linspace(-0.4, 0.4, 81)
    y = 0.6 * np.tanh(4.0 * x / 0.6)
    gain, vsat = frontchar.fit_tanh(x[::-1], y[::-1])
    assert gain == pytest.approx(4.0, rel=0.01)
    assert vsat == pytest.approx(0.6, rel=0.01)
    with pytest.raises(ValueError):
        frontchar.fit_tanh(x, 4.0 * x)
    with pytest.raises(ValueError):
        frontchar.fit_tanh(x, -y)


def test_ctle_min_finds_the_drop():
    level = np.linspace(0, 1.8, 91)
    gain = 1.0 / (1 + np.exp(-(level - 0.5) / 0.02))
    found = frontchar.ctle_min(level, gain, nominal=1.2)
    expected = 0.5 - 0.02 * np.log(9)
    assert found == pytest.approx(expected, abs=0.01)
    with pytest.raises(ValueError):
        frontchar.ctle_min(level, np.ones_like(level), nominal=1.2)


def test_pad_load_reads_a_side():
    f = np.array([1e9, 2e9, 3e9])
    # 50 ohm and 200 fF a side, the two sides in series across the pads
    z = 2 * 50 / (1 + 2j * np.pi * f * 50 * 200e-15)
    resistance, capacitance = frontchar.pad_load(f, z)
    assert resistance == pytest.approx(50, rel=1e-6)
    assert capacitance == pytest.approx(200e-15, rel=1e-6)


def test_model_frontend_passes_dc_and_delays():
    frontend = {"ctle_gain": 2.0, "ctle_zeros_hz": [1e8], "ctle_poles_hz": [1e9, 5e9], "lim_gain": 3.0,
                "lim_vsat_v": 0.5, "lim_poles_hz": [4e9], "latency_s": 30e-12}
    time = np.arange(0, 8e-9, 0.5e-12)
    pads = np.where(time > 1e-9, 0.01, -0.01)
    output = frontchar.model_frontend(time, pads, frontend)
    assert output[-1] == pytest.approx(0.5 * np.tanh(3.0 * 0.02 / 0.5), rel=1e-3)
    latency, peak = frontchar.fit_latency(time, pads, output, frontend)
    assert latency == pytest.approx(30e-12, abs=1e-12)
    assert peak < 0.5


def test_loaded_pulse_without_pads_is_the_channel_response():
    dt = 500e-12 / 32
    pulse = chanchar.loaded_pulse(dt, 50.0, 0.0, "thru", step=20e6, f_max=40e9)
    time = np.arange(pulse.size) * dt
    reference = channel.pulse_response(time, step=20e6, f_max=40e9)
    assert np.max(np.abs(pulse - reference)) < 1e-9 * np.max(reference)
    # 25 ohm a side takes a third off the wave arriving on a 50 ohm line
    loaded = chanchar.loaded_pulse(dt, 25.0, 0.0, "thru", step=20e6, f_max=40e9)
    assert loaded.max() / pulse.max() == pytest.approx(2 / 3, rel=0.02)
    with pytest.raises(ValueError):
        chanchar.loaded_pulse(dt, 50.0, 0.0, "fext")


def _clocked(instant, offsets, period=2e-9, step=1e-12, edge=20e-12):
    """Clock, data and the decision of an ideal sampler that samples at `instant` after the clock."""
    time = np.arange(0, period * (len(offsets) + 2), step)
    clock_edges = period * (1 + np.arange(len(offsets)))
    clock = np.zeros_like(time)
    for start in clock_edges:
        clock += np.clip((time - start + edge / 2) / edge, 0, 1) - np.clip((time - start - period / 2 + edge / 2) / edge, 0, 1)
    clock *= VDD
    level, data = -0.25, np.full_like(time, -0.25)
    crossings = []
    for start, offset in zip(clock_edges, offsets):
        centre = start + offset
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        data = np.where(time >= centre - edge / 2, level + (-2 * level) * ramp, data)
        crossings.append(centre)
        level = -level
    decision = np.zeros_like(time)
    held = 0.0
    for start in clock_edges:
        held = VDD if np.interp(start + instant, time, data) > 0 else 0.0
        decision[time >= start + 0.2e-9] = held
    return time, clock, data, decision


@pytest.mark.parametrize("instant", [25e-12, -30e-12])
def test_aperture_known_instant_in_both_orders(instant):
    offsets = np.repeat(np.arange(-80, 81, 4) * 1e-12, 2)
    time, clock, data, decision = _clocked(instant, offsets)
    found = clockchar.aperture(time, clock, data, decision, VDD)
    assert found["rising"] == pytest.approx(instant, abs=2.5e-12)
    assert found["falling"] == pytest.approx(instant, abs=2.5e-12)


def test_aperture_fails_on_swapped_decisions():
    offsets = np.repeat(np.arange(-80, 81, 4) * 1e-12, 2)
    time, clock, data, decision = _clocked(20e-12, offsets)
    with pytest.raises(ValueError):
        clockchar.aperture(time, clock, data, VDD - decision, VDD)


def test_paired_delays():
    starts = np.arange(10) * 2e-9
    assert np.allclose(clockchar.paired_delays(starts, starts + 290e-12), 290e-12)
    with pytest.raises(ValueError):
        clockchar.paired_delays(starts, starts - 290e-12)


def _complete():
    """Parameters of the right kinds and lengths, made up for the reader's checks alone."""
    params = {}
    for key, kind in characterise.SCHEMA.items():
        kind, length = kind if isinstance(kind, tuple) else (kind, None)
        value = {int: 1, float: 1.0, str: "tt", list: [1.0] * (length or 3)}[kind]
        block, *rest = key.split(".")
        if rest:
            params.setdefault(block, {})[rest[0]] = value
        else:
            params[block] = value
    params["ring"]["bands"] = [{"band": band, "vctrl_v": [0.5, 1.0], "f_hz": [4e8, 6e8]} for band in range(16)]
    return params


def test_validate_accepts_complete_parameters():
    characterise.validate(_complete())


@pytest.mark.parametrize("name", ["params_tt.json", "params_ff.json"])
def test_committed_parameters_are_complete(name):
    params = json.loads((Path(__file__).parent / "cases" / name).read_text())
    characterise.validate(params)
    assert params["generated_by"].startswith("python -m rxlane.characterise")


@pytest.mark.parametrize("key, value, words", [
    ("clock_path.t_ap_s", None, "clock_path: clock_path.t_ap_s is missing"),
    ("delay.code_s", [1e-9] * 63, "delay: delay.code_s holds 63"),
    ("frontend.lim_gain", float("nan"), "frontend.lim_gain is not finite"),
    ("sampler.offset_v", "0", "sampler: sampler.offset_v is str"),
    ("gmlf.pole_hz", [1e8] * 3, "gmlf: gmlf.pole_hz holds 3"),
    ("gmlf.pole_hz", None, "gmlf: gmlf.pole_hz is missing"),
    ("gmlf.offset_v", 1e-3, "gmlf: gmlf.offset_v is float"),
])
def test_validate_names_the_block(key, value, words):
    params = _complete()
    block, name = key.split(".")
    if value is None:
        del params[block][name]
    else:
        params[block][name] = value
    with pytest.raises(characterise.CharacterisationError, match=words):
        characterise.validate(params)


def test_failed_block_is_named():
    def broken():
        raise ValueError("garbled table")

    with pytest.raises(characterise.CharacterisationError, match="^delay: ValueError: garbled table"):
        characterise._timed("delay", broken, ())


def test_garbled_log_names_the_block(tmp_path):
    log = tmp_path / "cm.log"
    log.write_text("cm_free_v = 1.2\ncm_pushed_v = oops\n")
    with pytest.raises(frontchar.BlockError, match="^common_mode:"):
        frontchar.read_echo(log, ("cm_free_v", "cm_pushed_v"), "common_mode")
    log.write_text("cm_free_v = 1.2\n")
    with pytest.raises(frontchar.BlockError, match="lacks cm_pushed_v"):
        frontchar.read_echo(log, ("cm_free_v", "cm_pushed_v"), "common_mode")
