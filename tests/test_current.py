# ----------------------------------------------------------------------------
# test_current.py  known answers for the current bench's netlist writer
# ----------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import current  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "current_small.spice")


def small():
    with open(CASE) as handle:
        return handle.read()


def test_small_netlist_gets_one_meter_a_block():
    ports, blocks, lines = current.metered(small(), "small")
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert blocks == [("XA", "a"), ("XB", "b")]
    assert lines == [
        ".subckt naichop_current IN OUT VDD VSS",
        "VI_A VDD VDD_A 0",
        "XA IN MID VDD_A VSS amp gain=2",
        "VI_B VDD VDD_B 0",
        "XB MID OUT VDD_B VSS amp",
        "CL OUT VSS 1p",
        ".ends naichop_current",
    ]
    assert current.dut(ports) == "XDUT IN OUT VDD 0 naichop_current"
    assert current.prints(blocks)[:2] == ["let current = i(v.xdut.vi_a)", 'echo "idd a $&current"']


@pytest.mark.parametrize("garbled", [
    "XB MID (OUT VDD VSS amp",
    "XB",
    "XB MID OUT=1 VDD VSS amp",
    "MB MID OUT VDD VSS nfet",
    "CL OUT",
    ".param gain = 2",
])
def test_garbled_line_fails(garbled):
    text = small().replace("XB MID OUT\n+  VDD VSS amp", garbled)
    with pytest.raises(current.NetlistError, match="line"):
        current.metered(text, "small")


def test_block_without_supply_fails():
    with pytest.raises(current.NetlistError, match="has no VDD"):
        current.metered(small().replace("XA IN MID VDD VSS", "XA IN MID VSS VSS"), "small")


def test_missing_subcircuit_fails():
    with pytest.raises(current.NetlistError, match="no subcircuit"):
        current.metered(small(), "naichop")


def test_top_level_meters_every_instance():
    with open(os.path.join(ROOT, current.TOP)) as handle:
        text = handle.read()
    _, body = current.read_subcircuit(text, current.CELL)
    _, blocks, _ = current.metered(text)
    assert len(blocks) == len([line for _, line in body if line[0] in "Xx"]) > 0
