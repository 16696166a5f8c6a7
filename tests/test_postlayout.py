# Post-layout comparison tests

import shutil
from pathlib import Path

import pytest

from bitrue import catalogue
from bitrue.timing import extracted, postlayout
from bitrue.timing.delay import Case, Delay

CASES = Path(__file__).parent / "cases"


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


def chain():
    return extracted.read(CASES / "wiring_chain.spice", "wiring_chain")


def capacitors(path, cell="wiring_chain"):
    return {c.name: c.value for c in extracted.read(path, cell).capacitors}


def test_rewrite_scales_only_the_inner_net_elements(tmp_path):
    print("postlayout: wiring_chain inner wiring at 0.5")
    netlist = chain()
    assert postlayout.inner_nets(netlist) == ["xa", "z"]
    path = postlayout.rewrite(netlist, postlayout.factor_scales(netlist, 0.5), tmp_path / "half.spice", "half")
    scaled = capacitors(path)
    expected = {"Cw0": 1e-16, "Cw1": 1.5e-16, "Cw2": 4e-16, "Cw3": 5e-16, "Cw4": 2.5e-17, "Cw5": 3e-16,
                "Cw6": 7e-16}
    assert scaled == pytest.approx(expected, rel=1e-6)
    assert [d.line for d in extracted.read(path, "wiring_chain").devices] == [d.line for d in netlist.devices]
    assert postlayout.wiring_of(netlist, {}) == pytest.approx({"xa": 1.1e-15, "z": 1.25e-15})


def test_rewrite_without_inner_wiring_leaves_the_elements_out(tmp_path):
    print("postlayout: wiring_chain inner wiring at 0")
    netlist = chain()
    path = postlayout.rewrite(netlist, postlayout.factor_scales(netlist, 0), tmp_path / "none.spice", "none")
    assert capacitors(path) == {"Cw2": 4e-16, "Cw6": 7e-16}


def test_budget_gives_each_inner_net_the_budget(tmp_path):
    print("postlayout: wiring_chain at a budget of 2 fF")
    netlist = chain()
    path = postlayout.rewrite(netlist, postlayout.budget_scales(netlist, 2e-15), tmp_path / "budget.spice", "2 fF")
    rewritten = extracted.read(path, "wiring_chain")
    assert postlayout.wiring_of(rewritten, {}) == pytest.approx({"xa": 2e-15, "z": 2e-15}, rel=1e-5)
    assert capacitors(path)["Cw2"] == 4e-16
    assert capacitors(path)["Cw6"] == 7e-16


def test_garbled_wiring_line_fails(monkeypatch, tmp_path, capsys):
    print("postlayout: garbled Cw line")
    shutil.copy(CASES / "wiring_garbled.spice", tmp_path / "bt_o21ai_1.spice")
    monkeypatch.setattr(postlayout, "BUILD_DIR", tmp_path / "run")
    monkeypatch.setattr(postlayout, "EXTRACTED", tmp_path)
    assert postlayout.main(["bt_o21ai_1", "--inner-wiring", "0.5"]) == 1
    assert "bt_o21ai_1.spice:6: can't read the value '1.1x5e-15'" in capsys.readouterr().err


def test_missing_netlist_fails_the_sweep(monkeypatch, tmp_path, capsys):
    print("postlayout: inner wiring sweep without a netlist")
    monkeypatch.setattr(postlayout, "BUILD_DIR", tmp_path / "run")
    monkeypatch.setattr(postlayout, "EXTRACTED", tmp_path / "none")
    assert postlayout.main(["bt_o21ai_1", "--inner-wiring", "0,0.5"]) == 1
    assert "bt_o21ai_1: no netlist" in capsys.readouterr().err


def test_kit_counterpart_takes_the_function_it_shares():
    print("compare: functions of kit counterparts")
    assert catalogue.kit_function("sg13g2_o21ai_1") == "bt_o21ai_1"
    assert catalogue.kit_function("sg13g2_nand3_1") == "bt_nand3_2"
    with pytest.raises(LookupError, match="nokit_o21ai_1 is no kit counterpart"):
        catalogue.kit_function("nokit_o21ai_1")
