# Node spacing tests

import pytest

from bitrue.hardening.spacing import Spacing, SpacingError, main, measure
from bitrue.rules import PROJECT_ROOT
from layout_cases import draw_spacing_case

NETLIST = """* bt_spacing, written by the test
.subckt bt_spacing Y A B C VDD VSS
X0 Y A net1 VSS sg13_lv_nmos w=0.4u l=0.16u
X1 net1 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X2 VSS B net1 VSS sg13_lv_nmos w=0.4u l=0.13u
X3 net1 A Y VSS sg13_lv_nmos w=0.4u l=0.16u
X4 Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X5 VDD C Y VDD sg13_lv_pmos w=0.5u l=0.13u
.ends bt_spacing
"""


def write_case(folder, **options):
    gds = draw_spacing_case(folder / "bt_spacing.gds", **options)
    netlist = folder / "bt_spacing.spice"
    netlist.write_text(NETLIST)
    return gds, netlist


@pytest.mark.parametrize("island_gaps", [(300, 450), (450, 300)])
def test_drawn_case_gives_each_figure(tmp_path, island_gaps):
    # The NMOS island's two Y diffusions lie 300 and 450 nm from the ring's sides and 700 nm above its
    # bottom; net1's lie inside the stack, 700 nm above the bottom. The PMOS island lies 350 nm below its
    # ring's top and 400 and 550 nm from its sides. The islands are 2550 nm apart in y and overlap in x.
    # Gate A (Y to net1) is 160 nm long and gate B (net1 to VSS) 130 nm, so same is 160 nm without VSS.
    print(f"spacing: bt_spacing with the NMOS island {island_gaps} nm from the ring sides")
    gds, netlist = write_case(tmp_path, island_gaps=island_gaps)
    spacings = measure(gds, netlist, "bt_spacing")
    for node, kinds in spacings.items():
        print(f"spacing: {node}: {kinds}")
    assert spacings == {
        "Y": {"nmos": Spacing(0.3, 2.55, 0.16), "pmos": Spacing(0.35, 2.55, None)},
        "net1": {"nmos": Spacing(0.7, 2.55, 0.16)},
    }


def test_open_ring_fails(tmp_path):
    print("spacing: bt_spacing with its substrate ring cut on the left")
    gds, netlist = write_case(tmp_path, open_ring=True)
    with pytest.raises(SpacingError, match="bt_spacing: .*no enclosing guard ring"):
        measure(gds, netlist, "bt_spacing")


@pytest.mark.parametrize("fault", ["missing layout", "missing netlist", "garbled netlist", "rewired netlist"])
def test_bad_input_fails_with_the_cell_name(tmp_path, fault):
    print(f"spacing: bt_spacing with a {fault}")
    gds, netlist = write_case(tmp_path)
    if fault == "missing layout":
        gds.unlink()
    elif fault == "missing netlist":
        netlist.unlink()
    elif fault == "garbled netlist":
        netlist.write_text(NETLIST.replace("X4 Y C VDD VDD sg13_lv_pmos", "X4 Y C VDD"))
    else:
        netlist.write_text(NETLIST.replace("X3 net1 A Y", "X3 net1 B Y"))
    with pytest.raises(SpacingError, match="^bt_spacing: "):
        measure(gds, netlist, "bt_spacing")


def test_command_stops_on_a_missing_cell(capsys):
    print("spacing: command on bt_no_such_cell")
    assert main(["bt_no_such_cell"]) == 1
    assert "bt_no_such_cell" in capsys.readouterr().err


@pytest.mark.drawn
def test_drawn_a21oi_n1a_nmos():
    # Worked out from the drawn coordinates listed here, in nm, read from build/gds/bt_a21oi_1.gds
    # at commit 495667a: n1a is the shared diffusion (5400,480)-(5580,870) between the gates of A1
    # (5270-5400) and A2 (5580-5710) of the chain Y-A1-A2-VSS; hole of its Activ ring (840,150)-(8760,1310),
    # so ring = 480 - 150 = 330; the p+ island (700,2870)-(8140,3300) overlaps it in x, so
    # opposite = 2870 - 870 = 2000; Y's n+ diffusion ends at 5270 and VSS (no node) starts at 5710,
    # so same = 5400 - 5270 = 130.
    gds = PROJECT_ROOT / "build/gds/bt_a21oi_1.gds"
    assert gds.is_file(), f"{gds} is missing; run make library"
    print("spacing: bt_a21oi_1: n1a, nmos")
    spacings = measure(gds, PROJECT_ROOT / "build/extracted/bt_a21oi_1.spice", "bt_a21oi_1")
    found = spacings["n1a"]["nmos"]
    print(f"spacing: bt_a21oi_1: n1a nmos {found}")
    assert found.ring == pytest.approx(0.330, abs=0.001)
    assert found.opposite == pytest.approx(2.000, abs=0.001)
    assert found.same == pytest.approx(0.130, abs=0.001)
