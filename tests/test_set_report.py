# Single-event report tests

import json

import pytest

from bitrue.hardening.spacing import Spacing
from bitrue.single_event import report as set_report
from bitrue.single_event.study import StudyError


def row(node, kind, least, disagreement=0.001):
    return {"node": node, "kind": kind, "least": least, "state": "A1=0 A2=1 B1=0", "width": 2.5e-10,
            "second": least, "disagreement": disagreement, "capacitance": 1e-15}


def write_record(folder, cell, corner, rows):
    path = folder / cell / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "rows": rows}))
    return path


def test_record_must_be_the_cell_and_corner(tmp_path):
    path = write_record(tmp_path, "bt_a21oi_1", "tt", [row("Y", "nmos", 2e-14)])
    assert set_report.read_record(path, "bt_a21oi_1", "tt")["cell"] == "bt_a21oi_1"
    with pytest.raises(StudyError, match="bt_a21oi_1: .* holds no ss study of bt_a21oi_1"):
        set_report.read_record(path, "bt_a21oi_1", "ss")
    with pytest.raises(StudyError, match="bt_nor4_1: no study record"):
        set_report.read_record(tmp_path / "missing.json", "bt_nor4_1", "tt")
    path.write_text("{ not json")
    with pytest.raises(StudyError, match="bt_a21oi_1: can't read"):
        set_report.read_record(path, "bt_a21oi_1", "tt")


def signoff_run(tmp_path, disagreement_pct):
    for corner in ("tt", "ss"):
        path = tmp_path / "spec" / "set_bt_a21oi_1" / corner / "set.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": "bt_a21oi_1", "corner": corner,
                                    "rows": [row("Y", "nmos", 2e-14, 0.00127), row("Y", "pmos", 3e-14, 0.0005)]}))
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"set_agreement_bt_a21oi_1,tt,{disagreement_pct},%,layout\n"
        "set_agreement_bt_a21oi_1,ss,0.127,%,layout\n")


def test_library_records_agree_with_signoff_values(tmp_path):
    signoff_run(tmp_path, 0.127)
    records = set_report.library_records(["bt_a21oi_1"], signoff_dir=tmp_path)
    assert set(records) == {("bt_a21oi_1", "tt"), ("bt_a21oi_1", "ss")}


def test_library_records_that_differ_from_signoff_fail(tmp_path):
    signoff_run(tmp_path, 0.128)
    with pytest.raises(StudyError, match="bt_a21oi_1: .* gives a disagreement of 0.1270 %, signoff's values 0.1280 %"):
        set_report.library_records(["bt_a21oi_1"], signoff_dir=tmp_path)


def test_missing_signoff_row_fails(tmp_path):
    signoff_run(tmp_path, 0.127)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(StudyError, match="bt_a21oi_1: signoff's values hold no row set_agreement_bt_a21oi_1 at tt"):
        set_report.library_records(["bt_a21oi_1"], signoff_dir=tmp_path)


def test_garbled_signoff_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nset_agreement_bt_a21oi_1,tt,n/a,%,layout\n")
    with pytest.raises(StudyError, match="can't read the row"):
        set_report.signoff_values(path)
    with pytest.raises(StudyError, match="no signoff values"):
        set_report.signoff_values(tmp_path / "absent.csv")


def test_cell_table_needs_every_spacing(tmp_path):
    records = {("bt_a21oi_1", corner): {"rows": [row("Y", "nmos", 2e-14), row("net1", "nmos", None)]}
               for corner in ("tt", "ss")}
    spacings = {"Y": {"nmos": Spacing(0.33, 2.0, 0.13)}, "net1": {"nmos": Spacing(0.33, 2.0, None)}}
    text = "\n".join(set_report.cell_table("bt_a21oi_1", records, spacings))
    assert "20.0 (A1=0 A2=1 B1=0)" in text and "no upset" in text and "none" in text
    del spacings["net1"]
    with pytest.raises(StudyError, match="bt_a21oi_1: no spacing of net1 nmos"):
        set_report.cell_table("bt_a21oi_1", records, spacings)
