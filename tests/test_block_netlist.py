import pytest

from onepair import netlist
from onepair.blocks.parts import Part


def test_array_part_maps_its_pins_to_block_nets(sky130):
    stack = {"A": {"d": "m", "g": "g", "s": "s"}, "B": {"d": "d", "g": "g", "s": "m"}}
    part = Part("chain", "array", {"device": "pmos", "w": 1, "l": 2, "pattern": "AB", "dummies": 1, "nets": stack},
                {"s": "vdd", "d": "x", "g": "vss", "b": "vdd"})
    lines = netlist.block(sky130, "top", ["vdd", "vss", "x"], [part]).splitlines()
    assert lines[0] == ".subckt top vdd vss x"
    assert "Xchain_A1 chain_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2" in lines
    assert "Xchain_B1 x vss chain_m vdd sky130_fd_pr__pfet_01v8 w=1 l=2" in lines
    assert sum(line.startswith("Xchain_DUMMY") for line in lines) == 2


def test_unknown_part_kind_is_refused():
    with pytest.raises(ValueError, match="unknown kind 'fuse'"):
        Part("f", "fuse", {}, {})
