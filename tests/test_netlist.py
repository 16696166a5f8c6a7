# CDL reader tests

import subprocess
import sys
from pathlib import Path

import pytest

from bitrue.netlist import NetlistError, channel_groups, parse, read_cell

ROOT = Path(__file__).resolve().parents[1]
GOOD = """* test cell
.SUBCKT t_inv Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=130n ng=1 m=2
MP0 Y A VDD VDD sg13_lv_pmos
+ w=470n l=0.13u ng=1 m=1
.ENDS
"""


def test_reads_devices_and_sizes():
    print("netlist: good cell")
    cell = parse(GOOD, "good.cdl")["t_inv"]
    assert cell.ports == ["Y", "A", "VDD", "VSS"]
    nmos, pmos = cell.transistors
    assert (nmos.kind, nmos.w, nmos.l, nmos.m) == ("nmos", 0.35, 0.13, 2)
    assert (pmos.kind, pmos.w, pmos.l, pmos.m) == ("pmos", 0.47, 0.13, 1)
    assert cell.inputs() == ["A"] and cell.outputs() == ["Y"]


def test_central_cells_parse():
    for name in ("bt_a21oi_1", "bt_o21ai_1", "bt_nand4_1", "bt_nor4_1"):
        print(f"netlist: {name}")
        cell = read_cell(ROOT / "cells" / f"{name}.cdl")
        assert cell.name == name


@pytest.mark.parametrize("bad, pattern", [
    (GOOD.replace("sg13_lv_nmos", "nokit_nmos"), r"bad.cdl:3: unknown device 'nokit_nmos'"),
    (GOOD.replace(".ENDS\n", ""), r"bad.cdl:2: t_inv has no .ENDS"),
    (GOOD.replace("Y A VDD VSS\n", "Y A B VDD VSS\n", 1), r"bad.cdl:2: port B of t_inv is used by no device"),
    (GOOD.replace("w=0.35u ", ""), r"bad.cdl:3: MN0 has no w"),
    (GOOD.replace("w=0.35u", "w=big"), r"bad.cdl:3: can't read the length 'big'"),
    (GOOD.replace("MN0 Y A VSS VSS", "MN0 Y A VSS VDD"), r"bad.cdl:3: MN0 has bulk VDD, not VSS"),
    (GOOD.replace("m=2", "m=0"), r"bad.cdl:3: ng and m must be at least 1"),
    ("* nothing\n", r"bad.cdl: no .SUBCKT"),
])
def test_garbled_cdl_names_file_and_line(bad, pattern):
    print(f"netlist: garbled case {pattern}")
    with pytest.raises(NetlistError, match=pattern):
        parse(bad, "bad.cdl")


def test_garbled_cdl_writes_no_gds(tmp_path):
    print("netlist: solve refuses a garbled CDL and writes no GDS")
    cdl = tmp_path / "t_inv.cdl"
    cdl.write_text(GOOD.replace(".ENDS\n", ""))
    gds = tmp_path / "t_inv.gds"
    result = subprocess.run([sys.executable, "-m", "bitrue.cli", "solve", "t_inv", "--cdl", str(cdl),
                             "--gds", str(gds), "--report", str(tmp_path / "t_inv.json")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode == 1
    assert f"{cdl}:2: t_inv has no .ENDS" in result.stderr
    assert not gds.exists()


def test_channel_groups_join_through_diffusions_and_never_through_supplies():
    print("netlist: channel-connected groups of a two-stage chain")
    group = channel_groups([("xa", "VSS"), ("xa", "VDD"), ("Y", "n1"), ("n1", "VSS"), ("Y", "VDD")])
    assert group["Y"] == group["n1"]
    assert group["xa"] != group["Y"]
    assert set(group) == {"xa", "Y", "n1"}
