import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clockpath  # noqa: E402


def test_median_delay_of_known_edges():
    starts = np.arange(10) * 2e-9
    delay, each = clockpath.median_delay(starts, starts + 300e-12, 1e-9)
    assert delay == pytest.approx(300e-12, abs=1e-15)
    assert each.size == 10


def test_median_delay_takes_the_first_end_after_each_start():
    starts = np.arange(10) * 2e-9
    ends = np.sort(np.r_[starts + 300e-12, starts + 700e-12])
    assert clockpath.median_delay(starts, ends, 1e-9)[0] == pytest.approx(300e-12, abs=1e-15)
    assert clockpath.median_delay(starts + 400e-12, ends, 1e-9)[0] == pytest.approx(300e-12, abs=1e-15)


def test_median_delay_without_pairs_fails():
    with pytest.raises(ValueError):
        clockpath.median_delay(np.arange(10) * 2e-9, np.array([5e-9]), 1e-9)


def test_measure_without_a_probe_fails():
    t = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(KeyError):
        clockpath.measure({"time": t, "s1": np.sin(2 * np.pi * 5e8 * t)}, "", 1.8)
