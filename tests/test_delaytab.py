from pathlib import Path

import pytest

from rxlane import delaytab

CASES = Path(__file__).parent / "cases"


def write_table(path, delays):
    rows = ["code delay_ps"] + [f"{code} {delay}" for code, delay in enumerate(delays)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_ramp_from_file():
    delays = delaytab.read_table(CASES / "delay_table_ramp.txt")
    result = delaytab.figures(delays)
    assert result["range_ui"] == pytest.approx(630 / 500)
    assert result["max_step_ps"] == pytest.approx(10)
    assert result["monotonic"] == 1
    assert result["delay0_ps"] == pytest.approx(600)


def test_doubled_steps_double_the_range():
    result = delaytab.figures([600 + 20 * code for code in range(64)])
    assert result["range_ui"] == pytest.approx(1260 / 500)
    assert result["max_step_ps"] == pytest.approx(20)


def test_falling_table_is_caught():
    result = delaytab.figures([1230 - 10 * code for code in range(64)])
    assert result["range_ui"] == pytest.approx(-630 / 500)
    assert result["max_step_ps"] == pytest.approx(10)
    assert result["monotonic"] == 0
    assert result["delay0_ps"] == pytest.approx(1230)


@pytest.mark.parametrize("large_first", [True, False])
def test_worst_step_in_either_order(large_first):
    steps = [10.0] * 63
    steps[10], steps[50] = (31.0, 22.0) if large_first else (22.0, 31.0)
    delays = [600.0]
    for step in steps:
        delays.append(delays[-1] + step)
    assert delaytab.figures(delays)["max_step_ps"] == pytest.approx(31)


def test_one_step_back_is_not_monotonic():
    delays = [600 + 10 * code for code in range(64)]
    delays[32] = delays[31] - 4
    result = delaytab.figures(delays)
    assert result["monotonic"] == 0
    assert result["max_step_ps"] == pytest.approx(delays[33] - delays[32])


def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "delay_table.txt", [600 + 10 * code for code in range(64)])
    assert delaytab.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ui"]) == pytest.approx(1.26)
    assert float(printed["max_step_ps"]) == pytest.approx(10)
    assert printed["monotonic"] == "1"
    assert float(printed["delay0_ps"]) == pytest.approx(600)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        delaytab.read_table(tmp_path / "delay_table.txt")
    assert delaytab.main([str(tmp_path)]) != 0


def test_failed_edge_fails():
    with pytest.raises(ValueError):
        delaytab.read_table(CASES / "delay_table_failed.txt")


@pytest.mark.parametrize(
    "rows",
    [
        [f"{code} {600 + 10 * code}" for code in range(63)],
        [f"{code} {600 + 10 * code}" for code in range(65)],
        [f"{code if code != 5 else 6} {600 + 10 * code}" for code in range(64)],
        [f"{code} {600 + 10 * code if code != 9 else 'nan'}" for code in range(64)],
        [f"{code} {600 + 10 * code} 3" for code in range(64)],
        [],
    ],
    ids=["short", "long", "wrong_code", "nan", "extra_column", "empty"],
)
def test_garbled_table_fails(tmp_path, rows):
    path = tmp_path / "delay_table.txt"
    path.write_text("\n".join(["code delay_ps"] + rows) + "\n")
    with pytest.raises(ValueError):
        delaytab.read_table(path)
    assert delaytab.main([str(tmp_path)]) != 0
