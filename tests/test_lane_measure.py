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
