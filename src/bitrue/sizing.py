# Pre-layout sizing bench

import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bitrue import netlist

PROJECT_ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = PROJECT_ROOT / "cells"
BUILD_DIR = PROJECT_ROOT / "build" / "sizing"

KIT = "ihp-sg13g2"
KIT_CDL = f"{KIT}/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_MODELS = f"{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"

# The kit Liberty gives transitions from 20 % to 80 % of the swing with
# slew_derate_from_library 1, so a 0.1 ns transition is a linear ramp of
# 0.1 / 0.6 ns from rail to rail.
TRANSITION = 0.1e-9
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
RAMP = TRANSITION / (SLEW_UPPER - SLEW_LOWER)
LOAD = 10e-15
EDGE_START = 0.2e-9
EDGE_GAP = 1.5e-9
STOP_TIME = 2 * EDGE_GAP
TIME_STEP = 5e-12

MISMATCH_LIMIT = 0.10
SPREAD_GOAL = 0.15
WORKERS = 2

NMOS_MIN = 0.32
PMOS_MIN = 0.32
WIDTH_SUM_MAX = 0.82
WIDTH_STEP = 0.01
LENGTH = 0.13
DEVICE_MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


CORNERS = (Corner("tt", "mos_tt", 1.20, 25.0), Corner("ss", "mos_ss", 1.08, 125.0))


@dataclass(frozen=True)
class Case:
    pin: str
    side: tuple
    inverting: bool

    def side_text(self):
        return " ".join(f"{pin}={int(value)}" for pin, value in self.side) or "-"


@dataclass(frozen=True)
class Delay:
    case: Case
    rise: float
    fall: float


@dataclass(frozen=True)
class Worst:
    value: float
    delay: Delay


@dataclass(frozen=True)
class Topology:
    pins: tuple
    function: object
    devices: tuple
    groups: dict
    kit: str = None
    cell: str = None


def a21oi(v):
    return not ((v["A1"] and v["A2"]) or v["B1"])


def o21ai(v):
    return not ((v["A1"] or v["A2"]) and v["B1"])


def nand4(v):
    return not (v["A"] and v["B"] and v["C"] and v["D"])


def nor4(v):
    return not (v["A"] or v["B"] or v["C"] or v["D"])


def a22oi(v):
    return not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]))


def o22ai(v):
    return not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]))


# Devices are (name, type, drain, gate, source, finger group). Group ranges
# bound the search. Pin and stack order follow the kit counterpart.
TOPOLOGIES = {
    "bt_a21oi_1": Topology(
        ("A1", "A2", "B1"), a21oi,
        (("MN0", "n", "Y", "B1", "VSS", "n_b"),
         ("MN1", "n", "Y", "A1", "net1", "n_a"),
         ("MN2", "n", "net1", "A2", "VSS", "n_a"),
         ("MP0", "p", "net2", "A1", "VDD", "p_a"),
         ("MP1", "p", "net2", "A2", "VDD", "p_a"),
         ("MP2", "p", "Y", "B1", "net2", "p_b")),
        {"n_a": range(1, 4), "n_b": range(1, 3), "p_a": range(1, 8), "p_b": range(1, 3)},
        "sg13g2_a21oi_1"),
    "bt_o21ai_1": Topology(
        ("A1", "A2", "B1"), o21ai,
        (("MP0", "p", "net1", "A1", "VDD", "p_a"),
         ("MP1", "p", "Y", "A2", "net1", "p_a"),
         ("MP2", "p", "Y", "B1", "VDD", "p_b"),
         ("MN0", "n", "net2", "A2", "VSS", "n_a"),
         ("MN1", "n", "Y", "B1", "net2", "n_b"),
         ("MN2", "n", "net2", "A1", "VSS", "n_a")),
        {"n_a": range(1, 6), "n_b": range(1, 3), "p_a": range(1, 5), "p_b": range(1, 3)},
        "sg13g2_o21ai_1"),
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
        {"n": range(1, 6), "p": range(1, 3)},
        "sg13g2_nand4_1"),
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
        {"n": range(1, 3), "p": range(1, 9)},
        "sg13g2_nor4_1"),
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
        {"n_a": range(1, 4), "n_b": range(1, 4), "p_a": range(1, 7), "p_b": range(1, 7)},
        "sg13g2_a22oi_1"),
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
        {"n_a": range(1, 7), "n_b": range(1, 7), "p_a": range(1, 4), "p_b": range(1, 4)},
        None),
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
        "sg13g2_a22oi_1"),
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
        None),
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
    TOPOLOGIES["bt_a21oi_1"].groups, "sg13g2_a21oi_1", "bt_a21oi_1")
TOPOLOGIES["bt_o21ai_1_flip"] = Topology(
    ("A1", "A2", "B1"), o21ai,
    (("MP0", "p", "net1", "A1", "VDD", "p_a"),
     ("MP1", "p", "Y", "A2", "net1", "p_a"),
     ("MP2", "p", "Y", "B1", "VDD", "p_b"),
     ("MN0", "n", "Y", "A2", "net2", "n_a"),
     ("MN1", "n", "net2", "B1", "VSS", "n_b"),
     ("MN2", "n", "Y", "A1", "net2", "n_a")),
    TOPOLOGIES["bt_o21ai_1"].groups, "sg13g2_o21ai_1", "bt_o21ai_1")

CENTRAL_CELLS = ("bt_a21oi_1", "bt_o21ai_1", "bt_nand4_1", "bt_nor4_1")

progress_lock = threading.Lock()


def say(text):
    with progress_lock:
        print(text, flush=True)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_MODELS).is_file():
        raise BenchError(f"PDK_ROOT must point at a tree holding {KIT_MODELS}")
    return Path(root)


def cases_of(pins, function):
    cases = []
    for pin in pins:
        others = [p for p in pins if p != pin]
        for values in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, values))
            low = function({**side, pin: False})
            high = function({**side, pin: True})
            if low != high:
                cases.append(Case(pin, tuple(zip(others, values)), bool(low)))
    if not cases:
        raise BenchError("the function depends on none of its inputs")
    return cases


def check_delay(value):
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise BenchError(f"a delay must be a positive number, not {value!r}")
    return value


def mismatch(rise, fall):
    check_delay(rise)
    check_delay(fall)
    return abs(rise - fall) / ((rise + fall) / 2)


def worst_mismatch(delays):
    if not delays:
        raise BenchError("no delays to compare")
    return max((Worst(mismatch(d.rise, d.fall), d) for d in delays), key=lambda w: w.value)


def spread(delays):
    for d in delays:
        check_delay(d.rise)
        check_delay(d.fall)
    pins = sorted({d.case.pin for d in delays})
    if len(pins) < 2:
        raise BenchError("the spread needs at least two inputs")
    result = 0.0
    for edge in ("rise", "fall"):
        per_pin = [max(getattr(d, edge) for d in delays if d.case.pin == pin) for pin in pins]
        result = max(result, (max(per_pin) - min(per_pin)) / (sum(per_pin) / len(per_pin)))
    return result


def slowest(delays):
    return max(max(d.rise, d.fall) for d in delays)


def within_limit(value, limit=MISMATCH_LIMIT):
    return value <= limit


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


def spice_subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for t in cell.transistors:
        lines.append(f"X{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} "
                     f"w={t.w}u l={t.l}u ng={t.ng} m={t.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def kit_cell(name):
    text = (pdk_root() / KIT_CDL).read_text()
    match = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the kit CDL holds no {name}")
    return netlist.parse(match[0], f"{KIT_CDL}:{name}")[name]


def deck_text(cell, cases, corner, load=LOAD, ramp=RAMP):
    vdd = corner.vdd
    half = vdd / 2
    lines = [f"* {cell.name} delay bench at {corner.name}",
             f".lib {KIT_MODELS.split('/')[-1]} {corner.section}",
             ".include cell.spice",
             f".temp {corner.temperature}",
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0"]
    inputs = [p for p in cell.ports if p not in netlist.SUPPLIES and p != "Y"]
    measures = []
    for k, case in enumerate(cases):
        side = dict(case.side)
        nets = {"VDD": "vdd", "VSS": "vss", "Y": f"y_{k}"}
        for pin in inputs:
            nets[pin] = f"in_{k}_{pin.lower()}"
        lines.append(f"x_{k} {' '.join(nets[p] for p in cell.ports)} {cell.name}")
        for pin in inputs:
            if pin == case.pin:
                t1, t2 = EDGE_START, EDGE_START + EDGE_GAP
                lines.append(f"v_{k}_{pin.lower()} {nets[pin]} 0 pwl(0 0 {t1:.4e} 0 {t1 + ramp:.4e} {vdd} "
                             f"{t2:.4e} {vdd} {t2 + ramp:.4e} 0)")
            else:
                lines.append(f"v_{k}_{pin.lower()} {nets[pin]} 0 {vdd if side[pin] else 0}")
        lines.append(f"c_{k} {nets['Y']} 0 {load:.4e}")
        out_after_rise = "fall" if case.inverting else "rise"
        out_after_fall = "rise" if case.inverting else "fall"
        measures.append(f"meas tran d{out_after_rise}_{k} trig v({nets[case.pin]}) val={half} rise=1 "
                        f"targ v({nets['Y']}) val={half} {out_after_rise}=1")
        measures.append(f"meas tran d{out_after_fall}_{k} trig v({nets[case.pin]}) val={half} fall=1 "
                        f"targ v({nets['Y']}) val={half} {out_after_fall}=1")
    lines += [".control", "set num_threads=1", f"tran {TIME_STEP:.1e} {STOP_TIME:.4e}"]
    lines += measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_measures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"measure {name}: found {len(found)} results, need one")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"measure {name}: can't read {found[0]!r}") from None
        if not (math.isfinite(value) and 0 < value < STOP_TIME):
            raise BenchError(f"measure {name}: {value!r} is no delay")
        values[name] = value
    return values


def run_ngspice(folder, deck, subckt):
    folder.mkdir(parents=True, exist_ok=True)
    root = pdk_root()
    shutil.copy(root / KIT_SPICEINIT, folder / ".spiceinit")
    (folder / "cell.spice").write_text(subckt)
    (folder / "bench.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    return log


def function_of(cell):
    known = {t.kit: t for t in TOPOLOGIES.values()}
    known.update(TOPOLOGIES)
    pins = tuple(p for p in cell.ports if p not in netlist.SUPPLIES and p != "Y")
    if cell.name not in known:
        raise BenchError(f"{cell.name}: no logic function known")
    if pins != known[cell.name].pins or "Y" not in cell.ports:
        raise BenchError(f"{cell.name}: pins {' '.join(cell.ports)} differ from Y {' '.join(known[cell.name].pins)}")
    return pins, known[cell.name].function


def simulate(cell, corner, folder, load=LOAD, ramp=RAMP, function=None):
    if function:
        cases = cases_of([p for p in cell.ports if p not in netlist.SUPPLIES and p != "Y"], function)
    else:
        cases = cases_of(*function_of(cell))
    log = run_ngspice(folder, deck_text(cell, cases, corner, load, ramp), spice_subckt(cell))
    names = [f"d{edge}_{k}" for k in range(len(cases)) for edge in ("rise", "fall")]
    try:
        values = read_measures(log, names)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None
    return [Delay(case, values[f"drise_{k}"], values[f"dfall_{k}"]) for k, case in enumerate(cases)]


def cell_path(name):
    return CELLS_DIR / f"{name}.cdl"


def report_cell(name):
    cell = netlist.read_cell(cell_path(name))
    wn, wp = check_geometry(cell)
    kit = kit_cell(TOPOLOGIES[name].kit)
    rows = {}
    for corner in CORNERS:
        say(f"{name}: simulating {corner.name}")
        own = simulate(cell, corner, BUILD_DIR / "report" / name / corner.name)
        say(f"{name}: simulating kit {kit.name} at {corner.name}")
        reference = simulate(kit, corner, BUILD_DIR / "report" / kit.name / corner.name)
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
    failures, misses = [], []
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(report_cell, name) for name in names}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, netlist.NetlistError, OSError) as error:
                failures.append(name)
                say(f"{name}: FAILED {error}")
    print()
    print(f"reference point: transition {TRANSITION * 1e9:.2f} ns ({SLEW_LOWER:.0%}-{SLEW_UPPER:.0%}, "
          f"ramp {RAMP * 1e9:.4f} ns rail to rail), load {LOAD * 1e15:.0f} fF, delays 50 % to 50 %")
    for name, (cell, wn, wp, rows) in results.items():
        print(f"\n{name}  wn={wn:.2f}u wp={wp:.2f}u  {fingers_text(cell)}")
        ratios = []
        for corner in CORNERS:
            own, reference = rows[corner.name]
            worst = worst_mismatch(own)
            d = worst.delay
            slower = "tpLH" if d.rise > d.fall else "tpHL"
            ratio = slowest(own) / slowest(reference)
            ratios.append(d.rise / d.fall)
            verdict = "meets" if within_limit(worst.value) else "MISSES"
            print(f"  {corner.name}: worst mismatch {worst.value:6.1%} ({verdict} {MISMATCH_LIMIT:.0%}) "
                  f"at {d.case.pin} with {d.case.side_text()}: tpLH {d.rise * 1e12:.1f} ps, "
                  f"tpHL {d.fall * 1e12:.1f} ps, {slower} slower")
            print(f"      spread {spread(own):6.1%} (goal {SPREAD_GOAL:.0%}), "
                  f"slowest edge {slowest(own) * 1e12:.1f} ps, kit {slowest(reference) * 1e12:.1f} ps, "
                  f"ratio to kit {ratio:.2f}")
            for delay in own:
                print(f"      {delay.case.pin:3s} {delay.case.side_text():18s} tpLH {delay.rise * 1e12:7.1f} ps "
                      f"tpHL {delay.fall * 1e12:7.1f} ps  mismatch {mismatch(delay.rise, delay.fall):6.1%}")
            if not within_limit(worst.value):
                misses.append(f"{name} {corner.name}")
        print(f"  tpLH/tpHL at the worst case: tt {ratios[0]:.3f}, ss {ratios[1]:.3f}, "
              f"geometric mean {math.sqrt(ratios[0] * ratios[1]):.3f}")
    print(f"\nreport of {len(names)} cells took {time.monotonic() - started:.1f} s")
    if failures:
        print(f"simulation failed for {', '.join(failures)}")
        return 1
    code, lines = miss_verdict(misses, names, listed)
    for line in lines:
        print(line)
    if code:
        return code
    return 0


def group_cost(topology, fingers):
    count = {"n": 0, "p": 0}
    for _, kind, _, _, _, group in topology.devices:
        count[kind] += fingers[group]
    return max(count.values()), count["n"] + count["p"]


def evaluate(name, topology, fingers, index, folder):
    wn, wp = widths()[index]
    name = topology.cell or name
    text = cdl_text(name, topology, wn, wp, fingers)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cdl").write_text(text)
    cell = netlist.read_cell(folder / f"{name}.cdl")
    per_corner = {}
    for corner in CORNERS:
        per_corner[corner.name] = simulate(cell, corner, folder / corner.name)
    worst = max(worst_mismatch(delays).value for delays in per_corner.values())
    return worst, per_corner


def search_fingers(name, topology, fingers, root):
    tag = "_".join(f"{g}{m}" for g, m in sorted(fingers.items()))
    cache = {}

    def score(index):
        if index not in cache:
            wn, _ = widths()[index]
            cache[index] = evaluate(name, topology, fingers, index, root / tag / f"wn{wn:.2f}")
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


def search(name, extra_levels=1, limit=400, fixed=None):
    topology = TOPOLOGIES[name]
    groups = sorted(topology.groups)
    candidates = [dict(zip(groups, values))
                  for values in itertools.product(*(topology.groups[g] for g in groups))]
    if fixed:
        candidates = [parse_fingers(text, topology) for text in fixed]
    candidates.sort(key=lambda f: group_cost(topology, f))
    candidates = candidates[:limit]
    say(f"{name}: {len(candidates)} finger sets, widths wn {NMOS_MIN}..{widths()[-1][0]} um, "
        f"wp = {WIDTH_SUM_MAX} um - wn")
    root = BUILD_DIR / "search" / name
    results = []
    stop_cost = None
    levels = itertools.groupby(candidates, key=lambda f: group_cost(topology, f)[0])
    with ThreadPoolExecutor(WORKERS) as pool:
        for cost, level in levels:
            if stop_cost is not None and cost > stop_cost:
                break
            futures = [pool.submit(search_fingers, name, topology, f, root) for f in level]
            for future in futures:
                results.append(future.result())
            if stop_cost is None and extra_levels >= 0 and any(within_limit(r[2]) for r in results):
                stop_cost = cost + extra_levels
    results.sort(key=lambda r: (not within_limit(r[2]), group_cost(topology, r[0]) if within_limit(r[2]) else (0, 0),
                                r[2]))
    print(f"\n{name}: finger sets by cost (largest of NMOS and PMOS finger totals), then mismatch")
    for fingers, index, worst, per_corner in sorted(results, key=lambda r: r[2])[:12]:
        wn, wp = widths()[index]
        tt, ss = (worst_mismatch(per_corner[c.name]) for c in CORNERS)
        print(f"  {' '.join(f'{g}={m}' for g, m in sorted(fingers.items())):36s} cost {group_cost(topology, fingers)} "
              f"wn={wn:.2f} wp={wp:.2f}  worst tt {tt.value:5.1%} ss {ss.value:5.1%}  "
              f"spread tt {spread(per_corner['tt']):5.1%} ss {spread(per_corner['ss']):5.1%}")
    fingers, index, worst, per_corner = results[0]
    wn, wp = widths()[index]
    verdict = "meets" if within_limit(worst) else "MISSES"
    print(f"\n{name}: chosen {' '.join(f'{g}={m}' for g, m in sorted(fingers.items()))} wn={wn:.2f}u "
          f"wp={wp:.2f}u, worst mismatch {worst:.1%} ({verdict} {MISMATCH_LIMIT:.0%})")
    for corner in CORNERS:
        w = worst_mismatch(per_corner[corner.name])
        print(f"  {corner.name}: {w.value:.1%} at {w.delay.case.pin} with {w.delay.case.side_text()}, "
              f"tpLH {w.delay.rise * 1e12:.1f} ps tpHL {w.delay.fall * 1e12:.1f} ps")
    print(cdl_text(topology.cell or name, topology, wn, wp, fingers))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitrue.sizing")
    sub = parser.add_subparsers(dest="mode", required=True)
    report_parser = sub.add_parser("report", help="simulate the committed cells")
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
    args = parser.parse_args(argv)
    try:
        if args.mode == "report":
            unknown = [c for c in args.cells if c not in CENTRAL_CELLS]
            if unknown:
                parser.error(f"no committed cell {unknown[0]}")
            return report(args.cells, args.listed_miss)
        search(args.cell, args.extra_levels, args.limit, args.fingers)
        return 0
    except (BenchError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
