# Inner-net wiring against its budget

import re

import pytest

from bitrue import netlist
from bitrue.rules import PROJECT_ROOT, wiring_budget
from bitrue.timing import extracted, postlayout, sizing

EXTRACTED = PROJECT_ROOT / "build" / "extracted"
STAGED = ("bt_o21ai_1", "bt_a22oi_1", "bt_o22ai_1")

pytestmark = pytest.mark.extracted


def extracted_wiring(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{cell}: no extracted netlist {path}; run make library")
    return postlayout.wiring_of(extracted.read(path, cell), {})


@pytest.mark.parametrize("cell", STAGED)
def test_every_inner_net_keeps_its_budget(cell):
    wiring = extracted_wiring(cell)
    nets = sizing.stage_nets(netlist.read_cell(sizing.cell_path(cell)))
    assert nets, cell
    for net in nets:
        print(f"budget: {cell} {net} {wiring[net] * 1e15:.3f} fF against {wiring_budget() * 1e15:.2f} fF")
        assert 0 < wiring[net] <= wiring_budget(), (cell, net)


def test_bench_wiring_of_the_longest_net_matches_its_extraction():
    # xa of bt_a22oi_1 passes over a third stage and takes the whole budget of wire
    cell = netlist.read_cell(sizing.cell_path("bt_a22oi_1"))
    deck = sizing.spice_subckt(cell, wiring_budget())
    found = re.findall(r"^Cwiring_xa xa VSS (\S+)$", deck, re.M)
    assert len(found) == 1
    bench = float(found[0])
    layout = extracted_wiring("bt_a22oi_1")["xa"]
    print(f"budget: bt_a22oi_1 xa {bench * 1e15:.3f} fF in the sizing bench, {layout * 1e15:.3f} fF extracted")
    assert bench == pytest.approx(layout, rel=0.25)
