"""Runs that several benches need at one corner, made once.

The kick, the detector's trip and release and the corner's model come from the same decks in the
trip, settle, system, model and duty benches. The first bench that needs one at a corner runs it in
its own folder; the others wait for it and take its result. A result is kept under a key made of
all that its runs read: the corner's header, the netlists of the analog cells, every file of the
benches, the model and the schematics, and the arguments, so a change to any of them runs it anew.
A run that fails keeps nothing, and the next bench that needs it runs it again.
"""

import fcntl
import hashlib
import os
import pickle
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "shared_runs"
CELLS = ["gatxo_core", "gatxo_dac", "gatxo_detector", "gatxo_comparator", "gatxo_ladder", "gatxo_squarer"]
SOURCE_FOLDERS = ["benches", "model", "spice"]
CORNER_KEYS = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED"]


class SharedError(RuntimeError):
    pass


def subcircuits(text):
    """Each .subckt block of a netlist by its lower-case name, continuation lines as written."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise SharedError(f"unexpected .subckt line: {line.strip()}")
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    if name is not None:
        raise SharedError(f"subcircuit {name} has no .ends")
    return blocks


def sources(root=ROOT, folders=SOURCE_FOLDERS):
    """Text of every file under the source folders, by relative path."""
    found = {}
    for folder in folders:
        for path in sorted((root / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                found[str(path.relative_to(root))] = path.read_bytes()
    if not found:
        raise SharedError(f"no source files under {', '.join(folders)}")
    return found


def key(name, arguments, environment, cells=None, root=None):
    """Key of a shared run: its name and arguments, the corner, the cells and the sources."""
    cells = CELLS if cells is None else cells
    root = ROOT if root is None else root
    try:
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        corner = [environment[name] for name in CORNER_KEYS]
    except KeyError as err:
        raise SharedError(f"{err.args[0]} is not set; run this through signoff") from err
    blocks = subcircuits(netlist)
    missing = [cell for cell in cells if cell not in blocks]
    if missing:
        raise SharedError(f"the netlist holds no {', '.join(missing)}")
    digest = hashlib.sha256()
    for part in [name, repr(arguments), *corner, header, *(blocks[cell] for cell in cells)]:
        digest.update(part.encode() + b"\0")
    for path, content in sources(root).items():
        digest.update(path.encode() + b"\0" + content + b"\0")
    return f"{name}-{digest.hexdigest()[:24]}"


def once(name, arguments, compute, environment=None, store=None):
    """compute(), or the result that another bench's run of it left under the same key."""
    environment = os.environ if environment is None else environment
    store = Path(store) if store is not None else STORE
    store.mkdir(parents=True, exist_ok=True)
    entry = key(name, arguments, environment)
    result_file = store / f"{entry}.pickle"
    with open(store / f"{entry}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_file.is_file():
            folder, value = pickle.loads(result_file.read_bytes())
            print(f"shared run {name}{arguments}: taken from the run in {folder}", file=sys.stderr)
            return value
        value = compute()
        partial = result_file.with_suffix(".partial")
        partial.write_bytes(pickle.dumps((environment.get("SIGNOFF_DIR", "?"), value)))
        partial.replace(result_file)
        return value
