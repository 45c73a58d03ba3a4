import numpy as np
import pytest

from rxlane import gmlfchar
from rxlane.spice import SimulationError


def test_transconductance_gm_sign_and_offset():
    drive = np.linspace(-0.01, 0.01, 5)
    gm, sign, offset = gmlfchar.transconductance(drive, -20e-6 * (drive + 0.002))
    assert (gm, sign, offset) == (pytest.approx(20e-6), -1, pytest.approx(0.002))
    gm, sign, offset = gmlfchar.transconductance(drive, 10e-6 * (drive - 0.001))
    assert (gm, sign, offset) == (pytest.approx(10e-6), 1, pytest.approx(-0.001))


def test_transconductance_garbled_or_flat_fails():
    with pytest.raises(ValueError):
        gmlfchar.transconductance([0.0, 0.01], [0.0, 1e-7])
    with pytest.raises(ValueError):
        gmlfchar.transconductance([0.0, 0.01, 0.02], [0.0, np.nan, 1e-7])
    with pytest.raises(ValueError):
        gmlfchar.transconductance([0.0, 0.01, 0.02], [1e-7, 1e-7, 1e-7])


def test_step_currents_by_field():
    spans = gmlfchar.level_spans()
    time = (np.arange(20000) + 0.5) * spans[-1][3] / 20000
    current = np.zeros_like(time)
    for field, level, start, stop in spans:
        current[(time >= start) & (time < stop)] = -(10e-6 + 5e-6 * field) * (level + 0.001)
    found = gmlfchar.step_currents(time, current)
    assert sorted(found) == list(gmlfchar.FIELDS)
    for field, (inputs, currents) in found.items():
        gm, sign, offset = gmlfchar.transconductance(inputs, currents)
        assert gm == pytest.approx(10e-6 + 5e-6 * field, rel=1e-6)
        assert (sign, offset) == (-1, pytest.approx(0.001))


def test_hold_droop_of_a_ramp():
    time = np.linspace(0, 12e-6, 601)
    assert gmlfchar.hold_droop(time, 0.8 + 40.0 * time) == pytest.approx(40.0)
    assert gmlfchar.hold_droop(time, 0.8 - 40.0 * time) == pytest.approx(-40.0)


def test_hold_droop_short_run_fails():
    time = np.linspace(0, 5e-6, 100)
    with pytest.raises(ValueError):
        gmlfchar.hold_droop(time, time)


def test_slope_at_end_of_a_pump():
    time = np.linspace(0, 2e-6, 2001)
    volts = np.where(time < 1e-6, 0.8 + 0.1e6 * time, 0.9 - 0.05e6 * (time - 1e-6))
    assert gmlfchar.slope_at_end(time, volts, (0, 1e-6)) == pytest.approx(0.1e6)
    assert gmlfchar.slope_at_end(time, volts, (1e-6, 2e-6)) == pytest.approx(-0.05e6)
    with pytest.raises(ValueError):
        gmlfchar.slope_at_end(time, volts, (3e-6, 4e-6))


def test_output_range_where_the_current_halves():
    vctrl = np.linspace(0.05, 1.75, 171)
    current = 2e-6 * np.clip((vctrl - 0.2) / 0.2, 0, 1) * np.clip((1.6 - vctrl) / 0.2, 0, 1)
    low, high = gmlfchar.output_range(vctrl, current, 0.9)
    assert (low, high) == (pytest.approx(0.3, abs=1e-6), pytest.approx(1.5, abs=1e-6))
    low, high = gmlfchar.output_range(vctrl, -current, 0.9)
    assert (low, high) == (pytest.approx(0.3, abs=1e-6), pytest.approx(1.5, abs=1e-6))


def test_output_range_bad_sweeps_fail():
    vctrl = np.linspace(0.05, 1.75, 50)
    with pytest.raises(ValueError):
        gmlfchar.output_range(vctrl, np.zeros_like(vctrl), 0.9)
    with pytest.raises(ValueError):
        gmlfchar.output_range(vctrl[::-1], np.ones_like(vctrl), 0.9)
    with pytest.raises(ValueError):
        gmlfchar.output_range(vctrl, np.ones_like(vctrl), 1.8)


def test_narrowest_range_in_both_orders():
    ranges = [(0.30, 1.55), (0.25, 1.60)]
    assert gmlfchar.narrowest(ranges) == (0.30, 1.55)
    assert gmlfchar.narrowest(ranges[::-1]) == (0.30, 1.55)
    assert gmlfchar.narrowest([(0.30, 1.60), (0.25, 1.55)]) == (0.30, 1.55)
    with pytest.raises(ValueError):
        gmlfchar.narrowest([(0.3, 0.5), (0.6, 1.0)])
    with pytest.raises(ValueError):
        gmlfchar.narrowest([])


def test_log_figures_read_and_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ngmlfchar r_ohm = 1.0e4\ngmlfchar c1_f = 2e-11\n")
    assert gmlfchar.log_figures(log) == {"r_ohm": 1e4, "c1_f": 2e-11}
    log.write_text("gmlfchar r_ohm = 1.0e4x\n")
    with pytest.raises(SimulationError):
        gmlfchar.log_figures(log)


def filter_netlist(tmp_path, extra=""):
    cells = tmp_path / "cells.sp"
    gmlf = tmp_path / "gmlf.sp"
    gmlf.write_text("\n".join([
        ".subckt gmlf pdp pdn vctrl vss",
        "XRIN pdp pdn vss sky130_fd_pr__res_high_po w=0.35 l=158",
        "XR1 vctrl vz vss sky130_fd_pr__res_high_po w=1.41 l=46    ; 10 kohm",
        "XC1 vz vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100",
        "XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "Cwvz vz vss 4f",
        extra,
        ".ends gmlf",
    ]))
    cells.write_text(".include gmlf.sp\n")
    return cells


def test_filter_devices_through_an_include(tmp_path):
    resistor, c1, c2 = gmlfchar.filter_devices(filter_netlist(tmp_path))
    assert (resistor[0], c1[0], c2[0]) == ("XR1", "XC1", "XC2")
    assert c1[3] == ["w=100", "l=100"]
    body = "\n".join(gmlfchar.passives_body(resistor, c1, c2))
    assert "XR1_char nr 0 0 sky130_fd_pr__res_high_po w=1.41 l=46" in body


def test_filter_devices_ambiguous_or_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="resistors on vctrl"):
        gmlfchar.filter_devices(filter_netlist(tmp_path, "XR2 vctrl vx vss sky130_fd_pr__res_high_po w=1 l=4"))
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n")
    with pytest.raises(SimulationError, match="no subckt"):
        gmlfchar.filter_devices(empty)


def test_schedule_order():
    spans = gmlfchar.schedule()
    assert spans["hold"][1] >= gmlfchar.HOLD_START + gmlfchar.HOLD_TIME
    assert spans["hold"][1] <= spans["fll_up"][0] < spans["fll_up"][1] < spans["fll_dn"][0] < spans["stop"]


def sweep(response, start=1e4, stop=1e9, points=20):
    frequency = np.logspace(np.log10(start), np.log10(stop), int(points * np.log10(stop / start)) + 1)
    return frequency, response(frequency)


@pytest.mark.parametrize("gm", [-20e-6, 10e-6])
def test_gm_pole_of_a_single_pole(gm):
    for pole in (150e6, 75e6):
        frequency, response = sweep(lambda f: gm / (1 + 1j * f / pole))
        assert gmlfchar.gm_pole(frequency, response) == pytest.approx(pole, rel=1e-3)


def test_gm_pole_of_a_delay_is_its_lag_near_crossover():
    # 1 ns of pure delay lags 3.6 degrees at 10 MHz, as a pole at 159 MHz does
    frequency, response = sweep(lambda f: -20e-6 * np.exp(-2j * np.pi * f * 1e-9))
    assert gmlfchar.gm_pole(frequency, response) == pytest.approx(1 / (2 * np.pi * 1e-9), rel=0.02)


def test_gm_pole_garbled_or_leading_response_fails():
    frequency, response = sweep(lambda f: -20e-6 / (1 + 1j * f / 150e6))
    with pytest.raises(ValueError, match="lag"):
        gmlfchar.gm_pole(frequency, np.conj(response))
    broken = response.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="finite"):
        gmlfchar.gm_pole(frequency, broken)
    with pytest.raises(ValueError, match="shape"):
        gmlfchar.gm_pole(frequency[:-1], response)
    with pytest.raises(ValueError, match="rise"):
        gmlfchar.gm_pole(frequency[::-1], response[::-1])
    with pytest.raises(ValueError, match="below the fit band"):
        gmlfchar.gm_pole(frequency[frequency >= 2e6], response[frequency >= 2e6])
    with pytest.raises(ValueError, match="three"):
        gmlfchar.gm_pole(*sweep(lambda f: -20e-6 / (1 + 1j * f / 150e6), points=1))


def test_field_responses_by_field_and_missing_column():
    frequency = np.array([1e4, 1e6, 1e7])
    run = {"frequency": frequency}
    for field in gmlfchar.FIELDS:
        run[f"re{field}"] = -(field + 1) * 1e-6 * np.ones(3)
        run[f"im{field}"] = field * 1e-8 * np.ones(3)
    found, responses = gmlfchar.field_responses(run)
    assert list(found) == list(frequency)
    assert responses[3][0] == pytest.approx(-4e-6 + 3e-8j)
    del run["im2"]
    with pytest.raises(SimulationError, match="im2"):
        gmlfchar.field_responses(run)


def test_pole_body_sets_every_field():
    body = "\n".join(gmlfchar.pole_body(1.8, 0.45, 0.86))
    for field, (g0, g1) in enumerate([("low", "low"), ("high", "low"), ("low", "high"), ("high", "high")]):
        assert f"xgm{field} inp inn high low low low {g0} {g1} out{field} vbn vdd 0 gmlf" in body
        assert f"Vout{field} out{field} 0 0.86" in body
    assert "ac dec 20 10000 1e+09" in body


def test_lane_wiring_keeps_ports_and_instances(tmp_path):
    lane = tmp_path / "lane.sp"
    lane.write_text("\n".join([
        "* lane",
        ".subckt rx_lane padp iref b0 g0",
        "+ pd_en vctrl q0 clk250 vdd vss",
        "* clock recovery",
        "xgmlf pdp pdn pd_en vctrl vss gmlf",
        "xring vctrl b0 s1p vdd vss ring   ; the ring",
        "cwvctrl vctrl vss 22f",
        ".ends rx_lane",
        "xafter a b c",
    ]))
    ports, wiring = gmlfchar.lane_wiring(lane)
    assert ports == ["padp", "iref", "b0", "g0", "pd_en", "vctrl", "q0", "clk250", "vdd", "vss"]
    assert wiring == ["xgmlf pdp pdn pd_en vctrl vss gmlf", "xring vctrl b0 s1p vdd vss ring", "cwvctrl vctrl vss 22f"]
    with pytest.raises(SimulationError, match="no subckt"):
        gmlfchar.lane_wiring(lane, name="other")


def test_node_body_drives_the_lane_locked(tmp_path):
    resistor, c1, _ = gmlfchar.filter_devices(filter_netlist(tmp_path))
    ports, wiring = ["iref", "b0", "b1", "b2", "b3", "g0", "g1", "pd_en", "lf_rst", "q0", "vctrl", "vdd", "vss"], ["x1 a b"]
    body = "\n".join(gmlfchar.node_body(ports, wiring, resistor, c1, 1.8, 0.91, band=6))
    for line in ("Vk_b0 k_b0 0 0", "Vk_b1 k_b1 0 1.8", "Vk_b2 k_b2 0 1.8", "Vk_b3 k_b3 0 0", "Vk_pd_en k_pd_en 0 1.8",
                 "Vk_lf_rst k_lf_rst 0 0", "Cload_q0 q0 0 5f", "x1 a b", "Vnode vctrl 0 dc 0.91 ac 1",
                 "XR1_branch nbr nbz 0 sky130_fd_pr__res_high_po w=1.41 l=46",
                 "XC1_branch nbz 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100"):
        assert line in body.splitlines()
    with pytest.raises(SimulationError, match="no port iref"):
        gmlfchar.node_body(["vdd", "vss"], wiring, resistor, c1, 1.8, 0.91, band=6)


def test_node_capacitance_takes_the_branch_off():
    frequency = np.array([1e6, 1e7, 1e8])
    omega = 2 * np.pi * frequency
    branch = 1 / (12.4e3 + 1 / (1j * omega * 20e-12))
    node = branch + 1j * omega * 120e-15 + 1e-7
    # the sources' currents flow into their positive nodes
    run = {"frequency": frequency, "node_re": -node.real, "node_im": -node.imag,
           "branch_re": -branch.real, "branch_im": -branch.imag}
    value, by_frequency = gmlfchar.node_capacitance(run)
    assert value == pytest.approx(120e-15, rel=1e-9)
    assert sorted(by_frequency) == [1e6, 1e7, 1e8]
    with pytest.raises(SimulationError, match="no point"):
        gmlfchar.node_capacitance(run, frequency=3e6)
    with pytest.raises(SimulationError, match="not positive"):
        gmlfchar.node_capacitance(dict(run, node_im=-branch.imag))
    with pytest.raises(SimulationError, match="no column"):
        gmlfchar.node_capacitance({"frequency": frequency})
