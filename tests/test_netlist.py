"""Netlist flattening tests"""

import pytest

from halver import netlist
from halver.netlist import NetlistError


@pytest.fixture
def stress_case(cases):
    return cases / "stress"


def write_deck(folder, upper, cells="", instance="xdut vin vout ph 0 halver"):
    (folder / "upper.spice").write_text(upper)
    (folder / "cells.spice").write_text(cells)
    deck = folder / "deck.sp"
    deck.write_text(f"Test deck\n.include upper.spice\n{instance}\n.end\n")
    return deck, folder / "cells.spice"


# Hierarchy from the stored case

def test_flatten_stored_case(stress_case):
    devices = netlist.load_devices(stress_case / "stress.sp", stress_case / "cells.spice")
    found = {device.name: (device.model, device.terminals) for device in devices}
    assert found == {
        "xdut.xs1.xm1a": ("sky130_fd_pr__pfet_01v8",
                          {"d": "xdut.xs1.mid", "g": "xdut.g1", "s": "vin", "b": "vin"}),
        "xdut.xs1.xm1b": ("sky130_fd_pr__pfet_01v8_lvt",
                          {"d": "xdut.ct", "g": "xdut.g1c", "s": "xdut.xs1.mid", "b": "vin"}),
        "xdut.xinv.mp": ("sky130_fd_pr__pfet_01v8",
                         {"d": "xdut.phb", "g": "ph", "s": "vout", "b": "vout"}),
        "xdut.xinv.mn": ("sky130_fd_pr__nfet_01v8",
                         {"d": "xdut.phb", "g": "ph", "s": "0", "b": "0"}),
    }


def test_continuation_and_comments(stress_case):
    lines = netlist.logical_lines(stress_case / "cells.spice")
    first = next(line for line in lines if line.tokens[0] == "xm1a")
    assert first.tokens[-2:] == ["ad='int((nf+1)/2) * w/nf * 0.29'", "nf=1"]
    second = next(line for line in lines if line.tokens[0] == "xm1b")
    assert second.tokens[1:6] == ["cap", "gate_cascode", "mid", "well", "sky130_fd_pr__pfet_01v8_lvt"]
    inverter = next(line for line in lines if line.tokens[0] == "mn")
    assert inverter.tokens[-1] == "l=0.15"


def test_subcircuit_ports_stop_at_parameters(stress_case):
    parsed = netlist.parse([stress_case / "cells.spice"])
    assert parsed.subcircuits["stack"].ports == ["rail", "cap", "gate_rail", "gate_cascode", "well"]
    assert parsed.subcircuits["inverter"].ports == ["in", "out", "vdd", "vss"]


def test_first_definition_wins(tmp_path):
    upper = ".subckt halver vin vout ph vss\nxa vin vout ph vss leaf\n.ends\n"
    cells = ".subckt leaf a b c d\nxm1 a b c d sky130_fd_pr__nfet_01v8\n.ends\n"
    stale = ".subckt leaf a b c d\nxm9 a b c d sky130_fd_pr__nfet_01v8\n.ends\n"
    deck, cells_path = write_deck(tmp_path, upper + stale, cells)
    names = [device.name for device in netlist.load_devices(deck, cells_path)]
    assert names == ["xdut.xa.xm1"]


def test_global_and_ground_nets(tmp_path):
    upper = (".global vpwr\n.subckt halver vin vout ph vss\n"
             "xm1 inner vpwr gnd vss sky130_fd_pr__nfet_01v8\n.ends\n")
    deck, cells = write_deck(tmp_path, upper)
    (device,) = netlist.load_devices(deck, cells)
    assert device.terminals == {"d": "xdut.inner", "g": "vpwr", "s": "0", "b": "0"}


def test_other_top_name(tmp_path):
    upper = ".subckt core a b\nxm1 a b a b sky130_fd_pr__pfet_01v8\n.ends\n"
    deck, cells = write_deck(tmp_path, upper, instance="x1 n1 n2 core")
    (device,) = netlist.load_devices(deck, cells, top="core")
    assert (device.name, device.terminals["d"]) == ("x1.xm1", "n1")


# Netlists that can't be flattened

def test_unknown_subcircuit(tmp_path):
    upper = ".subckt halver vin vout ph vss\nxa vin vout ph vss missing_cell\n.ends\n"
    deck, cells = write_deck(tmp_path, upper)
    with pytest.raises(NetlistError, match="missing_cell"):
        netlist.load_devices(deck, cells)


def test_port_count_mismatch(tmp_path):
    upper = ".subckt halver vin vout ph vss\nxa vin vout leaf\n.ends\n.subckt leaf a b c\n.ends\n"
    deck, cells = write_deck(tmp_path, upper)
    with pytest.raises(NetlistError, match="2 nodes"):
        netlist.load_devices(deck, cells)


def test_missing_instance(tmp_path):
    upper = ".subckt halver vin vout ph vss\n.ends\n"
    deck, cells = write_deck(tmp_path, upper, instance="* no instance")
    with pytest.raises(NetlistError, match="0 top-level instances"):
        netlist.load_devices(deck, cells)


def test_include_after_tab(tmp_path):
    (tmp_path / "upper.spice").write_text(".subckt halver a b\nxm1 a b a b sky130_fd_pr__nfet_01v8\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Test deck\n.INCLUDE\t'upper.spice'\nxdut n1 n2 halver\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    (device,) = netlist.load_devices(deck, tmp_path / "cells.spice")
    assert device.terminals == {"d": "n1", "g": "n2", "s": "n1", "b": "n2"}


def test_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Test deck\n.include nowhere.spice\nxdut a b halver\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(NetlistError, match="nowhere.spice"):
        netlist.load_devices(deck, tmp_path / "cells.spice")


def test_missing_cells_file(stress_case, tmp_path):
    with pytest.raises(NetlistError, match="cells.spice"):
        netlist.load_devices(stress_case / "stress.sp", tmp_path / "cells.spice")


def test_unterminated_subcircuit(tmp_path):
    deck, cells = write_deck(tmp_path, ".subckt halver vin vout ph vss\n")
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.load_devices(deck, cells)


def test_device_with_three_terminals(tmp_path):
    upper = ".subckt halver vin vout ph vss\nxm1 vin vout ph sky130_fd_pr__nfet_01v8\n.ends\n"
    deck, cells = write_deck(tmp_path, upper)
    with pytest.raises(NetlistError, match="3 terminals"):
        netlist.load_devices(deck, cells)
