# Solve and draw one cell

import argparse
import json
import math
import sys
from pathlib import Path

from bitrue.layout.draw import write_gds
from bitrue.layout.solve.model import CONFLICT_LIMIT, SolveError, solve_cell
from bitrue.layout.solve.staged import solve_staged, stages_of
from bitrue.layout.template import geometry
from bitrue.netlist import NetlistError, read_cell
from bitrue.rules import RuleError, load_rules, wire_capacitance, wiring_budget


def solve(args):
    rules = load_rules()
    g = geometry(rules)
    cdl = Path(args.cdl or f"cells/{args.cell}.cdl")
    cell = read_cell(cdl, args.cell)
    model = args.model or ("two-level" if len(stages_of(cell)) > 1 else "flat")
    print(f"{args.cell}: solving from {cdl} with the {model} model", flush=True)
    report = lambda line: print(line, flush=True)
    if model == "flat":
        solution = solve_cell(cell, g, max_sites=args.max_sites, conflict_limit=args.conflicts, report=report)
        solution.stats.update({"model": "flat",
                               "largest_step_conflicts": max(solution.stats["step_conflicts"].values())})
    else:
        solution = solve_staged(cell, g, max_sites=args.max_sites, conflict_limit=args.conflicts, report=report,
                                budget=wiring_budget_steps(g))

    # write the layout only after a proven solve
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    write_gds(solution, g, gds)
    print(f"{args.cell}: wrote {gds}", flush=True)
    path = Path(args.report or f"build/solve/{args.cell}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary(solution, g, args.conflicts), indent=1, sort_keys=True) + "\n")
    print(f"{args.cell}: wrote {path}", flush=True)


def wiring_budget_steps(g):
    """The wiring budget of an inner net as wire length in grid steps."""
    return int(wiring_budget() / wire_capacitance() / g.grid)


def summary(solution, g, conflict_limit=CONFLICT_LIMIT):
    um = g.um
    v = solution.vertical
    return {
        "cell": solution.cell,
        "sites": solution.sites,
        "width_um": um(solution.width),
        "status": solution.stats["status"],
        "conflicts": solution.stats["conflicts"],
        "branches": solution.stats["branches"],
        "wall_s": solution.stats["wall_s"],
        "step_conflicts": solution.stats["step_conflicts"],
        "largest_step_conflicts": solution.stats["largest_step_conflicts"],
        "model": solution.stats["model"],
        "stages": solution.stats.get("stages", {}),
        "inner_wiring_um": {net: um(length) for net, length in sorted(solution.stats["wiring"].items())},
        "conflict_limit": conflict_limit,
        "vertical_um": {name: um(value) for name, value in sorted(v.items())},
        "np_gap_um": um(v["yp0"] - v["yn1"]),
        "guard_widest_step_um": {side: round(step * g.grid, 3)
                                 for side, step in guard_steps(solution, g).items()},
        "trunks": {net: [trunk["track"] for trunk in trunks] for net, trunks in sorted(solution.trunks.items())},
        "pins": solution.pins,
        "order": {row: [(gate["finger"], gate["net"]) for gate in solution.rows[row]["gates"]]
                  for row in solution.rows},
    }


def guard_steps(solution, g):
    """Widest step between neighbouring guard contacts along each ring's strip and legs."""
    v, steps = solution.vertical, {}
    inset = {"ptap": g.edge_ptap_leg, "ntap": g.edge_ntap_leg}
    for ring, rail, strip in (("ptap", 0, v["ys0"] + g.ring // 2), ("ntap", g.height, v["yt0"] + g.ring // 2)):
        guard = solution.guard[ring]
        row = solution.rows["nmos" if ring == "ptap" else "pmos"]
        xs = guard["strip"]
        steps[f"{ring}_strip"] = max(b - a for a, b in zip(xs, xs[1:]))
        ys = sorted([*guard["legs"], strip])
        widest = max(b - a for a, b in zip(ys, ys[1:]))
        nearest = ys[0] if ring == "ptap" else ys[-1]
        rail_contacts = range(g.site // 2, solution.width, g.site)
        for left in (inset[ring], solution.width - inset[ring] - g.ring, *row["legs"]):
            x = left + g.ring // 2
            aside = min(abs(x - c) for c in rail_contacts)
            widest = max(widest, math.hypot(aside, nearest - rail))
        steps[f"{ring}_legs"] = widest
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue solve", description="Solve and draw one cell")
    parser.add_argument("cell")
    parser.add_argument("--cdl")
    parser.add_argument("--gds")
    parser.add_argument("--report")
    parser.add_argument("--max-sites", type=int, default=40)
    parser.add_argument("--conflicts", type=int, default=CONFLICT_LIMIT)
    parser.add_argument("--model", choices=("flat", "two-level"),
                        help="layout model (default: two-level for a cell of more than one stage)")
    args = parser.parse_args(argv)
    try:
        solve(args)
    except (NetlistError, RuleError, SolveError) as error:
        print(f"bitrue solve: {error}", file=sys.stderr)
        return 1
    return 0
