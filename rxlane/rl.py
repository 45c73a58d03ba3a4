"""Differential return loss of the termination against 100 ohm."""

import os
import sys
from pathlib import Path

import numpy as np

from rxlane.spice import SimulationError, read_wrdata

REFERENCE = 100.0
START = 10e6
STOP = 1e9
FILE = "zdiff.txt"


def return_loss_db(impedance, reference=REFERENCE):
    """Return loss in dB (positive) of each complex impedance against a real reference."""
    impedance = np.asarray(impedance, dtype=complex)
    reflection = np.abs((impedance - reference) / (impedance + reference))
    # a perfect match would give infinity; 1e-15 keeps the figure printable
    return -20 * np.log10(np.maximum(reflection, 1e-15))


def worst_return_loss(frequency, impedance, start=START, stop=STOP):
    """Lowest return loss between start and stop, and the frequency where it occurs."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise ValueError("frequency and impedance must be 1-D and of the same length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise strictly")
    # allow for the rounding of a printed sweep end
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise ValueError(f"sweep {frequency[0]:g}-{frequency[-1]:g} Hz does not cover {start:g}-{stop:g} Hz")
    band = (frequency >= start * (1 - 1e-6)) & (frequency <= stop * (1 + 1e-6))
    loss = return_loss_db(impedance[band])
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(frequency[band][worst])


def read_impedance(path):
    """Frequency and complex differential impedance from the bench's wrdata file."""
    columns = read_wrdata(path)
    missing = {"frequency", "zr", "zi"} - set(columns)
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(sorted(missing))}")
    return columns["frequency"], columns["zr"] + 1j * columns["zi"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    frequency, impedance = read_impedance(folder / FILE)
    loss, at = worst_return_loss(frequency, impedance)
    print(f"rl_db = {loss:.3f}")
    print(f"rl_worst_mhz = {at / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
