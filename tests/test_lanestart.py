import numpy as np
import pytest

from rxlane import lanestart

UI = lanestart.UI


def detector_curve(zero, count=480, sign=1.0):
    phase = np.linspace(0, UI, count, endpoint=False)
    return phase, sign * np.sin(2 * np.pi * (phase - zero) / UI)


def test_wrap_folds_into_half_ui():
    assert lanestart.wrap(0.6 * UI) == pytest.approx(-0.4 * UI)
    assert lanestart.wrap(-0.6 * UI) == pytest.approx(0.4 * UI)
    assert lanestart.wrap(0.2 * UI) == pytest.approx(0.2 * UI)


def test_circular_mean_across_the_wrap():
    assert lanestart.wrap(lanestart.circular_mean([0.98 * UI, 0.02 * UI])) == pytest.approx(0, abs=1e-15)
    assert lanestart.circular_mean([0.2 * UI, 0.3 * UI]) == pytest.approx(0.25 * UI)
    with pytest.raises(ValueError):
        lanestart.circular_mean([])


@pytest.mark.parametrize("zero", [0.1, 0.37, 0.9])
def test_stable_zero_is_the_rising_crossing(zero):
    phase, value = detector_curve(zero * UI)
    found = lanestart.stable_zero(phase, value, 1)
    assert abs(lanestart.wrap(found - zero * UI)) < 0.01 * UI


def test_swapped_sign_moves_the_zero_by_half_a_ui():
    phase, value = detector_curve(0.2 * UI, sign=-1.0)
    found = lanestart.stable_zero(phase, value, 1)
    assert abs(lanestart.wrap(found - 0.7 * UI)) < 0.01 * UI


def test_order_of_the_points_does_not_matter():
    phase, value = detector_curve(0.3 * UI)
    forward = lanestart.stable_zero(phase, value, 1)
    backward = lanestart.stable_zero(phase[::-1], value[::-1], -1)
    assert forward == pytest.approx(backward)


def test_uncovered_phase_fails():
    phase, value = detector_curve(0.3 * UI)
    keep = phase < 0.5 * UI
    with pytest.raises(ValueError):
        lanestart.stable_zero(phase[keep], value[keep], 1)


def test_two_stable_zeros_fail():
    phase = np.linspace(0, UI, 480, endpoint=False)
    value = np.sin(4 * np.pi * phase / UI)
    with pytest.raises(ValueError):
        lanestart.stable_zero(phase, value, 1)


def test_noise_crossing_beside_the_stable_zero_is_passed_over():
    # a strong rising zero at 0.25 UI and a small wiggle through zero at 0.75 UI
    phase = np.linspace(0, UI, 480, endpoint=False)
    value = np.sin(2 * np.pi * (phase - 0.25 * UI) / UI)
    wiggle = np.abs(phase - 0.75 * UI) < 0.1 * UI
    value[wiggle] = 0.05 * np.sin(2 * np.pi * (phase[wiggle] - 0.75 * UI) / (0.1 * UI))
    found = lanestart.stable_zero(phase, value, 1)
    assert abs(lanestart.wrap(found - 0.25 * UI)) < 0.02 * UI
