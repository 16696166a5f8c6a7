# Harder output stage tests

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from bitrue import netlist
from bitrue.single_event import harder

CELLS = Path(__file__).resolve().parents[1] / "cells"

CHAIN = """.SUBCKT chain Y A B VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP0 Y A n2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP1 n2 B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP2 n3 Y VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MN2 n3 Y VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP3 n4 n3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MN3 n4 A n3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ENDS
"""

# one finger at Y and three off it in one row, three at Y in the other
ROWS = """.SUBCKT rows Y A VDD VSS
M1 Y A {rail} {rail} sg13_lv_{fuller} w=0.4u l=0.13u ng=1 m=1
M2 n1 A {rail} {rail} sg13_lv_{fuller} w=0.4u l=0.13u ng=1 m=3
M3 Y A {other_rail} {other_rail} sg13_lv_{emptier} w=0.4u l=0.13u ng=1 m=3
.ENDS
"""


def cell_of(text, name):
    return netlist.parse(text)[name]


def test_output_stage_of_staged_cell():
    print("harder: output stage of bt_o21ai_1")
    cell = netlist.read_cell(CELLS / "bt_o21ai_1.cdl")
    assert harder.output_stage(cell) == ["MP5", "MN5"]


def test_output_stage_of_one_stage_cell():
    print("harder: output stage of bt_nand4_1")
    cell = netlist.read_cell(CELLS / "bt_nand4_1.cdl")
    assert harder.output_stage(cell) == [t.name for t in cell.transistors]


def test_output_stage_follows_chains_and_stops_at_supplies():
    print("harder: output stage of a hand-written chain")
    assert harder.output_stage(cell_of(CHAIN, "chain")) == ["MN0", "MN1", "MP0", "MP1"]


def test_doubling_changes_only_the_stage_m():
    print("harder: doubling bt_o21ai_1")
    cell = netlist.read_cell(CELLS / "bt_o21ai_1.cdl")
    stage = harder.output_stage(cell)
    double = harder.doubled(cell, stage)
    assert double.name == cell.name and double.ports == cell.ports
    for before, after in zip(cell.transistors, double.transistors):
        assert after.m == (2 * before.m if before.name in stage else before.m)
        assert replace(after, m=before.m) == before


@pytest.mark.parametrize("fuller, emptier", [("nmos", "pmos"), ("pmos", "nmos")])
def test_area_estimate_takes_the_fuller_row(fuller, emptier):
    print(f"harder: area estimate with the {fuller} row fuller as drawn and the {emptier} row doubled")
    rails = {"nmos": "VSS", "pmos": "VDD"}
    cell = cell_of(ROWS.format(fuller=fuller, emptier=emptier, rail=rails[fuller], other_rail=rails[emptier]), "rows")
    stage = harder.output_stage(cell)
    assert stage == ["M1", "M3"]
    assert harder.row_fingers(cell) == {fuller: 4, emptier: 3}
    assert harder.row_fingers(harder.doubled(cell, stage)) == {fuller: 5, emptier: 6}

    # fuller rows 4 then 6: 4.8 um grows to 15 sites, 2.4 um to 7.5 sites, rounded up to 8
    assert harder.estimated_width(4.8, cell, stage, 2.0) == pytest.approx(7.2)
    assert harder.estimated_width(2.4, cell, stage, 2.0) == pytest.approx(3.84)

    # 2.4 um times 4.5 / 4 is 5.625 sites, rounded up to 6
    assert harder.estimated_width(2.4, cell, stage, 1.5) == pytest.approx(2.88)
    assert harder.estimated_width(4.8, cell, stage, 1.0) == pytest.approx(4.8)


@pytest.mark.parametrize("target, scale, outside", [(19.9, 1.99, False), (20.1, 2.01, True),
                                                     (10.1, 1.01, False), (9.9, 0.99, True)])
@pytest.mark.parametrize("order", [1, -1], ids=["drawn first", "doubled first"])
def test_scale_for_target(target, scale, outside, order):
    print(f"harder: interpolation to {target} with the points in order {order}")
    points = [(1.0, 10.0), (2.0, 20.0)][::order]
    found, extrapolated = harder.scale_for(points, target)
    assert found == pytest.approx(scale)
    assert extrapolated is outside
    assert harder.value_at([(1.0, 40e-12), (2.0, 50e-12)][::order], found) == pytest.approx(30e-12 + 10e-12 * scale, rel=1e-9, abs=0)


def test_scale_for_needs_a_slope():
    print("harder: interpolation between equal values")
    with pytest.raises(harder.HarderError, match="no line"):
        harder.scale_for([(1.0, 10.0), (2.0, 10.0)], 15.0)


def test_missing_cdl_names_the_cell(tmp_path, capsys):
    print("harder: bt_nand4_1 without a CDL")
    code = harder.main(["bt_nand4_1", "--cdl-dir", str(tmp_path / "cells"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "harder: bt_nand4_1: no CDL" in capsys.readouterr().err


def test_missing_lef_names_the_cell(tmp_path, capsys):
    print("harder: bt_nand4_1 without a LEF")
    (tmp_path / "cells").mkdir()
    shutil.copy(CELLS / "bt_nand4_1.cdl", tmp_path / "cells")
    code = harder.main(["bt_nand4_1", "--cdl-dir", str(tmp_path / "cells"), "--lef-dir", str(tmp_path / "lef"),
                        "--out", str(tmp_path / "out")])
    assert code == 1
    assert "harder: bt_nand4_1: no LEF" in capsys.readouterr().err
