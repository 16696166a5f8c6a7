# Liberty writer tests

import copy
import itertools
import re
from pathlib import Path

import pytest

from bitrue import catalogue
from bitrue.timing import delay, liberty
from bitrue.timing.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
CELL = "bt_a21oi_1"


def header():
    return liberty.read_library(CASES / "liberty_header.lib")


def arc(pin, side, value, inverting=True, size=(2, 2)):
    table = [[value] * size[1] for _ in range(size[0])]
    tables = {f"{figure}_{edge}": copy.deepcopy(table) for figure in ("delay", "slew", "energy")
              for edge in ("rise", "fall")}
    return {"pin": pin, "side": side, "inverting": inverting, "tables": tables,
            "reference": {"input_rise": 3e-15, "input_fall": 3e-15}}


def test_kit_grid_reads_the_seven_by_seven_indices():
    print("liberty: grid of the header case")
    grid = liberty.kit_grid(header())
    assert grid.slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert grid.loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def test_kit_grid_of_the_kit_at_both_corners():
    for corner in ("tt", "ss"):
        print(f"liberty: kit grid at {corner}")
        grid = liberty.kit_grid(liberty.kit_library(corner))
        assert len(grid.slews) == 7 and len(grid.loads) == 7


def test_garbled_liberty_fails():
    print("liberty: a library cut off inside a template")
    with pytest.raises(LibertyError, match="can't parse"):
        liberty.read_library(CASES / "liberty_garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read_library(tmp_path / "nokit.lib")


def test_unknown_corner_fails():
    with pytest.raises(LibertyError, match="no Liberty corner nokit"):
        liberty.kit_library("nokit")


@pytest.mark.parametrize("old, new, message", [
    ('slew_lower_threshold_pct_rise : 20;', 'slew_lower_threshold_pct_rise : 10;', "slew_lower_threshold_pct_rise 10"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ('capacitive_load_unit (1, pf);', 'capacitive_load_unit (1, ff);', "capacitive_load_unit"),
    ('lu_table_template (TIMING_DELAY_7x7ds1)', 'lu_table_template (TIMING_DELAY_other)', "0 lu_table_template"),
    ('index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");\n  }\n}',
     'index_2 ("0.001, 0.039, 0.0234, 0.0648, 0.108, 0.18, 0.3");\n  }\n}', "must rise"),
    ('variable_1 : input_net_transition;', 'variable_1 : constrained_pin_transition;', "not indexed"),
])
def test_kit_grid_refuses_other_units_thresholds_and_templates(tmp_path, old, new, message):
    print(f"liberty: header with {new.splitlines()[0]}")
    text = (CASES / "liberty_header.lib").read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.kit_grid(liberty.read_library(path))


def test_slowest_side_state_in_both_orders():
    slow, fast = arc("B1", {"A1": 1, "A2": 0}, 120e-12), arc("B1", {"A1": 0, "A2": 0}, 110e-12)
    for order in ([slow, fast], [fast, slow]):
        print(f"liberty: slowest of {[a['side'] for a in order]}")
        assert liberty.slowest_arc(order, "rise", 0, 0) is slow


def test_default_arc_takes_the_slowest_state_at_each_point_and_edge():
    print("liberty: default arc from two states that cross over")
    first, second = arc("B1", {"A1": 1, "A2": 0}, 100e-12), arc("B1", {"A1": 0, "A2": 0}, 100e-12)
    first["tables"]["delay_rise"][0][0] = 130e-12
    first["tables"]["slew_rise"][0][0] = 71e-12
    second["tables"]["delay_rise"][1][1] = 140e-12
    second["tables"]["slew_rise"][1][1] = 72e-12
    second["tables"]["delay_fall"][0][0] = 150e-12
    second["tables"]["energy_fall"][0][0] = 9e-15
    for order in ([first, second], [second, first]):
        tables = liberty.default_tables(order, (2, 2))
        assert tables["delay_rise"][0][0] == 130e-12 and tables["slew_rise"][0][0] == 71e-12
        assert tables["delay_rise"][1][1] == 140e-12 and tables["slew_rise"][1][1] == 72e-12
        assert tables["delay_fall"][0][0] == 150e-12 and tables["energy_fall"][0][0] == 9e-15
        assert tables["delay_fall"][1][1] == 100e-12


def test_slowest_of_no_arcs_fails():
    with pytest.raises(LibertyError, match="no arcs"):
        liberty.slowest_arc([], "rise", 0, 0)


def record_of(cell, grid):
    entry = catalogue.entry(cell)
    size = (len(grid.slews), len(grid.loads))
    arcs = [arc(case.pin, {p: int(v) for p, v in case.side}, 100e-12, case.inverting, size)
            for case in delay.cases_of(list(entry.pins), entry.function)]
    states = [{"state": dict(zip(entry.pins, values)), "power": 1e-10}
              for values in itertools.product((0, 1), repeat=len(entry.pins))]
    return {"cell": cell, "corner": "tt", "slews": [s * 1e-9 for s in grid.slews],
            "loads": [c * 1e-12 for c in grid.loads], "arcs": arcs, "leakage": states}


def test_record_with_a_missing_point_fails():
    grid = liberty.kit_grid(header())
    record = record_of(CELL, grid)
    liberty.check_record(record, CELL, "tt", grid)
    print("liberty: record with one point of a table missing")
    record["arcs"][2]["tables"]["slew_fall"][3][4] = None
    with pytest.raises(LibertyError, match="misses a point"):
        liberty.check_record(record, CELL, "tt", grid)
    print("liberty: record with a row cut short")
    record = record_of(CELL, grid)
    record["arcs"][0]["tables"]["delay_rise"][6].pop()
    with pytest.raises(LibertyError, match="is not 7 by 7"):
        liberty.check_record(record, CELL, "tt", grid)


def test_record_with_a_missing_arc_or_state_fails():
    grid = liberty.kit_grid(header())
    record = record_of(CELL, grid)
    record["arcs"].pop()
    print("liberty: record without one side state")
    with pytest.raises(LibertyError, match="not every input and side state"):
        liberty.check_record(record, CELL, "tt", grid)
    record = record_of(CELL, grid)
    record["leakage"].pop()
    print("liberty: record without one leakage state")
    with pytest.raises(LibertyError, match="leakage has 7 states, not 8"):
        liberty.check_record(record, CELL, "tt", grid)


def test_missing_or_garbled_record_fails(tmp_path):
    grid = liberty.kit_grid(header())
    with pytest.raises(LibertyError, match="bt_a21oi_1: no characterisation record"):
        liberty.read_record(tmp_path / "none.json", CELL, "tt", grid)
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "bt_a21oi_1", ')
    with pytest.raises(LibertyError, match="is no JSON record"):
        liberty.read_record(path, CELL, "tt", grid)


def test_cell_has_when_arcs_a_default_arc_and_pin_capacitance():
    grid = liberty.kit_grid(header())
    record = record_of(CELL, grid)
    text = liberty.cell_text(record, 32.6592, grid)
    print("liberty: cell text of bt_a21oi_1")
    assert text.count('related_pin : "B1"') == 2 * 4
    assert text.count('when : "A1&!A2"') == 2
    assert text.count('related_pin : "A1"') == 2 and 'when : "A2&!B1"' not in text
    assert 'sdf_cond : "A1 == 1\'b1 && A2 == 1\'b0"' in text
    assert "timing_sense : negative_unate" in text
    assert 'function : "!((A1*A2)+B1)"' in text
    assert "capacitance : 0.003;" in text and "area : 32.6592;" in text
    assert text.count("leakage_power ()") == 8


def test_library_round_trips_through_the_parser(tmp_path):
    grid = liberty.kit_grid(header())
    kit = header()
    text = liberty.library_text("tt", kit, [record_of(CELL, grid), record_of("bt_nand4_1", grid)],
                                {CELL: 32.6592, "bt_nand4_1": 39.9}, )
    assert text.splitlines()[0].startswith("/* Generated by bitrue liberty")
    path = tmp_path / "bitrue_typ_1p20V_25C.lib"
    path.write_text(text)
    print("liberty: written library parsed again")
    library = liberty.read_library(path)
    cell = library.get_group("cell", "bt_nand4_1")
    timing = cell.get_group("pin", "Y").get_groups("timing")
    assert len(timing) == 4
    values = timing[0].get_group("cell_rise").get_array("values")
    assert values.shape == (7, 7) and values[3][3] == pytest.approx(0.1)


def test_library_of_the_wrong_kit_voltage_fails():
    grid = liberty.kit_grid(header())
    print("liberty: ss library from a 1.2 V header")
    with pytest.raises(LibertyError, match="at 1.2 V, not 1.08 V"):
        liberty.library_text("ss", header(), [record_of(CELL, grid)], {CELL: 1.0})


def test_interpolation_at_grid_points_and_between():
    print("liberty: bilinear table value")
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert liberty.interpolate([0.1, 0.2], [1.0, 3.0], values, 0.1, 3.0) == 2.0
    assert liberty.interpolate([0.1, 0.2], [1.0, 3.0], values, 0.2, 1.0) == 3.0
    assert liberty.interpolate([0.1, 0.2], [1.0, 3.0], values, 0.15, 2.0) == pytest.approx(2.75)


def test_interpolation_outside_the_table_fails():
    with pytest.raises(LibertyError, match="outside"):
        liberty.interpolate([0.1, 0.2], [1.0, 3.0], [[1, 2], [3, 5]], 0.25, 2.0)


def python_of(expression):
    return expression.replace("!", " not ").replace("*", " and ").replace("+", " or ")


@pytest.mark.parametrize("cell", sorted(catalogue.CELLS))
def test_liberty_function_is_the_catalogue_function(cell):
    entry = catalogue.entry(cell)
    print(f"liberty: {cell} {entry.expression}")
    for values in itertools.product((False, True), repeat=len(entry.pins)):
        state = dict(zip(entry.pins, values))
        assert eval(python_of(entry.expression), {}, state) == entry.function(state)


def test_reference_delays_take_the_slowest_arc_of_each_edge_in_both_orders(tmp_path):
    grid = liberty.kit_grid(header())
    record = record_of(CELL, grid)
    record["arcs"][2]["tables"]["delay_rise"] = [[150e-12] * 7 for _ in range(7)]
    record["arcs"][4]["tables"]["delay_fall"] = [[130e-12] * 7 for _ in range(7)]
    for order in ("first", "reversed"):
        if order == "reversed":
            record["arcs"].reverse()
        print(f"liberty: reference delays with the arcs {order}")
        path = tmp_path / f"{order}.lib"
        path.write_text(liberty.library_text("tt", header(), [record], {CELL: 1.0}))
        cell = liberty.read_library(path).get_group("cell", CELL)
        rise, fall = liberty.reference_delays(cell, 10e-15)
        assert rise == pytest.approx(150e-12, rel=1e-6, abs=0)
        assert fall == pytest.approx(130e-12, rel=1e-6, abs=0)


def test_kit_comparison_of_a_cell_missing_from_a_library_fails():
    print("liberty: comparison with bt_nand4_1 missing")
    with pytest.raises(LibertyError, match="bt_nand4_1 or sg13g2_nand4_1 is missing"):
        liberty.kit_comparison(["bt_nand4_1"], "tt", header(), header())


def test_record_of_another_grid_or_cell_fails():
    grid = liberty.kit_grid(header())
    record = record_of(CELL, grid)
    record["loads"][6] = 0.4e-12
    print("liberty: record whose last load is 0.4 pF")
    with pytest.raises(LibertyError, match="grid is not the kit's"):
        liberty.check_record(record, CELL, "tt", grid)
    print("liberty: record of bt_a21oi_1 read as bt_o21ai_1")
    with pytest.raises(LibertyError, match="the record is of bt_a21oi_1 at tt"):
        liberty.check_record(record_of(CELL, grid), "bt_o21ai_1", "tt", grid)
