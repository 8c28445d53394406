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


SQUARER_CELLS = """.subckt gatxo_squarer xin vref clk_out pbias nbias vdd vss
XMT1 tail nbias vss vss sg13_hv_nmos w=1u l=4u
XM1 side_a xin tail vss sg13_lv_nmos w=2u l=2u
XM2 side_b vref tail vss sg13_lv_nmos w=2u l=2u
XM3 side_a side_a vdd vdd sg13_lv_pmos w=1u l=2u
XM4 side_b side_b vdd vdd sg13_lv_pmos w=1u l=2u
XM7 compare side_a vdd vdd sg13_lv_pmos w=1u l=2u
XMO clk_out stage3 vss vss sg13_lv_nmos w=1u l=0.13u
.ends gatxo_squarer
"""
SQUARER_TOP = ".subckt gatxo a b\nXsquarer xin vref clk_out pbias nbias vdd vss gatxo_squarer\n.ends gatxo\n"


def test_squarer_keeps_its_input_stage_alone():
    top = preload.squarer_input_top(SQUARER_TOP, SQUARER_CELLS)
    assert "Xsquarer xin vref pbias nbias vdd vss gatxo_squarer_input" in top
    stage = top.split(".subckt gatxo_squarer_input")[1]
    assert all(name in stage for name in ("XMT1", "XM1 ", "XM2 ", "XM3 ", "XM4 "))
    assert "XM7" not in stage and "XMO" not in stage and "clk_out" not in stage


@pytest.mark.parametrize("top, cells", [
    (SQUARER_TOP.replace("Xsquarer", "Xother"), SQUARER_CELLS),
    (SQUARER_TOP + SQUARER_TOP, SQUARER_CELLS),
    (SQUARER_TOP, SQUARER_CELLS.replace("XM1 side_a xin", "XM1 side_a vref")),
    (SQUARER_TOP, SQUARER_CELLS.replace("gatxo_squarer xin", "gatxo_squarer in")),
])
def test_squarer_input_stage_fails_on_a_garbled_netlist(top, cells):
    with pytest.raises(xo.MeasurementError):
        preload.squarer_input_top(top, cells)
