import numpy as np
import pytest

from rxlane import ringchar, spice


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
