import math

import numpy as np
import pytest

from rxlane import zc
from rxlane.spice import SimulationError


def sawtooth(zero, slope=0.6, points=8):
    """A detector curve over one UI: rising through `zero`, dropping back half a UI away."""
    phase = np.arange(points) / points
    return phase, slope * zc.wrap(phase - zero)


def test_stable_zero_of_known_curve():
    phase, value = sawtooth(0.3)
    z, slope = zc.stable_zero(phase, value)
    assert z == pytest.approx(0.3, abs=1e-9)
    assert slope == pytest.approx(0.6, rel=1e-6)


def test_zero_count_and_slope_signs():
    found = zc.zeros(*sawtooth(0.3))
    assert len(found) == 2
    signs = sorted(math.copysign(1, s) for _, s in found)
    assert signs == [-1, 1]


def test_swapped_sign_has_no_stable_zero_at_the_crossing():
    phase, value = sawtooth(0.3)
    z, slope = zc.stable_zero(phase, -value)
    assert slope > 0
    assert abs(zc.wrap(z - 0.3)) == pytest.approx(0.5, abs=0.07)


def test_zero_across_the_period_boundary():
    z, _ = zc.stable_zero(*sawtooth(0.97))
    assert z == pytest.approx(0.97, abs=1e-9)


def test_shift_is_a_magnitude_in_both_orders():
    early, late = sawtooth(0.30), sawtooth(0.34)
    assert zc.zc_shift(early, late) == pytest.approx(0.04, abs=1e-9)
    assert zc.zc_shift(late, early) == pytest.approx(0.04, abs=1e-9)


def test_shift_wraps_around_the_ui():
    assert zc.zc_shift(sawtooth(0.98), sawtooth(0.02)) == pytest.approx(0.04, abs=1e-9)


def test_two_stable_zeros_raise():
    phase = np.arange(8) / 8
    value = np.sin(4 * math.pi * phase)
    with pytest.raises(ValueError):
        zc.stable_zero(phase, value)


def test_garbled_curve_raises():
    with pytest.raises(ValueError):
        zc.zeros([0.0, 0.5], [0.1, -0.1])
    with pytest.raises(ValueError):
        zc.zeros([0.0, 0.3, 0.6], [0.1, float("nan"), -0.1])
    with pytest.raises(ValueError):
        zc.zeros([0.0, 0.3, 0.3], [0.1, 0.0, -0.1])


def test_pulse_width_of_known_pulses():
    t = np.arange(0, 4e-9, 1e-12)
    x = np.where((t % 1e-9) < 250e-12, 0.0, 1.8)
    widths = zc.pulse_widths(t, x)
    assert np.median(widths) == pytest.approx(250e-12, abs=2e-12)


def test_missing_folder_fails(tmp_path):
    assert zc.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "pd_curve.txt").write_text("phase_ui density vpd ui_s\n0.0 0.25 abc 5e-10\n")
    (tmp_path / "pd_wave.txt").write_text("time v(pdp,pdn)\n0 0\n")
    with pytest.raises(SimulationError):
        zc.analyse(tmp_path)
    assert zc.main([str(tmp_path)]) != 0
