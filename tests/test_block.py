# Frame-word detector flow tests

import json
import re
from collections import defaultdict
from pathlib import Path

import pytest

from bitrue.block import detector, flow, skew
from bitrue.rules import PROJECT_ROOT
from bitrue.timing import liberty

RESULTS = PROJECT_ROOT / skew.RESULTS
SKEW = PROJECT_ROOT / "build" / "block" / "skew"
DONE = f"{flow.DONE}\n"


def dump_text(tracks=None, core="20160 22680 195840 204120", rows=("20160 22680 R0", "20160 26460 MX")):
    tracks = tracks or {}
    lines = ["dbu 1000"]
    for layer in flow.ROUTING_LAYERS:
        lines.append(f"tracks {layer} x " + tracks.get((layer, "x"), " ".join(str(480 * i) for i in range(1, 6))))
        lines.append(f"tracks {layer} y " + tracks.get((layer, "y"), " ".join(str(420 * i) for i in range(1, 6))))
    lines += [f"row {row}" for row in rows]
    lines.append(f"core {core}")
    lines.append("inst u1 bt_nand4_1 1 0 0 10560 3780")
    lines.append("inst u2 sg13g2_dfrbp_1 0 10560 0 23040 3780")
    lines.append("inst extra sg13g2_buf_1 0 23040 0 24960 3780")
    lines.append("inst FILLER_1 sg13g2_fill_1 0 24960 0 25440 3780")
    return "\n".join(lines) + "\n" + DONE


def test_committed_track_file_is_the_generators():
    assert flow.TRACKS.read_text() == flow.tracks_tcl(*flow.pitches())


def test_clean_floorplan_passes():
    assert flow.track_faults(flow.parse_dump(dump_text()), 0.42, 0.48) == []


@pytest.mark.parametrize("tracks, core, rows, message", [
    ({("Metal1", "y"): "420 840 1261"}, None, None, "Metal1 y track at 1.261 um is off the 0.42 um grid"),
    ({("Metal2", "x"): "480 960 1920"}, None, None, "Metal2 x tracks are 0.96 um apart"),
    ({("Metal3", "y"): ""}, None, None, "Metal3 has no y tracks"),
    (None, "20400 22470 195840 204120", None, "core origin (20.4, 22.47) um is off the track grid"),
    (None, None, ("20161 22680 R0",), "row at (20.161, 22.68) um is off the track grid"),
    (None, None, (), "the floorplan has no rows"),
])
def test_floorplan_just_off_the_grid_fails(tracks, core, rows, message):
    arguments = {}
    if tracks is not None:
        arguments["tracks"] = tracks
    if core is not None:
        arguments["core"] = core
    if rows is not None:
        arguments["rows"] = rows
    faults = flow.track_faults(flow.parse_dump(dump_text(**arguments)), 0.42, 0.48)
    assert any(message in fault for fault in faults), faults


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(DONE, ""), "did not finish"),
    (lambda text: text.replace("core 20160 22680 195840 204120\n", ""), "no core"),
    (lambda text: text.replace("dbu 1000", "dbu thousand"), "unreadable dump line"),
    (lambda text: text.replace("row 20160 22680 R0", "row 20160"), "unreadable dump line"),
])
def test_garbled_dump_fails(damage, message):
    with pytest.raises(flow.BlockError, match=message):
        flow.parse_dump(damage(dump_text()))


def test_final_check_finds_swapped_missing_and_touchable_cells():
    dump = flow.parse_dump(dump_text().replace("inst u1 bt_nand4_1 1", "inst u1 bt_nand4_1 0"))
    faults = flow.final_faults(dump, {"u1": "bt_nand4_1", "u2": "sg13g2_dfrbp_2", "u3": "bt_nor4_1"})
    assert faults == ["u1 (bt_nand4_1) is not dont_touch", "u2 is sg13g2_dfrbp_1, not sg13g2_dfrbp_2",
                      "u3 (bt_nor4_1) is missing from the routed block"]
    assert flow.added_cells(dump, {"u1": "bt_nand4_1", "u2": "sg13g2_dfrbp_1"}) == [("extra", "sg13g2_buf_1")]


def test_summary_counts_cells_without_fill():
    figures = flow.summary(flow.parse_dump(dump_text()), {"u1": "bt_nand4_1", "u2": "sg13g2_dfrbp_1"})
    assert figures["cells"] == 3 and figures["bitrue_cells"] == 1 and figures["kit_cells"] == 2
    assert figures["cell_area_um2"] == pytest.approx((10.56 + 12.48 + 1.92) * 3.78, abs=0.01)
    assert figures["core_area_um2"] == pytest.approx(175.68 * 181.44)
    assert figures["added"] == ["extra (sg13g2_buf_1)"]


def test_a_buffer_on_a_compare_net_fails_the_final_check():
    routed = skew.read_verilog((Path(__file__).parent / "cases" / "skew_netlist.v").read_text())
    written = {name: cell for name, (cell, _) in routed.items() if not cell.startswith("sg13g2_fill")}
    assert flow.compare_net_faults(routed, written) == []
    routed["extra"] = ("sg13g2_buf_1", {"A": "n1", "X": "n1b"})
    assert flow.compare_net_faults(routed, written) == ["extra (sg13g2_buf_1) pin A is on the compare net n1"]


# the routed block

def read_spef(path):
    """Total wire capacitance of every net in pF, by net name."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    if not unit:
        pytest.fail(f"{path}: no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    totals = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        totals[names.get(key, key).replace("\\", "")] = float(value) * scale
    if not totals:
        pytest.fail(f"{path}: no *D_NET")
    return totals


def cell_group(library, name):
    group = liberty.group_of(library, "cell", name)
    assert group is not None, name
    return group


def pin_capacitance(library, cell, pin, edge):
    """The capacitance that a max-delay analysis gives a pin for one edge."""
    group = liberty.group_of(cell_group(library, cell), "pin", pin)
    if group[f"{edge}_capacitance_range"] is not None:
        return max(liberty.numbers(group[f"{edge}_capacitance_range"], "capacitance range"))
    if group[f"{edge}_capacitance"] is not None:
        return float(group[f"{edge}_capacitance"])
    return float(group["capacitance"])


def arc(library, cell, pin, when=None):
    output = liberty.group_of(cell_group(library, cell), "pin", "Y")
    found = [timing for timing in output.get_groups("timing")
             if liberty.text(timing["related_pin"]) == pin
             and (liberty.text(timing["when"]) if timing["when"] is not None else None) == when]
    assert len(found) == 1, (cell, pin, when)
    return found[0]


def hand_delay(path, edge, slews, when, library, loads):
    """Sum of the path's Liberty delays at each stage's load and input slew."""
    total = 0.0
    for pin, cell, slew in zip(path.pins, path.cells, slews):
        instance, name = pin.split("/")
        timing = arc(library, cell, name, when if pin == path.pins[-1] else None)
        table = "cell_rise" if edge == "fall" else "cell_fall"
        total += liberty.table_value(timing, table, slew, loads[(instance, skew.opposite(edge))])
        edge = skew.opposite(edge)
    return total * 1e3


@pytest.mark.block
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_one_path_by_hand_from_liberty_and_spef(corner):
    """The path of largest rise/fall difference in the hunt state, against its cells' Liberty tables.

    The input slew of each stage is the one the report gives at that pin.
    """
    report = json.loads((SKEW / f"{corner}.json").read_text())
    records = [r for r in report["paths"] if r["state"] == "hunt"]
    chosen = skew.largest(skew.analyse(records), "rise_fall_ps")["path"]
    by_edge = {r["edge"]: r for r in records if r["path"] == chosen}
    print(f"block: checking {chosen} at {corner} by hand")

    routed = skew.read_verilog((RESULTS / "6_final.v").read_text())
    path = next(p for p in skew.compare_paths(routed) if p.name == chosen)
    kit = liberty.kit_library(corner)
    ours = liberty.read_library(skew.bitrue_liberty(corner))
    wires = read_spef(RESULTS / "6_final.spef")

    # each stage's load for each output edge: the SPEF's wire and the Liberty capacitance of every pin on the net
    loads = {}
    for pin in path.pins:
        instance = pin.split("/")[0]
        net = routed[instance][1]["Y"]
        for edge in skew.EDGES:
            total = wires[net]
            for name, (cell, pins) in routed.items():
                for load_pin, load_net in pins.items():
                    if load_net == net and load_pin != "Y":
                        total += pin_capacitance(ours if cell.startswith("bt_") else kit, cell, load_pin, edge)
            loads[(instance, edge)] = total

    # the reported loads are the same sums
    for edge in skew.EDGES:
        stage_edge = skew.opposite(edge)
        for pin, reported in zip(path.pins, by_edge[edge]["loads_ff"]):
            assert loads[(pin.split("/")[0], stage_edge)] * 1e3 == pytest.approx(reported, rel=0.01, abs=0.02)
            stage_edge = skew.opposite(stage_edge)

    when = liberty.when_text(skew.side_states(routed[path.gate][0], path.gate_pin)["hunt"])
    for edge in skew.EDGES:
        reported = by_edge[edge]["delay_ps"]
        slews = [slew / 1e3 for slew in by_edge[edge]["slews_ps"]]
        by_hand = hand_delay(path, edge, slews, when, ours, loads)
        swapped = hand_delay(path, skew.opposite(edge), slews, when, ours, loads)
        print(f"block: {corner} {edge}: reported {reported:.1f} ps, by hand {by_hand:.1f} ps, "
              f"with the edges swapped {swapped:.1f} ps")
        # the hand sum leaves out the wire delays between the stages, a few ps at most
        tolerance = 0.01 * reported + 2.0
        assert abs(by_hand - reported) <= tolerance
        assert abs(swapped - reported) > 2 * tolerance, "the check can't tell the edges apart on this path"


@pytest.mark.block
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_side_states_time_their_own_arcs(corner):
    """No side state is slower than the worst state, and the aoi gate's B1 arc differs between its side states."""
    report = json.loads((SKEW / f"{corner}.json").read_text())
    stage = {(r["path"], r["state"], r["edge"]): r["stages_ps"][-1] for r in report["paths"]}
    spread = defaultdict(float)
    for r in report["paths"]:
        if r["state"] == skew.WORST:
            continue
        gate, pin = r["cells"][-1], r["pins"][-1].split("/")[1]
        assert stage[(r["path"], r["state"], r["edge"])] <= stage[(r["path"], skew.WORST, r["edge"])] + 0.1
        states = [stage[(r["path"], state, r["edge"])] for state in skew.side_states(gate, pin)]
        spread[(gate, pin)] = max(spread[(gate, pin)], max(states) - min(states))
    for (gate, pin), value in sorted(spread.items()):
        print(f"block: {corner}: the {gate} {pin} stage differs by up to {value:.1f} ps between side states")
    assert spread[("bt_a21oi_1", "B1")] > 2.0


@pytest.mark.block
def test_routed_block_summary():
    figures = json.loads((PROJECT_ROOT / "build" / "block" / "summary.json").read_text())
    written = flow.netlist_instances()
    assert figures["bitrue_cells"] == sum(1 for cell in written.values() if cell.startswith("bt_"))
    assert figures["cells"] == len(written) + len(figures["added"])
    assert figures["wire_length_um"] > 0
    assert all(re.fullmatch(r"\S+ \(sg13g2_\w+\)", name) for name in figures["added"])
    assert detector.OUTPUT.is_file()


def test_route_wire_length_reads_the_metrics(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__wirelength__iter:0": 10, "detailedroute__route__wirelength": 28062}')
    assert flow.route_wire_length(metrics) == 28062


@pytest.mark.parametrize("text, message", [
    (None, "no route metrics"),
    ('{"detailedroute__route__wirelength__iter:0": 10}', "no detailedroute__route__wirelength"),
    ('{"detailedroute__route__wirelength": 0}', "not a positive number"),
    ("{", "no detailedroute__route__wirelength"),
])
def test_missing_or_garbled_route_metrics_fail(tmp_path, text, message):
    metrics = tmp_path / "5_2_route.json"
    if text is not None:
        metrics.write_text(text)
    with pytest.raises(flow.BlockError, match=message):
        flow.route_wire_length(metrics)
