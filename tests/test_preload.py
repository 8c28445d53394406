import pytest

import preload
import xo


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = "header.spice"
        self.netlist = str(preload.CORE)
        self.vdd = 1.2


def stub(monkeypatch, failures):
    calls = []

    def run_ngspice(text, folder, name):
        calls.append(text)
        if len(calls) <= len(failures):
            raise xo.MeasurementError(failures[len(calls) - 1])
        return ""

    monkeypatch.setattr(xo, "run_ngspice", run_ngspice)
    monkeypatch.setattr(xo, "read_wrdata", lambda path, names: ("time", "wave"))
    return calls


def test_stalled_step_reruns_finer(monkeypatch, tmp_path):
    calls = stub(monkeypatch, ["ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-3"])
    assert preload.run(FakeCorner(tmp_path), "grow", 19, 100.0, 10) == ("time", "wave")
    assert len(calls) == 2
    assert f"{xo.PERIOD / 290:.6g}" in calls[1]
    assert f"{xo.PERIOD / 250:.6g}" in calls[0]


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    calls = stub(monkeypatch, ["ngspice failed: Error: unknown subckt gatxo"])
    with pytest.raises(xo.MeasurementError, match="unknown subckt"):
        preload.run(FakeCorner(tmp_path), "grow", 19, 100.0, 10)
    assert len(calls) == 1


def test_stall_at_every_step_fails(monkeypatch, tmp_path):
    calls = stub(monkeypatch, ["Timestep too small"] * 3)
    with pytest.raises(xo.MeasurementError):
        preload.run(FakeCorner(tmp_path), "grow", 19, 100.0, 10)
    assert len(calls) == 3
