"""The model's parameter reader refuses a garbled or missing key and names it."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RXMODEL = ROOT / "build" / "model" / "rxmodel"


@pytest.fixture(scope="module")
def rxmodel():
    build = subprocess.run(["make", "-C", str(ROOT / "model"), "-j2"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return RXMODEL


@pytest.mark.parametrize("case, key", [
    ("params_garbled.json", "channel.dt_s"),
    ("params_missing_key.json", "channel.thru_v"),
])
def test_bad_key_is_named(rxmodel, case, key):
    result = subprocess.run([str(rxmodel), "check", str(CASES / case)], capture_output=True, text=True)
    assert result.returncode != 0
    assert key in result.stderr
    assert "model.stable_zero_ui" not in result.stdout


def test_missing_file_fails(rxmodel, tmp_path):
    result = subprocess.run([str(rxmodel), "check", str(tmp_path / "absent.json")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.json" in result.stderr
