import numpy as np
import pytest

from rxlane import pdchar, zc
from rxlane.spice import SimulationError

RING = 2e-9


def sawtooth(phase, zero=0.4, slope=0.5):
    """A detector curve rising through `zero` at `slope` V/UI and dropping half a UI away."""
    return slope * zc.wrap(np.asarray(phase) - zero)


def sweep(curve, direction, update, count=60, step=1 / 32, start=0.1):
    """Pulses of a sweep whose phase moves `step` UI a pulse, each moving C_S `update` of the way."""
    phase = (start + direction * step * np.arange(count)) % 1.0
    before, held = np.empty(count), np.empty(count)
    value = 0.0
    for index, point in enumerate(phase):
        before[index] = value
        value += update * (curve(point) - value)
        held[index] = value
    return {"phase": phase, "before": before, "held": held}


def test_detector_phase_against_ring_boundaries():
    rises = 1e-9 + RING * np.arange(6)
    crossings = rises[1] + np.array([0.3, 1.3, 2.7, 3.95]) * RING / 4
    assert pdchar.detector_phase(crossings, rises) == pytest.approx([0.3, 0.3, 0.7, 0.95], abs=1e-9)


def test_detector_phase_outside_the_ring_fails():
    rises = 1e-9 + RING * np.arange(3)
    with pytest.raises(ValueError):
        pdchar.detector_phase([0.5e-9], rises)
    with pytest.raises(ValueError):
        pdchar.detector_phase([1e-9], rises[:1])


def test_sweep_span_both_ways():
    phase = np.linspace(0.2, 1.6, 300) % 1.0
    assert pdchar.sweep_span(phase) == pytest.approx(1.4)
    assert pdchar.sweep_span(phase[::-1]) == pytest.approx(1.4)


def test_sweep_span_garbled_or_turning_fails():
    with pytest.raises(ValueError):
        pdchar.sweep_span([0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        pdchar.sweep_span([0.1, 0.2, np.nan, 0.4, 0.5])
    there_and_back = np.r_[np.linspace(0, 0.8, 20), np.linspace(0.8, 0, 20)] % 1.0
    with pytest.raises(ValueError, match="one way"):
        pdchar.sweep_span(there_and_back)


def test_interpolation_weights_wrap_the_period():
    rows = pdchar.interpolation([0.5 / 24, 0.25 / 24, 23.75 / 24], 24)
    assert rows[0, 0] == pytest.approx(1.0)
    assert (rows[1, 23], rows[1, 0]) == (pytest.approx(0.25), pytest.approx(0.75))
    assert (rows[2, 23], rows[2, 0]) == (pytest.approx(0.75), pytest.approx(0.25))
    assert rows.sum(axis=1) == pytest.approx(np.ones(3))


def test_combine_recovers_update_zero_and_slope():
    slow = sweep(sawtooth, 1, 0.3)
    fast = sweep(sawtooth, -1, 0.3)
    phase, value, update, misfit, difference = pdchar.combine(slow, fast, bins=24)
    assert update == pytest.approx(0.3, abs=0.03)
    zero, slope = zc.stable_zero(phase, value)
    assert zero == pytest.approx(0.4, abs=0.01)
    assert pdchar.slope_at(phase, value, zero) == pytest.approx(0.5, rel=0.05)


def test_held_values_alone_lag_both_ways():
    slow = sweep(sawtooth, 1, 0.3)
    fast = sweep(sawtooth, -1, 0.3)
    grid = (np.arange(24) + 0.5) / 24
    late = zc.stable_zero(grid, pdchar.settle_fit((slow,), 24, 1.0)[0])[0]
    early = zc.stable_zero(grid, pdchar.settle_fit((fast,), 24, 1.0)[0])[0]
    assert late > 0.45 and early < 0.35


def test_combine_short_sweep_fails():
    slow = sweep(sawtooth, 1, 0.3, count=20)
    fast = sweep(sawtooth, -1, 0.3)
    with pytest.raises(SimulationError, match="slow sweep"):
        pdchar.combine(slow, fast)


def test_restoring_range_unequal_sides_in_both_orders():
    phase = (np.arange(24) + 0.5) / 24
    value = np.where(zc.wrap(phase - 0.4) < 0, 0.16, 0.24) * zc.wrap(phase - 0.4)
    early, late = pdchar.restoring_range(phase, value)
    assert (early, late) == (pytest.approx(0.16 * 0.479, abs=0.005), pytest.approx(0.24 * 0.479, abs=0.005))
    mirror_early, mirror_late = pdchar.restoring_range(phase, -value[::-1])
    assert (mirror_early, mirror_late) == (pytest.approx(late), pytest.approx(early))
    shifted = pdchar.restoring_range(phase, value, offset=0.02)
    assert shifted == (pytest.approx(early - 0.02, abs=1e-9), pytest.approx(late + 0.02, abs=1e-9))


def test_restoring_range_without_a_single_stable_zero_fails():
    phase = (np.arange(24) + 0.5) / 24
    with pytest.raises(ValueError):
        pdchar.restoring_range(phase, 0.03 + 0.01 * np.sin(2 * np.pi * phase))
    with pytest.raises(ValueError):
        pdchar.restoring_range(phase, 0.05 * np.sin(4 * np.pi * phase))


def test_pair_in_order_skips_leading_events():
    early = 1e-9 * np.arange(1, 30) + 1e-10 * np.sin(np.arange(29))
    late = np.r_[0.2e-9, 0.7e-9, early + 0.95e-9]
    paired_early, paired_late = pdchar.pair_in_order(early, late)
    assert paired_late - paired_early == pytest.approx(np.full(29, 0.95e-9))


def test_pair_in_order_with_a_lost_event_fails():
    early = 1e-9 * np.arange(1, 30)
    late = np.delete(early + 0.4e-9, 12)
    with pytest.raises(ValueError, match="missing"):
        pdchar.pair_in_order(early, late)


def test_slope_at_needs_points_near_the_zero():
    phase = np.array([0.0, 0.3, 0.6])
    with pytest.raises(ValueError):
        pdchar.slope_at(phase, phase, 0.45, span=0.05)


def test_measure_with_a_missing_column_fails():
    data = {name: np.zeros(10) for name in ["time"] + pdchar.PROBES if name != "pulse"}
    with pytest.raises(SimulationError, match="pulse"):
        pdchar.measure(data, (0, 1e-9), 1.8)


def test_bit_times_slip_each_way():
    times, (start, stop) = pdchar.bit_times(1)
    slow = np.diff(times[pdchar.SETTLE_BITS:pdchar.SETTLE_BITS + 4])
    assert slow == pytest.approx(np.full(3, 500e-12 * (1 + pdchar.SLIP)))
    times, _ = pdchar.bit_times(-1)
    fast = np.diff(times[pdchar.SETTLE_BITS:pdchar.SETTLE_BITS + 4])
    assert fast == pytest.approx(np.full(3, 500e-12 * (1 - pdchar.SLIP)))
    assert stop - start == pytest.approx(pdchar.SLIP_BITS * 500e-12 * (1 + pdchar.SLIP))


def test_network_devices_from_a_small_detector(tmp_path):
    netlist = tmp_path / "pd.sp"
    netlist.write_text("\n".join([
        ".subckt pd f1p f1n g0 rd0 cs0 pdp pdn vss",
        "XS f1p g0 xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "XSN f1n g0 xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "XR xp pdp vss sky130_fd_pr__res_high_po w=1.41 l=8.6",
        "XRN xn pdn vss sky130_fd_pr__res_high_po w=1.41 l=8.6",
        "XK rp rd0 pdp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "XR1 xp rp vss sky130_fd_pr__res_high_po w=1.41 l=8.6",
        "XC pdp pdn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5",
        "Cw pdp vss 11f",
        ".ends pd",
    ]))
    names = sorted(found[0] for found in pdchar.network_devices(netlist))
    assert names == ["XC", "XK", "XR", "XR1", "XRN"]
    body = "\n".join(pdchar.network_body(pdchar.network_devices(netlist), 1.8, 0.45))
    assert "XS " not in body and "pdchar_rdcs" in body


def test_network_devices_without_the_sampling_nodes_fails(tmp_path):
    netlist = tmp_path / "pd.sp"
    netlist.write_text(".subckt pd pdp pdn vss\nXC pdp pdn sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends pd\n")
    with pytest.raises(SimulationError, match="xp"):
        pdchar.network_devices(netlist)
    empty = tmp_path / "empty.sp"
    empty.write_text("* no detector here\n")
    with pytest.raises(SimulationError, match="no subckt"):
        pdchar.network_devices(empty)


def locked(phase, output, drift=0.0, count=96):
    """Closed-loop output: S1 at 500 MHz, data crossing every UI at `phase` after each boundary, moving by
    `drift` over the run, and the detector output constant."""
    time = np.arange(0, (count + 4) * 500e-12, 5e-12)
    s1 = np.sin(2 * np.pi * 500e6 * time)
    boundaries = 500e-12 * np.arange(2, count + 2)
    crossings = boundaries + (phase + drift * np.linspace(0, 1, count)) * 500e-12
    dd = np.ones_like(time)
    for index, crossing in enumerate(crossings):
        dd[time >= crossing] = -1.0 if index % 2 == 0 else 1.0
    return {"time": time, "dd": dd, "s1": s1, "vpd": np.full_like(time, output)}


def test_lock_point_reads_phase_output_and_drift():
    found = pdchar.lock_point(locked(0.3, 0.004), 3e-9, 40e-9)
    assert found["phase"] == pytest.approx(0.3, abs=0.01)
    assert found["output_v"] == pytest.approx(0.004)
    assert found["drift_ui"] == pytest.approx(0.0, abs=0.01)
    moving = pdchar.lock_point(locked(0.3, 0.0, drift=0.1), 3e-9, 40e-9)
    assert moving["drift_ui"] == pytest.approx(0.04, abs=0.01)


def test_lock_point_short_run_fails():
    with pytest.raises(SimulationError, match="ends"):
        pdchar.lock_point(locked(0.3, 0.0), 3e-9, 80e-9)
    data = locked(0.3, 0.0)
    del data["vpd"]
    with pytest.raises(SimulationError, match="vpd"):
        pdchar.lock_point(data, 3e-9, 40e-9)


def test_place_moves_the_rising_side_through_the_lock_point():
    grid = (np.arange(24) + 0.5) / 24
    phase, value, shift = pdchar.place(grid, sawtooth(grid), 0.45, 0.01)
    assert shift == pytest.approx(0.03, abs=1e-9)
    assert np.all(np.diff(phase) > 0) and phase[0] >= 0 and phase[-1] < 1
    assert zc.stable_zero(phase, value)[0] == pytest.approx(0.43, abs=1e-9)
    across, _, shift = pdchar.place(grid, sawtooth(grid, zero=0.98), 0.02, 0.0)
    assert shift == pytest.approx(0.04, abs=1e-9)
    with pytest.raises(ValueError, match="never rises"):
        pdchar.place(grid, sawtooth(grid), 0.45, 0.5)


def test_closed_deck_drives_the_ring_from_the_detector():
    times, _ = pdchar.bit_times(0, count_settle=16, count_slip=0, count_tail=2)
    bits = np.tile([0, 1, 1, 0], 5)[:times.size]
    closed = pdchar.deck_body(1.8, 6, 0.86, 32, 3, 0, 0, bits, times, times[-1], ring_phase=1.0, closed=True)
    assert "Vctl " not in closed and "g0 g1 vfilt vbn" in closed
    assert "Glock vctrl 0 pdp pdn" in closed and "v(vlock)=0.86000" in closed
    held = pdchar.deck_body(1.8, 6, 0.86, 32, 3, 0, 0, bits, times, times[-1])
    assert "Vctl vset 0 0.86" in held and "g0 g1 vfilt vbn" in held and "Glock" not in held


def test_characterise_without_a_swept_zero_fails_with_the_curve(tmp_path, monkeypatch):
    def twice(phase):
        return 0.05 * np.sin(4 * np.pi * phase)

    common = {"start_phase": 0.3, "width_s": np.full(60, 2.6e-10), "t_pg_s": np.full(60, 5e-10),
              "delay_s": np.full(60, 9.6e-10), "ring_hz": 500e6, "common_mode_v": 0.45}
    sweeps = {1: sweep(twice, 1, 0.3) | common, -1: sweep(twice, -1, 0.3) | common}
    monkeypatch.setattr(pdchar, "run_sweep", lambda *args, **kwargs: sweeps[args[6]])
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("*\n")
    figures = {}
    with pytest.raises(SimulationError, match="swept detector curve"):
        pdchar.characterise(tmp_path / "header", tmp_path / "netlist", tmp_path, 1.8, 6, 0.86, figures=figures)
    assert len(figures["curve"]) == pdchar.BINS and "curve_error" in figures
