import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from channel import channel as model
from channel import make_spice
from rxlane import driver
from rxlane import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"


def _terminations(source):
    """Both legs of every idle pair and the load get 50 ohm to ground."""
    lines = []
    for pair in ("vtx", "vrx", "atx"):
        if pair != source:
            lines += [f"R{pair}p {pair}p 0 50", f"R{pair}n {pair}n 0 50"]
    return "\n".join(lines)


def _run(tmp_path, title, body):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = spice.write_deck(tmp_path / "check.sp", title, [NETLIST], body)
    spice.run(deck, tmp_path)
    return spice.read_wrdata(tmp_path / "out.txt")


def test_loss_at_1ghz():
    loss = model.loss_db(np.array([1e9]))[0]
    assert abs(loss - -15.0) <= 0.5


def test_port_order():
    s = model.link_s(np.array([1e9]))[0]
    vtxp, vtxn, vrxp, vrxn, atxp, atxn = range(6)
    assert abs(s[vrxp, vtxp]) > 0.1 and abs(s[vrxn, vtxn]) > 0.1
    assert abs(s[vrxp, vtxn]) < 1e-3 * abs(s[vrxp, vtxp])

    # the aggressor's n leg runs beside the victim's p leg
    assert abs(s[vrxp, atxn]) > 10 * abs(s[vrxn, atxp])
    assert abs(s[vrxp, atxn]) > 10 * abs(s[vrxp, atxp])


def _tokens(text):
    words, numbers = [], []
    for word in text.split():
        try:
            numbers.append(float(word.split("=")[-1]))
            words.append(word.split("=")[0] + "=#" if "=" in word else "#")
        except ValueError:
            words.append(word)
    return words, np.array(numbers)


def test_netlist_is_current():
    committed_words, committed = _tokens(NETLIST.read_text())
    fresh_words, fresh = _tokens(make_spice.netlist())
    assert committed_words == fresh_words
    assert np.allclose(committed, fresh, rtol=1e-3, atol=0)


def test_spice_ac_matches_model(tmp_path):
    body = f"""
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp vtxp 50
Rsn sn vtxn 50
{_terminations("vtx")}
X1 vtxp vtxn vrxp vrxn atxp atxn chan_link
.control
set num_threads=1
ac dec 40 10meg 5g
let sdd21 = 2 * (v(vrxp) - v(vrxn))
set wr_vecnames
set wr_singlescale
wrdata out.txt real(sdd21) imag(sdd21)
.endc
"""
    data = _run(tmp_path, "channel ac check", body)
    f = data["frequency"]
    simulated = data["real(sdd21)"] + 1j * data["imag(sdd21)"]
    error_db = 20 * np.log10(np.abs(simulated / model.sdd21(f)))
    assert np.abs(error_db).max() < 0.3


def test_spice_pulse_matches_ifft(tmp_path):
    ramp = 60e-12 / 0.8
    pulse = f"0 0 {ramp * 1e12:g}p {{level}} 500p {{level}} {(500e-12 + ramp) * 1e12:g}p 0"
    body = f"""
Vsp sp 0 pwl({pulse.format(level=0.5)})
Vsn sn 0 pwl({pulse.format(level=-0.5)})
Rsp sp vtxp 50
Rsn sn vtxn 50
{_terminations("vtx")}
X1 vtxp vtxn vrxp vrxn atxp atxn chan_link_dc
.control
set num_threads=1
tran 2p 30n 0 2p
linearize v(vrxp) v(vrxn)
let vd = v(vrxp) - v(vrxn)
set wr_vecnames
set wr_singlescale
wrdata out.txt vd
.endc
"""
    data = _run(tmp_path, "channel pulse check", body)
    time, simulated = data["time"], data["vd"]

    # the model on a 1 ps grid, then the bulk delay that fits best
    grid = np.arange(-1e-9, 32e-9, 1e-12)
    reference = model.pulse_response(grid)
    peak = reference.max()

    def worst(shift):
        return np.abs(simulated - np.interp(time - shift, grid, reference)).max()

    shifts = np.arange(-200e-12, 200e-12, 1e-12)
    errors = [worst(shift) for shift in shifts]
    shift = shifts[int(np.argmin(errors))]
    assert abs(shift) < 100e-12
    assert min(errors) <= 0.02 * peak
    assert simulated.max() == pytest.approx(peak, rel=0.05)


def _crossings(text, source="Vp"):
    """Zero crossings of one PWL source in a driver's text."""
    line = re.search(rf"^{source} \S+ 0 pwl\((.*?)\)", text, re.S | re.M).group(1)
    numbers = line.replace("\n+", " ").replace("p", "e-12").split()
    times = np.array([float(x) for x in numbers[0::2]])
    values = np.array([float(x) for x in numbers[1::2]])
    # full-swing edges only, so the ramp from the starting mean is left out
    full = np.nonzero(np.abs(np.diff(values)) > 0.75 * np.ptp(values))[0]
    t0, t1, v0, v1 = times[full], times[full + 1], values[full], values[full + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def test_driver_same_seed_same_pwl():
    bits = driver.prbs7(254)
    first = driver.driver_subckt("drv", bits, seed=7)
    assert first == driver.driver_subckt("drv", bits, seed=7)
    assert first != driver.driver_subckt("drv", bits, seed=8)


def test_driver_levels_and_start():
    bits = np.array([1, 1, 1, 0])
    times, values = driver.pwl_points(bits, jitter_rms=0.0)
    assert values[0] == pytest.approx(0.2)
    assert values.max() == pytest.approx(0.4) and values.min() == pytest.approx(-0.4)

    # 60 ps 10-90 % is 75 ps 0-100 %, centred on the boundary at t0 + 3 UI
    fall = np.nonzero(np.diff(values) < 0)[0][-1]
    assert times[fall + 1] - times[fall] == pytest.approx(75e-12)
    assert (times[fall] + times[fall + 1]) / 2 == pytest.approx(1e-9 + 3 * 500e-12)


def test_driver_jitter_rms():
    bits = driver.prbs15(6000, seed=0x1234)
    text = driver.driver_subckt("drv", bits, jitter_rms=3e-12, seed=11, t0=1e-9)
    crossings = _crossings(text)
    nominal = 1e-9 + np.round((crossings - 1e-9) / 500e-12) * 500e-12
    deviation = crossings - nominal
    assert crossings.size > 2000
    assert np.std(deviation) == pytest.approx(3e-12, rel=0.2)
    assert abs(np.mean(deviation)) < 0.5e-12

    # the n source crosses at the same instants
    assert np.allclose(_crossings(text, "Vn"), crossings, atol=1e-16)


@pytest.mark.parametrize("bad", [
    lambda: model.Line(length=-0.1, r0=1, rs=1e-3, l=3e-7, c=1e-10, tan_delta=0.02),
    lambda: model.Line(length=0.1, r0=float("nan"), rs=1e-3, l=3e-7, c=1e-10, tan_delta=0.02),
    lambda: model.breakout_z(np.array([1e9]), length=-0.02),
    lambda: model.link_s(np.array([-1e9])),
    lambda: model.link_s(np.array([])),
    lambda: model.pulse_response(np.zeros(3), path="fext"),
    lambda: driver.driver_subckt("drv", []),
    lambda: driver.driver_subckt("drv", [0, 1, 2]),
    lambda: driver.driver_subckt("drv", "0101"),
    lambda: driver.driver_subckt("drv", [0, 1], seed=None),
    lambda: driver.driver_subckt("drv", [0, 1], ui=-500e-12),
    lambda: driver.driver_subckt("drv", [0, 1], edge_10_90=600e-12),
])
def test_garbled_input_raises(bad):
    with pytest.raises(ValueError):
        bad()
