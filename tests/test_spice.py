import shutil

import numpy as np
import pytest

from rxlane import spice


def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = spice.read_wrdata(path)
    assert np.allclose(data["time"], [0, 1e-9])
    assert np.allclose(data["v(b)"], [2, 4])


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1 2\n", " time v(a)\n 0 nan\n", " time v(a)\n x y\n"])
def test_wrdata_garbled_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path)


def test_wrdata_missing_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt")


def test_log_errors_raise():
    spice.check_log("Circuit: x\nNo. of Data Rows : 10\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9")


def test_run_divider(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be installed"
    deck = spice.write_deck(tmp_path / "div.sp", "divider", [], """
v1 a 0 2
r1 a b 1k
r2 b 0 3k
.control
op
set wr_vecnames
set wr_singlescale
wrdata div.txt v(b)
.endc""")
    spice.run(deck, tmp_path)
    assert abs(spice.read_wrdata(tmp_path / "div.txt")["v(b)"][0] - 1.5) < 1e-6


def test_run_failure_raises(tmp_path):
    deck = spice.write_deck(tmp_path / "bad.sp", "bad", [], "x1 a b nosuchcell\n.control\nop\n.endc")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_run_reports_simulated_time(tmp_path):
    # long enough for ngspice to print its reference value, which it does every quarter second
    deck = spice.write_deck(tmp_path / "rc.sp", "rc", [], """
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 400n
.endc""")
    seen = []
    log = spice.run(deck, tmp_path, progress=seen.append)
    assert seen, "no reference value reached the callback"
    assert all(0 < value <= 400e-9 for value in seen)
    assert seen == sorted(seen)
    assert "Reference value" in log.read_text()


def test_followed_run_drops_norefvalue(tmp_path, monkeypatch):
    startup = tmp_path / "init"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    env = spice.startup_with_progress(tmp_path / "run")
    copy = env["SPICE_USERINIT_DIR"]
    assert copy != str(startup)
    assert (tmp_path / "run" / "startup" / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"


def test_followed_run_keeps_a_startup_without_norefvalue(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spice.startup_with_progress(tmp_path / "run") is None
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert spice.startup_with_progress(tmp_path / "run") is None
