import json

import numpy as np
import pytest

from rxlane import drift, training

UI = 500e-12


def params_with(tmp_path=None, **changes):
    params = json.loads(open("tests/cases/params_tt.json").read())
    params["delay"]["code_s"] = [600e-12 + 10e-12 * code for code in range(64)]
    params["pd"].update(t_pg_s=500e-12, width_s=250e-12, curve_code=32)
    params["clock_path"].update(t_tap_s=400e-12, t_ckbuf_s=300e-12, t_ap_s=20e-12)
    for key, value in changes.items():
        block, name = key.split("__")
        params[block][name] = value
    return params


def test_wrap():
    assert drift.wrap(0.6) == pytest.approx(-0.4)
    assert drift.wrap(-0.6) == pytest.approx(0.4)
    assert drift.wrap(0.5) == pytest.approx(0.5)
    assert drift.wrap(2.3) == pytest.approx(0.3)


def test_drift_sign_and_wrap():
    assert drift.drift(0.1, 0.3) == pytest.approx(0.2)
    assert drift.drift(0.3, 0.1) == pytest.approx(-0.2)
    assert drift.drift(0.45, -0.45) == pytest.approx(0.1)


def test_terms_known_sum():
    params = params_with()
    # data path at code 32: 920 + 500 + 125 - 400 = 1145 ps = 2.29 UI, so a curve with no rest has its zero at 0.71
    found = drift.terms(params, 32, 0.71)
    assert found["delay"] == pytest.approx(1.84)
    assert found["t_tap"] == pytest.approx(-0.8)
    assert found["half_width"] == pytest.approx(0.25)
    assert found["curve"] == pytest.approx(0.0, abs=1e-9)
    # 1145 + 300 + 20 = 1465 ps = 2.93 UI, so the samplers sit 0.07 UI early
    assert found["offset"] == pytest.approx(-0.07)
    # a later code moves the samplers late; a later zero moves them early
    assert drift.terms(params, 42, 0.71)["offset"] == pytest.approx(0.13)
    assert drift.terms(params, 32, 0.76)["offset"] == pytest.approx(-0.12)
    with pytest.raises(drift.DriftError):
        drift.terms(params, 64, 0.71)


def test_term_figures_give_each_gm_field_its_offset():
    figures = drift.term_figures(params_with(gmlf__offset_v=[4e-3, 3e-3, 2e-3, 1e-3]))
    assert figures["t_pg_ps"] == pytest.approx(500)
    assert [figures[f"gm{field}_offset_mv"] for field in range(4)] == pytest.approx([4, 3, 2, 1])


def test_worst_both_orders():
    cover = drift.Cover(3, 0.9, True, True)

    def case(run_ui):
        return drift.Case("tt", "cold_low", "hot_low", 3, 30, cover, 0.0, run_ui, {})

    small, large, skipped = case(0.05), case(-0.12), case(None)
    assert drift.worst([small, large, skipped]) is large
    assert drift.worst([skipped, large, small]) is large
    assert drift.worst([case(0.08), case(-0.03)]).drift_ui == pytest.approx(0.08)
    assert drift.worst([case(-0.03), case(0.08)]).drift_ui == pytest.approx(0.08)
    with pytest.raises(drift.DriftError):
        drift.worst([skipped])


def band_params(rates):
    params = params_with()
    points = [0.54, 0.78, 1.02, 1.26]
    params["ring"]["bands"] = [{"band": band, "vctrl_v": points, "f_hz": rates} for band in range(16)]
    params["gmlf"].update(vctrl_min_v=0.2, vctrl_max_v=1.6)
    return params


def test_ring_cover():
    # 200 MHz/V through 400 MHz at 0.54 V
    rates = [400e6 + 200e6 * (v - 0.54) for v in (0.54, 0.78, 1.02, 1.26)]
    params = band_params(rates)
    inside = drift.ring_cover(params, 5)
    assert inside.vctrl_v == pytest.approx(1.04, abs=1e-4)
    assert inside.inside and inside.on_rail
    # past the points on the end slope: 500 MHz at 1.04 V, so 580 MHz at 1.44 V
    beyond = drift.ring_cover(params, 5, target=580e6)
    assert beyond.vctrl_v == pytest.approx(1.44, abs=1e-3)
    assert not beyond.inside and beyond.on_rail
    below = drift.ring_cover(params, 5, target=360e6)
    assert below.vctrl_v == pytest.approx(0.34, abs=1e-3)
    off = drift.ring_cover(params, 5, target=700e6)
    assert not off.on_rail


def test_ring_cover_bad_table():
    params = band_params([400e6, 450e6, 440e6, 500e6])
    with pytest.raises(drift.DriftError):
        drift.ring_cover(params, 5)
    params = band_params([400e6, 450e6, 480e6, 520e6])
    params["ring"]["bands"] = params["ring"]["bands"][:15]
    with pytest.raises(drift.DriftError):
        drift.ring_cover(params, 15)


def test_load(tmp_path):
    assert drift.load("tests/cases/params_ss.json")["corner"] == "ss"
    with pytest.raises(drift.DriftError):
        drift.load(tmp_path / "none.json")
    with pytest.raises(drift.DriftError, match="dt_s"):
        drift.load("tests/cases/params_garbled.json")
    with pytest.raises(drift.DriftError):
        drift.load("tests/cases/params_missing_key.json")
    (tmp_path / "cut.json").write_text(open("tests/cases/params_tt.json").read()[:5000])
    with pytest.raises(drift.DriftError):
        drift.load(tmp_path / "cut.json")


def eye_file(path, late_ui):
    """PRBS-like bits with 60 ps edges crossing on the UI boundaries, sampled late_ui after the eye centre."""
    bits = np.array([int(b) for b in "0110100111010001101100101110" * 4])
    time = np.arange(bits.size * 32) * UI / 32
    level = np.where(bits[(time // UI).astype(int)] > 0, 0.2, -0.2)
    volts = np.convolve(level, np.ones(4) / 4, mode="same")
    instants = (np.arange(2, bits.size - 2) + 0.5 + late_ui) * UI
    lines = ["# kind,time_s,value"]
    lines += [f"wave,{t:.9e},{v:.6e}" for t, v in zip(time, volts)]
    lines += [f"sample,{t:.9e},{bits[int(t // UI)]}" for t in instants]
    path.write_text("\n".join(lines) + "\n")


def test_eye_offset_known(tmp_path):
    eye_file(tmp_path / "late.csv", 0.1)
    assert drift.eye_offset(tmp_path / "late.csv")[0] == pytest.approx(0.1, abs=0.02)
    eye_file(tmp_path / "early.csv", -0.2)
    assert drift.eye_offset(tmp_path / "early.csv")[0] == pytest.approx(-0.2, abs=0.02)


def test_eye_file_garbled(tmp_path):
    eye_file(tmp_path / "eye.csv", 0.0)
    text = (tmp_path / "eye.csv").read_text()
    (tmp_path / "bad.csv").write_text(text.replace("wave,", "wave,x", 1))
    with pytest.raises(drift.DriftError):
        drift.eye_offset(tmp_path / "bad.csv")
    (tmp_path / "kind.csv").write_text(text + "edge,1e-9,0\n")
    with pytest.raises(drift.DriftError):
        drift.eye_offset(tmp_path / "kind.csv")
    (tmp_path / "short.csv").write_text("\n".join(text.splitlines()[:40]))
    with pytest.raises(drift.DriftError):
        drift.eye_offset(tmp_path / "short.csv")
    with pytest.raises(drift.DriftError):
        drift.eye_offset(tmp_path / "none.csv")


def test_model_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "MODEL", tmp_path / "rxmodel")
    codes = {"band": 3, "delay_code": 30, "gm": 2, "rd": 1, "cs": 1}
    with pytest.raises(training.ModelError, match="not built"):
        drift.model_offset("tests/cases/params_tt.json", codes, 0.9, tmp_path / "run")


def test_with_delay_moves_curve():
    params = params_with()
    params["pd"]["curve_phase_ui"] = [0.1, 0.3, 0.5, 0.7, 0.9]
    params["pd"]["curve_v"] = [1.0, 2.0, 3.0, 4.0, 5.0]
    # 50 ps later at code 32 moves the curve 0.1 UI earlier
    later = [delay + 50e-12 for delay in params["delay"]["code_s"]]
    moved = drift.with_delay(params, later)
    assert moved["pd"]["curve_phase_ui"] == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8], abs=1e-12)
    assert moved["pd"]["curve_v"] == [1.0, 2.0, 3.0, 4.0, 5.0]
    assert moved["delay"]["code_s"][0] == pytest.approx(650e-12)
    assert params["delay"]["code_s"][0] == pytest.approx(600e-12)
    # 150 ps earlier wraps the first points to the end
    earlier = [delay - 150e-12 for delay in params["delay"]["code_s"]]
    moved = drift.with_delay(params, earlier)
    assert moved["pd"]["curve_phase_ui"] == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8], abs=1e-12)
    assert moved["pd"]["curve_v"] == [4.0, 5.0, 1.0, 2.0, 3.0]


def test_with_delay_bad_table():
    params = params_with()
    with pytest.raises(drift.DriftError):
        drift.with_delay(params, [500e-12] * 63)
    with pytest.raises(drift.DriftError):
        drift.with_delay(params, [500e-12] * 63 + [float("nan")])
