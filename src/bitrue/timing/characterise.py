# Cell characterisation on extracted netlists

import argparse
import itertools
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bitrue import catalogue, spice
from bitrue.rules import PROJECT_ROOT
from bitrue.spice import BenchError
from bitrue.timing import delay, liberty
from bitrue.timing.mismatch import cell_ports

EXTRACTED = PROJECT_ROOT / "build" / "extracted"
BUILD_DIR = PROJECT_ROOT / "build" / "characterise"

# Each edge starts at EDGE_START, and its run lasts at most until the output
# has had time to settle under its load. A run ends earlier once the input
# edge is over, the output has passed STOP_LEVEL of its swing and the
# cell's own supply current, which leaves out the load's, is below
# QUIET_CURRENT.
EDGE_START = 0.1e-9
SETTLE_BASE = 0.4e-9
SETTLE_PER_FARAD = 40e-9 / 1e-12
STOP_LEVEL = 0.9
QUIET_CURRENT = 1e-6

# The output edge is slower under a larger load, so the longest time step
# grows with the load. A fixed 20 ps step put the output slew 3 ps high
# under 1 fF against a 2 ps step. On three arcs these steps keep delays
# within 0.8 % and slews within 2.1 % (1.2 ps) of a run with steps of at
# most 3 ps plus 100 ps a pF and 1/400 of the window.
STEPS_PER_WINDOW = 100
STEP_BASE = 10e-12
STEP_PER_FARAD = 250e-12 / 1e-12
SETTLED = 0.02

# figures of one point, in the order the deck measures them
FIGURES = ("delay_a", "delay_b", "slew_a", "slew_b", "charge_a", "charge_b", "input_a", "input_b", "end_a", "end_b",
           "level_a", "level_b")


@dataclass(frozen=True)
class Point:
    slew: float
    load: float

    @property
    def ramp(self):
        return self.slew / (delay.SLEW_UPPER - delay.SLEW_LOWER)

    @property
    def window(self):
        """Longest run of one edge after the edge starts."""
        return self.ramp + SETTLE_BASE + SETTLE_PER_FARAD * self.load

    @property
    def step(self):
        return min(self.window / STEPS_PER_WINDOW, STEP_BASE + STEP_PER_FARAD * self.load)


def arc_label(case):
    side = "_".join(f"{pin}={int(value)}" for pin, value in case.side)
    return f"{case.pin}_{side}" if side else case.pin


# arc deck

def instance_lines(cell, ports, vdd, levels):
    """The cell with its supplies and a DC source on every input but those in levels=None."""
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    nets = {"VDD": "vdd", "VSS": "vss", delay.OUTPUT: "y"}
    for pin in delay.input_pins(ports):
        nets[pin] = f"in_{pin.lower()}"
    lines.append(f"x1 {' '.join(nets[p] for p in ports)} {cell}")
    for pin, level in levels.items():
        if level is not None:
            lines.append(f"v_{pin.lower()} in_{pin.lower()} 0 {vdd if level else 0}")
    return lines


def load_lines():
    """The load behind a current probe, and the cell's own supply current on a rising output.

    The probe and the monitor carry no current of the cell, so they change
    no figure; the monitor only lets a run end once the cell is quiet.
    """
    return ["vload y load 0", "cl load 0 1e-15", "bown own 0 v = -i(vdd) - i(vload)"]


def point_lines(tag, case, point, vdd):
    """Both input edges at one point, with every figure measured once under tag.

    Each edge has a run of its own from the DC operating point, because
    inner nodes of a stack that the other edge left behind settle far more
    slowly than the output: the rising output of bt_nor4_1 came out up to
    30 % fast when the falling input followed the rising one in one run.
    The charges are taken up to the run's last time point, and the output
    level there.
    """
    pin = case.pin.lower()
    length, ramp = point.window, point.ramp
    start, stop = EDGE_START, EDGE_START + length
    low, mid, high = delay.SLEW_LOWER * vdd, vdd / 2, delay.SLEW_UPPER * vdd
    run_line = f"tran {point.step:.4e} {stop + point.step:.6e}"
    lines = [f"alter cl {point.load:.6e}"]
    for run, (before, after) in (("a", (0, vdd)), ("b", (vdd, 0))):
        edge = "rise" if (after > before) != case.inverting else "fall"
        first_level, second_level = (low, high) if edge == "rise" else (high, low)

        # the supply charges the load only while the output rises
        if edge == "rise":
            passed, own = f"v(y) gt {STOP_LEVEL * vdd:.6g}", "v(own)"
        else:
            passed, own = f"v(y) lt {(1 - STOP_LEVEL) * vdd:.6g}", "i(vdd)"
        lines += [
            f"alter @v_{pin}[pulse] = [ {before} {after} {start:.6e} {ramp:.6e} {ramp:.6e} {2 * length:.6e} "
            f"{4 * length:.6e} ]",
            f"stop when time gt {start + ramp:.6e} when {passed} when {own} lt {QUIET_CURRENT:g} "
            f"when {own} gt {-QUIET_CURRENT:g}",
            run_line,
            "delete all",

            # a stop that comes before the input edge is over is spurious (it
            # follows gmin stepping at the operating point), so such a run is
            # made again with no stop
            f"if vecmax(time) lt {start + ramp:.6e}",
            "destroy all",
            run_line,
            "end",
            f"meas tran delay_{run}_{tag} trig v(in_{pin}) val={mid:.6g} {'rise' if after else 'fall'}=1 "
            f"targ v(y) val={mid:.6g} {edge}=1",
            f"meas tran slew_{run}_{tag} trig v(y) val={first_level:.6g} {edge}=1 "
            f"targ v(y) val={second_level:.6g} {edge}=1",
            f"meas tran charge_{run}_{tag} integ i(vdd) from={start:.6e}",
            f"meas tran input_{run}_{tag} integ i(v_{pin}) from={start:.6e}",
            f"let end_{run}_{tag} = time[length(time) - 1]",
            f"let level_{run}_{tag} = v(y)[length(time) - 1]",
            f"print end_{run}_{tag} level_{run}_{tag}",
            "destroy all",
        ]
    return lines


def arc_deck(cell, ports, cases, corner, preamble, points):
    """Arcs over the grid, with the points of arc k tagged a{k}_p{i}_{j} and its reference point a{k}_ref.

    Every input has a pulse source, which an arc holds at its side levels
    or alters for each run, so one process with its models loaded once
    runs every arc.
    """
    lines = [f"* {cell} arcs at {corner.name}", *preamble,
             *instance_lines(cell, ports, corner.vdd, {}),
             *(f"v_{pin.lower()} in_{pin.lower()} 0 pulse(0 {corner.vdd} 1e-10 1e-10 1e-10 1e-9 2.2e-9)"
               for pin in delay.input_pins(ports)),
             *load_lines(), ".control", "set num_threads=1"]
    for k, case in enumerate(cases):
        lines.append(f"echo arc {arc_label(case)}")
        for pin, value in case.side:
            level = corner.vdd if value else 0
            lines.append(f"alter @v_{pin.lower()}[pulse] = [ {level} {level} 0 1e-10 1e-10 1 2 ]")
        for tag, point in points.items():
            lines += point_lines(f"a{k}_{tag}", case, point, corner.vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, cell, label, tags):
    """Every figure of every point, each found exactly once."""
    names = [f"{figure}_{tag}" for tag in tags for figure in FIGURES]
    try:
        values = spice.read_values(text, names)
    except BenchError as error:
        raise BenchError(f"{cell} arc {label}: {error}") from None
    return {tag: {figure: values[f"{figure}_{tag}"] for figure in FIGURES} for tag in tags}


def point_figures(cell, label, case, point, raw, vdd):
    """Delays, slews, energies, run lengths and input charge of one point, by output edge."""
    first = "fall" if case.inverting else "rise"
    second = "rise" if case.inverting else "fall"
    where = f"{cell} arc {label} at {point.slew * 1e9:g} ns, {point.load * 1e12:g} pF"
    result = {}
    for run, edge in (("a", first), ("b", second)):
        rail = vdd if edge == "rise" else 0.0
        length = raw[f"end_{run}"] - EDGE_START
        if not point.ramp - point.step < length < point.window + 2 * point.step:
            raise BenchError(f"{where}: the run of the {edge} ends at {raw[f'end_{run}']!r} s")
        result[f"length_{edge}"] = length

        # a run that ended early has passed STOP_LEVEL, and one that ran its
        # whole window must have settled
        band = 1 - STOP_LEVEL if length < point.window - point.step else SETTLED
        if abs(raw[f"level_{run}"] - rail) > band * vdd:
            raise BenchError(f"{where}: the output ends the {edge} at {raw[f'level_{run}']:.4g} V, not settled")
        for figure in ("delay", "slew"):
            value = raw[f"{figure}_{run}"]
            if not 0 < value < length:
                raise BenchError(f"{where}: {figure} of the {edge} is {value!r}")
            result[f"{figure}_{edge}"] = value

        # the supply charges the load on a rising output only, up to the
        # level it ends at; leakage comes off later, from the operating points
        supplied = -vdd * raw[f"charge_{run}"]
        load_energy = point.load * vdd * raw[f"level_{run}"] if edge == "rise" else 0.0
        result[f"energy_{edge}"] = supplied - load_energy

    # the input source charges the pin on its rise
    result["input_rise"] = -raw["input_a"] / vdd
    result["input_fall"] = raw["input_b"] / vdd
    for name in ("input_rise", "input_fall"):
        if not result[name] > 0:
            raise BenchError(f"{where}: {name} charge over swing is {result[name]!r}")
    return result


def grid_points(slews, loads):
    return {f"p{i}_{j}": Point(slew, load) for (i, slew), (j, load) in
            itertools.product(enumerate(slews), enumerate(loads))}


def characterise_arcs(cell, ports, cases, corner, header, netlist_path, slews, loads, folder):
    """Tables of each input and side state, plus its figures at the reference point, from one process."""
    labels = [arc_label(case) for case in cases]
    entry = catalogue.entry(cell)
    points = grid_points(slews, loads)
    points["ref"] = Point(delay.TRANSITION, entry.reference_load)
    preamble = [f".include {Path(header).resolve()}", f".include {Path(netlist_path).resolve()}"]
    started = time.monotonic()
    try:
        log = spice.run_ngspice(folder, arc_deck(cell, ports, cases, corner, preamble, points))
    except BenchError as error:
        raise BenchError(f"{cell} arc {', '.join(labels)}: {error}") from None
    arcs = []
    for k, (case, label) in enumerate(zip(cases, labels)):
        raw = read_points(log, cell, label, [f"a{k}_{tag}" for tag in points])
        figures = {tag: point_figures(cell, label, case, point, raw[f"a{k}_{tag}"], corner.vdd)
                   for tag, point in points.items()}
        tables = {}
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall",
                     "length_rise", "length_fall"):
            tables[name] = [[figures[f"p{i}_{j}"][name] for j in range(len(loads))] for i in range(len(slews))]
        arcs.append({"pin": case.pin, "side": dict((pin, int(value)) for pin, value in case.side),
                     "inverting": case.inverting, "tables": tables, "reference": figures["ref"]})
    print(f"{cell}: {corner.name} arcs {', '.join(labels)} done in {time.monotonic() - started:.1f} s", flush=True)
    return arcs


def characterise_arc(cell, ports, case, corner, header, netlist_path, slews, loads, folder):
    """Tables of one input and side state, plus its figures at the reference point."""
    return characterise_arcs(cell, ports, [case], corner, header, netlist_path, slews, loads, folder)[0]


# leakage

def leakage_deck(cell, ports, corner, preamble, states):
    pins = delay.input_pins(ports)
    lines = [f"* {cell} leakage in every input state at {corner.name}", *preamble,
             *instance_lines(cell, ports, corner.vdd, {pin: False for pin in pins}),
             ".control", "set num_threads=1"]
    for k, state in enumerate(states):
        for pin in pins:
            lines.append(f"alter v_{pin.lower()} {corner.vdd if state[pin] else 0}")
        lines += ["op", f"let supply_{k} = i(vdd)", f"let output_{k} = v(y)", f"print supply_{k} output_{k}"]
        for pin in pins:
            lines += [f"let input_{k}_{pin.lower()} = i(v_{pin.lower()})", f"print input_{k}_{pin.lower()}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_states(pins):
    return [dict(zip(pins, values)) for values in itertools.product((False, True), repeat=len(pins))]


def characterise_leakage(cell, ports, corner, header, netlist_path, folder):
    """Static power and output level in every input state, from DC operating points.

    The power is that of every source, because the gate current of a high
    input is drawn through the cell too.
    """
    entry = catalogue.entry(cell)
    pins = delay.input_pins(ports)
    states = input_states(pins)
    preamble = [f".include {Path(header).resolve()}", f".include {Path(netlist_path).resolve()}"]
    try:
        log = spice.run_ngspice(folder, leakage_deck(cell, ports, corner, preamble, states))
    except BenchError as error:
        raise BenchError(f"{cell} leakage: {error}") from None
    names = [name for k in range(len(states))
             for name in (f"supply_{k}", f"output_{k}", *(f"input_{k}_{pin.lower()}" for pin in pins))]
    try:
        values = spice.read_values(log, names)
    except BenchError as error:
        raise BenchError(f"{cell} leakage: {error}") from None
    result = []
    for k, state in enumerate(states):
        level = values[f"output_{k}"]
        expected = corner.vdd if entry.function(state) else 0.0
        if abs(level - expected) > SETTLED * corner.vdd:
            raise BenchError(f"{cell} leakage: output at {level:.4g} V in state {state_text(state)}")
        power = -corner.vdd * (values[f"supply_{k}"] + sum(values[f"input_{k}_{pin.lower()}"]
                                                         for pin in pins if state[pin]))
        if not power > 0:
            raise BenchError(f"{cell} leakage: {power!r} W in state {state_text(state)}")
        result.append({"state": {pin: int(value) for pin, value in state.items()}, "power": power})
    print(f"{cell}: {corner.name} leakage in {len(states)} states done", flush=True)
    return result


def state_text(state):
    return " ".join(f"{pin}={int(value)}" for pin, value in state.items())


# one corner of one library

def device_count(netlist_path):
    return sum(1 for line in Path(netlist_path).read_text().splitlines() if line[:1].upper() in ("X", "M"))


def jobs_of(cells, corner, header, slews, loads, extracted, root):
    """One job for the arcs of each cell and one for its leakage, with a cost to order them by."""
    jobs = []
    for cell in cells:
        netlist_path = Path(extracted) / f"{cell}.spice"
        if not netlist_path.is_file():
            raise BenchError(f"{cell}: no extracted netlist {netlist_path}")
        ports = cell_ports(cell, netlist_path)
        entry = catalogue.entry(cell)
        cases = delay.cases_of(list(entry.pins), entry.function)
        folder = Path(root) / corner.name / cell / "arcs"
        jobs.append((len(cases) * device_count(netlist_path), cell, "arcs",
                     (cell, ports, cases, corner, header, netlist_path, slews, loads, folder)))
        folder = Path(root) / corner.name / cell / "leakage"
        jobs.append((0, cell, "leakage", (cell, ports, corner, header, netlist_path, folder)))
    return jobs


def characterise(cells, corners, workers, extracted=EXTRACTED, root=BUILD_DIR):
    """Arcs and leakage of every cell at each corner, as one record a cell and corner."""
    jobs, records = [], {}
    for corner in corners:
        grid = liberty.kit_grid(liberty.kit_header(corner.name))
        slews = [value * liberty.TIME_UNIT for value in grid.slews]
        loads = [value * liberty.LOAD_UNIT for value in grid.loads]
        header = spice.corner_header(corner, Path(root) / corner.name)
        jobs += [(cost, corner.name, *job) for cost, *job in jobs_of(cells, corner, header, slews, loads,
                                                                      extracted, root)]
        for cell in cells:
            records[corner.name, cell] = {"cell": cell, "corner": corner.name, "vdd": corner.vdd,
                                          "temperature": corner.temperature, "slews": slews, "loads": loads,
                                          "arcs": [], "leakage": None}

    # start the costliest jobs first, so that no worker is left with a long one at the end
    jobs.sort(key=lambda job: job[0], reverse=True)
    with ThreadPoolExecutor(workers) as pool:
        futures = [(corner_name, cell, kind,
                    pool.submit(characterise_arcs if kind == "arcs" else characterise_leakage, *args))
                   for _, corner_name, cell, kind, args in jobs]
        try:
            for corner_name, cell, kind, future in futures:
                if kind == "arcs":
                    records[corner_name, cell]["arcs"] = future.result()
                else:
                    records[corner_name, cell]["leakage"] = future.result()
        except BaseException:
            # stop at the first failure rather than run the queue out
            pool.shutdown(cancel_futures=True)
            raise
    for record in records.values():
        take_leakage(record)
    return records


def take_leakage(record):
    """Take each run's leakage, in the state after the edge, off its energy."""
    entry = catalogue.entry(record["cell"])
    power = {tuple(state["state"][pin] for pin in entry.pins): state["power"] for state in record["leakage"]}
    for arc in record["arcs"]:
        for edge in ("rise", "fall"):
            after = dict(arc["side"], **{arc["pin"]: int((edge == "rise") != arc["inverting"])})
            leakage = power[tuple(after[pin] for pin in entry.pins)]
            energies, lengths = arc["tables"][f"energy_{edge}"], arc["tables"][f"length_{edge}"]
            for i, row in enumerate(energies):
                for j in range(len(row)):
                    row[j] -= leakage * lengths[i][j]
            arc["reference"][f"energy_{edge}"] -= leakage * arc["reference"][f"length_{edge}"]


def record_path(root, corner_name, cell):
    return Path(root) / corner_name / f"{cell}.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue characterise",
                                     description="Simulate every arc and input state of extracted cells "
                                                 "on the kit's Liberty grid")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True, help="tt or ss; may be given twice")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        corners = [spice.corner_of(name) for name in dict.fromkeys(args.corner)]
        started = time.monotonic()
        records = characterise(args.cells, corners, args.workers)
        for (corner_name, cell), record in records.items():
            path = record_path(BUILD_DIR, corner_name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"characterise: {len(args.cells)} cells at {' and '.join(c.name for c in corners)} in "
              f"{time.monotonic() - started:.1f} s with {args.workers} workers")
    except (BenchError, LookupError, OSError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0

