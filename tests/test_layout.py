import ast
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout/gatxo_dac.py"


def placement():
    """The DAC script's group table and slot functions, without drawing anything."""
    tree = ast.parse(SCRIPT.read_text())
    kept = [node for node in tree.body
            if isinstance(node, ast.FunctionDef) and node.name in ("array_shape", "assign")
            or isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "GROUPS"]
    scope = {"math": math}
    exec(compile(ast.Module(kept, []), str(SCRIPT), "exec"), scope)
    return scope


def centroids(slots):
    found = {}
    for (row, col), name in slots.items():
        found.setdefault(name, []).append((row, col))
    return {name: (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells), len(cells))
            for name, cells in found.items()}


@pytest.mark.parametrize("boost", [0, 48])
def test_every_group_is_centred(boost):
    scope = placement()
    groups = scope["GROUPS"] + ([("gb", boost)] if boost else [])
    rows, cols, slots = scope["assign"](groups)
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    found = centroids(slots)
    for name, count in groups:
        row, col, units = found[name]
        assert units == count
        assert (row, col) == pytest.approx(centre)
    assert len(slots) == (rows + 2) * (cols + 2)


def test_ring_is_dummies():
    scope = placement()
    rows, cols, slots = scope["assign"](scope["GROUPS"])
    ring = [name for (row, col), name in slots.items() if row in (-1, rows) or col in (-1, cols)]
    assert len(ring) == 2 * (rows + cols) + 4
    assert set(ring) == {"dummy"}


def test_present_table_is_the_schematic_dac():
    scope = placement()
    assert scope["GROUPS"] == [("g0", 1), ("g1", 2), ("g2", 4), ("g3", 8), ("g4", 16), ("gb", 48)]
    assert scope["array_shape"](31) == (5, 7)
    assert scope["array_shape"](79) == (9, 9)


def test_two_odd_groups_are_refused():
    scope = placement()
    with pytest.raises(AssertionError):
        scope["assign"]([("g0", 1), ("g1", 3)])
