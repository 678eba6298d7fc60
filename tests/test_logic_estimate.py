"""Liberty estimate tests"""

import pytest

from halver import liberty_estimate
from halver.liberty_estimate import Library, LibertyError


@pytest.fixture
def tiny(cases):
    return cases / "logic"


@pytest.fixture
def library(tiny):
    return Library(tiny / "tiny.lib")


# Known answers from the tiny library

def test_header(library):
    assert library.name == "tiny_tt_025C_1v00"
    assert library.voltage == 1.0
    assert library.temperature == 25.0
    assert library.capacitance_pf == 1.0
    assert library.wire_pf(1) == pytest.approx(0.0005)
    assert library.wire_pf(2) == pytest.approx(0.0010)
    assert library.wire_pf(4) == pytest.approx(0.0030)


def test_leakage_and_cells(tiny, library):
    result = liberty_estimate.estimate(tiny / "tiny.v", library, library, vout=1.0, slew=0.1)
    assert result.leakage_na == pytest.approx(14.0)
    assert result.cells == 4


def test_clock_energies_at_table_points(tiny, library):
    result = liberty_estimate.estimate(tiny / "tiny.v", library, library, vout=1.0, slew=0.1)
    assert result.ungated_strobe_fj == pytest.approx(13.7778, abs=1e-3)
    assert result.clocks_fj == pytest.approx({"gated": 33.0})
    assert result.clocked_strobe_fj == pytest.approx(46.7778, abs=1e-3)


def test_clock_energies_between_table_points(tiny, library):
    result = liberty_estimate.estimate(tiny / "tiny.v", library, library, vout=1.0, slew=0.55)
    assert result.ungated_strobe_fj == pytest.approx(14.7778, abs=1e-3)
    assert result.clocks_fj["gated"] == pytest.approx(41.0)


def test_energy_scales_with_the_square_of_the_supply(tiny, library):
    result = liberty_estimate.estimate(tiny / "tiny.v", library, library, vout=2.0, slew=0.1)
    assert result.ungated_strobe_fj == pytest.approx(4 * 13.7778, abs=4e-3)
    assert result.clocks_fj["gated"] == pytest.approx(132.0)
    assert result.leakage_na == pytest.approx(14.0)


def test_two_dimensional_lookup_clamps_outside(library):
    table = library.pin("sky130_tiny__inv_1", "Y").all("internal_power")[0].all("rise_power")[0]
    assert liberty_estimate.lookup(table, 0.1, 0.001, "test") == pytest.approx(0.001)
    assert liberty_estimate.lookup(table, 1.0, 0.01, "test") == pytest.approx(0.004)
    assert liberty_estimate.lookup(table, 5.0, 1.0, "test") == pytest.approx(0.004)
    assert liberty_estimate.lookup(table, 0.55, 0.0055, "test") == pytest.approx(0.0025)


def test_netlist_reading(tiny):
    instances = liberty_estimate.read_netlist(tiny / "tiny.v")
    assert [one.name for one in instances] == ["_1_", "_2_", "_3_", "_4_", "_5_"]
    assert instances[3].pins == {"CLK": "gated", "D": "first", "Q": "q"}
    assert instances[4].pins["X"] == "\\buffered.q"


def test_main_prints_figures(tiny, capsys):
    assert liberty_estimate.main(["--netlist", str(tiny / "tiny.v"), "--leakage-liberty", str(tiny / "tiny.lib"),
                                  "--energy-liberty", str(tiny / "tiny.lib"), "--vout", "1.0",
                                  "--slew", "0.1"]) == 0
    printed = capsys.readouterr().out
    assert "estimates from Liberty tables" in printed
    assert "leakage_na = 14\n" in printed
    assert "cells = 4\n" in printed


# Missing or garbled input

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        Library(tmp_path / "none.lib")


def test_truncated_liberty_fails(tmp_path, tiny):
    text = (tiny / "tiny.lib").read_text()
    cut = text[: text.index('cell ("sky130_tiny__dfrtp_1")') + 200]
    (tmp_path / "cut.lib").write_text(cut)
    library = Library(tmp_path / "cut.lib")
    with pytest.raises(LibertyError, match="not closed"):
        library.cell("sky130_tiny__dfrtp_1")


def test_garbled_table_fails(tmp_path, tiny):
    text = (tiny / "tiny.lib").read_text().replace('values("0.0060000000, 0.0100000000");',
                                                   'values("0.0060000000");')
    (tmp_path / "garbled.lib").write_text(text)
    library = Library(tmp_path / "garbled.lib")
    with pytest.raises(LibertyError, match="1 values for 2 points"):
        liberty_estimate.estimate(tiny / "tiny.v", library, library, vout=1.0, slew=0.1)


def test_not_a_library_fails(tmp_path):
    (tmp_path / "other.lib").write_text("cell (x) { }\n")
    with pytest.raises(LibertyError, match="does not start a library group"):
        Library(tmp_path / "other.lib")


def test_missing_cell_fails(tmp_path, tiny, library):
    text = (tiny / "tiny.v").read_text().replace("sky130_tiny__buf_1", "sky130_tiny__buf_2")
    (tmp_path / "other.v").write_text(text)
    with pytest.raises(LibertyError, match="no cell sky130_tiny__buf_2"):
        liberty_estimate.estimate(tmp_path / "other.v", library, library)


def test_netlist_without_gate_fails(tmp_path, tiny, library):
    lines = [line for line in (tiny / "tiny.v").read_text().splitlines() if "dlclkp" not in line]
    (tmp_path / "ungated.v").write_text("\n".join(lines))
    with pytest.raises(LibertyError, match="no integrated clock gate"):
        liberty_estimate.estimate(tmp_path / "ungated.v", library, library)


def test_missing_netlist_fails(tmp_path, tiny, capsys):
    code = liberty_estimate.main(["--netlist", str(tmp_path / "none.v"), "--leakage-liberty",
                                  str(tiny / "tiny.lib"), "--energy-liberty", str(tiny / "tiny.lib")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
