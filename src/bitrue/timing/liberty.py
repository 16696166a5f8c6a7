# Liberty views from characterisation records

import argparse
import bisect
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bitrue import catalogue, spice
from bitrue.layout.lef import LefError, macro_size
from bitrue.rules import PROJECT_ROOT
from bitrue.timing import delay

BUILD_DIR = PROJECT_ROOT / "build"
KIT_LIBERTY = f"{spice.KIT}/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{{suffix}}.lib"
SUFFIXES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"

# the kit's units, which every figure below is written in
TIME_UNIT = 1e-9
LOAD_UNIT = 1e-12
ENERGY_UNIT = 1e-12
LEAKAGE_UNIT = 1e-12
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "leakage_power_unit": "1pW",
         "pulling_resistance_unit": "1kohm"}
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": delay.SLEW_LOWER * 100,
              "slew_lower_threshold_pct_fall": delay.SLEW_LOWER * 100,
              "slew_upper_threshold_pct_rise": delay.SLEW_UPPER * 100,
              "slew_upper_threshold_pct_fall": delay.SLEW_UPPER * 100,
              "slew_derate_from_library": 1}
COPIED = ("nom_process", "nom_temperature", "nom_voltage", "default_max_transition")


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    slew_text: str
    load_text: str


def library_name(corner_name):
    if corner_name not in SUFFIXES:
        raise LibertyError(f"no Liberty corner {corner_name}")
    return f"bitrue_{SUFFIXES[corner_name]}"


def text(value):
    return str(value).strip().strip('"')


def kit_library(corner_name):
    """The kit's Liberty of one corner, parsed."""
    if corner_name not in SUFFIXES:
        raise LibertyError(f"no Liberty corner {corner_name}")
    return read_library(spice.pdk_root() / KIT_LIBERTY.format(suffix=SUFFIXES[corner_name]))


def kit_header(corner_name):
    """The kit's Liberty of one corner up to its first cell, parsed, which holds its units and templates."""
    if corner_name not in SUFFIXES:
        raise LibertyError(f"no Liberty corner {corner_name}")
    return read_library(spice.pdk_root() / KIT_LIBERTY.format(suffix=SUFFIXES[corner_name]), header_only=True)


def read_library(path, header_only=False):
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    content = path.read_text()
    if header_only:
        first_cell = re.search(r"^\s*cell\s*\(", content, re.M)
        if first_cell is None:
            raise LibertyError(f"{path}: holds no cell")
        content = content[:first_cell.start()] + "\n}\n"
    try:
        library = parse_liberty(content)
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else repr(error)
        raise LibertyError(f"{path}: can't parse: {first}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: holds no library group")
    return library


def group_of(parent, kind, name=None):
    """The one group of a kind, and of a name if given, or None."""
    found = [g for g in parent.get_groups(kind) if name is None or (g.args and text(g.args[0]) == name)]
    if len(found) > 1:
        raise LibertyError(f"{len(found)} {kind} groups {name or ''} where one is allowed")
    return found[0] if found else None


def numbers(values, what):
    try:
        result = tuple(float(word) for word in ",".join(text(v) for v in values).split(","))
    except (TypeError, ValueError):
        raise LibertyError(f"can't read the {what} {values!r}") from None
    if len(result) < 2 or any(b <= a for a, b in zip(result, result[1:])) or result[0] <= 0:
        raise LibertyError(f"the {what} {result} must rise from a positive first value")
    return result


def template(library, kind, name):
    found = [g for g in library.get_groups(kind) if g.args and text(g.args[0]) == name]
    if len(found) != 1:
        raise LibertyError(f"the kit Liberty has {len(found)} {kind} {name}, need one")
    group = found[0]
    if text(group.get("variable_1")) not in ("input_net_transition", "input_transition_time") or \
            text(group.get("variable_2")) != "total_output_net_capacitance":
        raise LibertyError(f"{kind} {name} is not indexed by input transition and output load")
    if group.get("index_1") is None or group.get("index_2") is None:
        raise LibertyError(f"{kind} {name} lacks an index")
    return numbers(group["index_1"], f"{name} index_1"), numbers(group["index_2"], f"{name} index_2")


def kit_grid(library):
    """The index values of the kit's delay and power tables, with its units and thresholds checked."""
    for name, expected in UNITS.items():
        if text(library.get(name)) != expected:
            raise LibertyError(f"the kit Liberty gives {name} {library.get(name)}, not {expected}")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or [text(v) for v in load_unit] != ["1", "pf"]:
        raise LibertyError(f"the kit Liberty gives capacitive_load_unit {load_unit}, not (1, pf)")
    for name, expected in THRESHOLDS.items():
        try:
            value = float(text(library.get(name)))
        except ValueError:
            raise LibertyError(f"the kit Liberty gives no number for {name}") from None
        if value != expected:
            raise LibertyError(f"the kit Liberty gives {name} {value:g}, but the benches use {expected:g}")
    slews, loads = template(library, "lu_table_template", DELAY_TEMPLATE)
    if template(library, "power_lut_template", POWER_TEMPLATE) != (slews, loads):
        raise LibertyError(f"{POWER_TEMPLATE} and {DELAY_TEMPLATE} have other indices")
    return Grid(slews, loads, ", ".join(f"{v:g}" for v in slews), ", ".join(f"{v:g}" for v in loads))


# side states

def when_text(side):
    return "&".join(pin if value else f"!{pin}" for pin, value in side.items())


def sdf_text(side):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in side.items())


def slowest_arc(arcs, edge, i, j):
    """The side state whose delay to this output edge is greatest at one grid point."""
    if not arcs:
        raise LibertyError("no arcs to choose from")
    return max(arcs, key=lambda arc: arc["tables"][f"delay_{edge}"][i][j])


def default_tables(arcs, size):
    """Each grid point from the slowest side state of each output edge."""
    rows, columns = size
    tables = {}
    for edge in ("rise", "fall"):
        for figure in ("delay", "slew", "energy"):
            tables[f"{figure}_{edge}"] = [[None] * columns for _ in range(rows)]
        for i in range(rows):
            for j in range(columns):
                arc = slowest_arc(arcs, edge, i, j)
                for figure in ("delay", "slew", "energy"):
                    tables[f"{figure}_{edge}"][i][j] = arc["tables"][f"{figure}_{edge}"][i][j]
    return tables


# records

def check_record(record, cell, corner_name, grid):
    where = f"{cell} at {corner_name}"
    if record.get("cell") != cell or record.get("corner") != corner_name:
        raise LibertyError(f"{where}: the record is of {record.get('cell')} at {record.get('corner')}")
    size = (len(grid.slews), len(grid.loads))
    expected = [[s * TIME_UNIT for s in grid.slews], [c * LOAD_UNIT for c in grid.loads]]
    if [record.get("slews"), record.get("loads")] != expected:
        raise LibertyError(f"{where}: the record's grid is not the kit's")
    entry = catalogue.entry(cell)
    wanted = {(case.pin, tuple(int(v) for _, v in case.side)) for case in delay.cases_of(list(entry.pins),
                                                                                        entry.function)}
    have = [(arc["pin"], tuple(arc["side"].values())) for arc in record.get("arcs", [])]
    if sorted(have) != sorted(wanted):
        raise LibertyError(f"{where}: the record's arcs are not every input and side state")
    for arc in record["arcs"]:
        for name, table in arc["tables"].items():
            if len(table) != size[0] or any(len(row) != size[1] for row in table):
                raise LibertyError(f"{where}: {arc['pin']} {name} is not {size[0]} by {size[1]}")
            if any(value is None for row in table for value in row):
                raise LibertyError(f"{where}: {arc['pin']} {name} misses a point")
    states = record.get("leakage") or []
    if len(states) != 2 ** len(entry.pins):
        raise LibertyError(f"{where}: leakage has {len(states)} states, not {2 ** len(entry.pins)}")


def read_record(path, cell, corner_name, grid):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{cell}: no characterisation record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{cell}: {path} is no JSON record ({error})") from None
    check_record(record, cell, corner_name, grid)
    return record


# reading tables

def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table inside its grid."""
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise LibertyError(f"the point ({x:g}, {y:g}) lies outside the table")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def table_of(group, name):
    """The indices and values of a group's one table of a name, checked against each other."""
    table = group_of(group, name)
    if table is None:
        raise LibertyError(f"no {name} table")
    try:
        index_1 = numbers(table["index_1"], f"{name} index_1")
        index_2 = numbers(table["index_2"], f"{name} index_2")
        values = [[float(v) for v in row] for row in table.get_array("values")]
    except (KeyError, TypeError, ValueError):
        raise LibertyError(f"can't read {name}") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{name} has {len(values)} rows for {len(index_1)} by {len(index_2)} indices")
    return index_1, index_2, values


def table_value(group, name, slew, load):
    return interpolate(*table_of(group, name), slew, load)


def reference_delays(cell_group, load):
    """Slowest rise and fall delay over every arc of a cell at the reference transition."""
    slew = delay.TRANSITION / TIME_UNIT
    rise, fall = 0.0, 0.0
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            rise = max(rise, table_value(timing, "cell_rise", slew, load / LOAD_UNIT) * TIME_UNIT)
            fall = max(fall, table_value(timing, "cell_fall", slew, load / LOAD_UNIT) * TIME_UNIT)
    if not rise or not fall:
        raise LibertyError(f"{text(cell_group.args[0])} has no delay tables")
    return rise, fall


# writing

def table_text(name, template_name, grid, values, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "' + ", ".join(f"{v / scale:.6g}" for v in row) + '"' for row in values)
    return (f"{pad}{name} ({template_name}) {{\n"
            f'{pad}  index_1 ("{grid.slew_text}");\n'
            f'{pad}  index_2 ("{grid.load_text}");\n'
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def timing_text(pin, sense, side, tables, grid):
    lines = ["      timing () {", f'        related_pin : "{pin}";']
    if side:
        lines.append(f'        sdf_cond : "{sdf_text(side)}";')
    lines += [f"        timing_sense : {sense};", "        timing_type : combinational;"]
    if side:
        lines.append(f'        when : "{when_text(side)}";')
    body = "\n".join(lines) + "\n"
    for name, key in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                      ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        body += table_text(name, DELAY_TEMPLATE, grid, tables[key], TIME_UNIT, 8)
    return body + "      }\n"


def power_text(pin, side, tables, grid):
    body = "      internal_power () {\n" + f'        related_pin : "{pin}";\n'
    if side:
        body += f'        when : "{when_text(side)}";\n'
    for name, key in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        body += table_text(name, POWER_TEMPLATE, grid, tables[key], ENERGY_UNIT, 8)
    return body + "      }\n"


def sense_of(arcs):
    kinds = {arc["inverting"] for arc in arcs}
    if kinds == {True}:
        return "negative_unate"
    if kinds == {False}:
        return "positive_unate"
    return "non_unate"


def cell_text(record, area, grid):
    cell = record["cell"]
    entry = catalogue.entry(cell)
    size = (len(grid.slews), len(grid.loads))
    leakage = record["leakage"]
    mean = sum(state["power"] for state in leakage) / len(leakage)
    body = f"  cell ({cell}) {{\n    area : {area:.6g};\n    cell_leakage_power : {mean / LEAKAGE_UNIT:.6g};\n"
    for state in leakage:
        body += (f"    leakage_power () {{\n      value : {state['power'] / LEAKAGE_UNIT:.6g};\n"
                 f'      when : "{when_text(state["state"])}";\n    }}\n')
    body += (f"    pin ({delay.OUTPUT}) {{\n      direction : \"output\";\n"
             f'      function : "{entry.expression}";\n'
             f"      min_capacitance : {grid.loads[0]:g};\n      max_capacitance : {grid.loads[-1]:g};\n")
    timing, power = "", ""
    for pin in entry.pins:
        arcs = [arc for arc in record["arcs"] if arc["pin"] == pin]
        sense = sense_of(arcs)
        if len(arcs) == 1:
            timing += timing_text(pin, sense, None, arcs[0]["tables"], grid)
            power += power_text(pin, None, arcs[0]["tables"], grid)
            continue
        for arc in arcs:
            timing += timing_text(pin, sense, arc["side"], arc["tables"], grid)
            power += power_text(pin, arc["side"], arc["tables"], grid)
        tables = default_tables(arcs, size)
        timing += timing_text(pin, sense, None, tables, grid)
        power += power_text(pin, None, tables, grid)
    body += timing + power + "    }\n"
    for pin in entry.pins:
        arcs = [arc for arc in record["arcs"] if arc["pin"] == pin]
        rise = max(arc["reference"]["input_rise"] for arc in arcs) / LOAD_UNIT
        fall = max(arc["reference"]["input_fall"] for arc in arcs) / LOAD_UNIT
        body += (f"    pin ({pin}) {{\n      direction : \"input\";\n"
                 f"      max_transition : {grid.slews[-1]:g};\n"
                 f"      capacitance : {(rise + fall) / 2:.6g};\n"
                 f"      rise_capacitance : {rise:.6g};\n      fall_capacitance : {fall:.6g};\n    }}\n")
    return body + "  }\n"


def library_text(corner_name, kit, records, areas):
    grid = kit_grid(kit)
    name = library_name(corner_name)
    corner = spice.corner_of(corner_name)
    kit_voltage = float(text(kit.get("nom_voltage")))
    if abs(kit_voltage - corner.vdd) > 1e-9:
        raise LibertyError(f"the kit Liberty of {corner_name} is at {kit_voltage:g} V, not {corner.vdd:g} V")
    lines = [f"/* Generated by bitrue liberty from the extracted cells' characterisation at "
             f"{corner_name}; do not edit. */",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1, pf);"]
    lines += [f'  {key} : "{value}";' for key, value in UNITS.items()]
    lines += [f"  {key} : {value:g};" for key, value in THRESHOLDS.items()]
    for key in COPIED:
        if kit.get(key) is None:
            raise LibertyError(f"the kit Liberty gives no {key}")
        lines.append(f"  {key} : {text(kit[key])};")
    lines += [f"  default_operating_conditions : {name};",
              f"  operating_conditions ({name}) {{",
              "    process : 1;", f"    temperature : {corner.temperature:g};", f"    voltage : {corner.vdd:g};",
              "  }",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{",
              "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{grid.slew_text}");', f'    index_2 ("{grid.load_text}");', "  }",
              f"  power_lut_template ({POWER_TEMPLATE}) {{",
              "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{grid.slew_text}");', f'    index_2 ("{grid.load_text}");', "  }"]
    body = "\n".join(lines) + "\n"
    for record in records:
        body += cell_text(record, areas[record["cell"]], grid)
    return body + "}\n"


def kit_comparison(cells, corner_name, ours, kit):
    """Rows of slowest rise and fall at the reference point, beside the nearest kit cell."""
    rows = []
    for cell in cells:
        entry = catalogue.entry(cell)
        mine, theirs = group_of(ours, "cell", cell), group_of(kit, "cell", entry.kit)
        if mine is None or theirs is None:
            raise LibertyError(f"{cell} or {entry.kit} is missing from the {corner_name} Liberty")
        rows.append((cell, entry.kit, corner_name, reference_delays(mine, entry.reference_load),
                     reference_delays(theirs, entry.reference_load)))
    return rows


def print_comparison(rows):
    print(f"{'cell':12s} {'kit cell':16s} {'corner':6s} {'rise':>9s} {'fall':>9s} {'kit rise':>9s} "
          f"{'kit fall':>9s} {'slower':>7s}")
    for cell, kit_cell, corner_name, (rise, fall), (kit_rise, kit_fall) in rows:
        print(f"{cell:12s} {kit_cell:16s} {corner_name:6s} {rise * 1e12:6.1f} ps {fall * 1e12:6.1f} ps "
              f"{kit_rise * 1e12:6.1f} ps {kit_fall * 1e12:6.1f} ps {max(rise, fall) / max(kit_rise, kit_fall):7.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue liberty",
                                     description="Write one corner's Liberty file from the characterisation "
                                                 "records and the LEF areas, or compare the written files "
                                                 "with the kit's")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner")
    parser.add_argument("--against-kit", action="store_true",
                        help="print each cell's slowest delays at the reference point beside its kit cell's")
    args = parser.parse_args(argv)
    try:
        if args.against_kit:
            rows = []
            for corner_name in SUFFIXES:
                ours = read_library(BUILD_DIR / "lib" / f"{library_name(corner_name)}.lib")
                rows += kit_comparison(args.cells, corner_name, ours, kit_library(corner_name))
            print_comparison(rows)
            return 0
        if args.corner is None:
            raise LibertyError("give --corner or --against-kit")
        kit = kit_library(args.corner)
        grid = kit_grid(kit)
        records, areas = [], {}
        for cell in args.cells:
            catalogue.entry(cell)
            records.append(read_record(BUILD_DIR / "characterise" / args.corner / f"{cell}.json", cell,
                                       args.corner, grid))
            width, height = macro_size(BUILD_DIR / "lef" / f"{cell}.lef", cell)
            areas[cell] = width * height
        path = BUILD_DIR / "lib" / f"{library_name(args.corner)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library_text(args.corner, kit, records, areas))
        print(f"liberty: wrote {path.relative_to(PROJECT_ROOT)} with {len(records)} cells")
    except (LibertyError, LefError, LookupError, spice.BenchError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0

