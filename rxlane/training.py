"""The model's command-line driver and rx_logic's Verilator bench, run from the bench scripts."""

import csv
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "rxmodel"
LOGIC = ROOT / "build" / "rtl" / "rx_bench"
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
CODE_NAMES = ("band", "delay_code", "vctrl_v", "vz_v", "gm", "rd", "cs")
TRACE_COLUMNS = ("time_us", "state", "band", "fcount", "vctrl_v", "dly", "errcnt")


class ModelError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a run's output; a name given twice or a value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise ModelError(f"unparsed value in {line.strip()!r}") from error
        if not np.isfinite(number):
            raise ModelError(f"value that is not finite in {line.strip()!r}")
        if name in found:
            raise ModelError(f"{name} printed twice")
        found[name] = number
    return found


def run(command, timeout=900, cwd=None, allowed=(0,)):
    """Run a binary, return its figures; a missing binary, an exit status not allowed or a time-out fails."""
    command = [str(part) for part in command]
    if not Path(command[0]).is_file():
        raise ModelError(f"{command[0]} is not built (make build)")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{Path(command[0]).name} ran past {timeout} s") from error
    if result.returncode not in allowed:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise ModelError(f"{Path(command[0]).name} {' '.join(command[1:3])} exited {result.returncode}:\n{tail}")
    return figures(result.stdout), result.stdout


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return found


def read_model_eye(path):
    """Waveform and compared sampling instants with their sent bits, from rxmodel's eye file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no model eye: {error}") from None
    waves, samples = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        kind, *values = line.split(",")
        try:
            if len(values) != 2:
                raise ValueError
            row = (float(values[0]), float(values[1]))
        except ValueError:
            raise ModelError(f"{path}:{number}: {line!r}") from None
        if kind == "wave":
            waves.append(row)
        elif kind == "sample":
            samples.append(row)
        else:
            raise ModelError(f"{path}:{number}: kind {kind!r}")
    if len(waves) < 64 or len(samples) < 32:
        raise ModelError(f"{path}: {len(waves)} waveform rows and {len(samples)} samples")
    waves, samples = np.array(waves), np.array(samples)
    return waves[:, 0], waves[:, 1], samples[:, 0], samples[:, 1].astype(np.uint8)


def read_trace(path):
    """Columns of the training trace written by the Verilator bench."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no training trace at {path}")
    with path.open() as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != TRACE_COLUMNS:
        raise ModelError(f"{path}: header is not {','.join(TRACE_COLUMNS)}")
    if len(rows) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unreadable numbers") from error
    if values.shape[1] != len(TRACE_COLUMNS):
        raise ModelError(f"{path}: rows of the wrong length")
    return {name: values[:, k] for k, name in enumerate(TRACE_COLUMNS)}


def plot(trace, path, title):
    """Band, count, vctrl, delay code and errors against time during training."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_trace(trace)
    # the reset wait takes most of the run: start the plot 20 us before it ends
    awake = np.flatnonzero(data["state"] != 0)
    if awake.size == 0:
        raise ModelError(f"{trace}: the sequencer never left RESET")
    keep = data["time_us"] >= data["time_us"][awake[0]] - 20
    data = {name: values[keep] for name, values in data.items()}
    time_axis = data["time_us"]
    panels = (("band", "band"), ("fcount", "count"), ("vctrl_v", "vctrl (V)"), ("dly", "delay code"),
              ("errcnt", "errors"))
    figure, axes = plt.subplots(len(panels), 1, figsize=(6, 6), dpi=90, sharex=True)
    for axis, (name, label) in zip(axes, panels):
        axis.plot(time_axis, data[name], linewidth=0.8, drawstyle="steps-post")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[1].axhline(1280, color="grey", linewidth=0.5)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    axes[0].set_title(f"{title} (reset wait ends at {time_axis[0] + 20:.0f} us)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def strip(found, prefix="model."):
    """Figures with the bench's own prefix taken off, as a command bench prints them."""
    return {name[len(prefix):] if name.startswith(prefix) else name: value for name, value in found.items()}


def notes(text):
    """The '# ' lines of a run: the noise and jitter a model figure assumes."""
    return [line[2:].strip() for line in text.splitlines() if line.startswith("# ")]


def check(params):
    """The detector curve plus the gm's offset: one stable zero and restoring range on both sides."""
    found, _ = run([MODEL, "check", params], timeout=60)
    return require(strip(found), ("stable_zero_ui", "restore_weaker_mv"), "rxmodel check")


def train(params, folder, trace=None, timeout=900):
    """rx_logic brought up on the model from its reset values, then the long run; codes and counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [LOGIC, "+case=train_long", f"+params={Path(params).resolve()}"]
    if trace is not None:
        command.append(f"+trace={Path(trace).resolve()}")
    # A long run with errors ends in FAIL and a non-zero exit after its figures: that is a result for the
    # error row to judge, not a failed bench.
    found, text = run(command, timeout=timeout, cwd=folder, allowed=(0, 1))
    passed = "case train_long: PASS" in text
    counted = re.search(r"case train_long: FAIL \d+ errors in the long run", text) is not None
    if not (passed or counted):
        raise ModelError("rx_logic did not reach RUN on the model:\n" + "\n".join(text.splitlines()[-6:]))
    names = ("errors", "bits", "training_us") + CODE_NAMES
    return require(strip(found), names, "the training run")


def codes(trained):
    """Codes that the logic found, as integers and volts."""
    return {name: (float(trained[name]) if name.endswith("_v") else int(round(trained[name]))) for name in CODE_NAMES}


def loop_arguments(codes):
    return ["--band", codes["band"], "--vctrl", f"{codes['vctrl_v']:.6f}", "--gm", codes["gm"], "--rd", codes["rd"],
            "--cs", codes["cs"]]


def loop(params, codes):
    """Crossover and phase margin at the codes found."""
    found, _ = run([MODEL, "loop", params] + loop_arguments(codes) + ["--code", codes["delay_code"]], timeout=60)
    found = strip(found)
    found["loop_kpd_v_per_rad"] = found.pop("kpd_v_per_rad")
    return require(found, ("crossover_mhz", "phase_margin_deg", "c2_total_ff", "c2_pole_mhz"), "rxmodel loop")


def jtol(params, codes):
    """Sinusoidal jitter tolerated at 4 MHz, and the assumptions behind it."""
    found, text = run([MODEL, "jtol", params] + loop_arguments(codes) + ["--code", codes["delay_code"]], timeout=600)
    return require(strip(found), ("jtol_uipp",), "rxmodel jtol"), notes(text)


def clock_jitter(params, codes):
    """Recovered-clock jitter from the ring's stage jitter, and the assumptions behind it."""
    found, text = run([MODEL, "jitter", params] + loop_arguments(codes), timeout=60)
    return require(strip(found), ("clock_jitter_ps",), "rxmodel jitter"), notes(text)
