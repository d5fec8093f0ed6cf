# ----------------------------------------------------------------------------
# deck.py  run decks of the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


def expand(path):
    """Lines of a project file with its project includes inlined."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            out.append(f"* from {match.group(1)}")
            out.extend(expand(match.group(1)))
        else:
            out.append(line)
    return out


def assemble(deck, folder, values=None):
    """Write a deck into the run folder with the corner's header and cells.

    A command bench gets the models and the cells as two files
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); the deck's own project includes are
    inlined, $ROOT is filled in and so is every @NAME@ of values.
    """
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise DeckError(f"{missing} is not set")
    lines = expand(deck)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text = text.replace("$ROOT", ROOT)
    for key, value in (values or {}).items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z0-9_]+@", text)
    if left:
        raise DeckError(f"{deck}: {left.group(0)} is not filled in")
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(path, marker):
    """Run one deck in its folder; an ngspice error or a missing marker fails it."""
    # ngspice's notes on stderr would break lines of stdout in a shared file.
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as out, open(log + ".err", "w") as err:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                                stdout=out, stderr=err)
    lines = []
    for name in (log, log + ".err"):
        with open(name) as handle:
            lines += handle.read().splitlines()
    errors = [line for line in lines if line.lower().startswith("error")]
    if result.returncode != 0 or errors or not any(line.strip() == marker for line in lines):
        detail = errors[0] if errors else f"exit {result.returncode}, or no '{marker}'"
        raise DeckError(f"{os.path.basename(path)} failed: {detail} (see {log})")
    return log
