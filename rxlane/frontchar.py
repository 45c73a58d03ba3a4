"""Front end and common mode of the lane model from the term, ctle and lim decks."""

from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import least_squares

from channel import channel
from rxlane import spice

UI = 500e-12
COUPLING_F = 100e-9
FIT_MAX_HZ = 8e9
CHECK_STEP = 0.5e-12
TRAN_STEP = 5e-12
STIMULUS_STEP = 20e-12
SHAPES = ((1, 2), (2, 3), (2, 4), (3, 4))
FIT_LIMIT_DB = 0.5
FIT_LIMIT_DEG = 5.0
CHECK_BITS = (1, 0, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0)


class BlockError(RuntimeError):
    """A characterisation step that failed, named by its block."""

    def __init__(self, block, message):
        super().__init__(f"{block}: {message}")
        self.block = block


# rational fits with real roots

def response(f, gain, zeros, poles, delay=0.0):
    """gain * prod(1 + jf/z) / prod(1 + jf/p) * exp(-j 2 pi f delay)."""
    f = np.asarray(f, dtype=float)
    value = np.full(f.shape, gain, dtype=complex)
    for zero in zeros:
        value *= 1 + 1j * f / zero
    for pole in poles:
        value /= 1 + 1j * f / pole
    return value * np.exp(-2j * np.pi * f * delay)


def _log_response(f, log_gain, zeros, poles, delay):
    value = np.full(f.shape, log_gain, dtype=complex)
    for zero in zeros:
        value += np.log(1 + 1j * f / zero)
    for pole in poles:
        value -= np.log(1 + 1j * f / pole)
    return value - 2j * np.pi * f * delay


def _measured_log(f, h):
    h = np.asarray(h, dtype=complex)
    if h.shape != np.asarray(f).shape or h.size < 8:
        raise ValueError("need a response at eight or more frequencies")
    if not (np.all(np.isfinite(h)) and np.all(np.abs(h) > 0)):
        raise ValueError("response holds zero or non-finite values")
    if h[0].real <= 0:
        raise ValueError("response is inverting or has no DC gain at the first frequency")
    return np.log(np.abs(h)) + 1j * np.unwrap(np.angle(h))


def fit_rational(f, h, zeros, poles, fit_max=FIT_MAX_HZ):
    """Least-squares fit of real zeros, real poles, gain and a pure delay to a measured response.

    The fit runs on log magnitude and phase up to fit_max. Returns a dict with gain, zeros_hz,
    poles_hz (each rising), delay_s and the largest error in dB and degrees over the fitted band.
    """
    f = np.asarray(f, dtype=float)
    keep = f <= fit_max
    f, target = f[keep], _measured_log(f[keep], np.asarray(h)[keep])
    low, high = np.log10(f[0]), np.log10(f[-1])

    def residual(x):
        model = _log_response(f, x[0], 10 ** x[1:1 + zeros], 10 ** x[1 + zeros:1 + zeros + poles], x[-1] * 1e-12)
        difference = model - target
        return np.concatenate([difference.real, difference.imag])

    best = None
    for spread in (0.0, 0.5, -0.5, 1.0):
        zero_start = np.linspace(low + 0.6, high - 1.2, zeros) + spread * 0.3 if zeros else np.array([])
        pole_start = np.linspace(max(low + 1.0, high - 1.5), high + 0.3, poles) + spread * 0.2
        start = np.concatenate([[target[0].real], zero_start, pole_start, [0.0]])
        bounds = ([-np.inf] + [low - 2] * (zeros + poles) + [-200.0], [np.inf] + [high + 2] * (zeros + poles) + [500.0])
        start = np.clip(start, np.array(bounds[0]) + 1e-9, np.array(bounds[1]) - 1e-9)
        result = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    x = best.x
    difference = residual(x)
    magnitude_db = 20 / np.log(10) * np.abs(difference[: f.size])
    phase_deg = np.degrees(np.abs(difference[f.size:]))
    return {
        "gain": float(np.exp(x[0])),
        "zeros_hz": sorted(float(value) for value in 10 ** x[1:1 + zeros]),
        "poles_hz": sorted(float(value) for value in 10 ** x[1 + zeros:1 + zeros + poles]),
        "delay_s": float(x[-1] * 1e-12),
        "error_db": float(magnitude_db.max()),
        "error_deg": float(phase_deg.max()),
    }


def fit_ctle(f, h):
    """The smallest shape in SHAPES whose fit stays within the limits, else the closest of them."""
    fits = [fit_rational(f, h, zeros, poles) for zeros, poles in SHAPES]
    for fit in fits:
        if fit["error_db"] <= FIT_LIMIT_DB and fit["error_deg"] <= FIT_LIMIT_DEG:
            return fit
    return min(fits, key=lambda fit: fit["error_db"] / FIT_LIMIT_DB + fit["error_deg"] / FIT_LIMIT_DEG)


def fit_limiter_poles(f, h):
    """One or two real poles, whichever fits within the limits first."""
    fits = [fit_rational(f, h, 0, poles) for poles in (1, 2)]
    for fit in fits:
        if fit["error_db"] <= FIT_LIMIT_DB and fit["error_deg"] <= FIT_LIMIT_DEG:
            return fit
    return fits[-1]


def fit_tanh(x, y):
    """gain and vsat of y = vsat * tanh(gain * x / vsat) by least squares."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 8 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("transfer sweep needs eight or more finite points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    middle = np.argmin(np.abs(x))
    span = slice(max(middle - 2, 0), min(middle + 3, x.size))
    slope = np.polyfit(x[span], y[span], 1)[0]
    top = 0.5 * (y.max() - y.min())
    if not (slope > 0 and top > 0):
        raise ValueError("transfer does not rise through zero")
    ends = [np.polyfit(x[part], y[part], 1)[0] for part in (slice(0, 4), slice(-4, None))]
    if y.max() < 0.9 * top or -y.min() < 0.9 * top or max(ends) > 0.25 * slope:
        raise ValueError("transfer does not saturate on both sides")

    def residual(p):
        return p[1] * np.tanh(p[0] * x / p[1]) - y

    result = least_squares(residual, [slope, top], bounds=([0, 0], [np.inf, np.inf]))
    return float(result.x[0]), float(result.x[1])


# time-domain front end, as the lane model runs it

def _filter(time, volts, gain, zeros, poles):
    step = time[1] - time[0]
    z, p, k = signal.bilinear_zpk([-2 * np.pi * value for value in zeros],
                                  [-2 * np.pi * value for value in poles],
                                  gain * np.prod([2 * np.pi * value for value in poles]) / np.prod([2 * np.pi * value for value in zeros]),
                                  1 / step)
    sections = signal.zpk2sos(z, p, k)
    initial = signal.sosfilt_zi(sections) * volts[0]
    return signal.sosfilt(sections, volts, zi=initial)[0]


def model_frontend(time, pads, frontend, latency=None):
    """Sampler-input voltage that the model's front end gives for a pad waveform on a uniform grid."""
    latency = frontend["latency_s"] if latency is None else latency
    x = _filter(time, pads, frontend["ctle_gain"], frontend["ctle_zeros_hz"], frontend["ctle_poles_hz"])
    vsat = frontend["lim_vsat_v"]
    y = vsat * np.tanh(frontend["lim_gain"] * x / vsat)
    y = _filter(time, y, 1.0, [], frontend["lim_poles_hz"])
    return np.interp(time - latency, time, y)


def fit_latency(time, pads, output, frontend, low=-100e-12, high=400e-12):
    """Pure delay that best lines the model up with the transistors' output, and the peak error in %."""
    delays = np.arange(low, high, CHECK_STEP)
    undelayed = model_frontend(time, pads, frontend, latency=0.0)
    errors = [np.sqrt(np.mean((np.interp(time - delay, time, undelayed) - output) ** 2)) for delay in delays]
    best = int(np.argmin(errors))
    if best in (0, delays.size - 1):
        raise ValueError("latency search ended at the edge of its range")
    latency = float(delays[best])
    peak = np.max(np.abs(np.interp(time - latency, time, undelayed) - output)) / np.max(np.abs(output)) * 100
    return latency, float(peak)


# decks

LOADS = """
* ctle to lim, lim to four samplers and the delay line, bias line
Cweqp eqp 0 7f
Cweqn eqn 0 7f
Cwdp dp 0 29f
Cwdn dn 0 29f
Cwvbn vbn 0 70f

* samplers, two clocks high and two low as at any instant in the lane
Vckh ckh 0 {vdd}
Vckl ckl 0 0
Rck1 ckh ck1 100
Rck3 ckh ck3 100
Rck5 ckl ck5 100
Rck7 ckl ck7 100
Cwck1 ck1 0 17f
Cwck3 ck3 0 17f
Cwck5 ck5 0 17f
Cwck7 ck7 0 17f
Xsa0 dp dn ck1 d0 d0b vdd 0 sa
Xsa1 dp dn ck3 d1 d1b vdd 0 sa
Xsa2 dp dn ck5 d2 d2b vdd 0 sa
Xsa3 dp dn ck7 d3 d3b vdd 0 sa
Cd0 d0 0 9f
Cd1 d1 0 9f
Cd2 d2 0 9f
Cd3 d3 0 9f

* delay line input: its first two stages at code 0, which is all that the limiter sees of it
Vdlg dlg 0 {vdd}
Xdl1 dp dn dl1p dl1n dlg vbn vdd 0 dly_stage
Xdl2 dl1p dl1n dl2p dl2n dlg vbn vdd 0 dly_stage
Xdl3 dl2p dl2n dl3p dl3n vbn vdd 0 dly_cell
"""

CORE = """
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias
Xterm padp padn vdd 0 term
Xctle padp padn eqp eqn vbn vdd 0 ctle
Xlim eqp eqn dp dn vbn vdd 0 lim
"""


def _pwl(time, values):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(time, values)) + ")"


def frontend_body(vdd, stimulus_time, stimulus_current, stop):
    """Front end with the lane's loads, driven by a Norton source across the pads.

    The driver is 100 ohm across the pads with no path to ground, so the term alone sets the
    common mode, as the coupling capacitors do in the lane.
    """
    lines = [CORE, LOADS,
             "* driver",
             f"Idrv padn padp dc 0 ac 1 {_pwl(stimulus_time, stimulus_current)}",
             "Rdrv padp padn 100",
             ".control",
             "set num_threads=1",
             "option klu itl2=300",
             "set wr_vecnames",
             "set wr_singlescale",
             "ac dec 50 1e7 4e10",
             "let hc = (v(eqp) - v(eqn))/(v(padp) - v(padn))",
             "let hl = (v(dp) - v(dn))/(v(eqp) - v(eqn))",
             "let hc_re = real(hc)",
             "let hc_im = imag(hc)",
             "let hl_re = real(hl)",
             "let hl_im = imag(hl)",
             "wrdata fe_ac.txt hc_re hc_im hl_re hl_im",
             "* clocks low for the sweep, since a latch held in evaluation costs gmin stepping at every point",
             "alter vckh dc = 0",
             "dc idrv -12m 12m 0.25m",
             "let vpad = v(padp) - v(padn)",
             "let vout = v(dp) - v(dn)",
             "wrdata fe_dc.txt vpad vout",
             f"alter vckh dc = {vdd:.4g}",
             f"tran {TRAN_STEP:.3g} {stop:.4g} 0 {TRAN_STEP:.3g}",
             "let vpad = v(padp) - v(padn)",
             "let vout = v(dp) - v(dn)",
             "wrdata fe_tran.txt vpad vout",
             ".endc"]
    return "\n".join(lines)


def common_mode_body(vdd, step=0.02, nudge=2.5e-3):
    """Pads' DC level and Thevenin resistance, pad admittance, then the CTLE's gain against pad common mode."""
    return "\n".join([
        CORE,
        "Cweqp eqp 0 7f",
        "Cweqn eqn 0 7f",
        "Cwdp dp 0 29f",
        "Cwdn dn 0 29f",
        "Cwvbn vbn 0 70f",
        "* common-mode current into both pads, and a pad admittance probe",
        "Icmp 0 padp dc 0",
        "Icmn 0 padn dc 0",
        "Iprobe padn padp dc 0 ac 1",
        "* common-mode drive through 50 ohm a side, open until the sweep",
        "Vcm cm 0 dc 0",
        "Vhp hp cm dc 0",
        "Vhn cm hn dc 0",
        "Rcmp hp padp 1e12",
        "Rcmn hn padn 1e12",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "let level = (v(padp) + v(padn))/2",
        "echo \"cm_free_v = $&level\"",
        "alter icmp dc = 1u",
        "alter icmn dc = 1u",
        "op",
        "let level = (v(padp) + v(padn))/2",
        "echo \"cm_pushed_v = $&level\"",
        "alter icmp dc = 0",
        "alter icmn dc = 0",
        "ac lin 3 1e9 3e9",
        "let zpad = v(padp) - v(padn)",
        "let z_re = real(zpad)",
        "let z_im = imag(zpad)",
        "wrdata cm_ac.txt z_re z_im",
        "alter rcmp 50",
        "alter rcmn 50",
        f"alter vhp dc = {nudge / 2}",
        f"alter vhn dc = {nudge / 2}",
        f"dc vcm 0 {vdd:.4g} {step}",
        "let vpad = v(padp) - v(padn)",
        "let vcmp = (v(padp) + v(padn))/2",
        "let veq = v(eqp) - v(eqn)",
        "wrdata cm_up.txt vpad vcmp veq",
        f"alter vhp dc = {-nudge / 2}",
        f"alter vhn dc = {-nudge / 2}",
        f"dc vcm 0 {vdd:.4g} {step}",
        "let vpad = v(padp) - v(padn)",
        "let vcmp = (v(padp) + v(padn))/2",
        "let veq = v(eqp) - v(eqn)",
        "wrdata cm_down.txt vpad vcmp veq",
        ".endc",
    ])


def read_echo(log, names, block):
    """Values echoed as 'name = number' in an ngspice log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError as error:
                raise BlockError(block, f"unreadable figure in {log}: {line.strip()}") from error
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise BlockError(block, f"{log} lacks {', '.join(missing)}")
    return values


def ctle_min(common_mode, gain, drop_db=20.0, nominal=None):
    """Highest pad common mode, below the nominal level, at which the CTLE's gain has fallen by drop_db."""
    common_mode = np.asarray(common_mode, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if common_mode.size < 4 or np.any(np.diff(common_mode) <= 0):
        raise ValueError("common-mode sweep must rise")
    nominal = common_mode[-1] if nominal is None else nominal
    reference = float(np.interp(nominal, common_mode, gain))
    if not reference > 0:
        raise ValueError("no gain at the nominal common mode")
    floor = reference * 10 ** (-drop_db / 20)
    below = np.flatnonzero((common_mode < nominal) & (gain < floor))
    if below.size == 0:
        raise ValueError(f"gain never falls {drop_db} dB below the nominal level")
    k = int(below[-1])
    if k + 1 >= common_mode.size:
        raise ValueError("gain falls at the top of the sweep")
    return float(np.interp(floor, [gain[k], gain[k + 1]], [common_mode[k], common_mode[k + 1]]))


def pad_load(frequency, impedance):
    """Per-side R and C of the receiver from its differential pad impedance."""
    admittance = 1 / np.asarray(impedance, dtype=complex)
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.mean(admittance.imag / (2 * np.pi * np.asarray(frequency))))
    if not (conductance > 0 and capacitance > 0):
        raise ValueError("pad admittance is not a resistor and capacitor")
    # the two sides sit in series across the pads
    return 1 / (2 * conductance), 2 * capacitance


def common_mode(header, netlist, folder, vdd):
    """common_mode figures and the receiver's per-side load, from the common-mode deck."""
    block = "common_mode"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice.write_deck(folder / "cm.sp", "* common mode: term divider, pad load, ctle input range",
                            [header, netlist], common_mode_body(vdd))
    try:
        log = spice.run(deck, folder)
        values = read_echo(log, ("cm_free_v", "cm_pushed_v"), block)
        ac = spice.read_wrdata(folder / "cm_ac.txt")
        up = spice.read_wrdata(folder / "cm_up.txt")
        down = spice.read_wrdata(folder / "cm_down.txt")
        frequency = np.real(ac["frequency"])
        resistance, capacitance = pad_load(frequency, ac["z_re"] + 1j * ac["z_im"])
        gain = (up["veq"] - down["veq"]) / (up["vpad"] - down["vpad"])
        level = 0.5 * (up["vcmp"] + down["vcmp"])
        minimum = ctle_min(level, gain, nominal=values["cm_free_v"])
    except (spice.SimulationError, ValueError, KeyError) as error:
        raise BlockError(block, str(error)) from error
    # 1 uA into each pad
    thevenin = (values["cm_pushed_v"] - values["cm_free_v"]) / 2e-6
    if not thevenin > 0:
        raise BlockError(block, f"Thevenin resistance {thevenin} ohm")
    figures = {
        "final_v": values["cm_free_v"],
        "tau_s": thevenin * 2 * COUPLING_F,
        "ctle_min_v": minimum,
    }
    load = {"r_ohm": resistance, "c_f": capacitance}
    return figures, load


def stimulus(pads, dt, step=STIMULUS_STEP):
    """Norton current for a pad waveform: the waveform over 50 ohm (driver and term in parallel).

    The source's points are thinned to step, since every PWL point is a time-step breakpoint."""
    time = np.arange(pads.size) * dt
    coarse = np.arange(0, time[-1], step)
    return coarse, np.interp(coarse, time, pads) / 50.0


def check_pattern(dt, lead=6e-9, tail=2e-9):
    """Pad voltage of CHECK_BITS through the bench channel (50 ohm ends), from lead after the first bit."""
    time = np.arange(0, lead + (len(CHECK_BITS) * UI) + tail, dt)
    pulse = channel.pulse_response(time)
    pads = np.zeros_like(time)
    for index, bit in enumerate(CHECK_BITS):
        shift = int(round(index * UI / dt))
        pads[shift:] += (1.6 * bit - 0.8) * pulse[: time.size - shift]
    return pads[time >= lead]


def frontend(header, netlist, folder, vdd, pad_pulse=None, dt=5e-12):
    """frontend figures from the front-end deck, checked on a pad waveform (default check_pattern)."""
    if pad_pulse is None:
        pad_pulse = check_pattern(dt)
    block = "frontend"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    time, current = stimulus(np.asarray(pad_pulse, dtype=float), dt)
    deck = spice.write_deck(folder / "fe.sp", "* front end: term, ctle and lim with the lane's loads",
                            [header, netlist], frontend_body(vdd, time, current, time[-1]))
    try:
        spice.run(deck, folder)
        ac = spice.read_wrdata(folder / "fe_ac.txt")
        dc = spice.read_wrdata(folder / "fe_dc.txt")
        tran = spice.read_wrdata(folder / "fe_tran.txt")
        frequency = np.real(ac["frequency"])
        ctle = fit_ctle(frequency, ac["hc_re"] + 1j * ac["hc_im"])
        limiter = fit_limiter_poles(frequency, ac["hl_re"] + 1j * ac["hl_im"])
        lim_gain, vsat = fit_tanh(ctle["gain"] * dc["vpad"], dc["vout"])
        figures = {
            "ctle_gain": ctle["gain"],
            "ctle_zeros_hz": ctle["zeros_hz"],
            "ctle_poles_hz": ctle["poles_hz"],
            "lim_gain": lim_gain,
            "lim_vsat_v": vsat,
            "lim_poles_hz": limiter["poles_hz"],
        }
        grid = np.arange(tran["time"][0], tran["time"][-1], CHECK_STEP)
        pads = np.interp(grid, tran["time"], tran["vpad"])
        output = np.interp(grid, tran["time"], tran["vout"])
        latency, peak = fit_latency(grid, pads, output, figures)
    except (spice.SimulationError, ValueError, KeyError) as error:
        raise BlockError(block, str(error)) from error
    figures["latency_s"] = latency
    check = {
        "ctle_fit_error_db": ctle["error_db"],
        "ctle_fit_error_deg": ctle["error_deg"],
        "ctle_ac_delay_s": ctle["delay_s"],
        "lim_small_signal_gain": limiter["gain"],
        "lim_fit_error_db": limiter["error_db"],
        "lim_fit_error_deg": limiter["error_deg"],
        "lim_ac_delay_s": limiter["delay_s"],
        "pulse_peak_error_pct": peak,
    }
    return figures, check
