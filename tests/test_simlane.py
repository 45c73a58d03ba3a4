import importlib.util
import os
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("simlane", ROOT / "tools" / "simlane.py")
simlane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simlane)

LOG = (ROOT / "tests" / "cases" / "simlane_log.txt").read_text()


def test_rows_read_with_their_verdicts():
    rows = simlane.parse_rows(LOG)
    assert rows["prbs_errors_tt"][0] == "met"
    assert rows["model_eye_height"][0] == "missed"
    assert rows["ami_eye_height"][0] == "not measured"
    assert len(rows) == 4


def test_pending_miss_passes_and_unlisted_miss_fails():
    rows = simlane.parse_rows(LOG)
    lines, success = simlane.summary(rows, {"model_eye_height": "model not built", "ami_eye_height": "no AMI yet"})
    assert success
    assert "not judged: ami_eye_height (no AMI yet)" in lines
    lines, success = simlane.summary(rows, {"ami_eye_height": "no AMI yet"})
    assert not success
    assert any(line.startswith("missed and not pending: model_eye_height") for line in lines)


def test_lane_errors_fail_the_run():
    rows = simlane.parse_rows(LOG.replace("row prbs_errors_tt, met", "row prbs_errors_tt, missed"))
    _, success = simlane.summary(rows, {"prbs_errors_tt": "x", "model_eye_height": "x"})
    assert not success


def test_log_without_rows_fails():
    with pytest.raises(ValueError):
        simlane.parse_rows("lane tt: simulation failed\n")


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\nlane:spec:ami_eye_height   no AMI yet\nmodel    not built\n")
    assert simlane.pending_reasons(path) == {"ami_eye_height": "no AMI yet"}


def test_bench_lines_followed_from_a_fresh_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lane: characterisation at tt\nerrors = 0\n")
    os.utime(log, (1000, 1000))
    done = threading.Event()
    done.set()
    shown = []
    simlane.follow(log, 2000, done, shown.append, poll=0)
    assert shown == []

    log.write_text("lane: training rx_logic on the model\nfigure = 1\nlane: transient at 20 ns of 313 ns\nlane: part")
    simlane.follow(log, 2000, done, shown.append, poll=0)
    assert shown == ["lane: training rx_logic on the model", "lane: transient at 20 ns of 313 ns"]
    simlane.follow(tmp_path / "absent.log", 2000, done, shown.append, poll=0)
    assert len(shown) == 2
