# Pre-layout sizing bench

import argparse
import itertools
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bitrue import catalogue, netlist
from bitrue.catalogue import a21oi, a22oi, nand4, nor4, o21ai, o22ai
from bitrue.rules import PROJECT_ROOT, RuleError, wiring_budget
from bitrue.spice import CORNERS, KIT, KIT_MODELS, BenchError, pdk_root
from bitrue.timing import delay
from bitrue.timing.delay import (MISMATCH_LIMIT, RAMP, SLEW_LOWER, SLEW_UPPER, SPREAD_GOAL, TRANSITION, mismatch,
                                 slowest, spread, within_limit, worst_mismatch)

CELLS_DIR = PROJECT_ROOT / "cells"
BUILD_DIR = PROJECT_ROOT / "build" / "sizing"

KIT_CDL = f"{KIT}/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

# each cell is sized for the worst of half, once and twice its reference load
LOAD_FACTORS = (0.5, 1.0, 2.0)
WORKERS = 2

NMOS_MIN = 0.32
PMOS_MIN = 0.32
WIDTH_SUM_MAX = 0.82
WIDTH_STEP = 0.01
LENGTH = 0.13
DEVICE_MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Topology:
    pins: tuple
    function: object
    devices: tuple
    groups: dict
    cell: str = None
    taper: tuple = ()
    row_limit: int = None


# Devices are (name, type, drain, gate, source, finger group). Group ranges
# bound the search. Pin order follows the kit counterpart. The groups named
# in taper, from Y towards the rail, may only keep or raise their count, and
# row_limit bounds the larger of the NMOS and PMOS finger totals.
TOPOLOGIES = {
    "bt_a21oi_1": Topology(
        ("A1", "A2", "B1"), a21oi,
        (("MN0", "n", "Y", "B1", "VSS", "n_b"),
         ("MN1", "n", "Y", "A1", "net1", "n_a"),
         ("MN2", "n", "net1", "A2", "VSS", "n_a"),
         ("MP0", "p", "net2", "A1", "VDD", "p_a"),
         ("MP1", "p", "net2", "A2", "VDD", "p_a"),
         ("MP2", "p", "Y", "B1", "net2", "p_b")),
        {"n_a": range(1, 4), "n_b": range(1, 3), "p_a": range(1, 8), "p_b": range(1, 3)}),
    # staged: NOR2(A1, A2) and an inverter on B1, a NOR2 of the two, an output inverter
    "bt_o21ai_1": Topology(
        ("A1", "A2", "B1"), o21ai,
        (("MP0", "p", "net1", "A1", "VDD", "p_nor"),
         ("MP1", "p", "xa", "A2", "net1", "p_nor"),
         ("MN0", "n", "xa", "A1", "VSS", "n_nor"),
         ("MN1", "n", "xa", "A2", "VSS", "n_nor"),
         ("MP2", "p", "xb", "B1", "VDD", "p_inv"),
         ("MN2", "n", "xb", "B1", "VSS", "n_inv"),
         ("MP3", "p", "net2", "xa", "VDD", "p_mid"),
         ("MP4", "p", "z", "xb", "net2", "p_mid"),
         ("MN3", "n", "z", "xa", "VSS", "n_mid"),
         ("MN4", "n", "z", "xb", "VSS", "n_mid"),
         ("MP5", "p", "Y", "z", "VDD", "p_out"),
         ("MN5", "n", "Y", "z", "VSS", "n_out")),
        {"p_nor": range(1, 4), "n_nor": range(1, 2), "p_inv": range(1, 3), "n_inv": range(1, 2),
         "p_mid": range(1, 4), "n_mid": range(1, 2), "p_out": range(1, 5), "n_out": range(1, 3)}),
    "bt_o21ai_1_one_stage": Topology(
        ("A1", "A2", "B1"), o21ai,
        (("MP0", "p", "net1", "A1", "VDD", "p_a"),
         ("MP1", "p", "Y", "A2", "net1", "p_a"),
         ("MP2", "p", "Y", "B1", "VDD", "p_b"),
         ("MN0", "n", "net2", "A2", "VSS", "n_a"),
         ("MN1", "n", "Y", "B1", "net2", "n_b"),
         ("MN2", "n", "net2", "A1", "VSS", "n_a")),
        {"n_a": range(1, 6), "n_b": range(1, 3), "p_a": range(1, 5), "p_b": range(1, 3)},
        "bt_o21ai_1"),
    "bt_nand4_1": Topology(
        ("A", "B", "C", "D"), nand4,
        (("MN0", "n", "Y", "A", "net1", "n"),
         ("MN1", "n", "net1", "B", "net2", "n"),
         ("MN2", "n", "net2", "C", "net3", "n"),
         ("MN3", "n", "net3", "D", "VSS", "n"),
         ("MP0", "p", "Y", "A", "VDD", "p"),
         ("MP1", "p", "Y", "B", "VDD", "p"),
         ("MP2", "p", "Y", "C", "VDD", "p"),
         ("MP3", "p", "Y", "D", "VDD", "p")),
        {"n": range(1, 6), "p": range(1, 3)}),
    "bt_nor4_1": Topology(
        ("A", "B", "C", "D"), nor4,
        (("MP0", "p", "net1", "A", "VDD", "p"),
         ("MP1", "p", "net2", "B", "net1", "p"),
         ("MP2", "p", "net3", "C", "net2", "p"),
         ("MP3", "p", "Y", "D", "net3", "p"),
         ("MN0", "n", "Y", "A", "VSS", "n"),
         ("MN1", "n", "Y", "B", "VSS", "n"),
         ("MN2", "n", "Y", "C", "VSS", "n"),
         ("MN3", "n", "Y", "D", "VSS", "n")),
        {"n": range(1, 3), "p": range(1, 9)}),
    "bt_a22oi_1": Topology(
        ("A1", "A2", "B1", "B2"), a22oi,
        (("MN0", "n", "Y", "A1", "net1", "n_a"),
         ("MN1", "n", "net1", "A2", "VSS", "n_a"),
         ("MN2", "n", "Y", "B1", "net2", "n_b"),
         ("MN3", "n", "net2", "B2", "VSS", "n_b"),
         ("MP0", "p", "net3", "A1", "VDD", "p_a"),
         ("MP1", "p", "net3", "A2", "VDD", "p_a"),
         ("MP2", "p", "Y", "B1", "net3", "p_b"),
         ("MP3", "p", "Y", "B2", "net3", "p_b")),
        {"n_a": range(1, 4), "n_b": range(1, 4), "p_a": range(1, 7), "p_b": range(1, 7)}),
    "bt_o22ai_1": Topology(
        ("A1", "A2", "B1", "B2"), o22ai,
        (("MP0", "p", "Y", "A1", "net1", "p_a"),
         ("MP1", "p", "net1", "A2", "VDD", "p_a"),
         ("MP2", "p", "Y", "B1", "net2", "p_b"),
         ("MP3", "p", "net2", "B2", "VDD", "p_b"),
         ("MN0", "n", "net3", "A1", "VSS", "n_a"),
         ("MN1", "n", "net3", "A2", "VSS", "n_a"),
         ("MN2", "n", "Y", "B1", "net3", "n_b"),
         ("MN3", "n", "Y", "B2", "net3", "n_b")),
        {"n_a": range(1, 7), "n_b": range(1, 7), "p_a": range(1, 4), "p_b": range(1, 4)}),
    # two-stage forms: NAND2 (NOR2) input stages, a NAND2 (NOR2) and an inverter
    "bt_a22oi_2s": Topology(
        ("A1", "A2", "B1", "B2"), a22oi,
        (("MN0", "n", "xa", "A1", "net1", "n_in"),
         ("MN1", "n", "net1", "A2", "VSS", "n_in"),
         ("MN2", "n", "xb", "B1", "net2", "n_in"),
         ("MN3", "n", "net2", "B2", "VSS", "n_in"),
         ("MP0", "p", "xa", "A1", "VDD", "p_in"),
         ("MP1", "p", "xa", "A2", "VDD", "p_in"),
         ("MP2", "p", "xb", "B1", "VDD", "p_in"),
         ("MP3", "p", "xb", "B2", "VDD", "p_in"),
         ("MN4", "n", "z", "xa", "net3", "n_mid"),
         ("MN5", "n", "net3", "xb", "VSS", "n_mid"),
         ("MP4", "p", "z", "xa", "VDD", "p_mid"),
         ("MP5", "p", "z", "xb", "VDD", "p_mid"),
         ("MN6", "n", "Y", "z", "VSS", "n_out"),
         ("MP6", "p", "Y", "z", "VDD", "p_out")),
        {"n_in": range(1, 3), "p_in": range(1, 2), "n_mid": range(1, 3), "p_mid": range(1, 2),
         "n_out": range(1, 2), "p_out": range(1, 3)},
        "bt_a22oi_1"),
    "bt_o22ai_2s": Topology(
        ("A1", "A2", "B1", "B2"), o22ai,
        (("MP0", "p", "xa", "A1", "net1", "p_in"),
         ("MP1", "p", "net1", "A2", "VDD", "p_in"),
         ("MP2", "p", "xb", "B1", "net2", "p_in"),
         ("MP3", "p", "net2", "B2", "VDD", "p_in"),
         ("MN0", "n", "xa", "A1", "VSS", "n_in"),
         ("MN1", "n", "xa", "A2", "VSS", "n_in"),
         ("MN2", "n", "xb", "B1", "VSS", "n_in"),
         ("MN3", "n", "xb", "B2", "VSS", "n_in"),
         ("MP4", "p", "z", "xa", "net3", "p_mid"),
         ("MP5", "p", "net3", "xb", "VDD", "p_mid"),
         ("MN4", "n", "z", "xa", "VSS", "n_mid"),
         ("MN5", "n", "z", "xb", "VSS", "n_mid"),
         ("MN6", "n", "Y", "z", "VSS", "n_out"),
         ("MP6", "p", "Y", "z", "VDD", "p_out")),
        {"n_in": range(1, 2), "p_in": range(1, 4), "n_mid": range(1, 2), "p_mid": range(1, 4),
         "n_out": range(1, 2), "p_out": range(1, 3)},
        "bt_o22ai_1"),
}

# stack order flipped: the parallel pair sits at the output, its series
# partner at the rail, so the node between them swings with Y in every side state
TOPOLOGIES["bt_a21oi_1_flip"] = Topology(
    ("A1", "A2", "B1"), a21oi,
    (("MN0", "n", "Y", "B1", "VSS", "n_b"),
     ("MN1", "n", "Y", "A1", "net1", "n_a"),
     ("MN2", "n", "net1", "A2", "VSS", "n_a"),
     ("MP0", "p", "Y", "A1", "net2", "p_a"),
     ("MP1", "p", "Y", "A2", "net2", "p_a"),
     ("MP2", "p", "net2", "B1", "VDD", "p_b")),
    TOPOLOGIES["bt_a21oi_1"].groups, "bt_a21oi_1")
TOPOLOGIES["bt_o21ai_1_flip"] = Topology(
    ("A1", "A2", "B1"), o21ai,
    (("MP0", "p", "net1", "A1", "VDD", "p_a"),
     ("MP1", "p", "Y", "A2", "net1", "p_a"),
     ("MP2", "p", "Y", "B1", "VDD", "p_b"),
     ("MN0", "n", "Y", "A2", "net2", "n_a"),
     ("MN1", "n", "net2", "B1", "VSS", "n_b"),
     ("MN2", "n", "Y", "A1", "net2", "n_a")),
    TOPOLOGIES["bt_o21ai_1_one_stage"].groups, "bt_o21ai_1")

# tapered stacks: one finger group for each stack device
TOPOLOGIES["bt_nand4_1_taper"] = Topology(
    ("A", "B", "C", "D"), nand4,
    (("MN0", "n", "Y", "A", "net1", "n_a"),
     ("MN1", "n", "net1", "B", "net2", "n_b"),
     ("MN2", "n", "net2", "C", "net3", "n_c"),
     ("MN3", "n", "net3", "D", "VSS", "n_d"),
     *TOPOLOGIES["bt_nand4_1"].devices[4:]),
    {"n_a": range(1, 8), "n_b": range(1, 8), "n_c": range(1, 8), "n_d": range(1, 8), "p": range(1, 3)},
    "bt_nand4_1", taper=("n_a", "n_b", "n_c", "n_d"), row_limit=10)
TOPOLOGIES["bt_nor4_1_taper"] = Topology(
    ("A", "B", "C", "D"), nor4,
    (("MP0", "p", "net1", "A", "VDD", "p_a"),
     ("MP1", "p", "net2", "B", "net1", "p_b"),
     ("MP2", "p", "net3", "C", "net2", "p_c"),
     ("MP3", "p", "Y", "D", "net3", "p_d"),
     *TOPOLOGIES["bt_nor4_1"].devices[4:]),
    {"p_a": range(2, 9), "p_b": range(2, 9), "p_c": range(2, 9), "p_d": range(2, 9), "n": range(1, 3)},
    "bt_nor4_1", taper=("p_d", "p_c", "p_b", "p_a"), row_limit=18)


def chains(kind, orders, group, first=0):
    """Single-finger series chains from Y to the rail, one for each gate order from Y."""
    rail = "VSS" if kind == "n" else "VDD"
    devices = []
    for letter, order in zip("abcd", orders):
        nets = ["Y", *(f"{kind}{k}{letter}" for k in range(1, len(order))), rail]
        for gate, drain, source in zip(order, nets, nets[1:]):
            devices.append((f"M{kind.upper()}{first + len(devices)}", kind, drain, gate, source, group))
    return tuple(devices)


# Position-balanced stacks split the series stack into single-finger chains
# with mirrored or rotated gate orders, so the inputs share the places next
# to Y and next to the rail.
PAIR_ORDERS = (("A", "B", "C", "D"), ("D", "C", "B", "A"))
CYCLIC_ORDERS = (("A", "B", "C", "D"), ("B", "C", "D", "A"), ("C", "D", "A", "B"), ("D", "A", "B", "C"))

TOPOLOGIES["bt_nand4_1_pair"] = Topology(
    ("A", "B", "C", "D"), nand4,
    (*chains("n", PAIR_ORDERS, "n"), *TOPOLOGIES["bt_nand4_1"].devices[4:]),
    {"n": range(1, 2), "p": range(1, 3)}, "bt_nand4_1")
TOPOLOGIES["bt_nor4_1_cyclic"] = Topology(
    ("A", "B", "C", "D"), nor4,
    (*chains("p", CYCLIC_ORDERS, "p"), *TOPOLOGIES["bt_nor4_1"].devices[4:]),
    {"p": range(1, 2), "n": range(1, 3)}, "bt_nor4_1")
TOPOLOGIES["bt_nor4_1_pair4"] = Topology(
    ("A", "B", "C", "D"), nor4,
    (*chains("p", PAIR_ORDERS * 2, "p"), *TOPOLOGIES["bt_nor4_1"].devices[4:]),
    {"p": range(1, 2), "n": range(1, 3)}, "bt_nor4_1")
TOPOLOGIES["bt_a21oi_1_pair"] = Topology(
    ("A1", "A2", "B1"), a21oi,
    (("MN0", "n", "Y", "B1", "VSS", "n_b"),
     *chains("n", (("A1", "A2"), ("A2", "A1")), "n_a", first=1),
     *TOPOLOGIES["bt_a21oi_1"].devices[3:]),
    {**TOPOLOGIES["bt_a21oi_1"].groups, "n_a": range(1, 2)}, "bt_a21oi_1")

CENTRAL_CELLS = catalogue.CENTRAL_CELLS

progress_lock = threading.Lock()


def say(text):
    with progress_lock:
        print(text, flush=True)


def widths():
    steps = round((WIDTH_SUM_MAX - NMOS_MIN - PMOS_MIN) / WIDTH_STEP)
    return [(round(NMOS_MIN + i * WIDTH_STEP, 2), round(WIDTH_SUM_MAX - NMOS_MIN - i * WIDTH_STEP, 2))
            for i in range(steps + 1)]


def check_geometry(cell):
    for kind, least in (("nmos", NMOS_MIN), ("pmos", PMOS_MIN)):
        found = {t.w for t in cell.of_kind(kind)}
        if len(found) != 1:
            raise BenchError(f"{cell.name}: {kind} fingers have widths {sorted(found)}, not one width")
        if found.pop() < least - 1e-9:
            raise BenchError(f"{cell.name}: {kind} finger narrower than {least} um")
    wn, wp = cell.of_kind("nmos")[0].w, cell.of_kind("pmos")[0].w
    if wn + wp > WIDTH_SUM_MAX + 1e-9:
        raise BenchError(f"{cell.name}: wn + wp = {wn + wp:.2f} um exceeds {WIDTH_SUM_MAX} um")
    for t in cell.transistors:
        if abs(t.l - LENGTH) > 1e-9 or t.ng != 1:
            raise BenchError(f"{cell.name}: {t.name} must have l={LENGTH}u and ng=1")
    return wn, wp


def cdl_text(name, topology, wn, wp, fingers, title=None):
    pins = " ".join(f"{p}:I" for p in topology.pins)
    lines = [f"* {title or name}",
             f".SUBCKT {name} Y {' '.join(topology.pins)} VDD VSS",
             f"*.PININFO {pins} Y:O VDD:B VSS:B"]
    for device, kind, drain, gate, source, group in topology.devices:
        width = wn if kind == "n" else wp
        bulk = "VSS" if kind == "n" else "VDD"
        lines.append(f"{device} {drain} {gate} {source} {bulk} {DEVICE_MODELS[kind]} "
                     f"w={width:.2f}u l={LENGTH:.2f}u ng=1 m={fingers[group]}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def stage_nets(cell):
    """Inner nets that one stage drives and the next takes at a gate, in name order."""
    gates = {t.gate for t in cell.transistors}
    diffusions = {net for t in cell.transistors for net in (t.drain, t.source)}
    return sorted((gates & diffusions) - set(cell.ports) - set(netlist.SUPPLIES))


def spice_subckt(cell, wiring=0.0):
    """The cell as a subcircuit, with the wiring budget from each inner stage net to VSS."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for t in cell.transistors:
        lines.append(f"X{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} "
                     f"w={t.w}u l={t.l}u ng={t.ng} m={t.m}")
    if wiring:
        for net in stage_nets(cell):
            lines.append(f"Cwiring_{net} {net} VSS {wiring:.4e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def kit_cell(name):
    text = (pdk_root() / KIT_CDL).read_text()
    match = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the kit CDL holds no {name}")
    return netlist.parse(match[0], f"{KIT_CDL}:{name}")[name]


def function_of(cell):
    """Logic function of a library cell or of its kit counterpart of the same function."""
    try:
        entry = catalogue.entry(cell.name if cell.name in catalogue.CELLS else catalogue.kit_function(cell.name))
    except LookupError:
        raise BenchError(f"{cell.name}: no logic function known") from None
    pins = tuple(delay.input_pins(cell.ports))
    if sorted(pins) != sorted(entry.pins) or delay.OUTPUT not in cell.ports:
        raise BenchError(f"{cell.name}: pins {' '.join(cell.ports)} differ from Y {' '.join(entry.pins)}")
    return entry.function


def loads_of(name):
    return [factor * catalogue.entry(name).reference_load for factor in LOAD_FACTORS]


def simulate(cell, corner, folder, loads, ramp=RAMP, function=None, wiring=0.0):
    """Delays of every case at every load, as a list for each load."""
    preamble = [f".lib {Path(KIT_MODELS).name} {corner.section}", ".include cell.spice",
                f".temp {corner.temperature}"]
    return delay.measure(f"{cell.name} delay bench at {corner.name}", cell.name, cell.ports,
                         function or function_of(cell), corner.vdd, preamble, folder, loads,
                         {"cell.spice": spice_subckt(cell, wiring)}, ramp)


def cell_path(name):
    return CELLS_DIR / f"{name}.cdl"


def committed_cells():
    return sorted(path.stem for path in CELLS_DIR.glob("*.cdl") if path.stem in catalogue.CELLS)


def report_cell(name, wiring):
    cell = netlist.read_cell(cell_path(name))
    wn, wp = check_geometry(cell)
    kit = kit_cell(catalogue.entry(name).kit)
    loads = loads_of(name)
    rows = {}
    for corner in CORNERS:
        say(f"{name}: simulating {corner.name}")
        own = simulate(cell, corner, BUILD_DIR / "report" / name / corner.name, loads, wiring=wiring)
        say(f"{name}: simulating kit {kit.name} at {corner.name}")
        # take the kit cell's own function, as o22ai is compared with o21ai
        reference = simulate(kit, corner, BUILD_DIR / "report" / kit.name / corner.name, loads,
                             function=function_of(kit))
        rows[corner.name] = (own, reference)
    return cell, wn, wp, rows


def fingers_text(cell):
    return " ".join(f"{t.name}({t.gate})x{t.m}" for t in cell.transistors)


def miss_verdict(misses, names, listed):
    """Exit code and lines for the misses ("CELL CORNER") of a report against the listed cells."""
    missed_cells = {miss.split()[0] for miss in misses}
    listed_misses = [miss for miss in misses if miss.split()[0] in listed]
    unlisted = [miss for miss in misses if miss.split()[0] not in listed]
    stale = sorted(set(listed) & set(names) - missed_cells)
    lines = []
    if listed_misses:
        lines.append(f"listed miss of the mismatch limit at {', '.join(listed_misses)}")
    if stale:
        lines.append(f"listed as a miss but meets the limit: {', '.join(stale)}; take it off the list")
    if unlisted:
        lines.append(f"mismatch limit missed at {', '.join(unlisted)}")
    return (2 if unlisted or stale else 0), lines


def report(names, listed=()):
    started = time.monotonic()
    wiring = wiring_budget()
    failures, misses, stretch = [], [], []
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(report_cell, name, wiring) for name in names}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, netlist.NetlistError, OSError) as error:
                failures.append(name)
                say(f"{name}: FAILED {error}")
    print()
    print(f"input transition {TRANSITION * 1e9:.2f} ns ({SLEW_LOWER:.0%}-{SLEW_UPPER:.0%}, "
          f"ramp {RAMP * 1e9:.4f} ns rail to rail), delays 50 % to 50 %, loads "
          f"{', '.join(f'{f:g}' for f in LOAD_FACTORS)} times the reference load, "
          f"wiring budget {wiring * 1e15:g} fF on each inner stage net")
    for name, (cell, wn, wp, rows) in results.items():
        print(f"\n{name}  wn={wn:.2f}u wp={wp:.2f}u  {fingers_text(cell)}")
        if stage_nets(cell):
            print(f"  {wiring * 1e15:g} fF to VSS on {' '.join(stage_nets(cell))}")
        reference_load = catalogue.entry(name).reference_load
        ratios = []
        for corner in CORNERS:
            own, kit = rows[corner.name]
            for load, delays in own.items():
                worst = worst_mismatch(delays)
                d = worst.delay
                slower = "tpLH" if d.rise > d.fall else "tpHL"
                ratio = slowest(delays) / slowest(kit[load])
                binding = abs(load - reference_load) < 1e-18
                if binding:
                    ratios.append(d.rise / d.fall)
                verdict = "meets" if within_limit(worst.value) else "MISSES"
                kind = "limit" if binding else "stretch"
                print(f"  {corner.name} {load * 1e15:4.0f} fF: worst mismatch {worst.value:6.1%} "
                      f"({verdict} {MISMATCH_LIMIT:.0%}, {kind}) at {d.case.pin} with {d.case.side_text()}: "
                      f"tpLH {d.rise * 1e12:.1f} ps, tpHL {d.fall * 1e12:.1f} ps, {slower} slower")
                print(f"      spread {spread(delays):6.1%} (goal {SPREAD_GOAL:.0%}), "
                      f"slowest edge {slowest(delays) * 1e12:.1f} ps, kit {slowest(kit[load]) * 1e12:.1f} ps, "
                      f"ratio to kit {ratio:.2f}")
                if binding:
                    for item in delays:
                        print(f"      {item.case.pin:3s} {item.case.side_text():18s} "
                              f"tpLH {item.rise * 1e12:7.1f} ps tpHL {item.fall * 1e12:7.1f} ps  "
                              f"mismatch {mismatch(item.rise, item.fall):6.1%}")
                if not within_limit(worst.value):
                    (misses if binding else stretch).append(f"{name} {corner.name} {load * 1e15:.0f}fF")
        print(f"  tpLH/tpHL at the worst case, reference load: tt {ratios[0]:.3f}, ss {ratios[1]:.3f}, "
              f"geometric mean {math.sqrt(ratios[0] * ratios[1]):.3f}")
    print(f"\nreport of {len(names)} cells took {time.monotonic() - started:.1f} s")
    if failures:
        print(f"simulation failed for {', '.join(failures)}")
        return 1
    if stretch:
        print(f"stretch load missed at {', '.join(stretch)} (printed, gates nothing)")
    code, lines = miss_verdict(misses, names, listed)
    for line in lines:
        print(line)
    return code


def worst_over_loads(per_load):
    """The worst mismatch over the loads of one corner, with its load."""
    return max(((worst_mismatch(delays), load) for load, delays in per_load.items()), key=lambda w: w[0].value)


def group_cost(topology, fingers):
    count = {"n": 0, "p": 0}
    for _, kind, _, _, _, group in topology.devices:
        count[kind] += fingers[group]
    return max(count.values()), count["n"] + count["p"]


def allowed(topology, fingers):
    taper = [fingers[group] for group in topology.taper]
    fits = topology.row_limit is None or group_cost(topology, fingers)[0] <= topology.row_limit
    return taper == sorted(taper) and fits


def evaluate(name, topology, fingers, index, folder, wiring):
    """Worst mismatch over both corners and the three loads of one finger set and split."""
    wn, wp = widths()[index]
    name = topology.cell or name
    text = cdl_text(name, topology, wn, wp, fingers)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cdl").write_text(text)
    cell = netlist.read_cell(folder / f"{name}.cdl")
    per_corner = {}
    for corner in CORNERS:
        per_corner[corner.name] = simulate(cell, corner, folder / corner.name, loads_of(name),
                                           function=topology.function, wiring=wiring)
    worst = max(worst_mismatch(delays).value for loads in per_corner.values() for delays in loads.values())
    return worst, per_corner


def search_fingers(name, topology, fingers, root, wiring):
    tag = "_".join(f"{g}{m}" for g, m in sorted(fingers.items()))
    cache = {}

    def score(index):
        if index not in cache:
            wn, _ = widths()[index]
            try:
                cache[index] = evaluate(name, topology, fingers, index, root / tag / f"wn{wn:.2f}", wiring)
            except BenchError as error:
                # a set too slow for the bench window ranks last instead of ending the search
                say(f"{name}: {tag} wn={wn:.2f}u failed: {error}")
                cache[index] = (math.inf, None)
        return cache[index][0]

    # the worst mismatch is quasi-convex in wn, so a ternary search finds its least value
    low, high = 0, len(widths()) - 1
    while high - low > 2:
        left, right = low + (high - low) // 3, high - (high - low) // 3
        if score(left) < score(right):
            high = right - 1
        elif score(left) > score(right):
            low = left + 1
        else:
            low, high = left, right
    best = min(range(low, high + 1), key=score)
    worst, per_corner = cache[best]
    if per_corner is None:
        say(f"{name}: {tag} failed at every width tried")
        return None
    say(f"{name}: {tag} best wn={widths()[best][0]:.2f}u worst mismatch {worst:.1%} "
        f"after {len(cache)} widths")
    return fingers, best, worst, per_corner


def parse_fingers(text, topology):
    fingers = {}
    for item in text.split(","):
        group, _, count = item.partition("=")
        if group not in topology.groups or not count.isdigit() or int(count) < 1:
            raise BenchError(f"can't read the finger count {item!r} (groups: {', '.join(sorted(topology.groups))})")
        fingers[group] = int(count)
    if set(fingers) != set(topology.groups):
        raise BenchError(f"give a finger count for each of {', '.join(sorted(topology.groups))}")
    return fingers


def search(name, extra_levels=1, limit=400, fixed=None, workers=WORKERS):
    topology = TOPOLOGIES[name]
    groups = sorted(topology.groups)
    candidates = [dict(zip(groups, values))
                  for values in itertools.product(*(topology.groups[g] for g in groups))]
    candidates = [f for f in candidates if allowed(topology, f)]
    if fixed:
        candidates = [parse_fingers(text, topology) for text in fixed]
    candidates.sort(key=lambda f: group_cost(topology, f))
    candidates = candidates[:limit]
    wiring = wiring_budget()
    say(f"{name}: {len(candidates)} finger sets, widths wn {NMOS_MIN}..{widths()[-1][0]} um, "
        f"wp = {WIDTH_SUM_MAX} um - wn, wiring budget {wiring * 1e15:g} fF on each inner stage net")
    root = BUILD_DIR / "search" / name
    results = []
    stop_cost = None
    levels = itertools.groupby(candidates, key=lambda f: group_cost(topology, f)[0])
    with ThreadPoolExecutor(workers) as pool:
        for cost, level in levels:
            if stop_cost is not None and cost > stop_cost:
                break
            futures = [pool.submit(search_fingers, name, topology, f, root, wiring) for f in level]
            for future in futures:
                if future.result() is not None:
                    results.append(future.result())
            if stop_cost is None and extra_levels >= 0 and any(within_limit(r[2]) for r in results):
                stop_cost = cost + extra_levels
    if not results:
        raise BenchError(f"{name}: every finger set failed in the bench")
    results.sort(key=lambda r: (not within_limit(r[2]), group_cost(topology, r[0]) if within_limit(r[2]) else (0, 0),
                                r[2]))
    print(f"\n{name}: finger sets by cost (largest of NMOS and PMOS finger totals), then mismatch")
    for fingers, index, worst, per_corner in sorted(results, key=lambda r: r[2])[:12]:
        wn, wp = widths()[index]
        tt, ss = (worst_over_loads(per_corner[c.name])[0] for c in CORNERS)
        spread_tt, spread_ss = (max(spread(d) for d in per_corner[c.name].values()) for c in CORNERS)
        print(f"  {' '.join(f'{g}={m}' for g, m in sorted(fingers.items())):36s} cost {group_cost(topology, fingers)} "
              f"wn={wn:.2f} wp={wp:.2f}  worst tt {tt.value:5.1%} ss {ss.value:5.1%}  "
              f"spread tt {spread_tt:5.1%} ss {spread_ss:5.1%}")
    fingers, index, worst, per_corner = results[0]
    wn, wp = widths()[index]
    verdict = "meets" if within_limit(worst) else "MISSES"
    print(f"\n{name}: chosen {' '.join(f'{g}={m}' for g, m in sorted(fingers.items()))} wn={wn:.2f}u "
          f"wp={wp:.2f}u, worst mismatch {worst:.1%} ({verdict} {MISMATCH_LIMIT:.0%})")
    for corner in CORNERS:
        for load, delays in per_corner[corner.name].items():
            w = worst_mismatch(delays)
            print(f"  {corner.name} {load * 1e15:4.0f} fF: {w.value:.1%} at {w.delay.case.pin} with "
                  f"{w.delay.case.side_text()}, tpLH {w.delay.rise * 1e12:.1f} ps tpHL {w.delay.fall * 1e12:.1f} ps, "
                  f"spread {spread(delays):.1%}, slowest edge {slowest(delays) * 1e12:.1f} ps")
    print(cdl_text(topology.cell or name, topology, wn, wp, fingers))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue sizing")
    sub = parser.add_subparsers(dest="mode", required=True)
    report_parser = sub.add_parser("report", help="simulate the committed cells (default: the central cells)")
    report_parser.add_argument("cells", nargs="*", default=list(CENTRAL_CELLS))
    report_parser.add_argument("--listed-miss", action="append", default=[], metavar="CELL",
                               help="a cell whose miss of the limit is listed in signoff/pending")
    search_parser = sub.add_parser("search", help="sweep finger counts and the wn/wp split")
    search_parser.add_argument("cell", choices=sorted(TOPOLOGIES))
    search_parser.add_argument("--extra-levels", type=int, default=1,
                               help="cost levels searched past the first that meets the limit "
                                    "(negative searches every level)")
    search_parser.add_argument("--limit", type=int, default=400, help="most finger sets tried")
    search_parser.add_argument("--fingers", action="append",
                               help="sweep only the wn/wp split for this finger set, as n_a=2,n_b=1,...")
    search_parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        if args.mode == "report":
            unknown = [c for c in args.cells if c not in committed_cells()]
            if unknown:
                parser.error(f"no committed cell {unknown[0]}; cells/ holds {' '.join(committed_cells())}")
            return report(args.cells, args.listed_miss)
        search(args.cell, args.extra_levels, args.limit, args.fingers, args.workers)
        return 0
    except (BenchError, netlist.NetlistError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

