# Hardening figures of the drawn cells

import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bt_a21oi_1", "bt_o21ai_1", "bt_nand4_1", "bt_nor4_1")
SIDES = ("ptap_strip", "ptap_legs", "ntap_strip", "ntap_legs")

pytestmark = pytest.mark.drawn


def figures_of(path):
    path = ROOT / path
    assert path.is_file(), f"{path} is missing; run make hardening"
    return json.loads(path.read_text())


@pytest.mark.parametrize("name", CELLS)
def test_checker_deck_and_solve_report_agree(name):
    # The solve report gives its figures to 0.001 um, so they agree within half of that.
    print(f"hardening: {name}: figures of the checker, the deck and the solve report")
    solved = figures_of(f"build/solve/{name}.json")
    checker = figures_of("build/hardening/check.json")[name]
    drc = figures_of(f"build/hardening/deck/{name}.json")
    for figures in (checker, drc):
        assert figures["np_least_um"] == pytest.approx(solved["np_gap_um"], abs=0.0005)
        for side in SIDES:
            assert figures["guard_widest_step_um"][side] == pytest.approx(solved["guard_widest_step_um"][side], abs=0.0005)
    print(f"hardening: {name}: NMOS to PMOS {solved['np_gap_um']} um, widest steps {solved['guard_widest_step_um']}")


def test_mixed_row_figures_agree():
    print("hardening: figures of the mixed row from the checker and the deck")
    checker = figures_of("build/hardening/check.json")["mixed_row"]
    drc = figures_of("build/hardening/deck/mixed_row.json")
    for key in ("np_least_um", "junction_np_least_um"):
        assert checker[key] == pytest.approx(drc[key], abs=0.0001)
    assert checker["guard_widest_step_um"] == drc["guard_widest_step_um"]
    assert checker["ring_width_least_um"] == drc["ring_width_least_um"]
    print(f"hardening: mixed row: nearest kit diffusion of the other type {checker['junction_np_least_um']} um")
