# ----------------------------------------------------------------------------
# merge_fingers.py  one device per set of parallel extracted fingers
# ----------------------------------------------------------------------------
# Generated netlists: build/layout/{cell}.sim.spice are written by this script
# from Magic's extraction (build/extracted/{cell}.spice) by make layout.
#
# Magic extracts every finger of a generated transistor as a device of its
# own. Fingers with the same model, length, gate and bulk whose drain and
# source join the same two nets are written as one device with the widths
# and junction areas added, which halves the cost of the whole-circuit runs.
# Every other line, the wiring capacitance included, is copied unchanged.

import re
import sys

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    values = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"unreadable parameter '{item}'")
        values[name] = float(value)
    return values


def merge(lines):
    merged, order, output = {}, [], []
    for line in lines:
        found = FET.match(line)
        if not found:
            output.append((None, line))
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{name} has no width or length")
        key = (model, values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in merged:
            merged[key] = {"name": name, "drain": drain, "source": source, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            output.append((key, None))
        device = merged[key]
        if drain != device["drain"]:
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        for item in SUMMED:
            device[item] += values.get(item, 0.0)
    text = []
    for key, line in output:
        if key is None:
            text.append(line)
            continue
        device = merged[key]
        model, length, gate, bulk, _ = key
        sizes = " ".join(f"{item}={device[item]:.6g}" for item in ("ad", "pd", "as", "ps", "w"))
        text.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                    f"{sizes} l={length:.6g}")
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(FET.match(line) for line in lines):
        raise SystemExit(f"merge_fingers: {sys.argv[1]} holds no transistor")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main()
