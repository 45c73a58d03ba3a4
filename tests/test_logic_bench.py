import os
import subprocess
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


def finished(code, output):
    return subprocess.CompletedProcess([], code, output, "")


def test_fail_exits_one_and_is_a_result():
    output = "max_clk_word_mhz = 131.200\ncase align_cut_low: FAIL delay code 9, expected 3\n"
    assert logic.judge("align_cut_low", finished(1, output)) == (False, output.splitlines()[1], 131.2)
    output = "max_clk_word_mhz = 120.000\ncase no_band: PASS\n"
    assert logic.judge("no_band", finished(0, output)) == (True, "case no_band: PASS", 120.0)


@pytest.mark.parametrize("code, output", [
    (0, "max_clk_word_mhz = 131.2\ncase no_band: FAIL no FAIL within 400 us\n"),
    (1, "max_clk_word_mhz = 131.2\ncase no_band: PASS\n"),
    (-11, "max_clk_word_mhz = 131.2\ncase no_band: FAIL no FAIL within 400 us\n"),
    (1, "case no_band: not run, model refused params\n"),
    (0, "case no_band: PASS\n"),
    (0, "max_clk_word_mhz = fast\ncase no_band: PASS\n"),
    (0, "max_clk_word_mhz = 1\nmax_clk_word_mhz = 2\ncase no_band: PASS\n"),
])
def test_exit_or_figure_out_of_step_fails(code, output):
    with pytest.raises(logic.BenchError):
        logic.judge("no_band", finished(code, output))


def test_failed_case_is_counted_and_figures_printed(tmp_path, monkeypatch, capsys):
    binary = tmp_path / "rx_bench"
    binary.write_text("""#!/bin/sh
name=${1#+case=}
if [ "$name" = align_cut_low ]; then
  echo "max_clk_word_mhz = 131.250"
  echo "case $name: FAIL run 3..40 does not end at code 0 alone"
  exit 1
fi
echo "max_clk_word_mhz = 120.500"
echo "case $name: PASS"
""")
    binary.chmod(0o755)
    vvp = tmp_path / "vvp"
    vvp.write_text("#!/bin/sh\necho 'logic.reset_unknown_bits = 0'\n")
    vvp.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    (tmp_path / "reset.vvp").write_text("")
    for _, params in logic.CASES:
        (tmp_path / params).write_text("{}")
    assert logic.main(["--build", str(tmp_path), "--cases", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 1" in lines
    assert f"cases = {len(logic.CASES)}" in lines
    assert "reset_unknown_bits = 0" in lines
    assert "max_clk_word_mhz = 131.250" in lines
