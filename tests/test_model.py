# Layout model tests

from pathlib import Path

import klayout.db as db
import pytest
from ortools.sat.python import cp_model

from bitrue.hardening.check import check, kit_layers, load_limits
from bitrue.layout.draw import draw
from bitrue.layout.solve.model import CellModel, SolveError, VerticalModel, extract, solve_cell
from bitrue.layout.template import LAYERS, geometry
from bitrue.netlist import read_cell
from bitrue.rules import load_rules

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def g():
    return geometry(load_rules())


def cell(name):
    return read_cell(CASES / f"{name}.cdl")


def test_inverter_width_is_the_hand_optimum(g):
    # The NMOS row needs the ptap leg inset (0.54), the leg (0.30), Act.b (0.21), the end
    # contact (0.34) and half the gate (0.065) on each side of its one gate: 2.91 um,
    # which is 0.03 um more than 6 sites, so 7 sites is the least width.
    print("model: inverter at 6 and 7 sites")
    solver, status = CellModel(cell("model_inv"), g, 6).solve()
    assert status == cp_model.INFEASIBLE
    solution = solve_cell(cell("model_inv"), g, report=print)
    assert solution.sites == 7
    assert solution.stats["status"] == "OPTIMAL"


def test_vertical_template_fills_the_budget(g):
    print("model: vertical template of the inverter")
    solution = solve_cell(cell("model_inv"), g, report=print)
    v = {name: g.um(value) for name, value in solution.vertical.items()}
    assert v["yn0"] == 0.48 and v["yp1"] == 3.30
    assert g.um(solution.vertical["yp0"] - solution.vertical["yn1"]) == 2.00
    assert v["yw"] >= 1.75


def test_np198_case_is_refused(g, tmp_path):
    # 0.37 + 0.47 um fingers leave 2.82 - 0.84 = 1.98 um, 0.02 um under the rule. The planted
    # fault np_spacing_deleted runs this test: there the model draws the case, and the checker
    # must fail the layout.
    case = cell("model_np198")
    print("model: vertical template of the 1.98 um case")
    solver, status = VerticalModel(case, g).solve()
    name = solver.StatusName(status)
    print(f"model: model_np198 vertical template {name} after {solver.NumConflicts()} conflicts")
    if status == cp_model.INFEASIBLE:
        return
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE), f"model_np198: the vertical model ended {name}"

    # draw the case under the library prefix, which the checker judges
    solution = solve_cell(case, g, report=print)
    drawing = draw(solution, g)
    drawing.cell.name = "bt_model_np198"
    gds = tmp_path / "bt_model_np198.gds"
    drawing.write(gds)
    result = check(gds, load_limits(), kit_layers())
    for violation in result.violations:
        print(f"check: {violation}")
    pytest.fail(f"model_np198: the model drew the case with {g.um(solution.vertical['yp0'] - solution.vertical['yn1'])} um "
                f"between the diffusions, and the checker found {len(result.violations)} violations")


def test_limited_out_solve_fails_with_name_and_status(g):
    print("model: conflict limit of one on the a21oi case")
    with pytest.raises(SolveError, match=r"model_a21oi: the model at \d+ sites ended UNKNOWN"):
        solve_cell(cell("model_a21oi"), g, conflict_limit=1, report=print)


def test_step_past_the_conflict_limit_fails(g):
    # CP-SAT holds the limit in each inner search, so one step can end past it;
    # with one worker and seed 7 the inverter's Metal2 step at 7 sites takes 3 conflicts under a limit of 2
    print("model: conflict limit of two on the inverter's Metal2 step")
    cm = CellModel(cell("model_inv"), g, 7)
    cm.model.Minimize(cm.tiers[1][2])
    with pytest.raises(SolveError, match="model_inv: a step at 7 sites took 3 conflicts, past the limit of 2"):
        cm.solve(conflict_limit=2)


def test_width_cap_fails_the_build(g):
    print("model: a21oi case capped below its width")
    with pytest.raises(SolveError, match="model_a21oi: infeasible at every width"):
        solve_cell(cell("model_a21oi"), g, max_sites=11, report=print)


def test_a21oi_case_solves_with_shared_diffusion(g):
    print("model: a21oi case")
    solution = solve_cell(cell("model_a21oi"), g, report=print)
    pmos = solution.rows["pmos"]
    assert len(pmos["gates"]) == 7
    assert len(solution.trunks) == 4
    assert all(len(trunks) == 1 for trunks in solution.trunks.values())
    tracks = [trunks[0]["track"] for trunks in solution.trunks.values()]
    assert len(set(tracks)) == len(tracks)
    for net, pin in solution.pins.items():
        assert len(set(pin["access"]) & set(tracks)) == 0, net


def test_series_node_is_shared_and_never_contacted(g):
    print("model: n1 of the a21oi case stays an open shared diffusion")
    solution = solve_cell(cell("model_a21oi"), g, report=print)
    nets = [item["net"] for item in solution.rows["nmos"]["contacts"]]
    assert "n1" not in nets
    assert nets[0] != "n1" and nets[-1] != "n1"


class Unsplit(CellModel):
    """The model with every inner net held to one track, as before split nets."""

    def risers(self):
        super().risers()
        for split in self.split.values():
            self.model.Add(split == 0)


def test_staged_case_needs_a_split_inner_net(g, tmp_path):
    # The NOR2 stage's series PMOS pair takes both inputs from inner nets and
    # drives a third, and one riser per net can't reach all three from that
    # one island, so at 18 sites only the model with split nets draws it.
    print("model: three-stage case at 18 sites, with and without split nets")
    staged = cell("model_staged")
    assert Unsplit(staged, g, 18).solve()[1] == cp_model.INFEASIBLE
    cm = CellModel(staged, g, 18)
    solver, status = cm.solve()
    assert status == cp_model.OPTIMAL
    solution = extract(cm, solver)
    split = {net: trunks for net, trunks in solution.trunks.items() if len(trunks) > 1}
    print(f"model: split nets {sorted(split)}")
    assert split and set(split) <= {"xa", "xb", "z"}
    for net, trunks in split.items():
        assert len(trunks) == 2
        joins = [item for item in solution.metal1["gap"] if item["kind"] == "join" and item["net"] == net]
        assert len(joins) == 1
        assert joins[0]["vias"] == [trunk["x"] for trunk in trunks]
        assert joins[0]["low"] < trunks[0]["x"] < trunks[1]["x"] < joins[0]["high"]

    # every trunk of a split net meets the join, with its Via1 drawn there
    from bitrue.layout.draw import draw
    drawing = draw(solution, g)
    layout, top = drawing.layout, drawing.cell
    vias = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Via1"])))
    scale = round(g.grid / layout.dbu)
    gap = solution.vertical["gap"]
    for net, trunks in split.items():
        for trunk in trunks:
            assert trunk["low"] <= gap <= trunk["high"], net
            point = db.Point(trunk["x"] * scale, gap * scale)
            assert vias.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, net


def test_pin_nets_are_never_split(g):
    print("model: pins of the three-stage case keep one track")
    cm = CellModel(cell("model_staged"), g, 18)
    solver, status = cm.solve()
    assert status == cp_model.OPTIMAL
    solution = extract(cm, solver)
    for net in ("A", "B", "Y"):
        assert len(solution.trunks[net]) == 1, net


@pytest.mark.xfail(strict=True, raises=SolveError,
                   reason="listed miss: the flat model's Metal2 step of the staged a22oi runs past the "
                          "conflict limit (layout:flat_model:model_a22oi_staged)")
def test_staged_a22oi_case_proves_every_step(g):
    # Four inputs into two NAND2 stages, a NAND2 and an inverter, every device x1.
    # 22 sites is the first feasible width, and its Metal2 step has ended
    # FEASIBLE after the limit. The two-level model draws the same case (test_staged).
    print("model: staged a22oi case with the flat model")
    solve_cell(cell("model_a22oi_staged"), g, report=print)


def join_of(solution, net):
    """The lane and span of a split net's join: a Metal1 bar or a Metal2 segment."""
    found = [(lane, item["low"], item["high"]) for lane, items in solution.metal1.items()
             for item in items if item["kind"] == "join" and item["net"] == net]
    found += [(lane, low, high) for (lane, name), (low, high) in solution.segments.items() if name == f"join.{net}"]
    assert len(found) == 1, (net, found)
    return found[0]


def test_nand4_pair_case_draws_each_chain_device_with_its_own_bar(g):
    # Two chains that each hold every input interleave the inputs' gates, so
    # one poly bar per net can't reach them. Each device gets a bar, a pad and
    # a riser of its own, and the risers of a net meet in one join.
    print("model: nand4 reversed-pair case")
    solution = solve_cell(cell("model_nand4_pair"), g, report=print)
    assert solution.stats["status"] == "OPTIMAL"
    print(f"model: {solution.sites} sites, step conflicts {solution.stats['step_conflicts']}")
    nmos = solution.rows["nmos"]
    for net in "ABCD":
        assert sum(bar["net"] == net for bar in nmos["poly"]) == 2, net
    nets = [item["net"] for item in nmos["contacts"]]
    assert not {"n1a", "n2a", "n3a", "n1b", "n2b", "n3b"} & set(nets)

    # every trunk of a split input reaches its join
    for net in "ABCD":
        trunks = solution.trunks[net]
        assert len(trunks) >= 2, net
        lane, low, high = join_of(solution, net)
        y = solution.vertical[lane]
        for trunk in trunks:
            assert trunk["low"] <= y <= trunk["high"], (net, lane)
            assert low < trunk["x"] < high, (net, lane)


def near_miss(g, mode):
    """The stacked inverter at 12 sites with two shapes of net A forced closer than their space."""
    cm = CellModel(cell("model_stack_inv"), g, 12)
    m = cm.model
    if mode == "pads":
        # two NMOS pads on neighbouring tracks, not joined over them in their band
        step = m.NewIntVar(-1, 1, "step")
        m.Add(step == cm.riser["A", "nmos", "g"] - cm.riser["A", "nmos", "g1"])
        m.Add(step != 0)
        m.Add(cm.join_lane["A", "nb"] == 0)
    else:
        # two NMOS bars a step short of the poly space, not touching
        (_, _, low0, high0), (_, _, low1, high1) = [bar for bar in cm.poly_bars["nmos"] if bar[0] == "A"]
        m.Add(low1 >= high0 + 1)
        m.Add(low1 <= high0 + g.poly_space - 1)
    return cm.solve()[1]


@pytest.mark.parametrize("mode", ["pads", "poly"])
def test_shapes_of_one_net_merge_or_keep_their_space(g, mode):
    print(f"model: stacked inverter, net A's {mode} forced into a near miss")
    assert near_miss(g, mode) == cp_model.INFEASIBLE


def test_stacked_inverter_case_solves(g):
    print("model: stacked inverter case")
    solution = solve_cell(cell("model_stack_inv"), g, report=print)
    assert solution.stats["status"] == "OPTIMAL"
    assert sum(bar["net"] == "A" for bar in solution.rows["nmos"]["poly"]) == 2


@pytest.mark.xfail(strict=True, raises=SolveError,
                   reason="listed miss: four cyclic PMOS chains need five lanes across the chains and the "
                          "template has four (layout:balanced:model_nor4_cyclic)")
def test_nor4_cyclic_case_is_drawn(g):
    # Each input gates one device in each of the four chains, so each needs a
    # join across all of them, and Y needs its PMOS contacts joined across
    # them too. The PMOS gate band is full of pads, which leaves the gap, the
    # NMOS gate band and the two via lanes. The sweep from 15 to 40 sites is
    # infeasible at every width; this test tries one wide width only.
    print("model: nor4 cyclic case at 30 sites")
    solver, status = CellModel(cell("model_nor4_cyclic"), g, 30).solve()
    print(f"model: {solver.StatusName(status)} after {solver.NumConflicts()} conflicts")

    # only a proof of infeasibility is the listed miss; a limited-out solve fails outright
    if status != cp_model.INFEASIBLE:
        pytest.fail(f"model_nor4_cyclic at 30 sites ended {solver.StatusName(status)}, not INFEASIBLE")
    raise SolveError("model_nor4_cyclic: infeasible at 30 sites")
