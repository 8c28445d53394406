"""Magic's extraction of a cell without its dummy transistors, for the benches to simulate.

A dummy has drain, gate, source and bulk on one net, so it carries no current and its own
capacitances join that net to itself. Dropping it changes no node of the circuit and saves the
simulator a PSP evaluation at every iteration.
"""

import sys
from pathlib import Path


class PruneError(RuntimeError):
    pass


def statements(text):
    """Lines of a SPICE netlist with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise PruneError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def is_dummy(words):
    """A kit MOS instance whose four terminals are one net."""
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return False
    model = words[5].lower()
    if not (model.startswith("sg13_") and (model.endswith("nmos") or model.endswith("pmos"))):
        return False
    return len({word.lower() for word in words[1:5]}) == 1


def prune(text):
    """The netlist without dummies, and how many were dropped."""
    lines = statements(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise PruneError("no .subckt in the netlist")
    kept = [line for line in lines if not is_dummy(line.split())]
    return "\n".join(kept) + "\n", len(lines) - len(kept)


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise PruneError(f"{source}: no extracted netlist")
    text, dropped = prune(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by layout/prune.py from {source.name}: {dropped} dummy transistors left out\n"
                      + text)
    print(f"{target}: {dropped} dummies left out")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: prune.py EXTRACTED.spice PRUNED.spice")
    try:
        main(*sys.argv[1:])
    except PruneError as err:
        sys.exit(f"prune: {err}")
