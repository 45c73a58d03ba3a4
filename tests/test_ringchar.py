from pathlib import Path

import numpy as np
import pytest

from rxlane import ringchar, spice

CASES = Path(__file__).parent / "cases"


def sine(rate, start=0.0, stop=40e-9, points=7919):
    # uneven time steps, as a simulator writes them
    time = np.sort(np.random.default_rng(3).uniform(start, stop, points))
    return time, 0.8 * np.sin(2 * np.pi * rate * time + 0.3)


def test_frequency_of_sine():
    time, signal = sine(437e6)
    assert ringchar.frequency(time, signal, 10e-9, 15e-9) == pytest.approx(437e6, rel=2e-4)


def test_frequency_uses_only_its_window():
    time = np.linspace(0, 40e-9, 20001)
    signal = np.where(time < 20e-9, np.sin(2 * np.pi * 300e6 * time), np.sin(2 * np.pi * 600e6 * time))
    assert ringchar.frequency(time, signal, 25e-9, 30e-9) == pytest.approx(600e6, rel=1e-3)
    assert ringchar.frequency(time, signal, 5e-9, 15e-9) == pytest.approx(300e6, rel=1e-3)


def test_frequency_needs_crossings():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        ringchar.frequency(time, 0.1 + 0 * time, 0, 10e-9)
    with pytest.raises(ValueError):
        ringchar.frequency(time, np.full_like(time, np.nan), 0, 10e-9)


def known_table():
    # f = 600 MHz - 45 MHz a band + 200 MHz/V about 0.9 V; 500 MHz at 0.85 V in band 2, 1.075 V in band 3
    return [(band, vctrl, 600e6 - 45e6 * band + 200e6 * (vctrl - 0.9))
            for band in range(4) for vctrl in (0.5, 0.7, 0.9, 1.1, 1.3)]


def test_pick_known_table():
    band, vctrl = ringchar.pick(known_table())
    assert band == 2
    assert vctrl == pytest.approx(0.85, abs=1e-6)


def test_pick_reversed_table():
    band, vctrl = ringchar.pick(list(reversed(known_table())))
    assert band == 2
    assert vctrl == pytest.approx(0.85, abs=1e-6)


def test_pick_no_band_raises():
    with pytest.raises(ValueError):
        ringchar.pick(known_table(), f=900e6)


def test_table_falling_with_vctrl_raises():
    table = [(0, 0.5, 500e6), (0, 0.9, 450e6)]
    with pytest.raises(ValueError):
        ringchar.pick(table)


def test_staircase_sets_band_bits():
    steps = ringchar.schedule(bands=range(16), levels=(0.3, 0.7))
    body = ringchar.deck_body(steps)
    line = next(text for text in body.splitlines() if text.startswith("Vb2 "))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    times = np.array([float(item) for item in values[0::2]])
    levels = np.array([1.0 if item == "{vdd}" else 0.0 for item in values[1::2]])
    for step in steps:
        middle = 0.5 * sum(step.window)
        assert np.interp(middle, times, levels) == (step.band >> 2 & 1)


def fake_output(steps, rate=500e6):
    time = np.linspace(0, steps[-1].stop, 200001)
    return {"time": time, "sdiff": np.sin(2 * np.pi * rate * time), "vc": np.full_like(time, 0.9)}


def test_measure_reads_every_step():
    steps = ringchar.schedule(bands=range(2), levels=(0.3, 0.7))
    rows = ringchar.measure(fake_output(steps), steps)
    assert [row[0] for row in rows] == [0, 1, 1, 0]
    assert all(row[2] == pytest.approx(500e6, rel=1e-3) for row in rows)


def test_measure_garbled_output_raises():
    steps = ringchar.schedule(bands=range(2), levels=(0.3, 0.7))
    data = fake_output(steps)
    short = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(spice.SimulationError):
        ringchar.measure(short, steps)
    with pytest.raises(spice.SimulationError):
        ringchar.measure({"time": data["time"], "vc": data["vc"]}, steps)
    flat = dict(data, sdiff=np.zeros_like(data["time"]) + 0.2)
    with pytest.raises(spice.SimulationError):
        ringchar.measure(flat, steps)


def test_missing_inputs_raise(tmp_path):
    with pytest.raises(spice.SimulationError):
        ringchar.characterise(tmp_path / "none.spice", tmp_path / "none.sp", tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        ringchar.read_table(tmp_path / "none.csv")
    garbled = tmp_path / "table.csv"
    garbled.write_text("band,vctrl,f_hz\n0,0.5,abc\n")
    with pytest.raises(ValueError):
        ringchar.read_table(garbled)


def test_frequency_at_follows_curvature():
    # a cubic in vctrl is reproduced exactly from four points; a straight line between them is 1 % off
    table = [(0, vctrl, 1e9 * (0.2 + 0.1 * vctrl + 0.15 * vctrl ** 2 - 0.05 * vctrl ** 3))
             for vctrl in (0.54, 0.78, 1.02, 1.26)]
    expected = 1e9 * (0.2 + 0.1 * 0.9 + 0.15 * 0.81 - 0.05 * 0.729)
    assert ringchar.frequency_at(table, 0, 0.9) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        ringchar.frequency_at(table, 0, 1.4)


def test_detector_taps_load_the_ring(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt ring a b\n.ends ring\n"
                       ".SUBCKT pd dinp dinn s1p s1n vbn vdd vss\n"
                       "XT1 s1p s1n t1p t1n vbn vdd vss pd_tap rs=20   ; tap\n"
                       "XL1 t1p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6\n"
                       ".ends pd\n")
    assert ringchar.has_subckt(netlist, "pd")
    assert not ringchar.has_subckt(netlist, "sa")
    taps = ringchar.detector_taps(netlist)
    assert taps == ["xpd_XT1 s1p s1n t1p t1n vbn vdd 0 pd_tap rs=20"]
    steps = ringchar.schedule(bands=range(2), levels=(0.3, 0.7))
    assert taps[0] in ringchar.deck_body(steps, taps).splitlines()
    assert "Cs1p s1p 0 29f" in ringchar.deck_body(steps).splitlines()


def test_slope_of_sine():
    time, signal = sine(437e6)
    assert ringchar.slope(time, signal, 10e-9, 15e-9) == pytest.approx(0.8 * 2 * np.pi * 437e6, rel=2e-3)


def test_slope_needs_crossings():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        ringchar.slope(time, 0.1 + 0 * time, 0, 10e-9)


def test_read_echo():
    text = (CASES / "ringnoise.log").read_text()
    assert ringchar.read_echo(text, "ringnoise.onoise_v") == pytest.approx(1.23456e-3)
    assert ringchar.read_echo(text, "ringnoise.level_v") == pytest.approx(1.2134)
    with pytest.raises(spice.SimulationError):
        ringchar.read_echo(text, "ringnoise.missing")
    with pytest.raises(spice.SimulationError):
        ringchar.read_echo(text + "ringnoise.onoise_v = 2e-3\n", "ringnoise.onoise_v")
    with pytest.raises(spice.SimulationError):
        ringchar.read_echo("ringnoise.onoise_v = nan\n", "ringnoise.onoise_v")
    with pytest.raises(spice.SimulationError):
        ringchar.read_echo("ringnoise.onoise_v = 1.2e-3V\n", "ringnoise.onoise_v")


def test_noise_deck_uses_default_solver_and_band():
    body = ringchar.noise_body(9, 0.9).lower()
    assert "klu" not in body
    assert "noise v(s1p,s1n) vip" in body
    bits = {line.split()[0]: line.split()[3] for line in body.splitlines() if line.startswith("vb")}
    assert bits == {"vb0": "{vdd}", "vb1": "0", "vb2": "0", "vb3": "{vdd}"}


def full_table(scale=1.0, levels=(1.26, 0.54, 1.02, 0.78)):
    # f = 900 MHz - 30 MHz a band + 200 MHz/V about 0.9 V: 500 MHz at 0.85 V in band 13, 1.0 V in band 14
    return [(band, vctrl, scale * (900e6 - 30e6 * band + 200e6 * (vctrl - 0.9)))
            for band in range(16) for vctrl in levels]


def result(table):
    return ringchar.Result(table, 13, 0.85, 0.01, 2e9, 1.5e-3, 1.0)


def test_params_known_answer(monkeypatch):
    monkeypatch.setattr(ringchar, "run", lambda *args, **kwargs: result(full_table()))
    ring = ringchar.params("header", "netlist", "folder", 1.8)
    assert ring["stage_jitter_s"] == pytest.approx(0.75e-12)
    assert [entry["band"] for entry in ring["bands"]] == list(range(16))
    entry = ring["bands"][3]
    assert entry["vctrl_v"] == [0.54, 0.78, 1.02, 1.26]
    assert entry["f_hz"] == pytest.approx([900e6 - 90e6 + 200e6 * (v - 0.9) for v in (0.54, 0.78, 1.02, 1.26)])


def test_params_missing_band_raises(monkeypatch):
    table = [row for row in full_table() if row[0] != 7]
    monkeypatch.setattr(ringchar, "run", lambda *args, **kwargs: result(table))
    with pytest.raises(spice.SimulationError):
        ringchar.params("header", "netlist", "folder", 1.8)


def survey(scale=1.0):
    return [row[:2] + (row[2] * scale,) for row in full_table(levels=(0.9,))]


def test_scaled_follows_the_fixed_band():
    fixed = [row for row in full_table() if row[0] == 12]
    table = ringchar.scaled(survey(), fixed, 12)
    assert len(table) == 64
    band_zero = sorted(row for row in table if row[0] == 0)
    # band 0 runs 900/540 times faster than band 12 at 0.9 V in the survey
    expected = [rate * 900 / 540 for _, _, rate in sorted(fixed)]
    assert [row[2] for row in band_zero] == pytest.approx(expected, rel=1e-12)
    assert [row for row in table if row[0] == 12] == fixed


def test_scaled_needs_every_band():
    fixed = [row for row in full_table() if row[0] == 12]
    with pytest.raises(spice.SimulationError):
        ringchar.scaled(survey()[:-1], fixed, 12)
    with pytest.raises(spice.SimulationError):
        ringchar.scaled(survey() + survey()[:1], fixed, 12)


def test_survey_pick_both_sides():
    rows = [(0, 0.9, 520e6), (1, 0.9, 490e6), (2, 0.9, 470e6)]
    assert ringchar.survey_pick(rows, 500e6) == 1
    assert ringchar.survey_pick(list(reversed(rows)), 500e6) == 1
    assert ringchar.survey_pick([(0, 0.9, 509e6), (1, 0.9, 490e6)], 500e6) == 0


def inputs(folder):
    header = folder / "header.spice"
    header.write_text("* header\n")
    netlist = folder / "cells.sp"
    netlist.write_text(".subckt ring a b\n.ends ring\n.subckt pd a b\n.ends pd\n")
    return header, netlist


def fake_runs(monkeypatch, survey_scale, calls, truth=full_table):
    monkeypatch.setattr(ringchar, "characterise", lambda *args, **kwargs: survey(survey_scale))

    def fixed_band(header, netlist, folder, band, levels=ringchar.LEVELS):
        calls.append(band)
        rows = [row for row in truth() if row[0] == band]
        return sorted(rows), [2e9 + 1e8 * index for index in range(4)]

    monkeypatch.setattr(ringchar, "fixed_band", fixed_band)
    monkeypatch.setattr(ringchar, "stage_noise", lambda *args: 1e-3)


def test_run_fixes_the_chosen_band(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, 0.995, calls)
    result = ringchar.run(*inputs(tmp_path), tmp_path / "run", 1.8)
    # the survey's band 13 (510 MHz at 0.9 V) hands 0.85 V
    assert calls == [13]
    assert (result.band, result.vctrl) == (13, pytest.approx(0.85, abs=1e-6))
    assert result.survey_error == pytest.approx(-0.005)
    # slope interpolated between 0.78 V and 1.02 V
    assert result.slope_v_per_s == pytest.approx(2.1e9 + 0.1e9 * 0.07 / 0.24)
    assert result.stage_jitter_s == pytest.approx(1e-3 / result.slope_v_per_s)


def test_run_moves_to_the_better_band(monkeypatch, tmp_path):
    # band 12 hands 0.7 V, so its table moves the choice to band 13 at 0.85 V, which is then fixed
    calls = []
    fake_runs(monkeypatch, 1.0, calls)
    monkeypatch.setattr(ringchar, "survey_pick", lambda rows, target: 12)
    result = ringchar.run(*inputs(tmp_path), tmp_path / "run", 1.8)
    assert calls == [12, 13]
    assert (result.band, result.vctrl) == (13, pytest.approx(0.85, abs=1e-6))


def test_run_rejects_a_broken_survey(monkeypatch, tmp_path):
    for scale in (0.97, 1.03):
        fake_runs(monkeypatch, scale, [])
        with pytest.raises(spice.SimulationError, match="survey and fixed-band"):
            ringchar.run(*inputs(tmp_path), tmp_path / "run", 1.8)


def test_params_missing_inputs_raise(tmp_path):
    with pytest.raises(spice.SimulationError):
        ringchar.params(tmp_path / "none.spice", tmp_path / "none.sp", tmp_path / "run", 1.8)


def test_run_needs_the_detector(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt ring a b\n.ends ring\n")
    with pytest.raises(spice.SimulationError, match="no detector"):
        ringchar.run(header, netlist, tmp_path / "run", 1.8)


def test_curve_through_a_sharp_knee_rises():
    # band 1 fixed at ss and -40 C: the cubic through these points dips below the first one
    vctrl = np.array([0.513, 0.741, 0.969, 1.197])
    rate = np.array([459.3e6, 482.8e6, 538.7e6, 589.9e6])
    function = ringchar.curve(vctrl, rate)
    dense = np.array([function(point) for point in np.linspace(vctrl[0], vctrl[-1], 400)])
    assert np.all(np.diff(dense) > 0)
    assert [function(point) for point in vctrl] == pytest.approx(rate, rel=1e-9)
    assert ringchar.vctrl_for(vctrl, rate, 500e6) == pytest.approx(0.824, abs=0.005)


def test_curve_keeps_the_spline_off_a_knee():
    vctrl = np.array([0.5, 0.7, 0.9, 1.1])
    rate = 400e6 + 300e6 * vctrl ** 2
    function = ringchar.curve(vctrl, rate)
    assert function(0.8) == pytest.approx(400e6 + 300e6 * 0.64, rel=1e-6)


def test_survey_window_holds_two_crossings_of_the_slowest_band():
    # slowest survey band at ss and -40 C: 172 MHz, a zero crossing every 2.9 ns
    time, signal = sine(172e6, stop=200e-9, points=40000)
    start = 100e-9 - ringchar.SURVEY_MEASURE
    assert ringchar.frequency(time, signal, start, 100e-9) == pytest.approx(172e6, rel=0.02)


def stepped_ring(rate=500e6, rise=2e-3, tau=1.5e-9, delay=0.5e-9):
    """S1 of a ring whose frequency rises by `rise` after a delay and a pole at CONTROL_AT."""
    time = np.arange(0, ringchar.CONTROL_STOP, 5e-12)
    after = np.maximum(time - ringchar.CONTROL_AT - delay, 0.0)
    cycles = rate * time + rate * rise * (after - tau * -np.expm1(-after / tau))
    return time, 0.8 * np.sin(2 * np.pi * cycles + 0.3)


def test_control_response_finds_pole_and_delay():
    tau, delay, rise = ringchar.control_response(*stepped_ring())
    assert tau == pytest.approx(1.5e-9, rel=0.02)
    assert delay == pytest.approx(0.5e-9, abs=20e-12)
    assert rise == pytest.approx(2e-3, rel=0.01)


def test_control_response_without_delay():
    tau, delay, _ = ringchar.control_response(*stepped_ring(tau=3e-9, delay=0.0))
    assert tau == pytest.approx(3e-9, rel=0.02)
    assert delay < 20e-12


def test_control_response_refuses_a_ring_that_slows():
    with pytest.raises(ValueError):
        ringchar.control_response(*stepped_ring(rise=-2e-3))


def test_control_response_refuses_a_stopped_ring():
    time = np.arange(0, ringchar.CONTROL_STOP, 5e-12)
    with pytest.raises(ValueError):
        ringchar.control_response(time, np.full(time.size, 0.3))


def test_control_params():
    control = ringchar.control_params(1.6e-9, 0.4e-9)
    assert control["control_pole_hz"] == pytest.approx(1 / (2 * np.pi * 1.6e-9))
    assert control["control_delay_s"] == pytest.approx(0.4e-9)


@pytest.mark.parametrize("tau, delay", [(0.0, 0.4e-9), (1.6e-9, -1e-12), (float("nan"), 0.0)])
def test_control_params_refuses_an_unmeasured_pole(tau, delay):
    with pytest.raises(spice.SimulationError):
        ringchar.control_params(tau, delay)


def ring_entry():
    return ringchar.to_params(result(full_table()))


def test_handoff_points_run_the_band_around_vctrl(monkeypatch):
    calls = []

    def fake(header, netlist, folder, band, levels):
        calls.append((band, levels))
        return [(band, level * 1.71, 500e6 + 1e9 * (level * 1.71 - 0.81)) for level in levels], []

    monkeypatch.setattr(ringchar, "fixed_band", fake)
    rows = ringchar.handoff_points("header", "netlist", "folder", 3, 0.8137, 1.71)
    band, levels = calls[0]
    assert band == 3
    assert np.array(levels) * 1.71 == pytest.approx(0.8137 + np.array(ringchar.HANDOFF_OFFSETS))
    assert [row[1] for row in rows] == pytest.approx(0.8137 + np.array(ringchar.HANDOFF_OFFSETS))


def test_with_points_puts_the_curve_through_them():
    ring = ring_entry()
    # the band runs 0.6 % faster near 0.8 V than its four points say
    rows = [(13, vctrl, 1.006 * (900e6 - 390e6 + 200e6 * (vctrl - 0.9))) for vctrl in (0.800, 0.806, 0.812)]
    updated = ringchar.with_points(ring, 13, rows)
    entry = updated["bands"][13]
    # 0.78 V lies within the clearance of 0.800 V and goes
    assert entry["vctrl_v"] == pytest.approx([0.54, 0.800, 0.806, 0.812, 1.02, 1.26])
    function = ringchar.curve(np.array(entry["vctrl_v"]), np.array(entry["f_hz"]))
    for _, vctrl, rate in rows:
        assert function(vctrl) == pytest.approx(rate, rel=1e-9)
    dense = [function(point) for point in np.linspace(0.54, 1.26, 400)]
    assert np.all(np.diff(dense) > 0)


def test_with_points_leaves_the_rest_alone():
    ring = ring_entry()
    before = [dict(entry) for entry in ring["bands"]]
    updated = ringchar.with_points(ring, 13, [(13, 0.9, 510e6)])
    assert [dict(entry) for entry in ring["bands"]] == before
    assert updated["stage_jitter_s"] == ring["stage_jitter_s"]
    assert [entry for entry in updated["bands"] if entry["band"] != 13] == [
        entry for entry in before if entry["band"] != 13]
    assert updated["bands"][13]["vctrl_v"] == [0.54, 0.78, 0.9, 1.02, 1.26]


def test_with_points_refuses_another_band():
    with pytest.raises(ValueError):
        ringchar.with_points(ring_entry(), 13, [(13, 0.9, 510e6), (12, 0.9, 540e6)])
    with pytest.raises(ValueError):
        ringchar.with_points(ring_entry(), 13, [])


def test_with_points_refuses_a_falling_curve():
    with pytest.raises(ValueError):
        ringchar.with_points(ring_entry(), 13, [(13, 0.85, 515e6), (13, 0.86, 505e6)])


def test_with_points_refuses_a_spline_that_dips():
    # points 2 % under the band's line near its low end, still above the first point, bend the spline
    # down from it
    rows = [(13, vctrl, 0.98 * (900e6 - 390e6 + 200e6 * (vctrl - 0.9))) for vctrl in (0.60, 0.606, 0.612)]
    with pytest.raises(ValueError):
        ringchar.with_points(ring_entry(), 13, rows)


def test_fixed_band_windows_open_after_the_ring_settles():
    assert ringchar.FIXED_FIRST - ringchar.FIXED_WINDOW >= 20e-9
    assert ringchar.FIXED_DWELL - ringchar.FIXED_WINDOW >= 15e-9
