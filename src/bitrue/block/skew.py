# Per-path skew of the frame-word detector

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from bitrue import catalogue
from bitrue.block import detector
from bitrue.rules import PROJECT_ROOT
from bitrue.timing import delay, liberty

CORNERS = tuple(liberty.SUFFIXES)
RESULTS = "build/block/results/ihp-sg13g2/frame_word_detector/base"
SDC = "block/frame_word_detector.sdc"
DESIGN = "frame_word_detector"
BITRUE_OUTPUT = "Y"
# output pins of the flops, the bitrue cells and the kit's buffers and inverters
OUTPUT_PINS = ("Q", "Q_N", "Y", "X")
ENDPOINT_PREFIX = "found_"
DONE = "bitrue skew done"
MARK = "bitrue path"
EDGES = ("rise", "fall")

# the signals on a gate's other pins, in the order that names a side state
SIGNALS = ("hunt", "lock", "match", "force")
WORST = "worst"


class SkewError(Exception):
    pass


@dataclass(frozen=True)
class ComparePath:
    """One compare path: the launch pin, the input pins it passes and the endpoint."""
    launch: str
    pins: tuple
    cells: tuple
    endpoint: str

    @property
    def first(self):
        return self.pins[0]

    @property
    def gate_pin(self):
        return self.pins[-1].split("/")[1]

    @property
    def gate(self):
        return self.pins[-1].split("/")[0]

    @property
    def name(self):
        return ">".join(self.pins + (self.endpoint,))


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def bitrue_liberty(corner, root=PROJECT_ROOT):
    """The Liberty file of one corner that make library builds."""
    return root / "build" / "lib" / f"{liberty.library_name(corner)}.lib"


# reading the routed netlist

def read_verilog(text):
    """Instances of a structural netlist as {name: (cell, {pin: net})}."""
    body = re.sub(r"//[^\n]*", "", text)
    instances = {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        match = re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement)
        if not match or match.group(1) in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3)))
        instances[match.group(2)] = (match.group(1), {pin: net.strip() for pin, net in pins.items()})
    return instances


def compare_paths(instances):
    """Every path from a flop output through bitrue cells into a detection flop."""
    driver = {}
    for name, (cell, pins) in instances.items():
        for pin in OUTPUT_PINS:
            if pins.get(pin):
                driver[pins[pin]] = (name, cell, pin)

    def back(net, pins, cells):
        if net not in driver:
            raise SkewError(f"net {net} on a compare path has no flop or bitrue driver")
        name, cell, pin = driver[net]
        if cell.startswith("sg13g2_dfrbp"):
            return [(f"{name}/{pin}", tuple(pins), tuple(cells))]
        if not cell.startswith("bt_"):
            raise SkewError(f"net {net} on a compare path is driven by {name} ({cell})")
        found = []
        for input_pin, source in sorted(instances[name][1].items()):
            if input_pin != BITRUE_OUTPUT:
                found += back(source, [f"{name}/{input_pin}"] + pins, [cell] + cells)
        return found

    paths = []
    for name, (cell, pins) in sorted(instances.items()):
        if not name.startswith(ENDPOINT_PREFIX):
            continue
        if "D" not in pins:
            raise SkewError(f"{name} has no D connection")
        for launch, through, cells in back(pins["D"], [], []):
            paths.append(ComparePath(launch, through, cells, f"{name}/D"))
    if not paths:
        raise SkewError("the netlist has no path into a detection flop")
    return paths


def side_states(cell, pin):
    """The side states of one gate input, as {name: {pin: value}} in the cell's pin order.

    There is one for each input state in which the pin switches the output,
    as for the `when` arcs of the Liberty, and each is named by the signals
    asserted on the gate's other pins.
    """
    roles = detector.GATE_ROLES.get(cell)
    if roles is None or pin not in roles:
        raise SkewError(f"pin {pin} of {cell} is no gate input of the detector")
    entry = catalogue.entry(cell)
    states = {}
    for case in delay.cases_of(list(entry.pins), entry.function):
        if case.pin != pin:
            continue
        side = {other: int(value) for other, value in case.side}
        asserted = {roles[other][0] for other, value in side.items() if value == roles[other][1]}
        states["_".join(signal for signal in SIGNALS if signal in asserted)] = side
    return dict(sorted(states.items()))


def states_of(path):
    return [WORST] + list(side_states(path.cells[-1], path.gate_pin))


# the OpenSTA script

def sta_script(paths, files):
    kit, ours = files["kit_lib"], files["bitrue_lib"]
    lines = [f"read_liberty {kit}", f"read_liberty {ours}", f"read_verilog {files['netlist']}",
             f"link_design {DESIGN}", f"read_sdc {files['sdc']}", "set_propagated_clock [all_clocks]",
             f"read_spef {files['spef']}", "set_case_analysis 1 [get_ports rst_n]"]
    by_state = defaultdict(list)
    for path in paths:
        for state in states_of(path):
            by_state[(path.cells[-1], path.gate_pin, state)].append(path)
    for (cell, gate_pin, state), members in sorted(by_state.items()):
        states = side_states(cell, gate_pin)
        side = states.get(state, {})
        # only the `when` arc of a side state, not the default arc, may time the gate;
        # a pin with one side state has one arc, which OpenSTA counts as a default arc
        conditional = state != WORST and len(states) > 1
        lines.append(f"set sta_cond_default_arcs_enabled {0 if conditional else 1}")
        gates = sorted({path.gate for path in members})
        for gate in gates:
            for pin, value in sorted(side.items()):
                lines.append(f"set_case_analysis {value} [get_pins {gate}/{pin}]")
        for path in members:
            through = " ".join(f"-through [get_pins {pin}]" for pin in path.pins[1:])
            launch = path.launch.split("/")[0]
            for edge in EDGES:
                lines.append(f'puts "{MARK} {path.name} {state} {edge}"')
                lines.append(f"report_checks -path_delay max -from [get_pins {launch}/CLK] "
                             f"-{edge}_through [get_pins {path.first}] {through} -to [get_pins {path.endpoint}] "
                             f"-fields {{slew capacitance}} -format json -digits 6")
        for gate in gates:
            for pin in sorted(side):
                lines.append(f"unset_case_analysis [get_pins {gate}/{pin}]")
    lines += ["set sta_cond_default_arcs_enabled 1", f'puts "{MARK} worst_slack"', "report_worst_slack -max -digits 6",
              f'puts "{MARK} checks"',
              "report_check_types -max_fanout -max_capacitance -max_slew -violators -digits 6",
              f'puts "{DONE}"']
    return "\n".join(lines) + "\n"


# reading the report

def read_report(text, paths):
    """Arrival of every path, edge and state from the first bitrue pin, with the setup figures."""
    expected = {path.name: path for path in paths}
    lines = text.splitlines()
    if DONE not in (line.strip() for line in lines):
        raise SkewError("the STA report did not finish")
    sections, current = [], None
    for line in lines:
        if line.startswith(MARK):
            current = (line[len(MARK):].split(), [])
            sections.append(current)
        elif current is not None:
            current[1].append(line)
    records, worst_slack, violations = [], None, None
    for words, body in sections:
        text_body = "\n".join(body).replace(DONE, "")
        if words == ["worst_slack"]:
            match = re.search(r"worst slack max\s+(-?[\d.]+(?:e[-+]?\d+)?)", text_body)
            if not match:
                raise SkewError("the report has no worst slack")
            worst_slack = float(match.group(1))
            continue
        if words == ["checks"]:
            violations = [line.strip() for line in body if "VIOLATED" in line]
            continue
        if len(words) != 3 or words[2] not in EDGES:
            raise SkewError(f"unreadable path heading: {' '.join(words)!r}")
        name, state, edge = words
        if name not in expected:
            raise SkewError(f"the report names a path {name} that the netlist does not have")
        if state not in states_of(expected[name]):
            raise SkewError(f"the report times {name} in the state {state}, which its gate does not have")
        records.append(path_record(expected[name], state, edge, text_body))
    if worst_slack is None or violations is None:
        raise SkewError("the report lacks its worst slack or its check section")
    wanted = {(path.name, state, edge) for path in paths for state in states_of(path) for edge in EDGES}
    found = {(r["path"], r["state"], r["edge"]) for r in records}
    if len(found) != len(records):
        raise SkewError("the report times a path twice")
    if wanted - found:
        missing = sorted(wanted - found)[0]
        raise SkewError(f"the report has no path {' '.join(missing)}")
    return {"paths": records, "worst_slack": worst_slack, "violations": violations}


def path_record(path, state, edge, body):
    if "No paths found." in body:
        raise SkewError(f"{path.name} {state} {edge}: OpenSTA found no such path")
    try:
        report = json.loads(body)
        checks = report["checks"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise SkewError(f"{path.name} {state} {edge}: the path report is not readable") from None
    if len(checks) != 1:
        raise SkewError(f"{path.name} {state} {edge}: {len(checks)} paths reported where one is wanted")
    check = checks[0]
    try:
        points = {point["pin"]: float(point["arrival"]) for point in check["source_path"]}
        slews = {point["pin"]: float(point["slew"]) for point in check["source_path"] if "slew" in point}
        loads = {point["pin"]: float(point["capacitance"]) for point in check["source_path"]
                 if "capacitance" in point}
        arrival = float(check["data_arrival_time"])
        slack = float(check["slack"])
        start = check["startpoint"]
    except (KeyError, TypeError, ValueError):
        raise SkewError(f"{path.name} {state} {edge}: the path report lacks a figure") from None
    if start != path.launch:
        raise SkewError(f"{path.name} {state} {edge}: starts at {start}, not at {path.launch}")
    for pin in path.pins:
        if pin not in points:
            raise SkewError(f"{path.name} {state} {edge}: the reported path does not pass {pin}")
    stages = []
    for pin in path.pins:
        instance = pin.split("/")[0]
        output = f"{instance}/{BITRUE_OUTPUT}"
        if output not in points:
            raise SkewError(f"{path.name} {state} {edge}: the reported path does not pass {output}")
        stages.append(points[output] - points[pin])
    return {"path": path.name, "launch": path.launch, "state": state, "edge": edge,
            "cells": list(path.cells), "pins": list(path.pins),
            "delay_ps": (arrival - points[path.first]) * 1e12, "stages_ps": [s * 1e12 for s in stages],
            "slack_ps": slack * 1e12,
            "slews_ps": [slews[pin] * 1e12 if pin in slews else None for pin in path.pins],
            "loads_ff": [loads[output] * 1e15 if output in loads else None
                         for output in (f"{pin.split('/')[0]}/{BITRUE_OUTPUT}" for pin in path.pins)]}


# figures

def analyse(records):
    """Skew to the group mean and the rise/fall difference of every path, edge and state."""
    delay = {(r["path"], r["state"], r["edge"]): r["delay_ps"] for r in records}
    launch_of = {r["path"]: r["launch"] for r in records}
    cells_of = {r["path"]: r["cells"] for r in records}
    groups = defaultdict(list)
    for r in records:
        groups[(r["launch"], r["state"], r["edge"])].append(r["delay_ps"])
    means = {key: sum(values) / len(values) for key, values in groups.items()}
    rows = []
    for (path, state, edge), value in sorted(delay.items()):
        if (path, state, opposite(edge)) not in delay:
            raise SkewError(f"{path} {state}: only the {edge} edge was timed")
        rows.append({"path": path, "launch": launch_of[path], "cells": cells_of[path], "state": state, "edge": edge,
                     "delay_ps": value, "skew_ps": value - means[(launch_of[path], state, edge)],
                     "group_size": len(groups[(launch_of[path], state, edge)]),
                     "rise_fall_ps": delay[(path, state, "rise")] - delay[(path, state, "fall")]})
    return rows


def largest(rows, key):
    """The row of largest magnitude of one figure; ties go to the first in order."""
    if not rows:
        raise SkewError("no paths to pick from")
    return max(rows, key=lambda row: abs(row[key]))


def stage_mismatch(records):
    """Worst |rise - fall| over the mean of each bitrue stage at its routed load, by cell.

    A path's rise and fall records give the two input edges of each stage,
    each with the slew that its own path brings.
    """
    pairs = defaultdict(dict)
    for r in records:
        pairs[(r["path"], r["state"])][r["edge"]] = r
    worst = {}
    for (path, state), edges in sorted(pairs.items()):
        if set(edges) != set(EDGES):
            raise SkewError(f"{path} {state}: only one edge was timed")
        rise, fall = edges["rise"], edges["fall"]
        for pin, cell, up, down in zip(rise["pins"], rise["cells"], rise["stages_ps"], fall["stages_ps"]):
            value = 100 * abs(up - down) / ((up + down) / 2)
            if cell not in worst or value > worst[cell][0]:
                worst[cell] = (value, pin, state)
    return worst


def figures(rows, records):
    """Skew, rise/fall difference and setup slack over one set of paths."""
    skew = largest(rows, "skew_ps")
    rise_fall = largest(rows, "rise_fall_ps")
    # one rise/fall difference for each path and state
    differences = [row["rise_fall_ps"] for row in rows if row["edge"] == "rise"]
    return {
        "paths": len({r["path"] for r in rows}),
        "groups": len({r["launch"] for r in rows}),
        "largest_skew_ps": round(skew["skew_ps"], 2),
        "largest_skew_at": f"{skew['path']} {skew['state']} {skew['edge']}",
        "largest_rise_fall_ps": round(rise_fall["rise_fall_ps"], 2),
        "largest_rise_fall_at": f"{rise_fall['path']} {rise_fall['state']}",
        "mean_rise_fall_ps": round(sum(differences) / len(differences), 2),
        "mean_rise_fall_size_ps": round(sum(map(abs, differences)) / len(differences), 2),
        "least_compare_slack_ps": round(min(r["slack_ps"] for r in records), 1),
    }


def summarise(corner, report):
    rows = analyse(report["paths"])
    by_cell = {}
    for cell in sorted({cell for row in rows for cell in row["cells"]}):
        by_cell[cell] = figures([row for row in rows if cell in row["cells"]],
                                [r for r in report["paths"] if cell in r["cells"]])
    return {
        "corner": corner,
        **figures(rows, report["paths"]),
        "worst_slack_ps": round(report["worst_slack"] * 1e3, 1),
        "stage_mismatch_pct": {cell: {"pct": round(value, 2), "pin": pin, "state": state}
                               for cell, (value, pin, state) in sorted(stage_mismatch(report["paths"]).items())},
        "by_cell": by_cell,
        "violations": report["violations"],
    }


# running

def corner_files(corner, results=RESULTS, root=PROJECT_ROOT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SkewError("PDK_ROOT is not set")
    files = {"kit_lib": Path(pdk_root) / liberty.KIT_LIBERTY.format(suffix=liberty.SUFFIXES[corner]),
             "bitrue_lib": bitrue_liberty(corner, root),
             "netlist": root / results / "6_final.v", "spef": root / results / "6_final.spef",
             "sdc": root / SDC}
    for kind, path in files.items():
        if not path.is_file():
            raise SkewError(f"{path}: no such file ({kind})")
    return files


def run_corner(corner, paths, folder):
    if shutil.which("sta") is None:
        raise SkewError("sta is not on PATH")
    files = corner_files(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(sta_script(paths, files))
    log = folder / f"{corner}.log"
    with log.open("w") as output:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SkewError(f"sta failed at {corner}, see {log}")
    return read_report(log.read_text(), paths)


def compare_violations(violations, paths):
    """Design rule violations on a launch pin or a bitrue pin of a compare path."""
    pins = {path.launch for path in paths}
    instances = {pin.split("/")[0] for path in paths for pin in path.pins}
    found = []
    for line in violations:
        pin = line.split()[0]
        if pin in pins or pin.split("/")[0] in instances:
            found.append(line)
    return found


def print_summary(summary):
    corner = summary["corner"]
    print(f"skew {corner}: {summary['paths']} paths in {summary['groups']} launch groups")
    print(f"skew {corner}: largest skew to the group mean {summary['largest_skew_ps']} ps "
          f"({summary['largest_skew_at']})")
    print(f"skew {corner}: largest rise/fall difference {summary['largest_rise_fall_ps']} ps "
          f"({summary['largest_rise_fall_at']})")
    print(f"skew {corner}: mean rise/fall difference {summary['mean_rise_fall_ps']} ps, "
          f"{summary['mean_rise_fall_size_ps']} ps in size")
    print(f"skew {corner}: worst setup slack {summary['worst_slack_ps']} ps, "
          f"least on a compare path {summary['least_compare_slack_ps']} ps")
    for cell, figure in summary["stage_mismatch_pct"].items():
        print(f"skew {corner}: {cell} worst rise/fall mismatch at its routed load {figure['pct']} % "
              f"({figure['pin']}, {figure['state']})")
    for cell, figure in summary["by_cell"].items():
        print(f"skew {corner}: through {cell}: {figure['paths']} paths, largest skew {figure['largest_skew_ps']} ps "
              f"({figure['largest_skew_at']}), largest rise/fall difference {figure['largest_rise_fall_ps']} ps "
              f"({figure['largest_rise_fall_at']}), mean {figure['mean_rise_fall_ps']} ps, "
              f"least slack {figure['least_compare_slack_ps']} ps")
    for line in summary["violations"]:
        print(f"skew {corner}: design rule violation: {line}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue skew", description="Per-path skew of the routed frame-word detector.")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--out", type=Path, default=Path("build/block/skew"))
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    failures = []
    try:
        netlist = PROJECT_ROOT / RESULTS / "6_final.v"
        if not netlist.is_file():
            raise SkewError(f"{netlist}: no routed netlist")
        instances = read_verilog(netlist.read_text())
        paths = compare_paths(instances)
        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            print(f"skew {corner}: timing {len(paths)} paths in every side state")
            report = run_corner(corner, paths, args.out)
            summary = summarise(corner, report)
            (args.out / f"{corner}.json").write_text(json.dumps({"summary": summary, **report}, indent=1) + "\n")
            print_summary(summary)
            failures += [f"{corner}: {line}" for line in compare_violations(report["violations"], paths)]
    except SkewError as error:
        print(f"skew: {error}", file=sys.stderr)
        return 2
    for line in failures:
        print(f"skew: design rule violation on a compare path at {line}")
    return 1 if failures else 0

