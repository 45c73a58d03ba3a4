import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxlane.rl import main, read_impedance, return_loss_db, worst_return_loss
from rxlane.spice import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write(folder, frequency, impedance):
    rows = "\n".join(f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(frequency, impedance))
    path = folder / "zdiff.txt"
    path.write_text(" frequency zr zi\n" + rows + "\n")
    return path


def test_matched_load_is_huge():
    assert return_loss_db(100.0) > 200


def test_half_the_reference():
    # |gamma| = 1/3
    assert return_loss_db(50.0) == pytest.approx(9.542, abs=1e-3)
    assert return_loss_db(200.0) == pytest.approx(9.542, abs=1e-3)


def test_parallel_capacitance_from_ngspice():
    # 100 ohm with 100 fF across it (200 fF a side): worst at 1 GHz, where |gamma| = wC / sqrt((2/R)^2 + (wC)^2)
    frequency, impedance = read_impedance(CASES / "rl_100ohm_100ff.txt")
    loss, at = worst_return_loss(frequency, impedance)
    susceptance = 2 * math.pi * 1e9 * 100e-15
    expected = -20 * math.log10(susceptance / math.hypot(2 / 100, susceptance))
    assert at == pytest.approx(1e9)
    assert loss == pytest.approx(expected, abs=0.01)
    assert loss == pytest.approx(30.06, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_either_order(order):
    frequency = np.array([10e6, 100e6, 1e9])
    impedance = np.array([50.0, 80.0, 95.0])[::order]
    loss, at = worst_return_loss(frequency, impedance)
    assert loss == pytest.approx(9.542, abs=1e-3)
    assert at == (10e6 if order == 1 else 1e9)


def test_points_outside_the_band_are_ignored():
    frequency = np.array([1e6, 10e6, 1e9, 3e9])
    impedance = np.array([10.0, 80.0, 90.0, 10.0])
    loss, at = worst_return_loss(frequency, impedance)
    assert at == 10e6
    assert loss == pytest.approx(-20 * math.log10(20 / 180), abs=1e-3)


def test_short_sweep_raises():
    with pytest.raises(ValueError):
        worst_return_loss(np.array([10e6, 500e6]), np.array([100.0, 100.0]))


def test_prints_figure(tmp_path, capsys):
    write(tmp_path, [10e6, 1e9], [np.complex128(50), np.complex128(100)])
    assert main([str(tmp_path)]) == 0
    assert "rl_db = 9.542" in capsys.readouterr().out


def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        main([str(tmp_path)])


def test_garbled_file_raises(tmp_path):
    (tmp_path / "zdiff.txt").write_text(" frequency zr zi\n 1e7 100 oops\n 1e9 100 0\n")
    with pytest.raises(SimulationError):
        main([str(tmp_path)])


def test_wrong_columns_raise(tmp_path):
    (tmp_path / "zdiff.txt").write_text(" frequency v(a)\n 1e7 100\n 1e9 100\n")
    with pytest.raises(SimulationError):
        main([str(tmp_path)])


def test_module_exits_non_zero_without_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rxlane.rl", str(tmp_path)], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
    assert b"rl_db" not in result.stdout
