import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
from rxlane import eye  # noqa: E402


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
