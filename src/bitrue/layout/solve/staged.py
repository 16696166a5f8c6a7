# Two-level model of staged cells

from dataclasses import dataclass

from ortools.sat.python import cp_model

from bitrue.layout.solve.model import (CONFLICT_LIMIT, ROWS, SEED, SolveError, VerticalModel, fingers_of,
                                       solve_cell)
from bitrue.netlist import SUPPLIES, Cell, channel_groups


@dataclass(frozen=True)
class Stage:
    output: str
    inputs: tuple
    transistors: tuple


@dataclass(frozen=True)
class SolvedStage:
    """What the cell level keeps of a solved stage, in the stage's own coordinates."""

    name: str
    sites: int
    width: int
    rows: dict
    breaks: dict
    risers: dict
    banded: frozenset
    nets: dict
    stats: dict


def stages_of(cell):
    """The channel-connected groups of transistors, each a simple gate with one output."""
    group = channel_groups((t.drain, t.source) for t in cell.transistors)

    groups = {}
    for t in cell.transistors:
        ends = [net for net in (t.drain, t.source) if net not in SUPPLIES]
        if not ends:
            raise SolveError(f"{cell.name}: {t.name} connects only supplies")
        groups.setdefault(group[ends[0]], []).append(t)

    gates = {t.gate for t in cell.transistors}
    stages = []
    for members in groups.values():
        nets = {net for t in members for net in (t.drain, t.source) if net not in SUPPLIES}
        outputs = sorted(net for net in nets if net in cell.ports or net in gates)
        if len(outputs) != 1:
            raise SolveError(f"{cell.name}: the stage of {members[0].name} drives {len(outputs)} nets "
                             f"({', '.join(outputs) or 'none'}); a stage must drive exactly one")
        inputs = tuple(dict.fromkeys(t.gate for t in members))
        stages.append(Stage(outputs[0], inputs, tuple(members)))
    return stages


def stage_cell(cell, stage):
    ports = [stage.output, *stage.inputs, *SUPPLIES]
    return Cell(f"{cell.name}.{stage.output}", ports, list(stage.transistors), cell.path)


def shared_vertical(cell, geometry, conflict_limit, seed, report):
    """One vertical template for every stage: the widest NMOS-to-PMOS gap, then the shortest risers."""
    vm = VerticalModel(cell, geometry)
    v, m = vm.v, vm.model
    spent = {"conflicts": 0, "wall_s": 0.0}
    for name, sense, expression in (("gap", 1, v["yp0"] - v["yn1"]), ("risers", -1, v["pd"] - v["nd"])):
        m.ClearObjective()
        if sense > 0:
            m.Maximize(expression)
        else:
            m.Minimize(expression)
        solver, status = vm.solve(conflict_limit, seed)
        report(f"{cell.name}: vertical {name}: {solver.StatusName(status)}, {solver.NumConflicts()} conflicts")
        if status != cp_model.OPTIMAL:
            raise SolveError(f"{cell.name}: the vertical {name} step ended {solver.StatusName(status)} "
                             f"after {solver.NumConflicts()} conflicts; the template is not proven")
        m.Add(expression == round(solver.ObjectiveValue()))
        spent["conflicts"] += solver.NumConflicts()
        spent["wall_s"] += solver.WallTime()
    return {name: solver.Value(var) for name, var in v.items()}, spent


def solve_stage(cell, stage, geometry, vertical, max_sites, conflict_limit, seed, report):
    sub = stage_cell(cell, stage)
    report(f"{cell.name}: stage {stage.output} = f({', '.join(stage.inputs)}), "
           f"{len(stage.transistors)} transistors")
    solution = solve_cell(sub, geometry, max_sites, conflict_limit, seed, report, fixed_vertical=vertical)
    fingers = fingers_of(sub, geometry)
    rows = {row: tuple((gate["finger"], gate["flipped"], gate["x"]) for gate in solution.rows[row]["gates"])
            for row in ROWS}
    nets = {row: {net for f in fingers[row] for net in (f.drain, f.source)} for row in ROWS}
    return SolvedStage(sub.name, solution.sites, solution.width, rows,
                       {row: solution.rows[row]["breaks"] for row in ROWS}, solution.risers,
                       frozenset(solution.banded), nets, solution.stats)


def solve_staged(cell, geometry, max_sites=40, conflict_limit=CONFLICT_LIMIT, seed=SEED, report=print,
                 budget=None):
    """Solve each stage, then place the solved stages and route between them."""
    stages = stages_of(cell)
    if len(stages) < 2:
        raise SolveError(f"{cell.name}: one stage only; the flat model draws it")
    fingers_of(cell, geometry)
    vertical, spent = shared_vertical(cell, geometry, conflict_limit, seed, report)
    solved = [solve_stage(cell, stage, geometry, vertical, max_sites, conflict_limit, seed, report)
              for stage in stages]

    # place the stages and route the nets between them
    report(f"{cell.name}: cell level with {len(solved)} stages")
    solution = solve_cell(cell, geometry, max_sites, conflict_limit, seed, report,
                          fixed_vertical=vertical, plan=solved, budget=budget)
    largest = max([*solution.stats["step_conflicts"].values(),
                   *(c for stage in solved for c in stage.stats["step_conflicts"].values())])
    solution.stats.update({
        "model": "two-level",
        "largest_step_conflicts": largest,
        "stages": {stage.name: {"sites": stage.sites, "step_conflicts": stage.stats["step_conflicts"],
                                "conflicts": stage.stats["conflicts"], "wall_s": stage.stats["wall_s"]}
                   for stage in solved},
        "conflicts": spent["conflicts"] + solution.stats["conflicts"]
        + sum(stage.stats["conflicts"] for stage in solved),
        "wall_s": round(spent["wall_s"] + solution.stats["wall_s"]
                        + sum(stage.stats["wall_s"] for stage in solved), 2),
    })
    return solution
