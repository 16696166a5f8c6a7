# Drawing and determinism tests

from pathlib import Path

import klayout.db as db
import pytest

from bitrue.cli import main
from bitrue.layout.lef import write_lef
from bitrue.layout.template import LAYERS

CASES = Path(__file__).resolve().parent / "cases"


def build(tmp_path, tag, name="model_a21oi"):
    folder = tmp_path / tag
    gds, lef = folder / f"{name}.gds", folder / f"{name}.lef"
    assert main(["solve", name, "--cdl", str(CASES / f"{name}.cdl"), "--gds", str(gds),
                 "--report", str(folder / f"{name}.json")]) == 0
    write_lef(gds, CASES / f"{name}.cdl", lef)
    return gds, lef


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("draw")
    print("draw: building model_a21oi twice")
    return build(tmp_path, "first"), build(tmp_path, "second")


def region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))


def test_two_builds_give_identical_bytes(drawn):
    (gds_a, lef_a), (gds_b, lef_b) = drawn
    print("draw: comparing GDS and LEF bytes")
    assert gds_a.read_bytes() == gds_b.read_bytes()

    # the first line names the source GDS, which lies in another folder each time
    first, second = lef_a.read_text().split("\n", 1), lef_b.read_text().split("\n", 1)
    assert first[0].replace("/first/", "/") == second[0].replace("/second/", "/")
    assert first[1] == second[1]


def test_layout_holds_every_finger_and_labelled_port(drawn):
    (gds, _), _ = drawn
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    print(f"draw: checking {cell.name}")
    assert cell.name == "model_a21oi"
    boundary = region(cell, layout, "prBoundary")
    assert boundary.count() == 1
    box = boundary.bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, 3780) and box.right % 480 == 0
    gates = region(cell, layout, "GatPoly") & region(cell, layout, "Activ")
    assert gates.count() == 10
    pins = region(cell, layout, "Metal1.pin")
    labels = {}
    for shape in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    assert sorted(labels) == ["A1", "A2", "B1", "VDD", "VSS", "Y"]
    for name, point in labels.items():
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() >= 1, name


def test_guard_step_matches_the_drawn_contacts(tmp_path):
    from bitrue.layout.draw import write_gds
    from bitrue.layout.generate import guard_steps
    from bitrue.layout.solve.model import solve_cell
    from bitrue.layout.template import geometry
    from bitrue.netlist import read_cell
    from bitrue.rules import load_rules

    print("draw: guard contact steps measured in the GDS")
    g = geometry(load_rules())
    solution = solve_cell(read_cell(CASES / "model_a21oi.cdl"), g, report=print)
    gds = tmp_path / "model_a21oi.gds"
    write_gds(solution, g, gds)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    contacts = [box for box in region(cell, layout, "Cont").each()]
    scale = round(g.grid / layout.dbu)
    reported = guard_steps(solution, g)
    for ring, strip in (("ptap", solution.vertical["ys0"]), ("ntap", solution.vertical["yt0"])):
        centre = (strip + g.ring // 2) * scale
        xs = sorted(box.bbox().center().x for box in contacts if box.bbox().center().y == centre)
        measured = max(b - a for a, b in zip(xs, xs[1:]))
        print(f"draw: {ring} strip widest step {measured} nm")
        assert measured == reported[f"{ring}_strip"] * scale
        assert measured <= g.guard_pitch * scale
