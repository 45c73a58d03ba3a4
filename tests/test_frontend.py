import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxlane.frontend import UI, best_eye, main
from rxlane.prbs import prbs7
from rxlane.spice import SimulationError

ROOT = Path(__file__).parent.parent
AMPLITUDE = 0.25
START = 3 * UI


def nrz(bits, edge=60e-12, shifts=None, step=2e-12):
    """+-AMPLITUDE NRZ, linear edges of `edge` centred on the boundaries, the first bit starting at 0."""
    time = np.arange(0, len(bits) * UI, step)
    levels = np.where(np.asarray(bits) == 1, AMPLITUDE, -AMPLITUDE)
    volts = np.full(time.shape, levels[0])
    for k in range(1, len(bits)):
        if levels[k] != levels[k - 1]:
            centre = k * UI + (0 if shifts is None else shifts[k])
            volts = volts + (levels[k] - levels[k - 1]) * np.clip((time - centre) / edge + 0.5, 0, 1)
    return time, volts


BITS = np.tile(prbs7(127), 3)[5:340]


def test_clean_eye_is_full_height_and_width():
    time, volts = nrz(BITS)
    height, width, phase, errors, bits = best_eye(time, volts, START)
    assert height == pytest.approx(2 * AMPLITUDE, abs=1e-6)
    assert width == pytest.approx(UI, abs=1e-12)
    assert errors == 0
    assert bits == int((time[-1] - START) / UI) - 1


def test_shifted_edges_narrow_the_width():
    # rising edges 40 ps late, falling edges on time: 40 ps of the UI is lost
    shifts = np.where(np.diff(np.append(0, BITS)) > 0, 40e-12, 0.0)
    time, volts = nrz(BITS, shifts=shifts)
    height, width, *_ = best_eye(time, volts, START)
    assert width == pytest.approx(UI - 40e-12, abs=0.5e-12)
    assert height == pytest.approx(2 * AMPLITUDE, abs=1e-6)


def test_scaled_waveform_scales_height():
    time, volts = nrz(BITS)
    assert best_eye(time, 0.5 * volts, START)[0] == pytest.approx(AMPLITUDE, abs=1e-6)


def test_wrong_pattern_shows_errors():
    # a PRBS7 pattern never matches the complement of itself at any lag
    time, volts = nrz(BITS)
    height, width, phase, errors, bits = best_eye(time, -volts, START)
    assert errors > 0
    assert height < 0


def test_short_waveform_raises():
    time, volts = nrz(BITS[:200])
    with pytest.raises(ValueError):
        best_eye(time, volts, START)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        main([str(tmp_path)])


def test_garbled_file_raises(tmp_path):
    (tmp_path / "lim.txt").write_text(" time vd\n 0 0.1\n 1e-12 nan\n")
    with pytest.raises(SimulationError):
        main([str(tmp_path)])


def test_module_exits_non_zero_without_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rxlane.frontend", str(tmp_path)], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
