# Post-layout comparison tests

import pytest

from bitrue.timing import postlayout
from bitrue.timing.delay import Case, Delay


def fake_run(table):
    def run(name, netlist_path, header_path, vdd, load, folder, function_of=None, title=None):
        return table[name]
    return run


def delays(*pairs):
    return [Delay(Case(pin, (), True), rise, fall) for pin, rise, fall in pairs]


@pytest.mark.parametrize("swap", [False, True])
def test_ratio_takes_each_cell_own_slower_edge(monkeypatch, tmp_path, swap):
    # own slowest 120 ps on a fall, kit slowest 150 ps on a rise, in either order
    print(f"postlayout: crafted delays, swapped {swap}")
    own = delays(("A", 100e-12, 120e-12), ("B", 110e-12, 105e-12))
    kit = delays(("A", 150e-12, 90e-12), ("B", 100e-12, 100e-12))
    if swap:
        own, kit = own[::-1], kit[::-1]
    monkeypatch.setattr(postlayout, "BUILD_DIR", tmp_path)
    monkeypatch.setattr(postlayout.mismatch, "run", fake_run({"bt_nand4_1": own, "sg13g2_nand4_1": kit}))
    rows = postlayout.rows_of(["bt_nand4_1"])
    assert len(rows) == 6
    for row in rows:
        assert row["slowest"] / row["kit_slowest"] == pytest.approx(120 / 150)
        assert row["worst"] == pytest.approx(20 / 110)
        assert row["where"].pin == "A"
    assert sorted({row["load"] for row in rows}) == pytest.approx([5e-15, 10e-15, 20e-15], rel=1e-9, abs=0)


def test_missing_kit_netlist_fails(monkeypatch, tmp_path, capsys):
    print("postlayout: no extracted netlists")
    monkeypatch.setattr(postlayout, "BUILD_DIR", tmp_path / "run")
    monkeypatch.setattr(postlayout, "EXTRACTED", tmp_path / "none")
    assert postlayout.main(["bt_nand4_1"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_cell_fails(capsys):
    print("postlayout: cell nokit_inv_1")
    assert postlayout.main(["nokit_inv_1"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err
