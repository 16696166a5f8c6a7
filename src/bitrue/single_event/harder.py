# Cost of a harder output stage

import argparse
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from bitrue import catalogue, netlist, spice
from bitrue.layout import lef
from bitrue.layout.lef import LefError
from bitrue.netlist import SUPPLIES, NetlistError
from bitrue.rules import PROJECT_ROOT
from bitrue.single_event import study as set_study
from bitrue.spice import CORNERS, BenchError
from bitrue.timing import delay, extracted, sizing
from bitrue.timing.delay import OUTPUT
from bitrue.timing.extracted import ExtractedError

CDL_DIR = PROJECT_ROOT / "cells"
LEF_DIR = PROJECT_ROOT / "lef"
BUILD_DIR = PROJECT_ROOT / "build" / "harder"

SITE_WIDTH = 0.48
TARGET = 1.5
FORMS = ("kit", "drawn", "doubled")
SCALES = {"drawn": 1.0, "doubled": 2.0}
ESTIMATE = "(estimate)"

FAILURES = (BenchError, ExtractedError, LefError, NetlistError, set_study.StudyError, LookupError, OSError,
            ValueError)

progress_lock = threading.Lock()


class HarderError(Exception):
    pass


@dataclass
class Design:
    name: str
    cell: netlist.Cell
    kit: netlist.Cell
    stage: list
    width: float
    function: object
    load: float


def say(text):
    with progress_lock:
        print(text, flush=True)


# output stage

def output_stage(cell, output=OUTPUT):
    """Names of the transistors reachable from the output through drain and source, not through a supply."""
    reached, frontier, found = {output}, [output], set()
    while frontier:
        net = frontier.pop()
        for t in cell.transistors:
            if t.name in found or net not in (t.drain, t.source):
                continue
            found.add(t.name)
            for other in (t.drain, t.source):
                if other not in SUPPLIES and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    if not found:
        raise HarderError(f"{cell.name}: no transistor has a drain or source on {output}")
    return [t.name for t in cell.transistors if t.name in found]


def doubled(cell, names):
    """The cell with the m of each named transistor doubled."""
    unknown = sorted(set(names) - {t.name for t in cell.transistors})
    if unknown:
        raise HarderError(f"{cell.name}: no transistor {unknown[0]}")
    transistors = [replace(t, m=2 * t.m) if t.name in names else t for t in cell.transistors]
    return netlist.Cell(cell.name, list(cell.ports), transistors, cell.path)


# area

def row_fingers(cell, stage=(), scale=1):
    """Sum of m over the nmos and over the pmos transistors, with the stage's m scaled."""
    return {kind: sum(t.m * scale if t.name in stage else t.m for t in cell.of_kind(kind))
            for kind in ("nmos", "pmos")}


def whole_sites(width):
    # round the quotient first: 7.2 / 0.48 comes out a hair above 15 in floating point
    return round(math.ceil(round(width / SITE_WIDTH, 6)) * SITE_WIDTH, 4)


def estimated_width(width, cell, stage, scale):
    """Drawn width times the fuller row's fingers at the scale over those as drawn, in whole sites."""
    if not scale > 0:
        raise HarderError(f"{cell.name}: no width at an output-stage scale of {scale:.3g}")
    drawn = max(row_fingers(cell).values())
    scaled = max(row_fingers(cell, stage, scale).values())
    return whole_sites(width * scaled / drawn)


# interpolation

def scale_for(points, target):
    """Where the line through two (scale, value) points reaches the target, and whether that lies outside them."""
    (s1, v1), (s2, v2) = sorted(points)
    if s1 == s2 or v1 == v2:
        raise HarderError(f"no line through ({s1:g}, {v1:.4g}) and ({s2:g}, {v2:.4g}) reaches {target:.4g}")
    scale = s1 + (target - v1) * (s2 - s1) / (v2 - v1)
    return scale, not s1 <= scale <= s2


def value_at(points, scale):
    (s1, v1), (s2, v2) = sorted(points)
    if s1 == s2:
        raise HarderError(f"two points at the one scale {s1:g}")
    return v1 + (scale - s1) * (v2 - v1) / (s2 - s1)


# inputs

def load_design(name, cdl_dir=CDL_DIR, lef_dir=LEF_DIR):
    """A cell's schematic, kit counterpart, output stage and drawn width; any missing part fails with its name."""
    cdl_path, lef_path = Path(cdl_dir) / f"{name}.cdl", Path(lef_dir) / f"{name}.lef"
    try:
        entry = catalogue.entry(name)
        if not cdl_path.is_file():
            raise HarderError(f"no CDL {cdl_path}")
        if not lef_path.is_file():
            raise HarderError(f"no LEF {lef_path}")
        cell = netlist.read_cell(cdl_path, name)
        width, _ = lef.macro_size(lef_path, name)
        kit = sizing.kit_cell(entry.kit)
        stage = output_stage(cell)
    except (HarderError, *FAILURES) as error:
        raise HarderError(f"{name}: {error}") from None
    return Design(name, cell, kit, stage, width, entry.function, entry.reference_load)


def form_cell(design, form):
    if form == "kit":
        return design.kit
    if form == "drawn":
        return design.cell
    return doubled(design.cell, design.stage)


# measurements

class InlinePool:
    """An executor that runs each job at once in the calling thread.

    set.study runs its DC levels in the calling thread and only the rest
    in its pool, so the studies themselves are the tasks of the workers
    and each study runs its jobs one after another.
    """

    def submit(self, function, *args, **kwargs):
        future = Future()
        try:
            future.set_result(function(*args, **kwargs))
        except Exception as error:
            future.set_exception(error)
        return future


def critical_charges(design, corner, form, folder):
    """Least critical charge of Y over input states for each kind of strike, and the weaker kind."""
    cell = form_cell(design, form)
    header = spice.corner_header(corner, folder)
    text = sizing.spice_subckt(cell)
    (folder / "cell.spice").write_text(text)
    parsed = extracted.parse(text, cell.name, folder / "cell.spice")
    setup = set_study.Setup(f"{design.name} {form}", parsed, (f".include {header.resolve()}",), corner.vdd,
                            design.load, corner.name, folder, design.function)
    strikes = set_study.study(setup, InlinePool(), second="none", only=[OUTPUT])
    charges = {}
    for kind in set_study.KINDS:
        found = [s for s in strikes if s.kind == kind]
        if len(found) != 1:
            raise HarderError(f"{len(found)} {kind} strikes on {OUTPUT}, need one")
        charges[kind] = found[0].least.charge
    weakest = set_study.weakest(strikes)
    if weakest.least.charge is None:
        raise HarderError(f"no strike upsets {OUTPUT} below the cap of {set_study.CAP * 1e15:g} fC")
    return {"charges": charges, "weaker": weakest.least.charge, "weaker_kind": weakest.kind}


def delays(design, corner, form, folder):
    """Worst rise/fall mismatch and slower edge at the reference transition and load."""
    cell = form_cell(design, form)
    measured = sizing.simulate(cell, corner, folder, [design.load], function=design.function)[design.load]
    worst = delay.worst_mismatch(measured)
    return {"mismatch": worst.value, "mismatch_case": f"{worst.delay.case.pin} with {worst.delay.case.side_text()}",
            "slower": delay.slowest(measured)}


def task(what, design, corner, form, root):
    where = f"{design.name} {form} {corner.name}"
    folder = Path(root) / design.name / corner.name / form
    say(f"{where}: {'critical charge of Y' if what == 'charge' else 'delays'}")
    try:
        if what == "charge":
            result = critical_charges(design, corner, form, folder)
            say(f"{where}: Qc(Y) nmos {set_study.charge_text(result['charges']['nmos'])}, "
                f"pmos {set_study.charge_text(result['charges']['pmos'])}")
        else:
            result = delays(design, corner, form, folder / "delay")
            say(f"{where}: slower edge {result['slower'] * 1e12:.1f} ps, worst mismatch {result['mismatch']:.1%}")
    except (HarderError, *FAILURES) as error:
        raise HarderError(f"{where}: {error}") from None
    return result


def measure(designs, root, workers):
    """Every task of every cell, corner and form; the first failure cancels the rest."""
    results = {}
    with ThreadPoolExecutor(workers) as pool:
        futures = {}
        for design in designs:
            for corner in CORNERS:
                for form in FORMS:
                    for what in ("charge", "delay"):
                        future = pool.submit(task, what, design, corner, form, root)
                        futures[future] = (design.name, corner.name, form, what)
        try:
            for future in as_completed(futures):
                name, corner, form, _ = futures[future]
                results.setdefault((name, corner, form), {}).update(future.result())
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# figures

def corner_figures(design, corner, measured):
    """The three forms at one corner with their ratios to the kit, and the scale that reaches the target."""
    forms = {form: measured[(design.name, corner, form)] for form in FORMS}
    kit = forms["kit"]
    rows = {}
    for form, figures in forms.items():
        rows[form] = {**figures, "charge_ratio": figures["weaker"] / kit["weaker"],
                      "slower_ratio": figures["slower"] / kit["slower"]}
        if form in SCALES:
            rows[form]["scale"] = SCALES[form]
    rows["drawn"]["width"] = design.width
    rows["doubled"]["width_estimate"] = estimated_width(design.width, design.cell, design.stage, 2.0)

    # find the scale of the target charge
    target = TARGET * kit["weaker"]
    try:
        scale, extrapolated = scale_for([(SCALES[f], forms[f]["weaker"]) for f in SCALES], target)
        slower = value_at([(SCALES[f], forms[f]["slower"]) for f in SCALES], scale)
        mismatch = value_at([(SCALES[f], forms[f]["mismatch"]) for f in SCALES], scale)
        width = estimated_width(design.width, design.cell, design.stage, scale)
    except HarderError as error:
        raise HarderError(f"{design.name} {corner}: {error}") from None
    rows["target"] = {"weaker": target, "charge_ratio": TARGET, "scale": scale, "extrapolated": extrapolated,
                      "slower": slower, "slower_ratio": slower / kit["slower"], "mismatch": mismatch,
                      "width_estimate": width}
    return rows


def report_data(designs, measured, seconds):
    cells = {}
    for design in designs:
        cells[design.name] = {
            "kit": design.kit.name, "output_stage": design.stage, "load": design.load,
            "rows": {form: row_fingers(form_cell(design, form)) for form in SCALES},
            "corners": {corner.name: corner_figures(design, corner.name, measured) for corner in CORNERS}}
    return {"settings": {"transition": delay.TRANSITION, "target": TARGET, "site_width": SITE_WIDTH,
                         "cap": set_study.CAP, "corners": {c.name: {"vdd": c.vdd, "temperature": c.temperature}
                                                           for c in CORNERS},
                         "units": "charges in C, delays in s, widths in um",
                         "null_charge": set_study.NO_UPSET,
                         "width_estimate": "drawn width times the fuller row's fingers at the scale over those "
                                           "as drawn, rounded up to whole sites"},
            "seconds": round(seconds, 1), "cells": cells}


# table

def charge_text(charge):
    return "none" if charge is None else f"{charge * 1e15:.2f}"


def width_text(row):
    if "width" in row:
        return f"{row['width']:.2f}"
    if "width_estimate" in row:
        return f"{row['width_estimate']:.2f} {ESTIMATE}"
    return "-"


def print_table(data):
    header = (f"{'cell':11s} {'corner':6s} {'form':26s} {'scale':>5s} {'width um':>16s} {'Qc nmos':>8s} "
              f"{'Qc pmos':>8s} {'Qc weaker fC':>13s} {'/kit':>5s} {'slower ps':>9s} {'/kit':>5s} "
              f"{'mismatch':>8s}")
    print(header)
    print("-" * len(header))
    for name, cell in data["cells"].items():
        for corner, rows in cell["corners"].items():
            for form in (*FORMS, "target"):
                row = rows[form]
                if form == "target":
                    label = f"Qc {TARGET:g}x kit, " + ("extrapolated" if row["extrapolated"] else "interpolated")
                    nmos = pmos = ""
                    weaker = charge_text(row["weaker"])
                else:
                    label = f"{form} ({cell['kit']})" if form == "kit" else form
                    nmos, pmos = (charge_text(row["charges"][kind]) for kind in set_study.KINDS)
                    weaker = f"{charge_text(row['weaker'])} {row['weaker_kind']}"
                scale = f"{row['scale']:.2f}" if "scale" in row else "-"
                print(f"{name:11s} {corner:6s} {label:26s} {scale:>5s} {width_text(row):>16s} {nmos:>8s} "
                      f"{pmos:>8s} {weaker:>13s} {row['charge_ratio']:5.2f} {row['slower'] * 1e12:9.1f} "
                      f"{row['slower_ratio']:5.2f} {row['mismatch']:8.1%}")
        print()
    print(f"Qc: least critical charge of Y over input states, fC; none: {set_study.NO_UPSET} "
          f"({set_study.CAP * 1e15:g} fC)")
    print(f"slower ps and mismatch at a {delay.TRANSITION * 1e9:g} ns input transition and the reference load; "
          f"/kit: ratio to the kit cell's figure")
    print("scale: the output stage's m over its m as drawn; the Qc 1.5x kit rows interpolate linearly between "
          "scales 1 and 2")
    print(f"width {ESTIMATE}: drawn width times the fuller row's fingers at that scale over those as drawn, "
          f"rounded up to whole {SITE_WIDTH} um sites")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue harder",
                                     description="Critical charge, delay and area of a doubled output stage")
    parser.add_argument("cells", nargs="*", default=list(catalogue.CENTRAL_CELLS))
    parser.add_argument("--cdl-dir", default=str(CDL_DIR))
    parser.add_argument("--lef-dir", default=str(LEF_DIR))
    parser.add_argument("--out", default=str(BUILD_DIR))
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = Path(args.out)
    report = out / "report.json"
    try:
        report.unlink(missing_ok=True)
        designs = []
        for name in args.cells:
            design = load_design(name, args.cdl_dir, args.lef_dir)
            say(f"{name}: kit {design.kit.name}, output stage {' '.join(design.stage)}, width {design.width:g} um")
            designs.append(design)
        out.mkdir(parents=True, exist_ok=True)
        measured = measure(designs, out, len(os.sched_getaffinity(0)))
        data = report_data(designs, measured, time.monotonic() - started)
        print()
        print_table(data)
        report.write_text(json.dumps(data, indent=1) + "\n")
    except (HarderError, *FAILURES) as error:
        print(f"harder: {error}", file=sys.stderr)
        return 1
    print(f"\nwrote {report}; {len(designs)} cells took {time.monotonic() - started:.1f} s")
    return 0

