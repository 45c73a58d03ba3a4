import pytest

from rxlane import training


def test_figures_read():
    text = "# assumption\nmodel.errors = 0\nmodel.bits = 1000192\ncase train_long: PASS\nvctrl_v = 0.9008\n"
    assert training.figures(text) == {"model.errors": 0, "model.bits": 1000192, "vctrl_v": 0.9008}


@pytest.mark.parametrize("text", ["a = 1\na = 2\n", "a = x\n", "a = nan\n"])
def test_figures_garbled(text):
    with pytest.raises(training.ModelError):
        training.figures(text)


def test_prefix_and_codes():
    found = training.strip({"model.band": 5.0, "model.delay_code": 42.0, "model.vctrl_v": 0.9, "model.vz_v": 0.89,
                            "model.gm": 2.0, "model.rd": 1.0, "model.cs": 3.0, "other": 1.0})
    assert found["other"] == 1.0
    codes = training.codes(found)
    assert codes == {"band": 5, "delay_code": 42, "vctrl_v": 0.9, "vz_v": 0.89, "gm": 2, "rd": 1, "cs": 3}
    with pytest.raises(training.ModelError):
        training.require(found, ("band", "errors"), "test")


def test_missing_binary(tmp_path):
    with pytest.raises(training.ModelError, match="not built"):
        training.run([tmp_path / "rxmodel", "check"])


def test_trace(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("time_us,state,band,fcount,vctrl_v,dly,errcnt\n0,0,0,0,0.9,0,0\n1,1,3,1200,0.9,0,0\n")
    data = training.read_trace(path)
    assert list(data["band"]) == [0, 3]
    assert data["fcount"][1] == 1200
    path.write_text("time_us,state,band\n0,0,0\n1,1,3\n")
    with pytest.raises(training.ModelError):
        training.read_trace(path)
    path.write_text("time_us,state,band,fcount,vctrl_v,dly,errcnt\n0,0,0,0,0.9,0,0\n1,1,x,1200,0.9,0,0\n")
    with pytest.raises(training.ModelError):
        training.read_trace(path)
    with pytest.raises(training.ModelError):
        training.read_trace(tmp_path / "none.csv")


def fake_logic(tmp_path, verdict, status):
    figures = "\\n".join(f"model.{name} = {value}" for name, value in
                         (("errors", 12), ("bits", 1000192), ("training_us", 140), ("band", 6), ("delay_code", 24),
                          ("vctrl_v", 0.86), ("vz_v", 0.86), ("gm", 0), ("rd", 3), ("cs", 0)))
    path = tmp_path / "rx_bench"
    path.write_text(f"#!/bin/sh\nprintf '{figures}\\ncase train_long: {verdict}\\n'\nexit {status}\n")
    path.chmod(0o755)
    return path


def test_long_run_errors_are_a_result(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "LOGIC", fake_logic(tmp_path, "FAIL 12 errors in the long run", 1))
    found = training.train(tmp_path / "params.json", tmp_path / "run")
    assert found["errors"] == 12


@pytest.mark.parametrize("verdict", ["FAIL no locked RUN", "FAIL 3 assertion failures"])
def test_training_failure_raises(tmp_path, monkeypatch, verdict):
    monkeypatch.setattr(training, "LOGIC", fake_logic(tmp_path, verdict, 1))
    with pytest.raises(training.ModelError):
        training.train(tmp_path / "params.json", tmp_path / "run")


def test_other_exit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "LOGIC", fake_logic(tmp_path, "FAIL 12 errors in the long run", 2))
    with pytest.raises(training.ModelError):
        training.train(tmp_path / "params.json", tmp_path / "run")
