# Mixed row tests

import klayout.db as db

from bitrue.hardening import mixedrow
from layout_cases import draw_case


def test_every_kit_neighbour_abuts_each_flip_on_both_sides(tmp_path):
    print("mixedrow: row of a drawn case with the kit's cells")
    cell = draw_case(tmp_path / "bt_case.gds")
    out = tmp_path / "row.gds"
    rows, neighbours = mixedrow.build([cell], out)
    assert {"sg13g2_fill_1", "sg13g2_fill_8", "sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_nand2_1",
            "sg13g2_dfrbpq_1", "sg13g2_slgcp_1"} <= set(neighbours)
    assert [flip for name, flip, _ in rows if name == "bt_case"] == ["N", "FN", "FS", "S"]

    # find each library instance's neighbours by their abutting PR boundaries
    layout = db.Layout()
    layout.read(str(out))
    boxes = []
    for inst in layout.top_cell().each_inst():
        shapes = [s for s in inst.cell.shapes(layout.find_layer(189, 4)).each() if not s.is_text()]
        boxes.append((inst.cell.name, inst.trans.is_mirror(), shapes[0].bbox().transformed(inst.trans)))
    seen = {}
    for name, mirror, box in boxes:
        if name != "bt_case":
            continue
        for other, _, other_box in boxes:
            if other == "bt_case" or other_box.bottom != box.bottom:
                continue
            if other_box.right == box.left:
                seen.setdefault((box.bottom, mirror), set()).add(("left", other))
            if other_box.left == box.right:
                seen.setdefault((box.bottom, mirror), set()).add(("right", other))
    assert len(seen) == 4
    for found in seen.values():
        assert found == {(side, name) for side in ("left", "right") for name in neighbours}


def test_missing_layout_fails(tmp_path):
    print("mixedrow: a library layout that is not there")
    assert mixedrow.main([str(tmp_path / "absent.gds"), "--out", str(tmp_path / "row.gds")]) == 2
