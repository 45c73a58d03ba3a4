import numpy as np
import pytest

from rxlane import lanedeck, spice


def test_codes_are_lsb_first():
    codes = lanedeck.codes_from(band=6, delay=37, pd_en=True, rd=2, cs=1, gm=3)
    assert [codes[f"b{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    assert [codes[f"c{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert (codes["rd0"], codes["rd1"], codes["cs0"], codes["cs1"]) == (0, 1, 1, 0)
    assert codes["pd_en"] == 1 and codes["rstb"] == 1 and codes["lf_rst"] == 0


def test_ring_state_phase_plan():
    # S1 rises through zero at phase 0; each later stage lags by 45 degrees
    start = lanedeck.ring_state(0.0)
    assert start["xlane.s1p"] == pytest.approx(start["xlane.s1n"])
    quarter = lanedeck.ring_state(np.pi / 4)
    assert quarter["xlane.s2p"] == pytest.approx(quarter["xlane.s2n"])
    assert quarter["xlane.s1p"] > quarter["xlane.s1n"]
    assert quarter["xlane.s3p"] < quarter["xlane.s3n"]


def test_arrival_by_pad_swing():
    time = np.linspace(0, 10e-9, 1001)
    swing = np.where(time > 8e-9, 0.1, 0.005) * np.sin(2 * np.pi * 1e9 * time)
    data = {"time": time, "v(padp)": 1.2 + swing / 2, "v(padn)": 1.2 - swing / 2}
    assert 8e-9 < lanedeck.arrival(data) < 8.3e-9
    quiet = {"time": time, "v(padp)": 1.2 + 0 * time, "v(padn)": 1.2 + 0 * time}
    with pytest.raises(spice.SimulationError):
        lanedeck.arrival(quiet)
