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
    text, dropped, joined = prune.prune(NETLIST)
    assert dropped == 2
    assert joined == 0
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
    assert written.startswith("* written by layout/prune.py from cell.spice: 2 dummy transistors left out, "
                              "0 parallel units merged")
    assert ".ends cell" in written


UNITS = """.subckt dac out g1 g2 vdd
X5 out g2 vdd vdd sg13_lv_pmos w=5u l=4u
X1 out g1 vdd vdd sg13_lv_pmos w=5u l=4u
X2 out g2 vdd vdd sg13_lv_pmos
+ l=4u w=5u
X3 out g2 vdd vdd sg13_lv_pmos w=5u l=4u m=2
X4 out g2 vdd vdd sg13_lv_pmos w=2.5u l=4u
X6 vdd g2 out vdd sg13_lv_pmos w=5u l=4u
X7 out g2 vdd vdd cap_cmim w=5u l=4u
X8 out g2 vdd vdd cap_cmim w=5u l=4u
.ends dac
.subckt other out g2 vdd
X9 out g2 vdd vdd sg13_lv_pmos w=5u l=4u
.ends other
"""


def test_parallel_units_become_one_instance_with_their_count():
    text, dropped, joined = prune.prune(UNITS)
    lines = text.splitlines()
    assert (dropped, joined) == (0, 2)
    # X5, X2 and X3 (m=2) share nets and sizes, in either order of parameters
    assert "X5 out g2 vdd vdd sg13_lv_pmos w=5u l=4u m=4" in lines
    assert not any(line.startswith(("X2 ", "X3 ")) for line in lines)
    # a lone unit, another width, swapped drain and source, capacitors and another subcircuit stay
    assert "X1 out g1 vdd vdd sg13_lv_pmos w=5u l=4u" in lines
    for name in ("X4 ", "X6 ", "X7 ", "X8 ", "X9 "):
        assert sum(line.startswith(name) for line in lines) == 1


def test_a_garbled_multiplier_fails():
    with pytest.raises(prune.PruneError):
        prune.prune(".subckt a x g v\nX1 x g v v sg13_lv_pmos w=1u l=1u m=two\n.ends a\n")
