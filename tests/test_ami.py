import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxlane import ami, driver, eye, lanedeck, prbs, training

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

UI = 500e-12
DT = UI / 32
# tt codes for params_tt.json: band 6 reaches 500 MHz near 0.86 V and code 24 samples the eye centre
CODES = {"band": 6, "delay_code": 24, "vctrl_v": 0.86, "vz_v": 0.86, "gm": 1, "rd": 1, "cs": 1}


@pytest.fixture(scope="module")
def library():
    build = subprocess.run(["make", "-C", str(ROOT / "model"), "-j2", "all", "ami"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return ami.LIBRARY


def params_with(tmp_path, **frontend):
    params = json.loads((CASES / "params_tt.json").read_text())
    params["frontend"].update(frontend)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path, params


def impulse(count=512):
    row = np.zeros(count)
    row[0] = 1 / DT
    return row


# AMI_Init

def test_flat_ctle_is_its_gain(library, tmp_path):
    path, _ = params_with(tmp_path, ctle_gain=2.0, ctle_zeros_hz=[1e9], ctle_poles_hz=[1e9])
    rows = [impulse(), 0.5 * np.roll(impulse(), 7)]
    _, out = ami.initialise(path, CODES, rows, library=library)
    assert np.allclose(out, 2.0 * np.array(rows), rtol=1e-12, atol=0)


def test_ctle_pole_keeps_area_and_decays(library, tmp_path):
    pole = 1e9
    # a zero far above the band, since the parameters ask for at least one
    path, _ = params_with(tmp_path, ctle_gain=1.5, ctle_zeros_hz=[1e15], ctle_poles_hz=[pole])
    _, out = ami.initialise(path, CODES, [impulse(4096)], library=library)
    assert out.sum() * DT == pytest.approx(1.5, rel=1e-3)
    tail = out[0, 200:210]
    assert np.allclose(tail[1:] / tail[:-1], np.exp(-2 * np.pi * pole * DT), rtol=1e-9)


# AMI_GetWave

def test_dc_through_limiter(library, tmp_path):
    path, params = params_with(tmp_path, ctle_gain=1.0, ctle_zeros_hz=[1e9], ctle_poles_hz=[1e9])
    gain, vsat = params["frontend"]["lim_gain"], params["frontend"]["lim_vsat_v"]
    for level in (0.02, -0.05):
        model, _ = ami.initialise(path, CODES, [impulse()], library=library)
        volts, _, _ = ami.get_wave(model, np.full(64 * 32, level))
        assert np.allclose(volts, vsat * np.tanh(gain * level / vsat), rtol=1e-9)


def test_clean_nrz_locks_and_samples_every_bit(library):
    bits = prbs.prbs7(400, 0x7F)
    edges = 1e-9 + UI * np.arange(bits.size)
    pulse = np.zeros(64)
    pulse[:32] = 0.25
    pads = ami.pad_wave(int(np.ceil((edges[-1] + 8 * UI) / UI)) * 32, DT, 0.8, [(pulse, bits, edges)])
    model, _ = ami.initialise(CASES / "params_tt.json", CODES, [impulse()], library=library)
    volts, instants, status = ami.get_wave(model, pads)
    assert "locked" in status
    assert np.median(np.diff(instants)) == pytest.approx(UI, rel=1e-3)
    sampled = (eye.sample(np.arange(pads.size) * DT, volts, instants) > 0).astype(np.uint8)
    found, sent, errors = ami.compared(instants, sampled, bits, 1e-9, UI, 100, 256)
    assert errors == 0
    assert np.array_equal(sampled[np.searchsorted(instants, found)], sent)


def test_calls_of_any_length_give_one_waveform(library):
    bits = prbs.prbs7(300, 0x7F)
    edges = driver.edge_times(bits.size, UI, 3e-12, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    params = json.loads((CASES / "params_tt.json").read_text())
    pads = ami.pad_wave(310 * 32, DT, 0.8, [(params["channel"]["thru_v"], bits, edges)])
    whole, _ = ami.initialise(CASES / "params_tt.json", CODES, [impulse()], library=library)
    parts, _ = ami.initialise(CASES / "params_tt.json", CODES, [impulse()], library=library)
    volts, _, _ = ami.get_wave(whole, pads)
    pieces, _, outputs = parts.getWave(pads, bits_per_call=7)
    assert len(outputs) == 45 and all("error" not in text for text in outputs)
    assert np.array_equal(pieces, volts)


def test_same_eye_as_rxmodel(library, tmp_path):
    """The library through pyibis-ami and rxmodel eye on the bench channel, same bits and edges."""
    total, settle, compare = 500, 200, 256
    bits = prbs.prbs7(total, 0x7F)
    aggressor = prbs.prbs15(total, 0x1ACE)
    edges = driver.edge_times(total, UI, 3e-12, lanedeck.JITTER_SEED, lanedeck.DRIVER_START)
    aggressor_edges = driver.edge_times(total, UI, 3e-12, lanedeck.AGGRESSOR_JITTER_SEED, lanedeck.AGGRESSOR_START)
    stop = lanedeck.DRIVER_START + (total + 24) * UI
    found, errors, run = ami.lane_eye(CASES / "params_tt.json", CODES, bits, edges, aggressor, aggressor_edges,
                                      settle, compare, lanedeck.DRIVER_START, stop, library=library)
    assert errors == 0
    assert run.impulse.shape[0] == 2

    (tmp_path / "bits.txt").write_text("\n".join(map(str, bits)) + "\n")
    (tmp_path / "edges.txt").write_text("\n".join(f"{edge:.6e}" for edge in edges) + "\n")
    command = [training.MODEL, "eye", CASES / "params_tt.json", "--band", CODES["band"], "--code",
               CODES["delay_code"], "--vctrl", CODES["vctrl_v"], "--gm", CODES["gm"], "--rd", CODES["rd"], "--cs", CODES["cs"], "--bits-file", tmp_path / "bits.txt", "--start", 1e-9,
               "--settle", settle, "--compare", compare, "--out", tmp_path / "eye.csv",
               "--edges-file", tmp_path / "edges.txt"]
    training.run(command, timeout=120)
    time, volts, instants, sent = training.read_model_eye(tmp_path / "eye.csv")
    model = eye.measure_eye(time, volts, instants, sent, UI)
    assert found.height == pytest.approx(model.height, rel=0.03)
    assert found.width == pytest.approx(model.width, rel=0.03)

    # The waveform on the model's own time axis (a 13 ps latency error would leave 130 mV) and the sampling
    # instants agree within what the aggressor's jitter, drawn otherwise in rxmodel, leaves.
    assert np.abs(np.interp(time, run.time, run.volts) - volts).max() < 0.02
    first = np.searchsorted(run.instants, instants[0] - UI / 2)
    assert np.abs(run.instants[first:first + instants.size] - instants).max() < 10e-12


def test_wave_of_part_of_a_ui_fails(library):
    model, _ = ami.initialise(CASES / "params_tt.json", CODES, [impulse()], library=library)
    with pytest.raises(ami.AmiError, match="whole number of UI"):
        ami.get_wave(model, np.zeros(40))
    volts, _, outputs = model.getWave(np.zeros(40), bits_per_call=2)
    assert np.all(np.isnan(volts))
    assert any("wave_size" in text for text in outputs)


# refused inputs

@pytest.mark.parametrize("case, key", [
    ("params_garbled.json", "channel.dt_s"),
    ("params_missing_key.json", "channel.thru_v"),
])
def test_bad_params_file_names_key(library, case, key):
    rows = [impulse()]
    with pytest.raises(ami.AmiError, match=key.replace(".", r"\.")):
        ami.initialise(CASES / case, CODES, rows, library=library)


def test_params_key_garbled_for_the_library(library, tmp_path):
    path, _ = params_with(tmp_path, lim_gain="six")
    with pytest.raises(ami.AmiError, match=r"AMI_Init: error: .*frontend\.lim_gain"):
        ami.initialise(path, CODES, [impulse()], library=library)


def test_missing_params_file(library, tmp_path):
    with pytest.raises(ami.AmiError, match="absent.json"):
        ami.initialise(tmp_path / "absent.json", CODES, [impulse()], library=library)


def test_missing_library(tmp_path):
    with pytest.raises(ami.AmiError, match="not built"):
        ami.initialise(CASES / "params_tt.json", CODES, [impulse()], library=tmp_path / "rx.so")


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("(Model_Specific", "(Model_Specific (", 1), "Expected"),
    (lambda text: text.replace("(Type Integer) (Range 8 0 15)", "(Type Integr) (Range 8 0 15)"), "band"),
    (lambda text: text.replace("(GetWave_Exists", "(GetWave_Exist"), "GetWave_Exists"),
])
def test_garbled_ami_file(library, tmp_path, edit, reason):
    text = ami.AMI_FILE.read_text()
    garbled = edit(text)
    assert garbled != text
    path = tmp_path / "rx.ami"
    path.write_text(garbled)
    with pytest.raises(ami.AmiError, match=reason):
        ami.initialise(CASES / "params_tt.json", CODES, [impulse()], library=library, ami_file=path)


def test_code_outside_the_ami_range(library):
    with pytest.raises(ami.AmiError, match="delay_code"):
        ami.initialise(CASES / "params_tt.json", dict(CODES, delay_code=64), [impulse()], library=library)


# pads and bit naming

def test_step_from_pulse():
    pulse = np.r_[np.full(32, 0.5), np.zeros(40)]
    assert np.allclose(ami.step_response(pulse), 0.5)
    assert np.allclose(ami.impulse_response(pulse, DT)[1:], 0)
    with pytest.raises(ami.AmiError):
        ami.step_response(np.zeros(10))


def test_pad_wave_levels_and_edge():
    # a channel of flat loss 0.5: the driver's ramped one-UI pulse at half its height
    grid = np.arange(96) * DT
    pulse = 0.5 * (np.clip(grid / ami.RAMP, 0, 1) - np.clip((grid - UI) / ami.RAMP, 0, 1))
    bits = np.array([0, 0, 1, 1])
    edges = UI * np.arange(4) + 100e-12
    wave = ami.pad_wave(256, DT, 0.8, [(pulse, bits, edges)])
    time = np.arange(256) * DT
    assert wave[0] == pytest.approx(0.0)
    assert wave[time < edges[0] - ami.RAMP / 2].max() == pytest.approx(0.0)
    assert wave[(time > edges[0] + ami.RAMP / 2) & (time < edges[2] - ami.RAMP / 2)] == pytest.approx(-0.4)
    assert wave[time > edges[2] + ami.RAMP / 2] == pytest.approx(0.4)
    rising = np.interp(0.0, wave[(time > edges[2] - UI / 4) & (time < edges[2] + UI / 4)],
                       time[(time > edges[2] - UI / 4) & (time < edges[2] + UI / 4)])
    assert rising == pytest.approx(edges[2], abs=1e-12)
    with pytest.raises(ami.AmiError):
        ami.pad_wave(256, DT, 0.8, [(pulse, np.array([0, 2]), edges[:2])])
    with pytest.raises(ami.AmiError):
        ami.pad_wave(256, DT, 0.8, [(pulse, bits, edges[:3])])


def test_bits_named_at_their_lag():
    bits = prbs.prbs7(300, 0x7F)
    lag = 17
    instants = 1e-9 + (np.arange(lag, 290) + 0.4) * UI
    sampled = bits[np.arange(instants.size)].copy()
    sampled[150] ^= 1
    found, sent, errors = ami.compared(instants, sampled, bits, 1e-9, UI, 100, 64)
    assert errors == 1
    assert np.array_equal(sent, bits[100:164])
    assert found[0] == pytest.approx(instants[100])
    with pytest.raises(ami.AmiError):
        ami.compared(instants[:50], sampled[:50], bits, 1e-9, UI, 100, 64)


# comparison with the transistors

def test_ami_figures_against_the_transistors():
    transistors = {"eye_height_mv": 100.0, "eye_width_ui": 0.5}
    above = eye.Eye(0.110, 0.55 * UI, 0.0, 10)
    below = eye.Eye(0.090, 0.40 * UI, 0.0, 10)
    found = lane.ami_figures(above, 0, transistors)
    assert found["ami_eye_height_mv"] == pytest.approx(110)
    assert found["ami_height_err_pct"] == pytest.approx(10)
    assert found["ami_width_err_pct"] == pytest.approx(10)
    found = lane.ami_figures(below, 0, transistors)
    assert found["ami_height_err_pct"] == pytest.approx(10)
    assert found["ami_width_err_pct"] == pytest.approx(20)
    # the transistors' figure is the reference: 100 against 110 is 9.1 %, not 10 %
    found = lane.ami_figures(eye.Eye(0.100, 0.5 * UI, 0.0, 10), 0, {"eye_height_mv": 110.0, "eye_width_ui": 0.5})
    assert found["ami_height_err_pct"] == pytest.approx(100 / 11)
    with pytest.raises(ValueError):
        lane.ami_figures(above, 0, {"eye_height_mv": -5.0, "eye_width_ui": 0.5})
