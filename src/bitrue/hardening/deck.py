# Hardening deck runner

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from bitrue.hardening.check import Result, Violation, print_result, print_summary
from bitrue.rules import HARDENING, PROJECT_ROOT, RuleError, kit_rule_file

DECK = PROJECT_ROOT / "rules" / "hardening.drc"
RULES = ("island_well", "ring_closure", "ring_own", "ring_width", "np_spacing", "ring_connection",
         "junction_activ", "junction_nwell", "junction_psd", "junction_poly",
         "guard_contact_pitch", "guard_contact_missing")
FIGURES = ("np_least_um", "ring_width_least_um", "guard_widest_step_um")
NUMBER = r"-?\d+(?:\.\d+)?"
POINT = rf"({NUMBER}),({NUMBER})"


class DeckError(Exception):
    pass


def points(text):
    return [(float(x), float(y)) for x, y in re.findall(POINT, text)]


def read_value(text):
    """The place and the measured value of one report item."""
    kind, _, shape = text.partition(": ")
    found = points(shape)
    if kind == "edge-pair":
        match = re.fullmatch(rf"\({POINT};{POINT}\)(?:/|\|)\({POINT};{POINT}\)", shape)
        if not match:
            raise DeckError(f"can't read the edge pair '{text}'")
        a = [float(v) for v in match.groups()]
        first, second = (a[0:2], a[2:4]), (a[4:6], a[6:8])
        distance = min(segment_distance(p, *second) for p in first)
        distance = min(distance, *(segment_distance(p, *first) for p in second))
        x = sum(p[0] for p in (*first, *second)) / 4
        y = sum(p[1] for p in (*first, *second)) / 4
        return x, y, f"{distance:.3f} um"
    if kind in ("polygon", "box") and found:
        xs, ys = [p[0] for p in found], [p[1] for p in found]
        return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2, \
            f"shape {max(xs) - min(xs):.3f} by {max(ys) - min(ys):.3f} um"
    raise DeckError(f"can't read the report value '{text}'")


def segment_distance(point, start, end):
    px, py = point
    (ax, ay), (bx, by) = start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def read_report(path, name):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: the deck wrote no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"{path}: not a readable report ({error})") from None
    categories = {item.findtext("name") for item in root.iter("category")}
    absent = [rule for rule in RULES if rule not in categories]
    if absent:
        raise DeckError(f"{path}: no section {', '.join(absent)}")
    findings = []
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        values = [value.text or "" for value in item.iter("value")]
        if rule not in RULES or len(values) != 1:
            raise DeckError(f"{path}: can't read an item of {rule or 'no category'}")
        x, y, value = read_value(values[0])
        findings.append(Violation(item.findtext("cell", name), rule, x, y, value))
    return findings


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: the deck wrote no figures")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DeckError(f"{path}: not readable as JSON ({error})") from None
    absent = [key for key in FIGURES if key not in figures]
    if absent:
        raise DeckError(f"{path}: no figure {', '.join(absent)}")
    return figures


def run(gds, out, rules=HARDENING, deck=DECK):
    """Run the deck on one layout, and read its report and figures."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeckError("klayout is not on PATH")
    gds, out = Path(gds).resolve(), Path(out).resolve()
    if not gds.is_file():
        raise DeckError(f"{gds}: no such layout")
    out.mkdir(parents=True, exist_ok=True)
    report, figures = out / f"{gds.stem}.lyrdb", out / f"{gds.stem}.json"
    for stale in (report, figures):
        stale.unlink(missing_ok=True)
    try:
        kit_rules = kit_rule_file()
    except RuleError as error:
        raise DeckError(str(error)) from None
    command = [klayout, "-b", "-r", str(Path(deck).resolve()), "-rd", f"input={gds}",
               "-rd", f"rules={Path(rules).resolve()}", "-rd", f"kit_rules={kit_rules}",
               "-rd", f"report={report}", "-rd", f"figures={figures}"]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / f"{gds.stem}.log").write_text(log)
    if done.returncode != 0 or "ERROR" in log:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise DeckError(f"{gds}: the deck ended with exit code {done.returncode}\n{tail}")
    return Result(gds.stem, read_report(report, gds.stem), read_figures(figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue deck", description="run rules/hardening.drc on drawn layouts")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--rules", default=str(HARDENING))
    parser.add_argument("--out", default="build/hardening")
    args = parser.parse_args(argv)
    results = []
    try:
        for path in args.gds:
            print(f"deck: {path}", flush=True)
            result = run(path, args.out, args.rules)
            print_result("deck", result)
            results.append(result)
    except DeckError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 2
    return print_summary("deck", results)

