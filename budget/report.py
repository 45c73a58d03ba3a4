"""make budget: the link budget per corner, printed as a table, with the channel-loss and bathtub plots."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from budget import params as parameters
from budget import pulse, stateye
from budget.params import BudgetError

F_NYQUIST = 1e9

# 3 ps rms at the driver and 3 ps rms on the recovered clock, the specification's jitter row
DRIVER_JITTER_S = 3e-12
CLOCK_JITTER_S = 3e-12
JITTER_S = float(np.hypot(DRIVER_JITTER_S, CLOCK_JITTER_S))

PLOT_LIMIT_BYTES = 150_000


@dataclass
class Budget:
    corner: str
    source: str
    sdd21_db: float
    next_db: float
    pads_db: float
    noise_v: float
    threshold_v: float
    eye: stateye.Eye
    frontend: dict


def referred_to_limiter_input(params, volts):
    """A voltage at the sampler inputs divided by the limiter's small-signal gain."""
    return volts / params["frontend"]["lim_gain"]


def corner_budget(params, source, jitter_s=JITTER_S):
    per_ui = pulse.samples_per_ui(params)
    victim = pulse.limiter_input(params, "thru")
    aggressor = pulse.limiter_input(params, "next")
    noise = referred_to_limiter_input(params, params["sampler"]["noise_v_rms"])
    offsets = np.asarray(params["sampler"]["offset_v"], dtype=float)
    threshold = referred_to_limiter_input(params, offsets[np.argmax(np.abs(offsets))])
    eye = stateye.statistical_eye(victim, per_ui, noise_v=noise, jitter_s=jitter_s, ui_s=params["ui_s"],
                                  aggressor=aggressor, aggressor_shift=stateye.worst_shift(victim, aggressor, per_ui),
                                  threshold_v=threshold)
    sdd21_db, next_db = pulse.link_loss_db(np.array([F_NYQUIST]))
    return Budget(corner=params["corner"], source=str(source), sdd21_db=float(sdd21_db[0]), next_db=float(next_db[0]),
                  pads_db=float(pulse.loaded_loss_db(params, F_NYQUIST)[0]), noise_v=noise,
                  threshold_v=threshold, eye=eye, frontend=params["frontend"])


ASSUMPTIONS = (
    "# model estimate: statistical eye at the limiter input (CTLE output); the limiter is left out because it\n"
    "#   saturates at these levels, so sampler noise and offset are referred back through its small-signal gain\n"
    "# bits of +-1 superpose the pulse of half the driver's 1.6 V differential EMF swing (800 mVppd into 100 ohm)\n"
    "# ISI from every cursor of channel.thru_v; NEXT aggressor random, its bits offset to close the peak-distortion eye most\n"
    f"# random jitter {DRIVER_JITTER_S * 1e12:.0f} ps rms at the driver and {CLOCK_JITTER_S * 1e12:.0f} ps rms on the "
    f"clock, {JITTER_S * 1e12:.2f} ps rms on the sampling phase; BER {stateye.TARGET_BER:g} (Q = "
    f"{stateye.q_factor(stateye.TARGET_BER):.2f})"
)


def table(budgets):
    lines = [ASSUMPTIONS]
    for budget in budgets:
        eye = budget.eye
        centre = eye.centre
        rows = [
            ("loss at 1 GHz, SDD21 of the channel", f"{budget.sdd21_db:.2f} dB"),
            ("loss at 1 GHz, at the loaded pads", f"{budget.pads_db:.2f} dB"),
            ("NEXT at 1 GHz", f"{budget.next_db:.2f} dB"),
            ("main cursor, one bit of +1", f"{eye.main_v[centre] * 1e3:.1f} mV"),
            ("ISI sum, victim", f"{eye.isi_v[centre] * 1e3:.1f} mV"),
            ("NEXT sum, aggressor", f"{eye.crosstalk_v[centre] * 1e3:.1f} mV"),
            ("sampler noise at the limiter input", f"{budget.noise_v * 1e3:.3f} mV rms"),
            (f"eye height at {eye.target:g}", f"{eye.height_v[centre] * 1e3:.1f} mV"
             + (" (closed)" if eye.height_v[centre] <= 0 else "")),
            (f"eye width at {eye.target:g}", f"{eye.width_ui:.3f} UI"),
        ]
        lines.append(f"{budget.corner}: model estimate, parameters from {budget.source}")
        lines += [f"  {label:<38}{value:>16}" for label, value in rows]
    return "\n".join(lines)


def plot_channel_loss(budgets, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(7, np.log10(5e9), 300)
    sdd21_db, next_db = pulse.link_loss_db(f)
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    ax.semilogx(f / 1e9, sdd21_db, color="k", label="SDD21, channel")
    ax.semilogx(f / 1e9, next_db, color="tab:red", label="NEXT, aggressor to victim")
    for budget, colour in zip(budgets, ("tab:blue", "tab:orange", "tab:green")):
        ctle = 20 * np.log10(np.abs(pulse.ctle_transfer(f, budget.frontend)))
        ax.semilogx(f / 1e9, sdd21_db + ctle, ls="--", lw=1, color=colour, label=f"SDD21 with CTLE, {budget.corner}")
    ax.axvline(F_NYQUIST / 1e9, color="0.6", lw=0.8, ls=":")
    ax.annotate(f"{budgets[0].sdd21_db:.1f} dB at 1 GHz", (1.0, budgets[0].sdd21_db), xytext=(0.12, -30),
                fontsize=8, arrowprops={"arrowstyle": "->", "lw": 0.6})
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.set_ylim(-80, 10)
    ax.set_title("Bench channel (RLGC model) and CTLE, model estimate by python -m budget\n"
                 f"CTLE from {', '.join(budget.source for budget in budgets)}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.0, 0.42))
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def eye_map(eye):
    """Error probability with the threshold at each voltage: both bits, the -1 bit's distribution mirrored."""
    return 0.5 * (eye.cumulative + eye.cumulative[:, ::-1])


def parameter_files(budgets):
    names = [str(budget.source) for budget in budgets]
    committed = [str(parameters.committed(budget.corner).relative_to(parameters.ROOT)) for budget in budgets]
    return "tests/cases/params_CORNER.json" if names == committed else ", ".join(names)


def plot_bathtub(budgets, path, eye_corner="ss"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [budget for budget in budgets if budget.corner == eye_corner]
    fig, axes = plt.subplots(1, 2 if shown else 1, figsize=(9.6 if shown else 5.6, 3.8), dpi=100, squeeze=False)
    ax = axes[0, 0]
    for budget in budgets:
        eye = budget.eye
        middle = eye.phase_ui[eye.open_phases()].mean() if eye.open_phases().size else 0.0
        ax.semilogy(eye.phase_ui - middle, np.clip(eye.ber, 1e-20, None),
                    label=f"{budget.corner}, {eye.width_ui:.2f} UI at {eye.target:g}")
    ax.axhline(stateye.TARGET_BER, color="0.5", lw=0.8, ls=":")
    ax.set_xlim(-0.75, 0.75)
    ax.set_ylim(1e-20, 1)
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("BER")
    ax.set_title("Bathtub at the limiter input, model estimate by python -m budget\n"
                 f"{JITTER_S * 1e12:.2f} ps rms jitter, NEXT on, {parameter_files(budgets)}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")

    if shown:
        budget = shown[0]
        eye = budget.eye
        middle = eye.phase_ui[eye.open_phases()].mean() if eye.open_phases().size else 0.0
        volts = eye.grid.edges
        every = max(1, volts.size // 400)
        levels = np.log10(np.clip(eye_map(eye)[:, ::every], 1e-30, 1))
        ax = axes[0, 1]
        filled = ax.contourf(eye.phase_ui - middle, volts[::every] * 1e3, levels.T,
                             levels=[-30, -15, -12, -9, -6, -3, 0], cmap="viridis")
        ax.contour(eye.phase_ui - middle, volts[::every] * 1e3, levels.T, levels=[-12], colors="w", linewidths=1)
        fig.colorbar(filled, ax=ax, label="log10 BER")
        ax.set_xlim(-0.75, 0.75)
        reach = 1.3 * np.max(np.abs(eye.main_v))
        ax.set_ylim(-reach * 1e3, reach * 1e3)
        ax.set_xlabel("sampling phase from the eye centre (UI)")
        ax.set_ylabel("limiter input (mV)")
        ax.set_title(f"Statistical eye at {budget.corner}, model estimate\n"
                     f"{budget.source}, contour at {eye.target:g}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def shown_path(path):
    """A path inside the project relative to its top, any other in full."""
    path = Path(path).resolve()
    return path.relative_to(parameters.ROOT) if path.is_relative_to(parameters.ROOT) else path


def check_size(path):
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise BudgetError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", metavar="FILE", action="append",
                        help="params.json of one corner (repeat for more); default the committed tt, ss and ff")
    parser.add_argument("--out", metavar="DIR", default=str(parameters.ROOT / "doc"),
                        help="folder for channel_loss.png and bathtub.png")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)

    files = args.params or [parameters.committed(corner) for corner in parameters.CORNERS]
    try:
        budgets = []
        for path in files:
            params = parameters.load(path)
            budgets.append(corner_budget(params, shown_path(path)))
        print(table(budgets))
        if not args.no_plots:
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            plot_channel_loss(budgets, out / "channel_loss.png")
            plot_bathtub(budgets, out / "bathtub.png")
            for name in ("channel_loss.png", "bathtub.png"):
                check_size(out / name)
                print(f"wrote {shown_path(out / name)}")
    except (BudgetError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    return 0
