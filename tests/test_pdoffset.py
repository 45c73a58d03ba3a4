import numpy as np
import pytest

from rxlane import pdoffset
from rxlane.spice import SimulationError

UI = 500e-12
RATIO = 0.4
TARGETS = {0: 0.15, 1: 0.5, 2: 0.85}
PERIODS = pdoffset.WINDOW_PERIODS


def schedule_ui(stops=(3 * PERIODS + 2, 3 * PERIODS + 1, 3 * PERIODS + 1)):
    """Window ends in UI and their segments: the start-up, then each segment's stops, the first one
    longer than a pattern period and the rest a pattern period each."""
    ends, segment = [8.0], [0]
    for code, (count, first) in enumerate(zip(stops, (11, 10.5, 10.5))):
        ends += list(ends[-1] + first + 8 * np.arange(count))
        segment += [code] * count
    return ends, segment


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.17e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bench_files(folder, levels, gm_offset=0.002, phase_shift=0.0, ratio=RATIO, ring_edge=0.0, common_mode=0.45,
                schedule=None):
    """What the deck writes for a ring at 500 MHz, S1 rising at whole periods plus ring_edge UI.

    In each pattern period of a segment's last three averaging windows the data crosses at the
    pattern's four edges at the segment's target phase plus phase_shift, and the average of vpd comes
    `ratio` closer to the segment's level each window."""
    ends_ui, segment = schedule or schedule_ui()
    ends = np.array(ends_ui) * UI
    bounds = []
    edges = []
    vpd_steps = []
    for code in (0, 1, 2):
        last = max(index for index, item in enumerate(segment) if item == code)
        stops = ends[last - np.arange(3 * PERIODS, -1, -1)]
        target = TARGETS[code] + phase_shift
        for start in stops[:-1]:
            base = np.ceil(start / UI - 1e-9)
            edges += [(base + position + target + ring_edge) * UI for position in (0, 1, 3, 6)]
        these = stops[::PERIODS]
        for count, (start, stop) in enumerate(zip(these[:-1], these[1:])):
            vpd_steps.append((start, stop, levels[code] + 0.08 * ratio ** count))
        bounds += list(these)
    time = np.union1d(np.arange(0.0, ends[-1], UI / 50), np.r_[bounds, np.array(bounds) + 1e-15])
    s1 = np.sin(2 * np.pi * (time / (4 * UI) - ring_edge / 4))

    edges = np.sort(edges)
    high = np.where(np.arange(edges.size) % 2, -0.3, 0.3)
    knots = np.r_[0.0, np.ravel(np.column_stack([edges - 20e-12, edges + 20e-12]))]
    dd = np.interp(time, knots, np.r_[-0.3, np.ravel(np.column_stack([-high, high]))])

    # vpd: each window's average as a constant, and 0.2 V between the segments
    vpd = np.full_like(time, 0.2)
    for start, stop, value in vpd_steps:
        vpd[(time > start) & (time <= stop)] = value
    write_table(folder / "pdoffset_wave.txt", {"time": time, "dd": dd, "s1": s1, "vpd": vpd, "vcm": vpd * 0 + 0.45})
    write_table(folder / "pdoffset_schedule.txt", {
        "window": np.arange(len(segment)), "window_end_s": ends, "ui_s": np.full(len(segment), UI),
        "segment": segment, "target_ui": [TARGETS[code] for code in segment]})
    inputs = np.array([0.0, 0.02])
    write_table(folder / "pdoffset_gm.txt", {"point": [0, 1], "gm_input_v": inputs,
                                             "gm_current_a": -20e-6 * (inputs + gm_offset),
                                             "gm_cm_v": [0.45, 0.45], "pd_cm_v": [common_mode] * 2})


def test_settled_level_of_a_geometric_approach():
    for level, ratio in ((-0.11, 0.43), (0.125, 0.2), (0.004, 0.6)):
        averages = level + 0.08 * ratio ** np.arange(3)
        assert pdoffset.settled(averages) == pytest.approx(level, abs=1e-9)
        assert pdoffset.settled(2 * level - averages) == pytest.approx(level, abs=1e-9)
        assert pdoffset.settled(np.r_[0.5, averages]) == pytest.approx(level, abs=1e-9)


def test_settled_level_when_already_there():
    assert pdoffset.settled([0.0501, 0.0502, 0.0502]) == pytest.approx(0.0502)


def test_averages_that_do_not_settle_fail():
    with pytest.raises(ValueError):
        pdoffset.settled([0.0, 0.01, 0.0])
    with pytest.raises(ValueError):
        pdoffset.settled([0.0, 0.01, 0.0195])


def test_restoring_weaker_side_in_both_orders():
    assert pdoffset.restoring(-0.1, 0.12, 0.0) == pytest.approx((0.1, 0.12, 0.1))
    assert pdoffset.restoring(-0.12, 0.1, 0.0) == pytest.approx((0.12, 0.1, 0.1))
    assert pdoffset.restoring(-0.1, 0.1, 0.03) == pytest.approx((0.07, 0.13, 0.07))
    assert pdoffset.restoring(-0.1, 0.1, -0.03) == pytest.approx((0.13, 0.07, 0.07))


def test_restoring_side_pushed_past_zero_has_none():
    assert pdoffset.restoring(-0.02, 0.1, 0.05) == pytest.approx((0.0, 0.15, 0.0))


def test_gm_offset_and_its_sign():
    inputs = np.array([-0.01, 0.01])
    offset, gm = pdoffset.gm_offset(inputs, -20e-6 * (inputs - 0.003))
    assert (offset, gm) == (pytest.approx(-0.003), pytest.approx(20e-6))
    offset, gm = pdoffset.gm_offset(inputs, -10e-6 * (inputs + 0.002))
    assert (offset, gm) == (pytest.approx(0.002), pytest.approx(10e-6))
    with pytest.raises(ValueError):
        pdoffset.gm_offset(inputs, 20e-6 * (inputs - 0.003))
    with pytest.raises(ValueError):
        pdoffset.gm_offset([0.01], [1e-7])
    with pytest.raises(ValueError):
        pdoffset.gm_offset(inputs, [1e-7, 1e-7])


def test_window_averages_weigh_time():
    time = np.array([0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0])
    assert pdoffset.window_averages(time, time, [0.0, 1.0, 4.0]) == pytest.approx([0.5, 2.5])
    with pytest.raises(ValueError):
        pdoffset.window_averages(time, time, [0.0, 5.0])
    with pytest.raises(ValueError):
        pdoffset.window_averages(time, time, [0.0, 0.5])


def test_known_bench(tmp_path):
    bench_files(tmp_path, {0: -0.11, 1: 0.004, 2: 0.125}, gm_offset=0.002)
    figures, windows = pdoffset.analyse(tmp_path)
    assert figures["pd_offset_signed_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["gm_offset_signed_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["trough_mv"] == pytest.approx(-110.0, abs=1e-3)
    assert figures["peak_mv"] == pytest.approx(125.0, abs=1e-3)
    assert figures["restoring_early_mv"] == pytest.approx(108.0, abs=1e-3)
    assert figures["restoring_late_mv"] == pytest.approx(127.0, abs=1e-3)
    assert figures["restoring_weaker_mv"] == pytest.approx(108.0, abs=1e-3)
    assert figures["gm_ua_per_v"] == pytest.approx(20.0)
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=0.5)
    assert [phase for _, _, phase, _ in windows] == pytest.approx([0.15] * 3 + [0.5] * 3 + [0.85] * 3, abs=1e-3)


def test_known_bench_weaker_late(tmp_path):
    bench_files(tmp_path, {0: -0.13, 1: -0.006, 2: 0.09}, gm_offset=-0.003)
    figures, _ = pdoffset.analyse(tmp_path)
    assert figures["pd_offset_mv"] == pytest.approx(6.0, abs=1e-3)
    assert figures["restoring_early_mv"] == pytest.approx(133.0, abs=1e-3)
    assert figures["restoring_late_mv"] == pytest.approx(87.0, abs=1e-3)
    assert figures["restoring_weaker_mv"] == pytest.approx(87.0, abs=1e-3)


def test_phases_against_a_shifted_ring(tmp_path):
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12}, ring_edge=0.3)
    figures, windows = pdoffset.analyse(tmp_path)
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=0.5)


def test_data_off_its_target_fails(tmp_path):
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12}, phase_shift=0.05)
    with pytest.raises(ValueError, match="off its target"):
        pdoffset.analyse(tmp_path)


def test_segment_without_settling_time_fails(tmp_path):
    short = schedule_ui((3 * PERIODS + 2, 3 * PERIODS + 1, 3 * PERIODS))
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12}, schedule=short)
    with pytest.raises(ValueError, match="too short"):
        pdoffset.analyse(tmp_path)


def test_gm_copy_off_the_detector_common_mode_fails(tmp_path):
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12}, common_mode=0.52)
    with pytest.raises(ValueError, match="common mode"):
        pdoffset.analyse(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12})
    (tmp_path / "pdoffset_gm.txt").unlink()
    assert pdoffset.main([str(tmp_path)]) == 1
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12})
    text = (tmp_path / "pdoffset_schedule.txt").read_text().splitlines()
    (tmp_path / "pdoffset_schedule.txt").write_text("\n".join(text[:3] + ["1 2 x 4 5"] + text[4:]) + "\n")
    assert pdoffset.main([str(tmp_path)]) == 1
    bench_files(tmp_path, {0: -0.11, 1: 0.0, 2: 0.12})
    text = (tmp_path / "pdoffset_wave.txt").read_text().replace("vpd", "vout")
    (tmp_path / "pdoffset_wave.txt").write_text(text)
    with pytest.raises(SimulationError):
        pdoffset.analyse(tmp_path)
    assert pdoffset.main([str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    bench_files(tmp_path, {0: -0.11, 1: 0.004, 2: 0.125})
    assert pdoffset.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "restoring_weaker_mv = 108" in lines
