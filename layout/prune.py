"""Magic's extraction of a cell without its dummy transistors, for the benches to simulate.

A dummy has drain, gate, source and bulk on one net, so it carries no current and its own
capacitances join that net to itself. Dropping it changes no node of the circuit and saves the
simulator a PSP evaluation at every iteration.

Units in parallel (the same four nets, model and sizes), such as the 48 units of the DAC's boost
group, become one instance with m set to their count, as LVS merges them. The circuit is the same;
the kit scales a device's mismatch by 1/sqrt(m w l), so the group's sum keeps its spread, and only
the spread among units of one group, which switch together, is no longer drawn. This cut the time
of a settle run at tt by a quarter.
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


def is_mos(words):
    """A kit MOS instance."""
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return False
    model = words[5].lower()
    return model.startswith("sg13_") and (model.endswith("nmos") or model.endswith("pmos"))


def is_dummy(words):
    """A kit MOS instance whose four terminals are one net."""
    return is_mos(words) and len({word.lower() for word in words[1:5]}) == 1


def multiplier(parameters):
    """The m of an instance's parameters (1 if none), and the others."""
    count, others = 1, []
    for word in parameters:
        if word.lower().startswith("m="):
            try:
                count = int(word[2:])
            except ValueError as err:
                raise PruneError(f"m is not a whole number: {word}") from err
        else:
            others.append(word)
    return count, others


def merge(lines):
    """Parallel MOS units of one subcircuit as one instance with m, and how many lines that saved."""
    merged, counts, subckt = [], {}, None
    for line in lines:
        words = line.split()
        if line.lower().startswith(".subckt"):
            subckt = words[1] if len(words) > 1 else ""
        if not is_mos(words):
            merged.append(line)
            continue
        count, others = multiplier(words[6:])
        key = (subckt, tuple(word.lower() for word in words[1:6]), tuple(sorted(word.lower() for word in others)))
        if key not in counts:
            counts[key] = 0
            merged.append((key, words[:6] + others))
        counts[key] += count
    result = [entry if isinstance(entry, str)
              else " ".join(entry[1] + ([f"m={counts[entry[0]]}"] if counts[entry[0]] > 1 else []))
              for entry in merged]
    return result, len(lines) - len(result)


def prune(text):
    """The netlist without dummies and with parallel units merged; how many dummies were dropped and units merged."""
    lines = statements(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise PruneError("no .subckt in the netlist")
    kept = [line for line in lines if not is_dummy(line.split())]
    merged, joined = merge(kept)
    return "\n".join(merged) + "\n", len(lines) - len(kept), joined


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise PruneError(f"{source}: no extracted netlist")
    text, dropped, joined = prune(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by layout/prune.py from {source.name}: {dropped} dummy transistors left out, "
                      f"{joined} parallel units merged into their first\n" + text)
    print(f"{target}: {dropped} dummies left out, {joined} parallel units merged")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: prune.py EXTRACTED.spice PRUNED.spice")
    try:
        main(*sys.argv[1:])
    except PruneError as err:
        sys.exit(f"prune: {err}")
