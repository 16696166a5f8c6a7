# Single-event transient study

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bitrue import catalogue, spice
from bitrue.netlist import channel_groups
from bitrue.rules import PROJECT_ROOT
from bitrue.spice import BenchError
from bitrue.timing import extracted, mismatch
from bitrue.timing.characterise import input_states, state_text
from bitrue.timing.extracted import ExtractedError

EXTRACTED = PROJECT_ROOT / "build" / "extracted"
BUILD_DIR = PROJECT_ROOT / "build" / "set"

# The strike current is I0 (exp(-t/fall) - exp(-t/rise)), which carries a
# charge of I0 (fall - rise).
PULSE_RISE = 5e-12
PULSE_FALL = 50e-12
STRIKE_AT = 50e-12
RUN_LENGTH = 450e-12
# each stage between a struck node and Y delays the excursion's peak, so the
# run grows by this much for every stage after the node's own
STAGE_LENGTH = 225e-12
WIDTH_RUN_LENGTH = 1.5e-9

CAP = 200e-15
SCREEN_CHARGE = 5e-15
REFERENCE_CHARGE = 50e-15
BISECTION_STEPS = 8
FIRST_STEP = 2e-12
SECOND_STEP = 1e-12
GROWTH = 2.0
SECOND_BRACKET = (0.8, 1.25)
SHRINK_LIMIT = 8
BISECTED_STATES = 2

# The node capacitance that seeds each bracket is read from a small-signal
# admittance at a frequency where every capacitance of the node dominates.
PROBE_FREQUENCY = 10e9

# A run that does not upset Y must not end with Y still moving away from its
# DC level, else it was too short to see the excursion's peak: the deviation
# at the end may exceed that at three quarters of the run by 1 % of the supply.
SETTLED_AT = 0.75
SETTLED_SLACK = 0.01
RAIL_SHARE = 0.1

KINDS = ("nmos", "pmos")
OWN_ELEMENTS = {"v_supply", "v_ground", "c_load", "i_nmos", "i_pmos", "i_probe"}
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NO_UPSET = "no upset below the cap"


@dataclass
class Setup:
    cell: str
    netlist: extracted.Netlist
    preamble: tuple
    vdd: float
    load: float
    corner: str
    folder: Path
    function: object = None
    levels: list = None


@dataclass(frozen=True)
class Bisection:
    state: int
    charge: float
    low: float
    high: float
    step: float
    runs: int

    @property
    def upsets(self):
        return self.charge is not None


@dataclass
class Strike:
    node: str
    kind: str
    capacitance: float
    screened: list = field(default_factory=list)
    bisected: list = field(default_factory=list)
    second: Bisection = None
    width: float = None

    @property
    def least(self):
        return least_of(self.bisected) if self.bisected else None


class StudyError(Exception):
    pass


def least_of(bisections):
    """The bisection with the least critical charge; one without upset counts as infinite."""
    if not bisections:
        raise StudyError("no bisection to choose from")
    return min(bisections, key=lambda b: (math.inf if b.charge is None else b.charge, b.state))


def disagreement(first, second):
    """Relative difference of two bisections, infinite where only one upsets."""
    if first.charge is None and second.charge is None:
        return 0.0
    if first.charge is None or second.charge is None:
        return math.inf
    return abs(second.charge - first.charge) / first.charge


# deck parts

def check_names(netlist, cell):
    clashes = sorted(OWN_ELEMENTS & {line.split()[0].lower() for line in netlist.element_lines()})
    if clashes:
        raise StudyError(f"{cell}: the netlist names an element {clashes[0]}, which the study uses")
    for net in netlist.nets():
        if not NET_NAME.match(net):
            raise StudyError(f"{cell}: can't probe the net {net!r}")


def strike_source(name, node, kind):
    """A strike source, off: an nmos strike draws current from the node to VSS, a pmos strike drives it from VDD."""
    pulse = f"exp(0 0 {STRIKE_AT:.4e} {PULSE_RISE:.4e} {STRIKE_AT:.4e} {PULSE_FALL:.4e})"
    if kind == "nmos":
        return f"{name} {node} VSS dc 0 {pulse}"
    if kind == "pmos":
        return f"{name} VDD {node} dc 0 {pulse}"
    raise StudyError(f"no strike of kind {kind!r}")


def deck_head(setup, title, node=None, probe=False):
    """The cell flattened at the top level, with its inputs low and the strike sources off."""
    netlist = setup.netlist
    lines = [f"* {setup.cell} {title} at {setup.corner}", *setup.preamble,
             f"v_supply VDD 0 {setup.vdd}", "v_ground VSS 0 0"]
    for k, pin in enumerate(netlist.inputs):
        lines.append(f"v_in_{k} {pin} 0 0")
    lines += netlist.element_lines()
    if setup.load:
        lines.append(f"c_load Y 0 {setup.load:.6e}")
    if node:
        lines += [strike_source(f"i_{kind}", node, kind) for kind in KINDS]
    if probe:
        lines.append(f"i_probe 0 {node} dc 0 ac 1")
    return lines


def state_lines(setup, state):
    levels = input_states(setup.netlist.inputs)[state]
    return [f"alter v_in_{k} = {setup.vdd if levels[pin] else 0}" for k, pin in enumerate(setup.netlist.inputs)]


def pulse_line(source, charge_expression):
    """Set a strike source to the charge that a control expression gives."""
    return [f"let amp = {charge_expression} / {PULSE_FALL - PULSE_RISE:.4e}",
            f"alter @{source}[exp] = [ 0 $&amp {STRIKE_AT:.4e} {PULSE_RISE:.4e} {STRIKE_AT:.4e} {PULSE_FALL:.4e} ]"]


def stage_depth(netlist, node):
    """Stages from the one whose diffusion holds the node to the one that drives Y, both counted."""
    group = channel_groups(device.diffusions for device in netlist.devices)
    if node not in group:
        raise StudyError(f"{netlist.name}: {node} is on no diffusion")
    driven = {}
    for device in netlist.devices:
        if device.gate in group:
            driven.setdefault(group[device.gate], set()).update(
                group[net] for net in device.diffusions if net in group)

    # follow the stages that each stage's output drives until the one that drives Y
    depth, frontier, seen = 1, {group[node]}, set()
    while group["Y"] not in frontier:
        seen |= frontier
        frontier = set().union(*(driven.get(stage, set()) for stage in frontier)) - seen
        if not frontier:
            raise StudyError(f"{netlist.name}: no path of stages from {node} to Y")
        depth += 1
    return depth


def run_length(netlist, node):
    return RUN_LENGTH + STAGE_LENGTH * (stage_depth(netlist, node) - 1)


def strike_run(kind, high, vdd, step, length=RUN_LENGTH):
    """One transient at the charge in q; leaves upset and Y's extreme, late and end values in the const plot.

    ngspice reads < and > as redirection in control lines, so the
    comparisons use lt and gt.
    """
    stop = STRIKE_AT + length
    extreme, beyond = ("min", "lt") if high else ("max", "gt")
    return [*pulse_line(f"i_{kind}", "q"),
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"meas tran y_ext {extreme} v(y) from={STRIKE_AT:.4e} to={stop:.4e}",
            f"meas tran y_late find v(y) at={STRIKE_AT + SETTLED_AT * length:.4e}",
            f"meas tran y_end find v(y) at={stop:.4e}",
            "let last_ext = y_ext",
            "let last_late = y_late",
            "let last_end = y_end",
            "destroy all",
            f"let upset = last_ext {beyond} {vdd / 2:.6g}",
            "let runs = runs + 1"]


def run(setup, folder, lines, names, what):
    deck = "\n".join(lines + [".endc", ".end"]) + "\n"
    try:
        log = spice.run_ngspice(folder, deck)
        return spice.read_values(log, names)
    except BenchError as error:
        raise StudyError(f"{setup.cell} {what}: {error}") from None


# levels

def levels(setup):
    """DC level of every node in every input state."""
    nodes = setup.netlist.nodes()
    states = input_states(setup.netlist.inputs)
    lines = [*deck_head(setup, "levels"), ".control", "set num_threads=1"]
    names = []
    for s in range(len(states)):
        lines += [*state_lines(setup, s), "op"]
        for k, node in enumerate(nodes):
            name = f"level_{s}_{k}"
            lines += [f"let {name} = v({node})", f"print {name}"]
            names.append(name)
        lines.append("destroy all")
    values = run(setup, setup.folder / "levels", lines, names, "levels")
    result = [{node: values[f"level_{s}_{k}"] for k, node in enumerate(nodes)} for s in range(len(states))]

    # check the output against the function
    if setup.function:
        for s, state in enumerate(states):
            expected = setup.vdd if setup.function(state) else 0.0
            if abs(result[s]["Y"] - expected) > RAIL_SHARE * setup.vdd:
                raise StudyError(f"{setup.cell}: Y at {result[s]['Y']:.4g} V in state {state_text(state)}, "
                                 f"not {expected:g} V")
    return result


def applies(kind, level, vdd):
    """An nmos strike matters where its node is high, a pmos strike where it is low."""
    return level > vdd / 2 if kind == "nmos" else level < vdd / 2


def excursion(y_level, extreme):
    return abs(extreme - y_level)


def settled(y_level, late, end, vdd):
    return abs(end - y_level) <= abs(late - y_level) + SETTLED_SLACK * vdd


# screening

def screen(setup, node, kinds):
    """Node capacitance and Y's excursion in every state that each kind applies to."""
    vdd, half = setup.vdd, setup.vdd / 2
    lines = [*deck_head(setup, f"screening of {node}", node, probe=True), ".control", "set num_threads=1",
             "let q = 0", "let amp = 0", "let runs = 0", "let last_ext = 0", "let last_late = 0", "let last_end = 0",
             "let upset = 0", "let probe_cap = 0", f"ac lin 1 {PROBE_FREQUENCY:.4e} {PROBE_FREQUENCY:.4e}",
             f"let probe_cap = imag(1 / v({node})) / (2 * pi * {PROBE_FREQUENCY:.4e})",
             "destroy all", "print probe_cap", f"let q = {SCREEN_CHARGE:.6e}"]
    names, cases = ["probe_cap"], []
    for kind in kinds:
        for s, table in enumerate(setup.levels):
            if not applies(kind, table[node], vdd):
                continue
            tag = f"{kind}_{s}"
            lines += [*state_lines(setup, s), *strike_run(kind, table["Y"] > half, vdd, FIRST_STEP,
                                                          run_length(setup.netlist, node)),
                      f"let ext_{tag} = last_ext", f"let late_{tag} = last_late", f"let end_{tag} = last_end",
                      f"print ext_{tag} late_{tag} end_{tag}"]
            lines += pulse_line(f"i_{kind}", "0")
            names += [f"ext_{tag}", f"late_{tag}", f"end_{tag}"]
            cases.append((kind, s))
    values = run(setup, setup.folder / f"screen_{node}", lines, names, f"screening of {node}")
    capacitance = values["probe_cap"]
    if not capacitance > 0:
        raise StudyError(f"{setup.cell}: {node} has a capacitance of {capacitance!r} F")
    screened = {kind: [] for kind in kinds}
    for kind, s in cases:
        y_level = setup.levels[s]["Y"]
        extreme, late, end = (values[f"{name}_{kind}_{s}"] for name in ("ext", "late", "end"))
        crossed = (extreme < half) if y_level > half else (extreme > half)
        if not crossed and not settled(y_level, late, end, vdd):
            raise StudyError(f"{setup.cell}: Y was still moving away at the end of the screening run of {node}, "
                             f"{kind}, state {s}")
        screened[kind].append((s, excursion(y_level, extreme), crossed))
    return capacitance, screened


def weakest_states(screened, count=BISECTED_STATES):
    """The states to bisect: the count largest excursions and every state that crossed."""
    ranked = sorted(screened, key=lambda entry: (-entry[1], entry[0]))
    chosen = [s for s, _, _ in ranked[:count]]
    chosen += [s for s, _, crossed in ranked[count:] if crossed]
    return chosen


# bisection

def ladder(seed, cap):
    if not seed > 0:
        raise StudyError(f"a bracket can't grow from a seed of {seed!r} C")
    charges = []
    charge = seed
    while charge < cap:
        charges.append(charge)
        charge *= GROWTH
    return charges + [cap]


def bisection_lines(setup, node, kind, state, y_high, low, seed, step, tag, cap, shrink_limit):
    """Find a charge that does not upset, grow to one that does, then halve the bracket a fixed count."""
    vdd = setup.vdd
    run_lines = strike_run(kind, y_high, vdd, step, run_length(setup.netlist, node))
    lines = [*state_lines(setup, state), f"let lo = {low:.6e}", "let hi = 0", "let found = 0", "let clean = 1",
             "let lo_late = 0", "let lo_end = 0", "let runs = 0"]

    # shrink a seeded lower end until it does not upset
    if low > 0:
        lines += ["let clean = 0", "let tries = 0", f"while tries lt {shrink_limit}", "let q = lo",
                  *run_lines, "if upset", "let hi = lo", "let found = 1", f"let lo = lo / {GROWTH}", "else", "let clean = 1",
                  "let lo_late = last_late", "let lo_end = last_end", "break", "end", "let tries = tries + 1", "end"]

    # grow the upper end up to the cap
    # ngspice can't index a vector of one value, so a lone cap is given twice
    charges = ladder(seed, cap)
    charges += charges[-1:] if len(charges) == 1 else []
    lines += [f"compose ladder_{tag} values {' '.join(f'{q:.6e}' for q in charges)}", "let k = 0",
              f"while k lt {len(charges)}", f"let q = ladder_{tag}[k]", "if clean", "if q gt lo",
              "if hi eq 0", *run_lines, "if upset", "let hi = q", "let found = 1", "else", "let lo = q",
              "let lo_late = last_late", "let lo_end = last_end", "end", "end", "end", "end", "let k = k + 1", "end"]

    # halve the bracket
    lines += ["if found", f"repeat {BISECTION_STEPS}", "let q = (lo + hi) / 2", *run_lines, "if upset",
              "let hi = q", "else", "let lo = q", "let lo_late = last_late", "let lo_end = last_end", "end", "end",
              "end", *pulse_line(f"i_{kind}", "0")]
    results = []
    for name in ("lo", "hi", "found", "clean", "lo_late", "lo_end", "runs"):
        lines += [f"let {tag}_{name} = {name}", f"print {tag}_{name}"]
        results.append(f"{tag}_{name}")
    return lines, results


def bisect(setup, node, kind, states, seeds, step, folder, cap=CAP, shrink_limit=SHRINK_LIMIT):
    """Critical charge of one node and kind in each given state, with seeds of (low, first upper charge)."""
    lines = [*deck_head(setup, f"bisection of {node}", node), ".control", "set num_threads=1", "let q = 0",
             "let amp = 0", "let upset = 0", "let last_ext = 0", "let last_late = 0", "let last_end = 0", "let runs = 0",
             "let lo = 0", "let hi = 0", "let found = 0", "let clean = 0", "let lo_late = 0", "let lo_end = 0",
             "let tries = 0",
             "let k = 0"]
    names = []
    for j, (state, (low, seed)) in enumerate(zip(states, seeds)):
        y_high = setup.levels[state]["Y"] > setup.vdd / 2
        block, results = bisection_lines(setup, node, kind, state, y_high, low, seed, step, f"b{j}", cap,
                                         shrink_limit)
        lines += block
        names += results
    values = run(setup, folder, lines, names, f"bisection of {node} {kind}")
    results = []
    for j, state in enumerate(states):
        got = {name: values[f"b{j}_{name}"] for name in ("lo", "hi", "found", "clean", "lo_late", "lo_end", "runs")}
        where = f"{setup.cell}: {node} {kind} in state {state}"
        if not got["clean"]:
            raise StudyError(f"{where}: the bracket never brackets, Y still upsets at {got['hi']:.4g} C")
        y_level = setup.levels[state]["Y"]
        if got["lo"] > 0 and not settled(y_level, got["lo_late"], got["lo_end"], setup.vdd):
            raise StudyError(f"{where}: Y was still moving away at the end of the run at {got['lo']:.4g} C")
        charge = (got["lo"] + got["hi"]) / 2 if got["found"] else None
        results.append(Bisection(state, charge, got["lo"], got["hi"], step, int(got["runs"])))
    return results


# widths

def widths(setup, picks, charge=REFERENCE_CHARGE):
    """Time that Y spends beyond VDD/2 after a strike of the given charge, None where it does not cross.

    picks holds (node, kind, state) and each pick gets strike sources of its own.
    """
    if not picks:
        return {}
    half = setup.vdd / 2
    lines = deck_head(setup, "transient widths")
    for j, (node, kind, _) in enumerate(picks):
        lines.append(strike_source(f"i_w{j}", node, kind))
    lines += [".control", "set num_threads=1", "let q = 0", "let amp = 0", "let crossed = 0", "let back = 0"]
    names = []
    stop = STRIKE_AT + WIDTH_RUN_LENGTH
    for j, (node, kind, state) in enumerate(picks):
        y_high = setup.levels[state]["Y"] > half
        away, back = ("fall", "rise") if y_high else ("rise", "fall")
        extreme, beyond, within = ("min", "lt", "gt") if y_high else ("max", "gt", "lt")
        lines += [*state_lines(setup, state), f"let q = {charge:.6e}", *pulse_line(f"i_w{j}", "q"),
                  f"tran {FIRST_STEP:.4e} {stop:.4e} 0 {FIRST_STEP:.4e}",
                  f"meas tran w_ext_{j} {extreme} v(y) from={STRIKE_AT:.4e} to={stop:.4e}",
                  f"meas tran w_end_{j} find v(y) at={stop:.4e}",
                  f"let crossed = w_ext_{j} {beyond} {half:.6g}",
                  f"let back = w_end_{j} {within} {half:.6g}",
                  "if crossed", "if back",
                  f"meas tran w_away_{j} when v(y)={half:.6g} {away}=1",
                  f"meas tran w_back_{j} when v(y)={half:.6g} {back}=1",
                  "end", "end", "destroy all", *pulse_line(f"i_w{j}", "0")]
        names += [f"w_ext_{j}", f"w_end_{j}"]
    folder = setup.folder / "widths"
    values = run(setup, folder, lines, names, "widths")
    log = (folder / "bench.log").read_text()
    result = {}
    for j, (node, kind, state) in enumerate(picks):
        y_high = setup.levels[state]["Y"] > half
        extreme, end = values[f"w_ext_{j}"], values[f"w_end_{j}"]
        if not ((extreme < half) if y_high else (extreme > half)):
            result[(node, kind)] = None
            continue
        if not ((end > half) if y_high else (end < half)):
            raise StudyError(f"{setup.cell}: after a strike on {node} {kind}, Y did not return within "
                             f"{WIDTH_RUN_LENGTH * 1e9:g} ns")
        try:
            times = spice.read_values(log, [f"w_away_{j}", f"w_back_{j}"])
        except BenchError as error:
            raise StudyError(f"{setup.cell}: width of {node} {kind}: {error}") from None
        width = times[f"w_back_{j}"] - times[f"w_away_{j}"]
        if not width > 0:
            raise StudyError(f"{setup.cell}: width of {node} {kind} is {width!r} s")
        result[(node, kind)] = width
    return result


# the study of one cell at one corner

def second_seed(strike, vdd):
    """A bracket unlike the first one: around its result, or above its seed where it found no upset."""
    first = strike.least
    if first.charge is None:
        return 0.0, SECOND_BRACKET[1] * strike.capacitance * vdd
    return SECOND_BRACKET[0] * first.charge, SECOND_BRACKET[1] * first.charge


def study(setup, pool, second="all", cap=CAP, only=None):
    """Every node and kind of one cell, or the nodes in only: screening, both bisections and the widths."""
    say = lambda text: print(f"{setup.cell} {setup.corner}: {text}", flush=True)
    check_names(setup.netlist, setup.cell)
    setup.levels = levels(setup)

    # screen every node
    nodes = [node for node in setup.netlist.nodes() if setup.netlist.polarities(node)]
    if only is not None:
        missing = sorted(set(only) - set(nodes))
        if missing:
            raise StudyError(f"{setup.cell}: no node {missing[0]} with a drain diffusion")
        nodes = [node for node in nodes if node in only]
    if not nodes:
        raise StudyError(f"{setup.cell}: no node has a drain diffusion")
    kinds_of = {node: [kind for kind in setup.netlist.polarities(node)
                       if any(applies(kind, table[node], setup.vdd) for table in setup.levels)] for node in nodes}
    screens = {node: pool.submit(screen, setup, node, kinds_of[node]) for node in nodes}
    strikes = []
    for node in nodes:
        capacitance, screened = screens[node].result()
        for kind in kinds_of[node]:
            strikes.append(Strike(node, kind, capacitance, screened[kind]))
    if not strikes:
        raise StudyError(f"{setup.cell}: no node is ever in a state that a strike applies to")
    say(f"screened {len(nodes)} nodes, {sum(len(s.screened) for s in strikes)} strikes")

    # bisect the weakest states
    jobs = []
    for strike in strikes:
        states = weakest_states(strike.screened)
        seeds = [(0.0, strike.capacitance * setup.vdd)] * len(states)
        folder = setup.folder / f"bisect_{strike.node}_{strike.kind}"
        jobs.append(pool.submit(bisect, setup, strike.node, strike.kind, states, seeds, FIRST_STEP, folder, cap))
    for strike, job in zip(strikes, jobs):
        strike.bisected = job.result()
    say(f"bisected {sum(len(s.bisected) for s in strikes)} states at {FIRST_STEP * 1e12:g} ps")

    # repeat the weakest state at the finer step, and measure widths meanwhile
    repeated = strikes if second == "all" else [weakest(strikes)] if second == "weakest" else []
    picks = [(s.node, s.kind, s.least.state) for s in strikes]
    width_job = pool.submit(widths, setup, picks)
    jobs = []
    for strike in repeated:
        folder = setup.folder / f"second_{strike.node}_{strike.kind}"
        jobs.append(pool.submit(bisect, setup, strike.node, strike.kind, [strike.least.state],
                                [second_seed(strike, setup.vdd)], SECOND_STEP, folder, cap))
    for strike, job in zip(repeated, jobs):
        strike.second = job.result()[0]
    for (node, kind), width in width_job.result().items():
        next(s for s in strikes if s.node == node and s.kind == kind).width = width
    say(f"repeated {len(repeated)} at {SECOND_STEP * 1e12:g} ps, widths done")
    return strikes


def weakest(strikes):
    """The strike with the least critical charge over nodes and kinds."""
    chosen = least_of([s.least for s in strikes])
    return next(s for s in strikes if s.least is chosen)


# records and figures

def states_text(setup, state):
    return state_text(input_states(setup.netlist.inputs)[state]) or "-"


def charge_text(charge):
    return NO_UPSET if charge is None else f"{charge * 1e15:.2f} fC"


def record(setup, strikes, seconds):
    rows = []
    for s in strikes:
        least = s.least
        rows.append({
            "node": s.node, "kind": s.kind, "capacitance": s.capacitance,
            "screened": [{"state": states_text(setup, state), "excursion": value, "crossed": crossed}
                         for state, value, crossed in s.screened],
            "bisected": [{"state": states_text(setup, b.state), "charge": b.charge, "low": b.low, "high": b.high,
                          "runs": b.runs} for b in s.bisected],
            "least": least.charge, "state": states_text(setup, least.state),
            "second": None if s.second is None else s.second.charge,
            "disagreement": None if s.second is None else disagreement(least, s.second),
            "width": s.width})
    return {"cell": setup.cell, "corner": setup.corner, "vdd": setup.vdd, "load": setup.load,
            "netlist": str(setup.netlist.path), "seconds": round(seconds, 1),
            "settings": {"pulse_rise": PULSE_RISE, "pulse_fall": PULSE_FALL, "cap": CAP,
                         "screen_charge": SCREEN_CHARGE, "reference_charge": REFERENCE_CHARGE,
                         "bisection_steps": BISECTION_STEPS, "first_step": FIRST_STEP, "second_step": SECOND_STEP},
            "rows": rows}


def figures(record_data):
    """The least charge of each kind and overall, the width of the weakest row and the largest disagreement."""
    rows = record_data["rows"]
    result = {}
    for kind in KINDS:
        charges = [r["least"] for r in rows if r["kind"] == kind and r["least"] is not None]
        if any(r["kind"] == kind for r in rows):
            result[f"least_{kind}"] = min(charges) if charges else None
    upsetting = [r for r in rows if r["least"] is not None]
    if upsetting:
        weakest_row = min(upsetting, key=lambda r: (r["least"], r["node"], r["kind"]))
        result.update(least=weakest_row["least"], weakest=f"{weakest_row['node']} {weakest_row['kind']}",
                      state=weakest_row["state"], width=weakest_row["width"])
    else:
        result.update(least=None, weakest=None, state=None, width=None)
    compared = [r["disagreement"] for r in rows if r["disagreement"] is not None]
    result["disagreement"] = max(compared) if compared else None
    return result


def print_rows(record_data):
    cell, corner = record_data["cell"], record_data["corner"]
    for r in record_data["rows"]:
        width = "no crossing" if r["width"] is None else f"{r['width'] * 1e12:.1f} ps"
        second = "" if r["disagreement"] is None else \
            f", second {charge_text(r['second'])} ({r['disagreement']:.2%})"
        print(f"{cell} {corner}: {r['node']:6s} {r['kind']}: {charge_text(r['least'])} at {r['state']}, "
              f"C {r['capacitance'] * 1e15:.2f} fF, width {width}{second}")


def print_bench_figures(record_data):
    """The figures that signoff reads, as name = number."""
    found = figures(record_data)
    cell = record_data["cell"]
    for kind in KINDS:
        key = f"least_{kind}"
        if key in found:
            if found[key] is None:
                print(f"{cell}: {kind} strikes: {NO_UPSET}")
            else:
                print(f"{key}_fc = {found[key] * 1e15:.4f}")
    if found["least"] is None:
        raise StudyError(f"{cell}: no strike upsets Y below the cap")
    print(f"{cell}: weakest {found['weakest']} at {found['state']}")
    print(f"least_fc = {found['least'] * 1e15:.4f}")
    if found["width"] is None:
        print(f"{cell}: the weakest node does not upset Y at {REFERENCE_CHARGE * 1e15:g} fC")
    else:
        print(f"width_ps = {found['width'] * 1e12:.2f}")
    if found["disagreement"] is None:
        raise StudyError(f"{cell}: no second bisection ran")
    if math.isinf(found["disagreement"]):
        print(f"{cell}: one bisection upset Y and the other did not, which counts as 100 %")
        print("disagreement_pct = 100")
    else:
        print(f"disagreement_pct = {found['disagreement'] * 100:.4f}")


# setup

def function_for(name):
    """The logic function and reference load of a library cell or of its kit counterpart."""
    try:
        entry = catalogue.entry(name if name in catalogue.CELLS else catalogue.kit_function(name))
    except LookupError:
        raise LookupError(f"{name} is no cell of the library and no kit counterpart of one") from None
    return entry.function, entry.reference_load


def second_for(corner):
    return "all" if corner == "tt" else "weakest"


def setup_of(cell, netlist_path, preamble, vdd, corner, folder, load=None):
    function, reference_load = function_for(cell)
    netlist = extracted.read(netlist_path, cell)
    return Setup(cell, netlist, tuple(preamble), vdd, load or reference_load, corner, Path(folder), function)


def workers():
    return len(os.sched_getaffinity(0))


def bench(cell):
    """One cell at the corner and on the netlist that signoff gives."""
    try:
        netlist, header, corner, folder = (mismatch.environment(name) for name in
                                           ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_DIR"))
        vdd = mismatch.supply_value(mismatch.environment("SIGNOFF_VDD"))
    except BenchError as error:
        raise StudyError(f"{cell}: {error}; give --corner to run outside signoff") from None
    header, folder = Path(header), Path(folder)
    if not header.is_file():
        raise StudyError(f"{cell}: no corner header {header}")
    setup = setup_of(cell, netlist, [f".include {header.resolve()}"], vdd, corner, folder / "set")
    started = time.monotonic()
    with ThreadPoolExecutor(workers()) as pool:
        strikes = study(setup, pool, second_for(corner))
    data = record(setup, strikes, time.monotonic() - started)
    (folder / "set.json").write_text(json.dumps(data, indent=1) + "\n")
    print_rows(data)
    print_bench_figures(data)


def by_hand(cells, corners, netlists, root, count):
    """Every cell at every corner, side by side, each record written to root/CELL/CORNER.json."""
    headers = {corner.name: spice.corner_header(corner, root) for corner in corners}
    jobs = [(cell, corner) for cell in cells for corner in corners]

    def one(cell, corner):
        started = time.monotonic()
        setup = setup_of(cell, Path(netlists) / f"{cell}.spice", [f".include {headers[corner.name].resolve()}"],
                         corner.vdd, corner.name, root / cell / corner.name)
        strikes = study(setup, pool, second_for(corner.name))
        data = record(setup, strikes, time.monotonic() - started)
        path = root / cell / f"{corner.name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print_rows(data)
        return data

    with ThreadPoolExecutor(count) as pool, ThreadPoolExecutor(len(jobs)) as studies:
        return [job.result() for job in [studies.submit(one, cell, corner) for cell, corner in jobs]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue set",
                                     description="Critical charge and transient width of every node of a cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=[c.name for c in spice.CORNERS],
                        help="run outside signoff at this corner (repeatable)")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--out", default=str(BUILD_DIR))
    parser.add_argument("--workers", type=int, default=workers())
    args = parser.parse_args(argv)
    try:
        if not args.corner:
            if len(args.cells) != 1:
                raise StudyError("signoff runs one cell at a time")
            bench(args.cells[0])
        else:
            corners = [spice.corner_of(name) for name in args.corner]
            by_hand(args.cells, corners, args.netlists, Path(args.out), args.workers)
    except (StudyError, BenchError, ExtractedError, LookupError, OSError, ValueError) as error:
        print(f"single-event study: {error}", file=sys.stderr)
        return 1
    return 0

