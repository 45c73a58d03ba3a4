"""Running ngspice decks from scripts and reading what they wrote."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

# lines in an ngspice log that void a run
FATAL = (
    "error:",
    "fatal",
    "timestep too small",
    "simulation(s) aborted",
    "could not find a valid modelname",
    "unknown subckt",
    "no such vector",
)


# the simulated time that ngspice prints, ended by a carriage return, while a .control tran runs
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, timeout=3600, progress=None):
    """Run `ngspice -b` on a deck in a folder; raise SimulationError on any failure.

    progress, if given, is called with each simulated time (s) that ngspice reports during a transient.
    """
    deck = Path(deck)
    folder = Path(folder)
    log = folder / (deck.stem + ".log")
    command = ["ngspice", "-b", deck.name]
    try:
        if progress is None:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
            text, code = result.stdout + result.stderr, result.returncode
        else:
            text, code = _followed(command, folder, timeout, progress)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {timeout} s") from error
    log.write_text(text)
    check_log(log.read_text(), deck.name)
    if code != 0:
        raise SimulationError(f"ngspice exited {code} on {deck.name}; see {log}")
    return log


def startup_with_progress(folder):
    """Environment whose ngspice start-up file is the caller's less `norefvalue`, or None where there is none.

    signoff's start-up file sets norefvalue, which silences the reference values for the whole run (unset
    in a deck does not bring them back), so a followed run gets a copy without that line in its folder."""
    startup = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not os.environ.get("SPICE_USERINIT_DIR") or not startup.is_file():
        return None
    lines = startup.read_text().splitlines()
    kept = [line for line in lines if line.split()[:2] != ["set", "norefvalue"]]
    if len(kept) == len(lines):
        return None
    copy = Path(folder) / "startup"
    copy.mkdir(parents=True, exist_ok=True)
    (copy / ".spiceinit").write_text("\n".join(kept) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(copy.resolve()))


def _followed(command, folder, timeout, progress):
    """Output (both streams) and exit code of a run whose reference values go to progress as they come."""
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               env=startup_with_progress(folder))
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    chunks, rest = [], b""
    try:
        for chunk in iter(lambda: process.stdout.read1(1 << 16), b""):
            chunks.append(chunk)
            *lines, rest = re.split(rb"[\r\n]", rest + chunk)
            for line in lines:
                match = REFERENCE.search(line)
                if match:
                    progress(float(match.group(1)))
        code = process.wait()
    finally:
        timer.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
        process.stdout.close()
    if expired.is_set():
        raise subprocess.TimeoutExpired(command, timeout)
    return b"".join(chunks).decode(errors="replace"), code


def check_log(text, name="deck"):
    """Raise SimulationError where the log shows a failed run."""
    for line in text.lower().splitlines():
        if any(word in line for word in FATAL):
            raise SimulationError(f"{name}: {line.strip()}")


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no output file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        rest = handle.read()
        if not rest.strip():
            raise SimulationError(f"{path}: no data rows")
        try:
            values = np.loadtxt(rest.splitlines(), ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable numbers") from error
    if not names or values.size == 0 or values.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {values.shape[1] if values.size else 0} columns")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def write_deck(path, title, includes, body):
    """A deck: title line, .include lines, then the body."""
    lines = [title] + [f".include {Path(item).resolve()}" for item in includes] + [body.rstrip(), ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)
