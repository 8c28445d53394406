import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import prune  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell out g vdd vss
X0 out g vdd vdd sg13_lv_pmos w=5u l=4u
X1 vdd vdd vdd vdd sg13_lv_pmos
+ w=5u l=4u
X2 vss vss vss vss sg13_hv_nmos w=1u l=4u
X3 vdd vdd vdd vdd cap_cmim w=5u l=5u
X4 vdd g vdd vdd sg13_lv_pmos w=1u l=1u
C1 out vss 1f
.ends cell
"""


def test_dummies_are_dropped_and_devices_kept():
    text, dropped = prune.prune(NETLIST)
    assert dropped == 2
    assert "X0 out g vdd vdd" in text
    assert "X4 vdd g vdd vdd" in text
    assert "X3 vdd vdd vdd vdd cap_cmim" in text
    assert "X1 " not in text and "X2 " not in text
    assert "C1 out vss 1f" in text


def test_a_netlist_without_a_subcircuit_or_file_fails(tmp_path):
    with pytest.raises(prune.PruneError):
        prune.prune("X1 a a a a sg13_lv_pmos\n")
    with pytest.raises(prune.PruneError):
        prune.prune("+ w=1u\n.subckt cell a\n")
    with pytest.raises(prune.PruneError):
        prune.main(tmp_path / "missing.spice", tmp_path / "out.spice")


def test_main_writes_the_pruned_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "pex" / "cell.spice"
    prune.main(source, target)
    written = target.read_text()
    assert written.startswith("* written by layout/prune.py from cell.spice: 2 dummy transistors left out")
    assert ".ends cell" in written
