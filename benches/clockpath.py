#!/usr/bin/env python3
"""Clock path and detector pulse start at a fixed band, at the drift conditions (schematic, plain ngspice)."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import clockchar, prbs, spice, zc  # noqa: E402
from rxlane.pdchar import data_pwl, pair_in_order, ring_ic  # noqa: E402

UI = 500e-12
RATE = 500e6
STEP = 5e-12
# a 5 ps limit stopped the ss run at a data edge (timestep too small)
TMAX = 10e-12
STOP = 34e-9
START = 12e-9
CODE = 32
SEED = 0x2D
# the data runs 1/40 slow, so its crossings sweep a whole UI of ring phase
SLIP = 1 / 40
RATE_TOLERANCE = 0.015
KVCO_GUESS = 200e6
TRIES = 5

# process, VDD, temperature, band, first vctrl
# Band 3 reaches only 479 to 512 MHz at ss, 1.71 V, -40 C and 1.89 V, 125 C, so those run in bands 1 and 5.
CONDITIONS = {
    "ss_cold_low": ("ss", 1.71, -40, 1, 0.85),
    "ss_cold_high": ("ss", 1.89, -40, 3, 0.74),
    "ss_hot_low": ("ss", 1.71, 125, 3, 0.807),
    "ss_hot_high": ("ss", 1.89, 125, 5, 0.6),
    "tt": ("tt", 1.8, 25, 6, 0.857),
    "ff": ("ff", 1.89, -40, 14, 0.908),
}


def header(process, vdd, temp):
    text = subprocess.run([str(ROOT / "tools" / "header"), process], check=True, capture_output=True,
                          text=True).stdout
    lines = [line for line in text.splitlines() if not line.startswith((".temp", ".param vdd"))]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def blocks(replace):
    """Every lane/*.sp, with the files named in replace (block name to path) in their place."""
    files = {path.stem: path for path in sorted((ROOT / "lane").glob("*.sp")) if path.stem != "rx_lane"}
    for name, path in replace.items():
        if name not in files:
            raise SystemExit(f"clockpath: no block {name} in lane/")
        files[name] = Path(path).resolve()
    return list(files.values())


def body(vdd, band, vctrl, bits, stages=False):
    controls = {f"b{bit}": band >> bit & 1 for bit in range(4)}
    controls.update({f"c{bit}": CODE >> bit & 1 for bit in range(6)})
    controls.update({"rd0": 1, "rd1": 0, "cs0": 1, "cs1": 0})
    times = 4.0013e-9 + UI * (1 + SLIP) * np.arange(len(bits) + 1)
    common = vdd - 0.3
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vddc vddc 0 {vdd}",
        f"Vddp vddp 0 {vdd}",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd 0 bias",
        "Cwvbn vbn 0 70f",
    ]
    for name, level in controls.items():
        lines += [f"Vk_{name} k_{name} 0 {vdd if level else 0}", f"Rk_{name} k_{name} {name} 1k"]
    lines += [
        "* equaliser output, 300 ohm loads, into the limiter",
        f"Vsp srcp 0 {data_pwl(bits, times, common + 0.15, common - 0.15)}",
        f"Vsn srcn 0 {data_pwl(bits, times, common - 0.15, common + 0.15)}",
        "Rsp srcp eqp 300",
        "Rsn srcn eqn 300",
        "Cweqp eqp 0 7f",
        "Cweqn eqn 0 7f",
        "xlim eqp eqn dp dn vbn vdd 0 lim",
        "Cwdp dp 0 29f",
        "Cwdn dn 0 29f",
        "Csap dp 0 48f",
        "Csan dn 0 48f",
        "xdly dp dn c0 c1 c2 c3 c4 c5 dlp dln vbn vdd 0 dly",
        "Cwdlp dlp 0 9f",
        "Cwdln dln 0 9f",
        "xpd dlp dln s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 rd0 rd1 cs0 cs1 pdp pdn vbn vddp 0 pd",
        "Cwpdp pdp 0 11f",
        "Cwpdn pdn 0 11f",
        "* ring held at its control voltage through the filter's resistor",
        f"Vctl vset 0 {vctrl:.6f}",
        "Rctl vset vctrl 10k",
        "Cctl vctrl 0 0.1p",
        "Cwvctrl vctrl 0 22f",
        "xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
        ring_ic(),
    ]
    lines += [f"Cw{k}{side} s{k}{side} 0 14f" for k in range(1, 5) for side in "pn"]
    lines += [f"xck{k} s{k + 1}p s{k + 1}n ck{k} ck{k + 4} vbn vddc 0 ckbuf" for k in range(4)]
    lines += ["* samplers on the odd clocks, inputs held at 50 mV (their input load is on dp, dn above)",
              "Vhcm hcm 0 1.45", "Vhdf hdf hcm 50m", "Rhp hdf hp 400", "Rhn hcm hn 400"]
    lines += [f"xsa{k} hp hn ck{2 * k + 1} q{k} q{k}b vdd 0 sa\nCq{k} q{k} 0 9f\nCq{k}b q{k}b 0 3f" for k in range(4)]
    lines += ["* deserialiser clock inputs on the even clocks"]
    lines += [f"XMd{k}p dk{k} ck{k} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
              f"XMd{k}n dk{k} ck{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
              f"Cdk{k} dk{k} 0 10f" for k in (0, 2, 4, 6)]
    lines += [f"Cwck{k} ck{k} 0 17f" for k in range(8)]
    probes = ["s1", "s2", "s3", "s4", "dl", "tap1", "tap3", "pulse"] + [f"g{k}" for k in range(4)] + [f"w{k}" for k in range(4)] + [f"v(ck{k})" for k in range(8)]
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {STEP:.3g} {STOP:.4g} {START:.4g} {TMAX:.3g}",
        *[f"let s{k} = v(s{k}p) - v(s{k}n)" for k in range(1, 5)],
        "let dl = v(dlp) - v(dln)",
        "let tap1 = v(xpd.f1p) - v(xpd.f1n)",
        "let tap3 = v(xpd.f3p) - v(xpd.f3n)",
        "let pulse = v(xpd.pulse_b)",
        *[f"let g{k} = v(xpd.g{k})" for k in range(4)],
        *[f"let w{k} = v(xpd.win{k}_b)" for k in range(4)],
        *(STAGE_LETS if stages else []),
        f"wrdata clockpath.txt {' '.join(probes + (STAGE_PROBES if stages else []))}",
        f"meas tran ick avg i(vddc) from={START:.4g} to={STOP:.4g}",
        f"meas tran ipd avg i(vddp) from={START:.4g} to={STOP:.4g}",
        "echo \"ckbuf_ma = $&ick\"",
        "echo \"pd_ma = $&ipd\"",
        ".endc",
    ]
    return "\n".join(lines)


# inner nodes of the lane's pulse generator and of the clock buffer on S2, for --stages
STAGE_LETS = [
    "let a0 = v(xpd.a0p) - v(xpd.a0n)",
    "let da = v(xpd.da)",
    "let dab = v(xpd.da_b)",
    "let px = v(xpd.pulse_x)",
    "let pp = v(xpd.pulse)",
    "let pre = v(xck1.dp) - v(xck1.dn)",
    "let hn = v(xck1.hn)",
    "let jn = v(xck1.jn)",
]
STAGE_PROBES = ["a0", "da", "dab", "px", "pp", "pre", "hn", "jn"]


def stage_delays(data, vdd):
    """Median delay of each stage of the pulse start and of the clock buffer on S2 (ps)."""
    t = data["time"]
    half = vdd / 2
    both = lambda x, level: np.sort(np.r_[zc.crossings(t, x, level, True), zc.crossings(t, x, level, False)])
    chain = [
        ("pg_buffer", both(data["dl"], 0.0), both(data["a0"], 0.0)),
        ("pg_converter", None, both(data["da"], half)),
        ("pg_xnor", None, zc.crossings(t, data["px"], half, False)),
        ("pg_inverter", None, zc.crossings(t, data["pp"], half, True)),
        ("pg_driver", None, zc.crossings(t, data["pulse"], half, False)),
        ("ck_preamp", zc.crossings(t, data["s2"], 0.0, True), zc.crossings(t, data["pre"], 0.0, True)),
        ("ck_inverter", None, zc.crossings(t, data["hn"], half, True)),
        ("ck_predriver", None, zc.crossings(t, data["jn"], half, False)),
        ("ck_driver", None, zc.crossings(t, data["v(ck1)"], half, True)),
    ]
    figures, previous = {}, None
    for name, start, end in chain:
        start = previous if start is None else start
        window = 450e-12 if name.startswith("pg") else 1e-9
        figures[f"{name}_ps"] = 1e12 * median_delay(start, end, window)[0]
        previous = end
    return figures


def median_delay(starts, ends, window):
    delays = clockchar.paired_delays(starts, ends, window)
    return float(np.median(delays)), delays


def echo_value(log, name):
    for line in log.splitlines():
        if line.strip().startswith(f"{name} ="):
            return float(line.split("=")[1])
    raise ValueError(f"no {name} in the log")


def measure(data, log, vdd):
    t = data["time"]
    rises = {k: zc.crossings(t, data[f"s{k}"], 0.0, True) for k in range(1, 5)}
    period = float(np.mean(np.diff(rises[1])))
    figures = {"ring_mhz": 1e-6 / period}

    # clock buffers: ring phase to the sampler clocks' rising 50 % points
    buffers = []
    for clock, phase, sign in ((1, 2, 1), (3, 4, 1), (5, 2, -1), (7, 4, -1)):
        starts = zc.crossings(t, sign * data[f"s{phase}"], 0.0, True)
        ends = zc.crossings(t, data[f"v(ck{clock})"], vdd / 2, True)
        buffers.append(median_delay(starts, ends, period / 2)[0])
    figures["t_ckbuf_ps"] = 1e12 * float(np.mean(buffers))
    figures["ckbuf_spread_ps"] = 1e12 * (max(buffers) - min(buffers))

    # spacing of all eight clocks against ck0, ideal k/8 of the period
    reference = zc.crossings(t, data["v(ck0)"], vdd / 2, True)
    errors = []
    for k in range(1, 8):
        edges = zc.crossings(t, data[f"v(ck{k})"], vdd / 2, True)
        offset, _ = median_delay(reference, edges, period)
        errors.append(offset - k * period / 8)
    errors = np.asarray(errors)
    figures["ck_spacing_err_ps"] = 1e12 * float(np.max(np.abs(np.r_[0.0, errors] - np.mean(np.r_[0.0, errors]))))

    # sampled taps: ring phase to the follower's differential crossing
    taps = []
    for tap, phase in ((1, 1), (3, 3)):
        for sign in (1, -1):
            starts = zc.crossings(t, sign * data[f"s{phase}"], 0.0, True)
            ends = zc.crossings(t, sign * data[f"tap{tap}"], 0.0, True)
            taps.append(median_delay(starts, ends, period / 2)[0])
    figures["t_tap_ps"] = 1e12 * float(np.mean(taps))

    # pulse start: crossing at the delay line's output to the pulse's falling 50 % point
    crossings = np.sort(np.r_[zc.crossings(t, data["dl"], 0.0, True), zc.crossings(t, data["dl"], 0.0, False)])
    starts = zc.crossings(t, data["pulse"], vdd / 2, False)
    ends = zc.crossings(t, data["pulse"], vdd / 2, True)
    delayed, pulses = pair_in_order(crossings, starts[starts > crossings[0]])
    figures["t_pg_ps"] = 1e12 * float(np.median(pulses - delayed))
    figures["t_pg_spread_ps"] = 1e12 * float(np.ptp(pulses - delayed))
    widths = [ends[ends > p][0] - p for p in pulses if np.any(ends > p)]
    figures["w_ps"] = 1e12 * float(np.median(widths))

    # path gate: pulse start to a switch gate's rising 50 % point where the window is already open
    delays = []
    for k in range(4):
        rising = zc.crossings(t, data[f"g{k}"], vdd / 2, True)
        for p in pulses:
            if np.interp(p - 20e-12, t, data[f"w{k}"]) < vdd / 2:
                later = rising[(rising > p) & (rising < p + 150e-12)]
                if later.size:
                    delays.append(later[0] - p)
    # a path whose gate never opens leaves t_gate and the sum undefined, which fails the condition in main
    figures["t_gate_ps"] = 1e12 * float(np.median(delays)) if len(delays) >= 4 else float("nan")

    figures["sum_ps"] = (figures["t_pg_ps"] + figures["t_gate_ps"] + figures["w_ps"] / 2 - figures["t_tap_ps"]
                         + figures["t_ckbuf_ps"])
    figures["ckbuf_ma"] = -1e3 * echo_value(log, "ckbuf_ma") / 4
    figures["pd_ma"] = -1e3 * echo_value(log, "pd_ma")
    return figures


def run_condition(name, replace, folder, stages=False):
    process, vdd, temp, band, vctrl = CONDITIONS[name]
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    bits = list(prbs.prbs7(int((STOP - 4e-9) / UI) + 2, seed=SEED))
    includes = [folder / "header.spice"] + blocks(replace)
    (folder / "header.spice").write_text(header(process, vdd, temp))
    tried = []
    for attempt in range(TRIES):
        deck = spice.write_deck(folder / "clockpath.sp", f"* clock path and pulse start, {name}", includes,
                                body(vdd, band, vctrl, bits, stages))
        output = folder / "clockpath.txt"
        if output.exists():
            output.unlink()
        log = spice.run(deck, folder)
        data = spice.read_wrdata(output)
        rate = 1 / float(np.mean(np.diff(zc.crossings(data["time"], data["s1"], 0.0, True))))
        tried.append((vctrl, rate))
        if abs(rate / RATE - 1) < RATE_TOLERANCE:
            figures = measure(data, log.read_text(), vdd)
            figures["vctrl_v"] = vctrl
            figures["band"] = band
            if stages:
                figures.update(stage_delays(data, vdd))
            return figures
        if len(tried) >= 2 and tried[-1][1] != tried[-2][1]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        else:
            slope = KVCO_GUESS
        vctrl = min(max(vctrl + (RATE - tried[-1][1]) / slope, 0.3), vdd - 0.3)
    raise spice.SimulationError(f"{name}: ring not within {RATE_TOLERANCE:.1%} of 500 MHz after {TRIES} runs: {tried}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("conditions", nargs="*", default=list(CONDITIONS))
    parser.add_argument("--block", action="append", default=[], metavar="NAME=PATH",
                        help="simulate PATH in place of lane/NAME.sp")
    parser.add_argument("--stages", action="store_true",
                        help="split the lane's pulse start and clock buffer by stage (their inner node names)")
    parser.add_argument("--out", default=str(ROOT / "build" / "clockpath"))
    args = parser.parse_args(argv)
    replace = dict(item.split("=", 1) for item in args.block)
    failed = 0
    for name in args.conditions:
        if name not in CONDITIONS:
            print(f"clockpath: no condition {name}", file=sys.stderr)
            return 2
        try:
            figures = run_condition(name, replace, args.out, args.stages)
        except (spice.SimulationError, ValueError, KeyError) as error:
            print(f"clockpath: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}", flush=True)
        if not all(np.isfinite(value) for value in figures.values()):
            print(f"clockpath: {name}: no pulse passed an open window", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
