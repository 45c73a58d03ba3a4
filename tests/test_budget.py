import json

import numpy as np
import pytest

from budget import params as parameters
from budget import pulse, report, stateye
from channel import channel

UI = 500e-12
CASES = parameters.ROOT / "tests" / "cases"


def rectangle(per_ui, cursors, lead=2):
    """A pulse that holds each cursor for exactly one UI, after lead UI of zeros."""
    return np.concatenate([np.zeros(lead * per_ui), np.repeat(cursors, per_ui), np.zeros(2 * per_ui)])


def eye_of(pulse_v, per_ui=32, **options):
    options.setdefault("span_ui", 3.0)
    options.setdefault("bins", 4097)
    return stateye.statistical_eye(pulse_v, per_ui, ui_s=UI, **options)


def test_clean_pulse_opens_full_main_cursor_and_one_ui():
    eye = eye_of(rectangle(32, [0.3]))
    assert abs(eye.lid_v.max() - 0.3) <= eye.grid.step
    assert abs(eye.height_v.max() - 0.6) <= 2 * eye.grid.step
    assert eye.width_ui == pytest.approx(1.0)


def test_post_cursor_closes_twice_its_size():
    clean = eye_of(rectangle(32, [0.3]))
    closed = eye_of(rectangle(32, [0.3, 0.05]))
    assert abs((clean.height_v.max() - closed.height_v.max()) - 2 * 0.05) <= 2 * closed.grid.step
    centre = closed.centre
    assert closed.main_v[centre] == pytest.approx(0.3)
    assert closed.isi_v[centre] == pytest.approx(0.05)


def test_noise_margin_is_q_sigmas():
    q = stateye.q_factor(1e-12)
    assert q == pytest.approx(7.034, abs=0.002)
    sigma = 0.01
    eye = eye_of(rectangle(32, [0.3]), noise_v=sigma)
    assert eye.lid_v.max() == pytest.approx(0.3 - q * sigma, abs=2 * eye.grid.step)

    # with the threshold at 0 V the error rate is the Gaussian tail at the main cursor
    expected = stateye.ndtr(-0.3 / sigma)
    assert eye.ber[eye.centre] == pytest.approx(expected, rel=0.05)


def test_bathtub_narrows_by_the_jitter_tails():
    """A rectangle's only error is a sample pushed past its edge, where half the bits are wrong."""
    per_ui = 256
    widths = []
    for jitter in (5e-12, 10e-12):
        eye = eye_of(rectangle(per_ui, [0.3], lead=3), per_ui=per_ui, jitter_s=jitter, bins=1025)
        expected = 1 - 2 * -stateye.ndtri(2e-12) * jitter / UI
        assert eye.width_ui == pytest.approx(expected, abs=2 / per_ui)
        widths.append(eye.width_ui)
    assert widths[1] < widths[0] - 0.1


def test_aggressor_adds_random_isi():
    per_ui = 32
    victim = rectangle(per_ui, [0.3])
    aggressor = rectangle(per_ui, [0.02, -0.01])
    eye = eye_of(victim, per_ui, aggressor=aggressor)
    assert eye.crosstalk_v[eye.centre] == pytest.approx(0.03)
    assert eye.height_v.max() == pytest.approx(2 * (0.3 - 0.03), abs=2 * eye.grid.step)


def test_ctle_transfer_pairs_zero_with_pole():
    frontend = {"ctle_gain": 0.9, "ctle_zeros_hz": [1e8], "ctle_poles_hz": [5e8, 5e9]}
    low, middle = pulse.ctle_transfer([1.0, 2e9], frontend)
    assert abs(low) == pytest.approx(0.9, rel=1e-6)
    expected = 0.9 * abs(1 + 20j) / abs(1 + 4j) / abs(1 + 0.4j)
    assert abs(middle) == pytest.approx(expected, rel=1e-9)


def test_equalised_pulse_keeps_area_times_dc_gain():
    frontend = {"ctle_gain": 0.8, "ctle_zeros_hz": [1e8], "ctle_poles_hz": [5e8, 5e9]}
    dt = UI / 32
    shape = rectangle(32, [1.0, 0.5, 0.2])
    out = pulse.equalised(shape, dt, frontend, oversample=4)
    assert np.sum(out) * dt / 4 == pytest.approx(0.8 * np.sum(shape) * dt, rel=1e-3)


def test_loaded_loss_of_a_matched_through_is_zero_db():
    dt = UI / 32
    t = np.arange(640) * dt
    ramp = 60e-12 / 0.8
    emf = np.clip(t / ramp, 0, 1) - np.clip((t - UI) / ramp, 0, 1)
    params = {"ui_s": UI, "channel": {"dt_s": dt, "thru_v": list(0.5 * emf)}}
    assert pulse.loaded_loss_db(params, 1e9)[0] == pytest.approx(0.0, abs=0.05)


def test_channel_loss_at_nyquist():
    sdd21, crosstalk = pulse.link_loss_db(np.array([1e9]))
    assert sdd21[0] == pytest.approx(channel.loss_db(np.array([1e9]))[0])
    assert abs(sdd21[0] - -15.0) <= 0.5
    assert crosstalk[0] < sdd21[0] - 10


@pytest.mark.parametrize("name, key", [
    ("params_garbled.json", "channel.dt_s"),
    ("params_missing_key.json", "channel.thru_v"),
])
def test_bad_params_name_the_key(name, key):
    with pytest.raises(parameters.BudgetError, match=key.replace(".", r"\.")):
        parameters.load(CASES / name)


def test_unreadable_params_fail(tmp_path, capsys):
    with pytest.raises(parameters.BudgetError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"format": 1, "corner": ')
    with pytest.raises(parameters.BudgetError, match="not JSON"):
        parameters.load(broken)
    assert report.main(["--params", str(broken), "--no-plots"]) == 2
    assert "not JSON" in capsys.readouterr().err


def test_committed_params_load():
    for corner in parameters.CORNERS:
        params = parameters.load(parameters.committed(corner))
        assert params["corner"] == corner
        json.dumps(params)


def test_table_names_its_parameters(capsys):
    assert report.main(["--params", str(parameters.committed("tt")), "--no-plots"]) == 0
    out = capsys.readouterr().out
    assert "tt: model estimate, parameters from tests/cases/params_tt.json" in out
    loss = float(out.split("SDD21 of the channel")[1].split()[0])
    assert abs(loss - -15.0) <= 0.5
    height = float(out.split("eye height at 1e-12")[1].split()[0])
    main_cursor = float(out.split("main cursor, one bit of +1")[1].split()[0])
    assert 0 < height < 2 * main_cursor
