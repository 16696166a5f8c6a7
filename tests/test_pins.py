# Pin access check tests

from pathlib import Path

import pytest

from bitrue.cli import main
from bitrue.layout import pins
from bitrue.layout.lef import write_lef
from bitrue.layout.pins import PinAccessError, check_cell, count

CASES = Path(__file__).resolve().parent / "cases"


def test_two_tracks_pass_and_one_track_fails(tmp_path):
    print("pins: P2 spans two tracks, P1 one")
    for orientation in pins.ORIENTATIONS:
        assert count(CASES / "pins_cell.lef", "pins_cell", "P2", orientation, tmp_path / f"P2{orientation}") >= 2
        assert count(CASES / "pins_cell.lef", "pins_cell", "P1", orientation, tmp_path / f"P1{orientation}") == 1


def test_cell_with_a_short_pin_fails(tmp_path):
    print("pins: whole test cell")
    text = (CASES / "pins_cell.cdl").read_text().replace("Y P2 P1 VDD VSS", "P2 P1 VDD VSS", 1)
    cdl = tmp_path / "pins_cell.cdl"
    cdl.write_text(text.replace("MN0 Y", "MN0 P1").replace("MP0 Y", "MP0 P1").replace("MP1 Y", "MP1 VDD"))
    with pytest.raises(PinAccessError, match=r"pins_cell: fewer than 2 access points on P1 N \(1\), P1 FS \(1\)"):
        check_cell(CASES / "pins_cell.lef", cdl, "pins_cell", tmp_path / "run", report=print)


def test_solved_cell_reaches_every_pin(tmp_path):
    print("pins: model_a21oi solved, drawn and abstracted")
    gds, lef = tmp_path / "model_a21oi.gds", tmp_path / "model_a21oi.lef"
    cdl = CASES / "model_a21oi.cdl"
    assert main(["solve", "model_a21oi", "--cdl", str(cdl), "--gds", str(gds),
                 "--report", str(tmp_path / "model_a21oi.json")]) == 0
    write_lef(gds, cdl, lef)
    counts = check_cell(lef, cdl, "model_a21oi", tmp_path / "run", report=print)
    assert sorted({pin for pin, _ in counts}) == ["A1", "A2", "B1", "Y"]
    assert min(counts.values()) >= 2


def test_missing_lef_fails(tmp_path):
    print("pins: missing LEF")
    with pytest.raises(PinAccessError, match="no such LEF"):
        count(tmp_path / "nothing.lef", "pins_cell", "P2", "N", tmp_path / "run")


def test_garbled_lef_fails(tmp_path):
    print("pins: LEF cut in half")
    lef = tmp_path / "pins_cell.lef"
    text = (CASES / "pins_cell.lef").read_text()
    lef.write_text(text[: text.index("PIN P1")])
    with pytest.raises(PinAccessError):
        count(lef, "pins_cell", "P2", "N", tmp_path / "run")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    print("pins: openroad not on PATH")
    monkeypatch.setattr(pins.shutil, "which", lambda name: None)
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        count(CASES / "pins_cell.lef", "pins_cell", "P2", "N", tmp_path / "run")
