# Two-level model tests

from pathlib import Path

import pytest

from bitrue.hardening.check import check, kit_layers, load_limits
from bitrue.layout.draw import draw
from bitrue.layout.solve.model import CONFLICT_LIMIT, SolveError
from bitrue.layout.solve.staged import solve_staged, stages_of
from bitrue.layout.template import geometry
from bitrue.netlist import parse, read_cell
from bitrue.rules import load_rules

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def g():
    return geometry(load_rules())


def cell(name):
    return read_cell(CASES / f"{name}.cdl")


def text_cell(text):
    return next(iter(parse(text).values()))


@pytest.fixture(scope="module")
def staged_a22oi(g):
    print("staged: two-level a22oi case")
    return solve_staged(cell("model_a22oi_staged"), g, report=print)


def test_stages_are_the_channel_connected_gates():
    print("staged: stages of the three-stage case")
    stages = stages_of(cell("model_staged"))
    assert [(stage.output, stage.inputs) for stage in stages] == [
        ("xa", ("A",)), ("xb", ("B",)), ("z", ("xa", "xb")), ("Y", ("z",))]
    assert [len(stage.transistors) for stage in stages] == [2, 2, 4, 2]


def test_stage_that_drives_two_nets_is_refused():
    print("staged: a stage with two outputs")
    case = text_cell(""".SUBCKT two_out Y Z A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN1 Z A Y VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP1 Z A VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
.ENDS
""")
    with pytest.raises(SolveError, match=r"two_out: the stage of MP0 drives 2 nets \(Y, Z\)"):
        stages_of(case)


def test_one_stage_cell_is_left_to_the_flat_model(g):
    print("staged: a one-stage cell")
    with pytest.raises(SolveError, match="model_a21oi: one stage only"):
        solve_staged(cell("model_a21oi"), g, report=print)


def test_staged_a22oi_case_proves_every_step_of_both_levels(g, staged_a22oi, tmp_path):
    # the flat model's listed miss on the same case is in test_model
    stats = staged_a22oi.stats
    assert stats["status"] == "OPTIMAL"
    assert len(stats["stages"]) == 4
    for name, stage in stats["stages"].items():
        print(f"staged: {name} at {stage['sites']} sites, steps {stage['step_conflicts']}")
    print(f"staged: cell level at {staged_a22oi.sites} sites, steps {stats['step_conflicts']}")
    assert stats["largest_step_conflicts"] < CONFLICT_LIMIT // 2

    # draw it under the library prefix, which the checker judges
    drawing = draw(staged_a22oi, g)
    drawing.cell.name = "bt_model_a22oi_staged"
    gds = tmp_path / "bt_model_a22oi_staged.gds"
    drawing.write(gds)
    result = check(gds, load_limits(), kit_layers())
    assert result.violations == []


def test_stages_keep_their_columns(g, staged_a22oi):
    print("staged: the NMOS columns of each stage stay together")
    order = [gate["finger"] for gate in staged_a22oi.rows["nmos"]["gates"]]
    for stage in stages_of(cell("model_a22oi_staged")):
        places = sorted(order.index(t.name) for t in stage.transistors if t.kind == "nmos")
        assert places == list(range(places[0], places[0] + len(places))), stage.output


def test_width_cap_fails_the_cell_with_its_status(g):
    print("staged: three-stage case capped below its width")
    with pytest.raises(SolveError, match=r"model_staged: infeasible at every width from \d+ to 16 sites"):
        solve_staged(cell("model_staged"), g, max_sites=16, report=print)


def test_limited_out_stage_fails_the_cell(g):
    print("staged: conflict limit of two on the three-stage case")
    with pytest.raises(SolveError, match=r"model_staged\.\w+: .* ended UNKNOWN after \d+ conflicts"):
        solve_staged(cell("model_staged"), g, conflict_limit=2, report=print)


def test_budget_holds_every_inner_net(g):
    # Without a budget the longest inner net of the case is measured first; a
    # budget one grid step shorter must move that net or fail the cell.
    print("staged: three-stage case without and with a budget")
    free = solve_staged(cell("model_staged"), g, report=print)
    longest = max(free.stats["wiring"].values())
    held = solve_staged(cell("model_staged"), g, report=print, budget=longest - 1)
    print(f"staged: longest inner net {g.um(longest)} um free, "
          f"{g.um(max(held.stats['wiring'].values()))} um held, at {free.sites} and {held.sites} sites")
    assert max(held.stats["wiring"].values()) <= longest - 1
    assert held.sites >= free.sites


def test_budget_below_the_least_wiring_fails_the_cell(g):
    print("staged: three-stage case with a budget no layout meets")
    with pytest.raises(SolveError, match="model_staged: infeasible at every width"):
        solve_staged(cell("model_staged"), g, report=print, budget=100, max_sites=24)


def test_net_into_two_stages_is_refused_with_its_name(g):
    # one gate track for each inner net, so a net that two stages take is a listed limit of the model
    print("staged: inner net xa into two stages")
    with pytest.raises(SolveError, match="model_fanout_staged: net xa has g risers in the nmos row of two stages"):
        solve_staged(cell("model_fanout_staged"), g, report=print)


def test_report_counts_every_width_and_step(g):
    print("staged: conflicts of the three-stage case, line by line")
    lines = []
    solution = solve_staged(cell("model_staged"), g, report=lines.append)
    reported = sum(int(line.split(" conflicts")[0].rsplit(" ", 1)[1]) for line in lines if " conflicts" in line)
    infeasible = [line for line in lines if "INFEASIBLE" in line]
    print(f"staged: {len(lines)} report lines, {len(infeasible)} infeasible widths, {reported} conflicts")
    assert infeasible
    assert solution.stats["conflicts"] == reported
