import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("clock_period", ROOT / "flow" / "clock_period.py")
clock_period = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_period)


def test_largest_step_is_ss_band_one_to_zero():
    word, corner, band, step = clock_period.highest_word_clock()
    assert (corner, band) == ("ss", 0)
    assert step == pytest.approx(1.1405, abs=1e-3)
    assert word == pytest.approx(144.6e6, rel=1e-3)


def test_config_holds_the_generated_period():
    word = clock_period.highest_word_clock()[0]
    line = re.search(r"^export CLK250_PERIOD_NS \?= (\S+)$", clock_period.CONFIG.read_text(), flags=re.M)
    assert float(line.group(1)) == pytest.approx(round(1e9 / (2 * word), 3), abs=1e-9)


def test_rising_band_table_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "params_tt.json").read_text()
    broken = tmp_path / "params.json"
    broken.write_text(text.replace('"band": 15', '"band": -1', 1))
    with pytest.raises(ValueError, match="do not fall"):
        clock_period.steps(broken)
