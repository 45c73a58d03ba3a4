import numpy as np
import pytest

from rxlane.eye import crossing_times, eye_height, eye_width, measure_eye, phase_error, plot_eye

UI = 500e-12
AMPLITUDE = 0.2


def trapezoid(bits, edge, shifts=None, step=1e-12):
    """NRZ of +-AMPLITUDE with linear edges of `edge` (0-100 %) centred on the bit boundaries."""
    bits = np.asarray(bits)
    time = np.arange(0, (len(bits) + 1) * UI, step)
    levels = np.where(bits == 1, AMPLITUDE, -AMPLITUDE)
    volts = np.full(time.shape, levels[0])
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        centre = k * UI + (0 if shifts is None else shifts[k])
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        volts = volts + (levels[k] - levels[k - 1]) * ramp
    return time, volts


BITS = np.array([1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0])
CENTRES = (np.arange(1, len(BITS) - 1) + 0.5) * UI
EXPECTED = BITS[1:-1]


def test_square_eye_height_and_width():
    time, volts = trapezoid(BITS, edge=1e-12)
    assert eye_height(time, volts, CENTRES, EXPECTED) == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    width, centre = eye_width(time, volts, CENTRES, UI)
    assert width == pytest.approx(UI, abs=1e-13)


def test_trapezoid_sampled_on_its_edges():
    # edges of 0.4 UI sampled 0.1 UI after the boundary reach +-AMPLITUDE/2
    time, volts = trapezoid(BITS, edge=0.4 * UI)
    instants = CENTRES - 0.4 * UI
    assert eye_height(time, volts, instants, EXPECTED) == pytest.approx(AMPLITUDE, abs=1e-6)
    assert eye_height(time, volts, CENTRES, EXPECTED) == pytest.approx(2 * AMPLITUDE, abs=1e-6)


def test_width_and_centre_with_shifted_edges():
    # boundaries alternately 30 ps late and 20 ps early: width UI - 50 ps, centre 5 ps late
    shifts = np.where(np.arange(len(BITS)) % 2 == 0, 30e-12, -20e-12)
    time, volts = trapezoid(BITS, edge=60e-12, shifts=shifts)
    width, centre = eye_width(time, volts, CENTRES, UI)
    assert width == pytest.approx(UI - 50e-12, abs=0.1e-12)
    assert centre == pytest.approx(5e-12, abs=0.1e-12)

    # the centre sign follows the sampling instant
    width, centre = eye_width(time, volts, CENTRES + 100e-12, UI)
    assert width == pytest.approx(UI - 50e-12, abs=0.1e-12)
    assert centre == pytest.approx(-95e-12, abs=0.1e-12)


def test_centre_folds_around_half_a_ui():
    time, volts = trapezoid(BITS, edge=1e-12)
    width, centre = eye_width(time, volts, CENTRES - 0.45 * UI, UI)
    assert width == pytest.approx(UI, abs=1e-13)
    assert centre == pytest.approx(0.45 * UI, abs=1e-13)


def test_crossing_times_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([-1.0, 3.0, 1.0, -1.0])
    assert np.allclose(crossing_times(time, volts), [0.25, 2.5])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_one_and_zero_in_both_orders(reverse):
    time, volts = trapezoid(BITS, edge=1e-12)
    weak_one, weak_zero = 3, 12
    assert EXPECTED[weak_one] == 1 and EXPECTED[weak_zero] == 0
    instants = CENTRES.copy()
    for index, level in ((weak_one, 0.06), (weak_zero, -0.11)):
        volts = np.where(np.abs(time - instants[index]) < 0.2 * UI, level, volts)
    bits = EXPECTED
    if reverse:
        time, volts = time[-1] - time[::-1], volts[::-1]
        instants, bits = time[-1] - instants[::-1], bits[::-1]
    assert eye_height(time, volts, instants, bits) == pytest.approx(0.06 - (-0.11), abs=1e-9)


def test_closed_eye_is_negative():
    time, volts = trapezoid(BITS, edge=1e-12)
    index = int(np.flatnonzero(EXPECTED == 1)[0])
    volts = np.where(np.abs(time - CENTRES[index]) < 0.1 * UI, -0.05, volts)
    assert eye_height(time, volts, CENTRES, EXPECTED) == pytest.approx(-0.05 - (-AMPLITUDE), abs=1e-9)


def test_measure_eye_and_plot(tmp_path):
    time, volts = trapezoid(BITS, edge=60e-12)
    eye = measure_eye(time, volts, CENTRES, EXPECTED, UI)
    assert eye.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert eye.width == pytest.approx(UI, abs=0.1e-12)
    assert eye.crossings == 10
    path = tmp_path / "eye.png"
    plot_eye(path, time, volts, CENTRES, UI, title="test")
    assert path.stat().st_size > 1000


def garbled_cases():
    time, volts = trapezoid(BITS, edge=60e-12)
    flat = np.full(time.shape, 0.1)
    backwards = time.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    holed = volts.copy()
    holed[50] = np.nan
    return [
        (np.array([]), np.array([]), CENTRES, EXPECTED, UI),
        (time, volts[:-1], CENTRES, EXPECTED, UI),
        (backwards, volts, CENTRES, EXPECTED, UI),
        (time, holed, CENTRES, EXPECTED, UI),
        (time, volts, CENTRES, EXPECTED[:-1], UI),
        (time, volts, CENTRES, np.where(EXPECTED == 1, 2, 0), UI),
        (time, volts, CENTRES + 5 * UI, EXPECTED, UI),
        (time, volts, CENTRES, EXPECTED, 500.0),
        (time, volts, CENTRES, np.ones_like(EXPECTED), UI),
        (time, flat, CENTRES, EXPECTED, UI),
    ]


@pytest.mark.parametrize("case", range(10))
def test_garbled_input_raises(case):
    time, volts, instants, bits, ui = garbled_cases()[case]
    with pytest.raises(ValueError):
        measure_eye(time, volts, instants, bits, ui)


def test_phase_error_is_the_mean_over_the_compared_bits():
    # crossings at whole UI, each sampling instant d after the centre of its bit
    time = np.linspace(0, 40 * UI, 40 * 200 + 1)
    volts = AMPLITUDE * np.sin(np.pi * time / UI)
    late = np.random.default_rng(5).uniform(0.01, 0.08, 30) * UI
    late[-1] = 0.2 * UI
    instants = (np.arange(2, 32) + 0.5) * UI + late
    assert phase_error(time, volts, instants, UI) == pytest.approx(np.mean(late) / UI, abs=1e-4)
    early = (np.arange(2, 32) + 0.5) * UI - 0.05 * UI
    assert phase_error(time, volts, early, UI) == pytest.approx(-0.05, abs=1e-4)


def test_phase_error_needs_a_crossing():
    time = np.linspace(0, 10 * UI, 1001)
    with pytest.raises(ValueError):
        phase_error(time, np.full(time.shape, AMPLITUDE), (np.arange(2, 8) + 0.5) * UI, UI)
