"""Clock path of the lane model: ring tap, clock buffer and sampler aperture delays, sampler offset."""

from pathlib import Path

import numpy as np

from rxlane import eye, spice
from rxlane.frontchar import BlockError

RATE = 500e6
PERIOD = 1 / RATE
UI = 500e-12
SETTLE = 10e-9
STOP = 18e-9
STEP = 10e-12
APERTURE_STEP = 5e-12
BOLTZMANN = 1.380649e-23
DATA_SWING = 0.5
DATA_EDGE = 80e-12
COARSE = np.arange(-100, 176, 25) * 1e-12
FINE = np.arange(-20, 20.1, 2) * 1e-12
FIRST_CYCLE = 4
EVALUATION = 60e-12
# the buffer delay moves little with the ring rate, so the deck only guards against a wrong band
RATE_TOLERANCE = 0.1


# reading

def paired_delays(start_edges, end_edges, window=PERIOD / 2):
    """Delay from each start edge to the first end edge after it, within window."""
    start_edges = np.asarray(start_edges, dtype=float)
    end_edges = np.asarray(end_edges, dtype=float)
    delays = []
    for edge in start_edges:
        later = end_edges[(end_edges > edge) & (end_edges < edge + window)]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise ValueError("fewer than two edge pairs")
    return np.array(delays)


def falling_edges(time, volts, level=0.0):
    return eye.rising_edges(time, -np.asarray(volts), -level)


def aperture(time, clock, data, decision, vdd, hold=100e-12):
    """Sampling instant after the clock's 50 % point, for rising and for falling data edges.

    Each clock rising edge is paired with the data zero crossing nearest to it. The decision is read
    hold before the next clock edge; it is new where it equals the level the data crossed to. New
    decisions must all lie at earlier offsets (data crossing minus clock) than old ones, and the
    instant is the middle of the gap between the two groups.
    """
    time = np.asarray(time, dtype=float)
    edges = eye.rising_edges(time, clock, vdd / 2)
    rising = eye.rising_edges(time, data)
    falling = falling_edges(time, data)
    if edges.size < 3 or rising.size + falling.size < 2:
        raise ValueError("too few clock or data edges")
    crossings = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    groups = {1: ([], []), -1: ([], [])}
    for edge, following in zip(edges[:-1], edges[1:]):
        nearest = int(np.argmin(np.abs(crossings - edge)))
        offset = crossings[nearest] - edge
        if abs(offset) > UI / 2:
            continue
        level = np.interp(following - hold, time, decision) > vdd / 2
        new = level == (directions[nearest] > 0)
        groups[int(directions[nearest])][0 if new else 1].append(offset)
    instants = {}
    for direction, (new, old) in groups.items():
        name = "rising" if direction > 0 else "falling"
        if not new or not old:
            raise ValueError(f"the {name} data edges did not straddle the sampling instant")
        if max(new) >= min(old):
            raise ValueError(f"decisions on {name} data edges do not flip at one offset")
        instants[name] = 0.5 * (max(new) + min(old))
    return instants


def offsets_found(result, vdd):
    """Each data crossing at the sampler's pins less the clock edge nearest to it, in order."""
    crossings = np.sort(np.concatenate([eye.rising_edges(result["time"], result["vd"]),
                                        falling_edges(result["time"], result["vd"])]))
    clock = eye.rising_edges(result["time"], result["v(ck)"], vdd / 2)
    nearest = clock[np.argmin(np.abs(crossings[:, None] - clock[None, :]), axis=1)]
    return crossings - nearest


# decks

def clock_body(vdd, band, vctrl, stop=STOP):
    """Ring at a fixed band and vctrl with the detector, four clock buffers and their lane loads."""
    bits = [f"Vb{bit} b{bit}s 0 {vdd if band >> bit & 1 else 0}\nRb{bit} b{bit}s b{bit} 1k" for bit in range(4)]
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd 0 bias",
        "Cwvbn vbn 0 70f",
        f"Vctl vset 0 {vctrl:.6g}",
        "Rctl vset vctrl 10k",
        "Cctl vctrl 0 0.2p",
        *bits,
        "xring vctrl b0 b1 b2 b3 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring",
        ".ic v(s1p)=1.7 v(s1n)=0.9",
        "* detector on every phase, its data held at 50 mV",
        "Vdcm dcm 0 1.45",
        "Vddf ddf dcm 50m",
        "Rdp ddf dinp 400",
        "Rdn dcm dinn 400",
        "xpd dinp dinn s1p s1n s2p s2n s3p s3n s4p s4n vctrl b0 b1 b2 b3 0 0 0 0 pdp pdn vbn vdd 0 pd",
        "Cpdp pdp 0 11f",
        "Cpdn pdn 0 11f",
        *[f"Cs{k}{side} s{k}{side} 0 14f" for k in range(1, 5) for side in "pn"],
        "xck0 s1p s1n ck0 ck4 vbn vdd 0 ckbuf",
        "xck1 s2p s2n ck1 ck5 vbn vdd 0 ckbuf",
        "xck2 s3p s3n ck2 ck6 vbn vdd 0 ckbuf",
        "xck3 s4p s4n ck3 ck7 vbn vdd 0 ckbuf",
        "* samplers on the odd clocks, inputs held at 50 mV",
        *[f"xsa{k} dinp dinn ck{2 * k + 1} q{k} q{k}b vdd 0 sa\nCq{k} q{k} 0 9f\nCq{k}b q{k}b 0 3f" for k in range(4)],
        "* deserialiser clock inputs on the even clocks",
        *[f"XMd{k}p dk{k} ck{k} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
          f"XMd{k}n dk{k} ck{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
          f"Cdk{k} dk{k} 0 10f" for k in (0, 2, 4, 6)],
        *[f"Cwck{k} ck{k} 0 17f" for k in range(8)],
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {STEP:.3g} {stop:.4g} {SETTLE:.4g} {STEP:.3g}",
        "let s1 = v(s1p) - v(s1n)",
        "let s2 = v(s2p) - v(s2n)",
        "let s3 = v(s3p) - v(s3n)",
        "let s4 = v(s4p) - v(s4n)",
        "let tap1 = v(xpd.f1p) - v(xpd.f1n)",
        "let tap3 = v(xpd.f3p) - v(xpd.f3n)",
        "let s2cm = (v(s2p) + v(s2n))/2",
        "wrdata clock.txt s1 s2 s3 s4 tap1 tap3 s2cm v(ck1) v(ck3) v(ck5) v(ck7)",
        ".endc",
    ])


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def data_points(clock_edges, offsets, swing=DATA_SWING, edge=DATA_EDGE):
    """Differential data with one edge an offset from each predicted clock edge, directions alternating."""
    level = -swing / 2
    points = [(0.0, level)]
    for clock, offset in zip(clock_edges, offsets):
        centre = clock + offset
        points += [(centre - edge / 2, level), (centre + edge / 2, -level)]
        level = -level
    return points


def aperture_body(vdd, swing, common, clock_edges, offsets, stop, output="aperture.txt"):
    """One clock buffer, driven like a ring phase, clocking one sampler; data edges swept against it."""
    data = data_points(clock_edges, offsets)
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd 0 bias",
        "Cwvbn vbn 0 70f",
        "* ring phase S2 with the ring's swing and common mode, through 200 ohm a side",
        f"Vsp rsp 0 sin({common:.5g} {swing / 2:.5g} {RATE:.6g} {PERIOD / 2:.6g})",
        f"Vsn rsn 0 sin({common:.5g} {-swing / 2:.5g} {RATE:.6g} {PERIOD / 2:.6g})",
        "Rsp rsp s2p 200",
        "Rsn rsn s2n 200",
        "Cs2p s2p 0 14f",
        "Cs2n s2n 0 14f",
        "xck s2p s2n ck ckb vbn vdd 0 ckbuf",
        "Cwck ck 0 17f",
        "Cwckb ckb 0 17f",
        "XMdp dk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XMdn dk ckb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Cdk dk 0 10f",
        "* limiter output: 400 ohm a side, the spine's wire and three more samplers",
        "Vdp srcp 0 " + _pwl([(t, float(vdd) - 0.3 + v / 2) for t, v in data]),
        "Vdn srcn 0 " + _pwl([(t, float(vdd) - 0.3 - v / 2) for t, v in data]),
        "Rdp srcp dp 400",
        "Rdn srcn dn 400",
        "Cdp dp 0 40f",
        "Cdn dn 0 40f",
        "xdut dp dn ck q qb vdd 0 sa",
        "Cq q 0 9f",
        "Cqb qb 0 3f",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {APERTURE_STEP:.3g} {stop:.5g} 0 {APERTURE_STEP:.3g}",
        "let vd = v(dp) - v(dn)",
        f"wrdata {output} vd v(ck) v(q)",
        "let cin = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgg]",
        "echo \"sa_cgg_f = $&cin\"",
        ".endc",
    ])


def _run(folder, name, title, header, netlist, body, block):
    deck = spice.write_deck(folder / f"{name}.sp", title, [header, netlist], body)
    output = folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    try:
        log = spice.run(deck, folder)
        return spice.read_wrdata(output), log
    except spice.SimulationError as error:
        raise BlockError(block, str(error)) from error


def clock_path(header, netlist, folder, vdd, band, vctrl, temp_c):
    """clock_path figures, and the sampler's input capacitance for its noise estimate."""
    block = "clock_path"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data, _ = _run(folder, "clock", "* clock path: loaded ring, detector taps, clock buffers, samplers",
                   header, netlist, clock_body(vdd, band, vctrl), block)
    try:
        time = data["time"]
        ring = {k: data[f"s{k}"] for k in range(1, 5)}
        buffers = []
        for clock, phase, sign in (("v(ck1)", 2, 1), ("v(ck3)", 4, 1), ("v(ck5)", 2, -1), ("v(ck7)", 4, -1)):
            starts = eye.rising_edges(time, sign * ring[phase])
            buffers.append(float(np.median(paired_delays(starts, eye.rising_edges(time, data[clock], vdd / 2)))))
        taps = []
        for tap, phase in (("tap1", 1), ("tap3", 3)):
            for sign in (1, -1):
                starts = eye.rising_edges(time, sign * ring[phase])
                taps.append(float(np.median(paired_delays(starts, eye.rising_edges(time, sign * data[tap])))))
        s2 = ring[2]
        swing = float(np.percentile(s2, 99) - np.percentile(s2, 1)) / 2
        common = float(np.mean(data["s2cm"]))
        s2_edges = eye.rising_edges(time, s2)
        rate = (s2_edges.size - 1) / (s2_edges[-1] - s2_edges[0])
    except (ValueError, KeyError) as error:
        raise BlockError(block, str(error)) from error
    if abs(rate / RATE - 1) > RATE_TOLERANCE:
        raise BlockError(block, f"ring ran at {rate / 1e6:.1f} MHz at band {band}, vctrl {vctrl:.4f} V")
    t_ckbuf = float(np.mean(buffers))

    # aperture: a coarse sweep of data edges against the clock, then a fine one about the instant found
    instants, bias = {}, 0.0
    for name, offsets in (("coarse", COARSE), ("fine", FINE)):
        # rising and falling data edges take turns
        schedule = np.repeat(offsets, 2)
        if instants:
            schedule = schedule + np.tile([instants["rising"], instants["falling"]], offsets.size) - bias
        edges = PERIOD / 2 + t_ckbuf + PERIOD * (FIRST_CYCLE + np.arange(schedule.size))
        # the run ends early in an evaluation, where the input pair's capacitance is read
        stop = edges[-1] + PERIOD + EVALUATION
        result, log = _run(folder, f"aperture_{name}", f"* sampler aperture, {name} sweep", header, netlist,
                           aperture_body(vdd, swing, common, edges, schedule, stop, f"aperture_{name}.txt"), block)
        try:
            instants = aperture(result["time"], result["v(ck)"], result["vd"], result["v(q)"], vdd)
            # The data crossing at the sampler's pins lags the source's edge and the buffer's delay from
            # a sine differs a little from the ring's, so the fine sweep is aimed with the offset found.
            found = offsets_found(result, vdd)
            if found.size != schedule.size:
                raise ValueError(f"{found.size} data crossings for {schedule.size} edges")
            bias = float(np.median(found - schedule))
        except (ValueError, KeyError) as error:
            raise BlockError(block, f"{name} sweep: {error}") from error
    centre = 0.5 * (instants["rising"] + instants["falling"])
    try:
        capacitance = read_echo_value(log, "sa_cgg_f")
    except ValueError as error:
        raise BlockError("sampler", str(error)) from error

    figures = {"t_tap_s": float(np.mean(taps)), "t_ckbuf_s": t_ckbuf, "t_ap_s": float(centre)}
    check = {
        "ring_hz": float(rate),
        "ckbuf_spread_s": float(max(buffers) - min(buffers)),
        "t_ap_rising_s": instants["rising"],
        "t_ap_falling_s": instants["falling"],
        "ring_swing_v": swing,
        "ring_common_v": common,
        "sa_input_cgg_f": capacitance,
        "sa_ktc_v_rms": float(np.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)),
    }
    return figures, check


def read_echo_value(log, name):
    for line in Path(log).read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            value = float(words[1])
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value}")
            return value
    raise ValueError(f"{log} lacks {name}")


def sampler_offset(header, netlist, folder, root):
    """Nominal offset of one sampler from the sampler bench deck, in volts."""
    block = "sampler"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (Path(root) / "benches" / "sampler.sp").read_text().splitlines()
    body = "\n".join(text[1:]).replace("set num_threads=1", "set num_threads=1")
    body = body.rsplit(".end", 1)[0]
    deck = spice.write_deck(folder / "sampler.sp", text[0], [header, netlist], body)
    try:
        log = spice.run(deck, folder)
    except spice.SimulationError as error:
        raise BlockError(block, str(error)) from error
    for line in Path(log).read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == "offset_signed_mv":
            try:
                value = float(words[1]) * 1e-3
            except ValueError as error:
                raise BlockError(block, f"unreadable offset: {line.strip()}") from error
            if not np.isfinite(value):
                raise BlockError(block, f"offset {value}")
            return value
    raise BlockError(block, f"{log} lacks offset_signed_mv")
