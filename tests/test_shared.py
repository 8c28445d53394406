import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import shared  # noqa: E402

NETLIST = """* cells
.subckt gatxo_core a b
XM1 a b 0 0 sg13_lv_nmos
+ w=1u l=1u
.ends gatxo_core
.subckt gatxo_hold a
.ends gatxo_hold
"""


def environment(tmp_path, header="* tt\n.temp 25\n", netlist=NETLIST, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "1"}


@pytest.fixture
def root(tmp_path):
    root = tmp_path / "project"
    for folder in shared.SOURCE_FOLDERS:
        (root / folder).mkdir(parents=True)
        (root / folder / "a.txt").write_text(folder)
    return root


def test_subcircuits_are_split_by_name():
    blocks = shared.subcircuits(NETLIST)
    assert sorted(blocks) == ["gatxo_core", "gatxo_hold"]
    assert "+ w=1u l=1u" in blocks["gatxo_core"]
    with pytest.raises(shared.SharedError):
        shared.subcircuits(".subckt a x\nR1 x 0 1\n")


def test_key_follows_the_cells_and_corner_but_not_the_folder_or_other_cells(tmp_path, root):
    first = shared.key("kick", (31,), environment(tmp_path, name="a"), ["gatxo_core"], root)
    other_folder = shared.key("kick", (31,), environment(tmp_path, name="b"), ["gatxo_core"], root)
    assert first == other_folder
    other_hold = NETLIST.replace(".subckt gatxo_hold a\n", ".subckt gatxo_hold a\nR1 a 0 1\n")
    assert first == shared.key("kick", (31,), environment(tmp_path, netlist=other_hold, name="c"),
                               ["gatxo_core"], root)
    assert first != shared.key("kick", (30,), environment(tmp_path, name="d"), ["gatxo_core"], root)
    assert first != shared.key("kick", (31,), environment(tmp_path, header="* ss\n", name="e"), ["gatxo_core"], root)
    wider = NETLIST.replace("w=1u", "w=2u")
    assert first != shared.key("kick", (31,), environment(tmp_path, netlist=wider, name="f"), ["gatxo_core"], root)
    (root / "benches" / "a.txt").write_text("changed")
    assert first != shared.key("kick", (31,), environment(tmp_path, name="g"), ["gatxo_core"], root)


def test_a_missing_cell_or_setting_fails(tmp_path, root):
    with pytest.raises(shared.SharedError):
        shared.key("kick", (), environment(tmp_path, name="a"), ["gatxo_dac"], root)
    settings = environment(tmp_path, name="b")
    del settings["SIGNOFF_SEED"]
    with pytest.raises(shared.SharedError):
        shared.key("kick", (), settings, ["gatxo_core"], root)


def test_the_first_result_is_kept_and_a_failure_is_not(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "CELLS", ["gatxo_core"])
    store = tmp_path / "store"
    calls = []

    def compute(value):
        calls.append(value)
        return value

    def fail():
        raise RuntimeError("run failed")

    with pytest.raises(RuntimeError):
        shared.once("rise", (), fail, environment(tmp_path, name="a"), store)
    assert shared.once("rise", (), lambda: compute(0.31), environment(tmp_path, name="b"), store) == 0.31
    assert shared.once("rise", (), lambda: compute(0.99), environment(tmp_path, name="c"), store) == 0.31
    assert shared.once("rise", (1,), lambda: compute(0.42), environment(tmp_path, name="d"), store) == 0.42
    assert calls == [0.31, 0.42]
