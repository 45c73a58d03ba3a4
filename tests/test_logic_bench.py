import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_verdict_pass_and_fail():
    output = "assertion text\ncase no_band: PASS\n- S i m u l a t i o n   R e p o r t\n"
    assert logic.verdict("no_band", output) == (True, "case no_band: PASS")
    passed, line = logic.verdict("fll_timeout", "case fll_timeout: FAIL no FAIL within 1500 us\n")
    assert not passed
    assert line.endswith("no FAIL within 1500 us")


@pytest.mark.parametrize("output", [
    "",
    "- Verilator: $finish at 39ns\n",
    "case no_band: PASS\ncase no_band: PASS\n",
    "case bringup_tt: PASS\n",
    "case no_band: FAIL\n",
    "case no_band: PASSED\n",
])
def test_verdict_missing_or_garbled(output):
    with pytest.raises(logic.BenchError):
        logic.verdict("no_band", output)


def test_unknown_bits():
    assert logic.unknown_bits("logic.reset_unknown_bits = 0\n$finish called\n") == 0
    assert logic.unknown_bits("logic.reset_unknown_bits = 17\n") == 17
    for output in ["", "logic.reset_unknown_bits = x\n", "logic.reset_unknown_bits = 1\nlogic.reset_unknown_bits = 2\n"]:
        with pytest.raises(logic.BenchError):
            logic.unknown_bits(output)


def test_missing_binary_fails(tmp_path, capsys):
    assert logic.main(["--build", str(tmp_path), "--cases", str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


def test_crash_without_verdict_fails(tmp_path, capsys):
    binary = tmp_path / "rx_bench"
    binary.write_text("#!/bin/sh\necho 'case $1'\nexit 0\n")
    binary.chmod(0o755)
    reset = tmp_path / "reset.vvp"
    reset.write_text("")
    for _, params in logic.CASES:
        (tmp_path / params).write_text("{}")
    assert logic.main(["--build", str(tmp_path), "--cases", str(tmp_path)]) != 0
    assert "verdict" in capsys.readouterr().err
