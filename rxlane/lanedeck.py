"""The transistor lane deck: bench drivers, channel, rx_lane, its controls and initial state."""

from pathlib import Path

import numpy as np

from rxlane.driver import driver_subckt
from rxlane import spice

ROOT = Path(__file__).resolve().parents[1]
UI = 500e-12
STEP = 10e-12
JITTER_SEED = 11
AGGRESSOR_JITTER_SEED = 12
DRIVER_START = 1e-9
# The aggressor starts as the victim's data reaches the pads: with no data, its crosstalk alone
# toggles the limiter and the detector would steer the ring on it.
AGGRESSOR_START = 8e-9
ARRIVAL_LEVEL = 0.02

CONTROLS = ["b0", "b1", "b2", "b3", "c0", "c1", "c2", "c3", "c4", "c5",
            "rd0", "rd1", "cs0", "cs1", "g0", "g1", "pd_en", "fll_up", "fll_dn", "lf_rst", "rstb"]
OUTPUTS = [f"q{bit}" for bit in range(8)] + ["clk250"]
PROBES = ["v(padp)", "v(padn)", "v(xlane.dp)", "v(xlane.dn)", "v(xlane.vctrl)",
          "v(xlane.ck1)", "v(xlane.ck3)", "v(xlane.ck5)", "v(xlane.ck7)",
          "v(xlane.pdp)", "v(xlane.pdn)", "v(xlane.s1p)", "v(xlane.s1n)", "i(vdd)"]

# ring outputs at full swing: common mode and amplitude a side, from the ring's own bench at tt
RING_COMMON = 1.2
RING_AMPLITUDE = 0.5


def codes_from(band, delay, pd_en, rd=1, cs=1, gm=2):
    """Control levels (0 or 1) for each control port."""
    codes = {name: 0 for name in CONTROLS}
    for bit in range(4):
        codes[f"b{bit}"] = band >> bit & 1
    for bit in range(6):
        codes[f"c{bit}"] = delay >> bit & 1
    for bit in range(2):
        codes[f"rd{bit}"] = rd >> bit & 1
        codes[f"cs{bit}"] = cs >> bit & 1
        codes[f"g{bit}"] = gm >> bit & 1
    codes["pd_en"] = int(pd_en)
    codes["rstb"] = 1
    return codes


def control_lines(codes, vdd):
    """Static controls as CMOS levels through 1 kOhm, the way a register's output drives them."""
    lines = []
    for name in CONTROLS:
        level = vdd if codes[name] else 0.0
        lines.append(f"vctl_{name} ctl_{name} 0 {level}")
        lines.append(f"rctl_{name} ctl_{name} {name} 1k")
    return "\n".join(lines)


def ring_state(phase):
    """Node voltages of the ring's outputs with S1 at `phase` radians (S1 rising through zero at 0)."""
    nodes = {}
    for stage in range(4):
        value = RING_AMPLITUDE * np.sin(phase - stage * np.pi / 4)
        nodes[f"xlane.s{stage + 1}p"] = RING_COMMON + value
        nodes[f"xlane.s{stage + 1}n"] = RING_COMMON - value
    return nodes


def write(folder, name, header, netlist, vdd, codes, initial, bits, aggressor, stop):
    """Write the lane deck `name`.sp into folder; it writes `name`.txt with the probes."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    victim = driver_subckt("drv_victim", bits, ui=UI, seed=JITTER_SEED, t0=DRIVER_START)
    other = driver_subckt("drv_aggressor", aggressor, ui=UI, seed=AGGRESSOR_JITTER_SEED, t0=AGGRESSOR_START)
    ic = " ".join(f"v({node})={value:.5f}" for node, value in initial.items())
    probes = " ".join(PROBES + [f"v({name})" for name in OUTPUTS])
    loads = "\n".join(f"cload_{output} {output} 0 5f" for output in OUTPUTS)
    body = f"""
{victim}
{other}
vdd vdd 0 {vdd}
iiref vdd iref 50u
xdrv txp txn drv_victim
xagg atxp atxn drv_aggressor
xchan txp txn padp padn atxp atxn chan_link
xlane padp padn iref {" ".join(CONTROLS)} {" ".join(OUTPUTS)} vdd 0 rx_lane
{control_lines(codes, vdd)}
* deserialiser outputs into the logic's flops
{loads}
.ic {ic}
.control
set num_threads=1
option klu
save {probes}
tran {STEP} {stop:.4e}
set wr_vecnames
set wr_singlescale
wrdata {name}.txt {probes}
.endc
"""
    includes = [header, netlist, ROOT / "lane" / "rx_lane.sp", ROOT / "channel" / "channel.sp"]
    return spice.write_deck(Path(folder) / f"{name}.sp", f"* receive lane: {name}", includes, body)


def vctrl_state(vctrl, vz=None):
    """Loop filter charged: the control node at vctrl, C1 behind the filter's resistor at vz (vctrl if not given)."""
    return {"xlane.vctrl": vctrl, "xlane.xgmlf.vz": vctrl if vz is None else vz}


def arrival(data):
    """First time the victim's data swings the pads by ARRIVAL_LEVEL, after the channel's delay."""
    swing = np.abs(data["v(padp)"] - data["v(padn)"])
    above = np.flatnonzero(swing > ARRIVAL_LEVEL)
    if above.size == 0:
        raise spice.SimulationError("no data reached the pads")
    return float(data["time"][above[0]])
