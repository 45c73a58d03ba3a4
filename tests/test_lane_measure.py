import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
from rxlane import eye, training  # noqa: E402


def deserialiser_waveforms(bits, vdd=1.8, period=4e-9, step=50e-12):
    """clk250 and q0..q7 as the deserialiser drives them: words launched on clk250 falling."""
    words = np.asarray(bits).reshape(-1, 8)
    time = np.arange(0, (len(words) + 1) * period, step)
    phase = (time % period) / period
    data = {"time": time, "v(clk250)": np.where(phase < 0.5, vdd, 0.0)}
    word_index = np.clip(((time - period / 2) // period).astype(int), 0, len(words) - 1)
    for bit in range(8):
        data[f"v(q{bit})"] = vdd * words[word_index, bit]
    return data


def test_words_read_q0_first():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 64)
    data = deserialiser_waveforms(bits)
    received, edges = lane.received_bits(data, 1.8, 3e-9)
    assert np.array_equal(received[: bits.size], bits)
    assert np.allclose(np.diff(edges), 4e-9)


def test_rising_edges_only():
    time = np.linspace(0, 4, 9)
    volts = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0], dtype=float)
    assert np.allclose(eye.rising_edges(time, volts, 0.5), [0.75, 2.75])
    assert np.allclose(eye.rising_edges(time, -volts, -0.5), [1.75, 3.75])


def test_model_eye_file_read(tmp_path):
    path = tmp_path / "eye.csv"
    rows = ["# kind,time_s,value"]
    rows += [f"wave,{k * 15.625e-12:.9e},{0.4 * np.sin(k / 5):.6e}" for k in range(200)]
    rows += [f"sample,{(k + 1) * 500e-12:.9e},{k % 2}" for k in range(40)]
    path.write_text("\n".join(rows) + "\n")
    time, volts, instants, bits = training.read_model_eye(path)
    assert time.size == 200 and instants.size == 40
    assert list(bits[:4]) == [0, 1, 0, 1]
    assert np.isclose(instants[1] - instants[0], 500e-12)


@pytest.mark.parametrize("bad", ["wave,1e-9\n", "eye,1e-9,0.1\n", "wave,x,0.1\n"])
def test_model_eye_file_garbled(tmp_path, bad):
    path = tmp_path / "eye.csv"
    path.write_text("".join(f"wave,{k}e-12,0.1\n" for k in range(100)) + bad)
    with pytest.raises(training.ModelError):
        training.read_model_eye(path)


def test_model_eye_file_short(tmp_path):
    path = tmp_path / "eye.csv"
    path.write_text("wave,0,0.1\nsample,0,1\n")
    with pytest.raises(training.ModelError):
        training.read_model_eye(path)


def test_model_error_percent():
    assert lane.error_pct(900, 1000) == pytest.approx(10)
    assert lane.error_pct(1100, 1000) == pytest.approx(10)
    assert lane.error_pct(0.6, 0.8) == pytest.approx(25)
    with pytest.raises(ValueError):
        lane.error_pct(0.5, -0.1)


def test_transient_progress_every_step(capsys):
    report = lane.transient_progress(100e-9, step=20e-9)
    for simulated in (5e-9, 21e-9, 22e-9, 65e-9, 99e-9, 1e-6):
        report(simulated)
    assert capsys.readouterr().out.splitlines() == [
        "lane: transient at 20 ns of 100 ns",
        "lane: transient at 60 ns of 100 ns",
        "lane: transient at 80 ns of 100 ns",
        "lane: transient at 100 ns of 100 ns",
    ]


def ring_edges(periods, start=2.5e-9):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_phase_walk_of_a_slow_ring():
    # 100 ppm slow over 64 periods of a 256-bit window: 0.0256 UI, positive
    edges = ring_edges(np.full(100, 2000.2e-12))
    assert lane.phase_walk(edges, 3e-9, 3e-9 + 256 * lane.UI) == pytest.approx(0.0256, abs=1e-4)
    edges = ring_edges(np.full(100, 1999.8e-12))
    assert lane.phase_walk(edges, 3e-9, 3e-9 + 256 * lane.UI) == pytest.approx(-0.0256, abs=1e-4)


def test_phase_walk_needs_periods():
    with pytest.raises(ValueError):
        lane.phase_walk(ring_edges(np.full(10, 2e-9)), 100e-9, 228e-9)


def test_compare_waits_for_the_walk():
    # 120 periods 500 ppm slow, then exactly 2 ns: the window qualifies once few enough slow periods remain in it
    edges = ring_edges(np.r_[np.full(120, 2001e-12), np.full(300, 2000e-12)])
    arrival = 8e-9
    bits, walk = lane.compare_start(edges, arrival, 100, 1000)
    assert abs(walk) < lane.SETTLE_WALK_UI
    begin = arrival + bits * lane.UI
    assert walk == pytest.approx(lane.phase_walk(edges, begin, begin + 256 * lane.UI))
    before = begin - lane.UI
    assert abs(lane.phase_walk(edges, before, before + 256 * lane.UI)) >= lane.SETTLE_WALK_UI
    # it qualifies before the window has left the slow periods altogether
    assert begin < edges[120]


def test_compare_starts_no_earlier_than_asked():
    edges = ring_edges(np.full(600, 2000e-12))
    bits, walk = lane.compare_start(edges, 8e-9, 320, 330)
    assert bits == 320
    assert walk == pytest.approx(0, abs=1e-6)


def test_compare_takes_a_ring_within_the_walk():
    # 60 ppm slow walks 0.0154 UI over 256 bits
    edges = ring_edges(np.full(600, 2000.12e-12))
    bits, walk = lane.compare_start(edges, 8e-9, 320, 400)
    assert bits == 320
    assert walk == pytest.approx(0.01536, abs=1e-4)


@pytest.mark.parametrize("period", [2000.48e-12, 1999.52e-12])
def test_compare_never_settles(period):
    # 240 ppm either way walks 0.061 UI
    edges = ring_edges(np.full(600, period))
    bits, walk = lane.compare_start(edges, 8e-9, 320, 400)
    assert bits is None
    assert abs(walk) == pytest.approx(0.0614, abs=1e-4)


def test_compare_needs_room_in_the_deck():
    with pytest.raises(ValueError):
        lane.compare_start(ring_edges(np.full(600, 2e-9)), 8e-9, 320, 319)


def lane_waveforms(ring_period, stop=320e-9, step=10e-12, arrival=8e-9):
    """Pads, ring, detector, vctrl and supply of a lane whose ring runs at ring_period throughout."""
    time = np.arange(0, stop, step)
    data = {"time": time}
    swing = np.where(time >= arrival, 0.2 * np.sign(np.sin(2 * np.pi * time / 2e-9) + 0.1), 0.0)
    data["v(padp)"], data["v(padn)"] = 1.2 + swing / 2, 1.2 - swing / 2
    ring = 0.5 * np.sin(2 * np.pi * time / ring_period)
    data["v(xlane.s1p)"], data["v(xlane.s1n)"] = 1.2 + ring, 1.2 - ring
    data["v(xlane.pdp)"], data["v(xlane.pdn)"] = np.full(time.size, 0.52), np.full(time.size, 0.5)
    # 3 mV a microsecond of drift under 5 mV of ripple at the ring's frequency
    data["v(xlane.vctrl)"] = 0.8 + 3e3 * time + 2.5e-3 * np.sin(2 * np.pi * time / 2e-9)
    data["i(vdd)"] = np.full(time.size, -17e-3)
    data["v(xlane.dp)"] = data["v(xlane.dn)"] = np.zeros(time.size)
    return data


def test_loop_drift_over_the_window():
    data = lane_waveforms(2000.5e-12)
    ring = eye.rising_edges(data["time"], data["v(xlane.s1p)"] - data["v(xlane.s1n)"])
    start, stop = 168e-9, 296e-9
    found = lane.loop_drift(data, ring, start, stop)
    assert found["compare_detector_mv"] == pytest.approx(20, abs=0.01)
    # the ripple tilts the fit by 0.075 mV over 64 of its periods
    assert found["compare_vctrl_drift_mv"] == pytest.approx(3e3 * (stop - start) * 1e3, abs=0.1)
    assert found["compare_vctrl_from_handoff_mv"] == pytest.approx(3e3 * (start + stop) / 2 * 1e3, abs=0.05)
    # 0.5 ps a period over 64 periods is 32 ps, 0.064 UI
    assert found["compare_phase_walk_ui"] == pytest.approx(0.064, abs=1e-3)


def test_unsettled_lane_compares_no_bits(tmp_path):
    data = lane_waveforms(2000.48e-12)
    # the data's first correction reaches vctrl at 16 ns
    data["v(xlane.vctrl)"] = data["v(xlane.vctrl)"] + 2e-3 * (data["time"] > 16e-9)
    figures = lane.measure(tmp_path, data, 1.8, "ss", False, 600)
    assert figures["settled"] == 0
    assert figures["compare_phase_walk_ui"] == pytest.approx(0.0614, abs=1e-4)
    assert figures["handoff_error_ppm"] == pytest.approx(-240, abs=5)
    for name in ("compare_start_bits", "settle_ns") + lane.COMPARED:
        assert np.isnan(figures[name]), name


def test_handoff_error_until_vctrl_moves():
    # 250 ppm fast until vctrl steps 5 mV at 16 ns, much faster after
    time = np.arange(0, 40e-9, 5e-12)
    fast = 500e6 * (1 + 250e-6)
    phase = np.where(time < 16e-9, fast * time, fast * 16e-9 + 520e6 * (time - 16e-9))
    ring = np.sin(2 * np.pi * phase)
    vctrl = 0.8 + np.where(time < 16e-9, 0.3e-3 * np.sin(2 * np.pi * time / 2e-9), 5e-3)
    error, moved = lane.handoff_error(time, ring, vctrl, 8.5e-9)
    assert error == pytest.approx(250, abs=10)
    # the mean over a ring period has moved 1 mV a fifth of a period after the step
    assert 16e-9 < moved < 16.5e-9


def test_handoff_error_needs_the_loop_to_move():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(ValueError):
        lane.handoff_error(time, np.sin(2 * np.pi * 500e6 * time), np.full(time.size, 0.8), 8.5e-9)


def nrz_wave(bits, shift):
    """Sampler-input wave with crossings on the bit boundaries, and instants `shift` UI after each bit's centre."""
    ui = lane.UI
    centres = (np.arange(bits.size) + 0.5) * ui
    time = np.arange(0, bits.size * ui, ui / 32)
    volts = np.interp(time, centres, np.where(bits, 0.4, -0.4))
    return time, volts, centres[2:-2] + shift * ui


def test_sampling_point_gap():
    bits = np.random.default_rng(5).integers(0, 2, 300)
    time, volts, instants = nrz_wave(bits, -0.05)
    model = eye.measure_eye(time, volts, instants, bits[2:-2], lane.UI)
    transistors = {"eye_height_mv": 700.0, "eye_width_ui": 0.9, "sample_offset_ui": -0.12}
    found = lane.model_figures(model, (time, volts, instants), transistors)
    assert found["model_sample_offset_ui"] == pytest.approx(-0.05, abs=1e-3)
    assert found["sample_offset_gap_ui"] == pytest.approx(0.07, abs=1e-3)
    transistors["sample_offset_ui"] = 0.02
    found = lane.model_figures(model, (time, volts, instants), transistors)
    assert found["sample_offset_gap_ui"] == pytest.approx(0.07, abs=1e-3)


def test_compared_figures_all_withheld():
    model = eye.Eye(0.7, 0.9 * lane.UI, 0.0, 100)
    bits = np.random.default_rng(6).integers(0, 2, 100)
    time, volts, instants = nrz_wave(bits, 0.0)
    transistors = {"eye_height_mv": 700.0, "eye_width_ui": 0.9, "sample_offset_ui": 0.0}
    produced = set(lane.model_figures(model, (time, volts, instants), transistors))
    produced |= set(lane.ami_figures(model, 0, transistors))
    assert produced <= set(lane.COMPARED_MODEL)


def test_sampling_instants_add_the_aperture():
    time = np.arange(0, 20e-9, 5e-12)
    data = {"time": time}
    for phase in (1, 3, 5, 7):
        data[f"v(xlane.ck{phase})"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * (time - phase * 0.25e-9) / 2e-9))
    edges = lane.sampling_instants(data, 1.8, 4e-9, 16e-9)
    late = lane.sampling_instants(data, 1.8, 4e-9, 16e-9, aperture=30e-12)
    assert edges.size == late.size > 0
    assert np.allclose(late - edges, 30e-12)
