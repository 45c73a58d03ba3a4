"""The model's parameter reader refuses a garbled or missing key and names it."""

import json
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


@pytest.mark.parametrize("pole", [None, [1e8, 1e8, 1e8], [1e8, "100M", 1e8, 1e8], [1e8, -1e8, 1e8, 1e8]])
def test_gm_pole_missing_or_garbled_is_named(rxmodel, tmp_path, pole):
    params = json.loads((CASES / "params_tt.json").read_text())
    params["gmlf"].pop("pole_hz", None)
    if pole is not None:
        params["gmlf"]["pole_hz"] = pole
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    result = subprocess.run([str(rxmodel), "check", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gmlf.pole_hz" in result.stderr


def test_run_defaults_to_the_bench_offset(rxmodel):
    command = [str(rxmodel), "run", str(CASES / "params_tt.json"), "--band", "7", "--code", "32", "--vctrl", "0.9",
               "--bits", "256"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "# PRBS7 at +200 ppm" in result.stdout
    result = subprocess.run(command + ["--ppm", "0"], capture_output=True, text=True, timeout=60)
    assert "# PRBS7 at +0 ppm" in result.stdout
