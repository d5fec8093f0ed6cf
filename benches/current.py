# ----------------------------------------------------------------------------
# current.py  supply current of each block, from an operating point
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "ip/naichop.spice"
CELL = "naichop"
METERED = "naichop_current"
SUPPLY = "VDD"
GROUND = "VSS"
DECK = "benches/current.sp"
MARKER = "current done"
HOLD_LIMIT = 10e-9

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
LABEL = re.compile(r"^[A-Za-z0-9_]+$")
NODE = re.compile(r"^[A-Za-z0-9_.#:!<>\[\]+-]+$")
COMMENT = re.compile(r"\s[$;]")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """(line number, line) pairs with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def read_subcircuit(text, cell):
    """Ports and element lines of one subcircuit."""
    ports, body = None, []
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = words[2:]
                bad = [port for port in ports if not NODE.match(port)]
                if bad or not ports:
                    raise NetlistError(f"line {number}: cannot read the ports of {cell}: '{line}'")
        elif keyword == ".ends":
            return ports, body
        else:
            body.append((number, line))
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def instance(number, line):
    """Nodes and subcircuit name of an X line, parameters after them."""
    words = line.split()[1:]
    count = len(words)
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            count = index
            break
    nodes, model, parameters = words[:count - 1], words[count - 1] if count else "", words[count:]
    if parameters and parameters[0].lower() == "params:":
        parameters = parameters[1:]
    bad = [node for node in nodes if not NODE.match(node)]
    if not nodes or bad or not NAME.match(model) or not all("=" in word for word in parameters):
        raise NetlistError(f"line {number}: cannot read the instance '{line}'")
    return nodes, model


def two_terminal(number, line):
    words = line.split()
    if len(words) < 4 or not all(NODE.match(node) for node in words[1:3]):
        raise NetlistError(f"line {number}: cannot read '{line}'")


def metered(text, cell=CELL):
    """Lines of the metered subcircuit and its blocks as (instance, label).

    Every X line gets its own supply node in place of the supply port, fed
    through a 0 V source from that port. Capacitors, resistors and inductors
    are kept as they are, and any other line fails.
    """
    ports, body = read_subcircuit(text, cell)
    upper = {port.upper(): port for port in ports}
    for needed in (SUPPLY, GROUND):
        if needed not in upper:
            raise NetlistError(f"subcircuit {cell} has no port {needed}")
    supply = upper[SUPPLY]

    nets = {port.upper() for port in ports}
    for number, line in body:
        if line[0].upper() == "X":
            nets.update(node.upper() for node in instance(number, line)[0])
        elif line[0].upper() in "CRL":
            two_terminal(number, line)
            nets.update(node.upper() for node in line.split()[1:3])
        else:
            raise NetlistError(f"line {number}: cannot read '{line}'")

    lines = [f".subckt {METERED} {' '.join(ports)}"]
    blocks, labels = [], set()
    for number, line in body:
        words = line.split()
        if words[0][0].upper() != "X":
            lines.append(" ".join(words))
            continue

        name = words[0]
        label = name[1:].lower()
        nodes, _ = instance(number, line)
        if not LABEL.match(label) or label in labels:
            raise NetlistError(f"line {number}: instance name {name} is empty, odd or repeated")
        if SUPPLY not in [node.upper() for node in nodes]:
            raise NetlistError(f"line {number}: {name} has no {SUPPLY}")
        node = f"{SUPPLY}_{label.upper()}"
        if node in nets:
            raise NetlistError(f"line {number}: net {node} exists already")
        labels.add(label)
        blocks.append((name, label))

        lines.append(f"{ammeter(label)} {supply} {node} 0")
        fed = [node if net.upper() == SUPPLY else net for net in nodes]
        lines.append(" ".join([name] + fed + words[1 + len(nodes):]))
    lines.append(f".ends {METERED}")
    if not blocks:
        raise NetlistError(f"subcircuit {cell} has no blocks")
    return ports, blocks, lines


def ammeter(label):
    return f"VI_{label.upper()}"


def dut(ports):
    """Instance of the metered subcircuit on the bench's nets of the same names."""
    return " ".join(["XDUT"] + ["0" if port.upper() == GROUND else port for port in ports] + [METERED])


def prints(blocks):
    lines = []
    for _, label in blocks:
        lines.append(f"let current = i(v.xdut.{ammeter(label).lower()})")
        lines.append(f'echo "idd {label} $&current"')
    return lines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def read_currents(log, blocks):
    """Block currents, supply current and hold current in A, echoed into the log."""
    found = {}
    with open(log) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["idd"] and len(words) == 3:
                found.setdefault(("idd", words[1]), []).append(float(words[2]))
            elif words[:1] in (["supply"], ["hold"]) and len(words) == 2:
                found.setdefault((words[0], None), []).append(float(words[1]))

    def single(tag, name=None):
        values = found.get((tag, name), [])
        if len(values) != 1 or not math.isfinite(values[0]):
            raise deck.DeckError(f"{log}: {len(values)} readings of {name or tag}, expected one")
        return values[0]

    currents = {label: single("idd", label) for _, label in blocks}
    return currents, single("supply"), single("hold")


def transient_op(log):
    """True when ngspice fell back to a transient to find the operating point."""
    text = ""
    for name in (log, log + ".err"):
        with open(name) as handle:
            text += handle.read()
    return "transient op started" in text.lower()


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise SystemExit(f"current: {missing} is not set")

    try:
        with open(os.path.join(ROOT, TOP)) as handle:
            ports, blocks, lines = metered(handle.read())
        values = {"SUBCIRCUIT": "\n".join(lines), "DUT": dut(ports), "PRINTS": "\n".join(prints(blocks))}
        log = deck.run(deck.assemble(DECK, folder, values), MARKER)

        # ngspice falls back to a transient when the operating point fails,
        # and that can leave a latch in any state, so such a run is refused.
        if transient_op(log):
            raise deck.DeckError(f"the operating point needed a transient (see {log})")
        currents, supply, hold = read_currents(log, blocks)
        if abs(hold) > HOLD_LIMIT:
            raise deck.DeckError(f"the comparator's output fights its hold with {hold * 1e6:.3g} uA")
    except (NetlistError, deck.DeckError, OSError, ValueError) as error:
        raise SystemExit(f"current: {error}")

    for label, current in currents.items():
        print(f"idd_{label}_ua = {current * 1e6:.4g}")
    print(f"idd_total_ua = {supply * 1e6:.4g}")
    print(f"idd_blocks_ua = {sum(currents.values()) * 1e6:.4g}")


if __name__ == "__main__":
    main()
