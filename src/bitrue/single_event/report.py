# Single-event study report beside the kit

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from bitrue import catalogue
from bitrue.hardening import spacing
from bitrue.rules import PROJECT_ROOT
from bitrue.single_event import study as set_study
from bitrue.single_event.study import StudyError
from bitrue.timing.extracted import ExtractedError

CORNERS = ("tt", "ss")
SIGNOFF_DIR = PROJECT_ROOT / "build" / "signoff" / "bitrue"
AGREEMENT_ROW = "set_agreement_{cell}"


def read_record(path, cell, corner):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{cell}: no study record {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{cell}: can't read {path}: {error}") from None
    if data.get("cell") != cell or data.get("corner") != corner or not data.get("rows"):
        raise StudyError(f"{cell}: {path} holds no {corner} study of {cell}")
    return data


def signoff_values(path):
    """Rows of signoff's spec/values.csv by (row, corner)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no signoff values {path}")
    values = {}
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            try:
                values[(entry["row"], entry["where"])] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path}: can't read the row {entry}") from None
    return values


def library_records(cells, study_dir=None, signoff_dir=None):
    """The library's records, from a run by hand or from signoff's benches checked against its values."""
    records = {}
    values = signoff_values(Path(signoff_dir) / "spec" / "values.csv") if signoff_dir else None
    for cell in cells:
        for corner in CORNERS:
            if signoff_dir:
                path = Path(signoff_dir) / "spec" / f"set_{cell}" / corner / "set.json"
            else:
                path = Path(study_dir) / cell / f"{corner}.json"
            data = read_record(path, cell, corner)
            if values is not None:
                key = (AGREEMENT_ROW.format(cell=cell), corner)
                if key not in values:
                    raise StudyError(f"{cell}: signoff's values hold no row {key[0]} at {corner}")
                found = set_study.figures(data)["disagreement"]
                printed = 100.0 if math.isinf(found) else found * 100
                if abs(printed - values[key]) > max(1e-4, 1e-3 * abs(values[key])):
                    raise StudyError(f"{cell}: {path} gives a disagreement of {printed:.4f} %, "
                                     f"signoff's values {values[key]:.4f} %")
            records[(cell, corner)] = data
    return records


def kit_records(cells, study_dir):
    return {(catalogue.entry(cell).kit, corner): read_record(Path(study_dir) / catalogue.entry(cell).kit /
                                                            f"{corner}.json", catalogue.entry(cell).kit, corner)
            for cell in cells for corner in CORNERS}


# tables

def charge_cell(charge, state=None):
    if charge is None:
        return "no upset"
    return f"{charge * 1e15:.1f} ({state})" if state else f"{charge * 1e15:.1f}"


def width_cell(width):
    return "no crossing" if width is None else f"{width * 1e12:.0f}"


def spacing_cell(value):
    return "none" if value is None else f"{value:.3f}"


def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def cell_table(cell, records, spacings):
    header = ["Node", "Strike", "Qcrit tt, fC (state)", "Qcrit ss, fC (state)", "Width tt/ss, ps",
              "Ring, um", "Opposite, um", "Same, um"]
    rows = []
    tt_rows = records[(cell, "tt")]["rows"]
    ss_rows = {(r["node"], r["kind"]): r for r in records[(cell, "ss")]["rows"]}
    for r in tt_rows:
        key = (r["node"], r["kind"])
        if key not in ss_rows:
            raise StudyError(f"{cell}: {r['node']} {r['kind']} has a tt row and no ss row")
        if r["node"] not in spacings or r["kind"] not in spacings[r["node"]]:
            raise StudyError(f"{cell}: no spacing of {r['node']} {r['kind']}")
        s = ss_rows[key]
        distance = spacings[r["node"]][r["kind"]]
        rows.append([r["node"], r["kind"], charge_cell(r["least"], r["state"]), charge_cell(s["least"], s["state"]),
                     f"{width_cell(r['width'])} / {width_cell(s['width'])}", spacing_cell(distance.ring),
                     spacing_cell(distance.opposite), spacing_cell(distance.same)])
    return rst_table(header, rows)


def least_of_kind(data, kind):
    found = set_study.figures(data)
    return found.get(f"least_{kind}")


def summary_table(cells, library, kit):
    header = ["Cell", "Corner", "nmos, fC", "Kit nmos, fC", "pmos, fC", "Kit pmos, fC", "Weaker / kit's",
              "Width, ps", "Kit width, ps", "Disagreement, %"]
    rows = []
    for cell in cells:
        name = catalogue.entry(cell).kit
        for corner in CORNERS:
            own, theirs = library[(cell, corner)], kit[(name, corner)]
            weaker = [least_of_kind(own, k) for k in set_study.KINDS]
            kit_weaker = [least_of_kind(theirs, k) for k in set_study.KINDS]
            own_least, kit_least = set_study.figures(own)["least"], set_study.figures(theirs)["least"]
            ratio = "-" if own_least is None or kit_least is None else f"{own_least / kit_least:.2f}"
            disagreement = set_study.figures(own)["disagreement"]
            rows.append([cell, corner, charge_cell(weaker[0]), charge_cell(kit_weaker[0]), charge_cell(weaker[1]),
                         charge_cell(kit_weaker[1]), ratio, width_cell(set_study.figures(own)["width"]),
                         width_cell(set_study.figures(theirs)["width"]),
                         "one-sided" if disagreement is None or math.isinf(disagreement) else f"{disagreement * 100:.2f}"])
    return rst_table(header, rows)


def kit_line(name, kit):
    """The kit counterpart's least critical charge of each kind at both corners, in words."""
    parts = []
    for kind in set_study.KINDS:
        charges = [least_of_kind(kit[(name, corner)], kind) for corner in CORNERS]
        parts.append(f"{kind} {charge_cell(charges[0])} fC at tt and {charge_cell(charges[1])} fC at ss")
    return f"{name}, least critical charge: {', '.join(parts)}."


def report(cells, library, kit, spacings):
    lines = ["Least critical charge of each polarity beside the kit counterpart", "", *summary_table(cells, library, kit)]
    for cell in cells:
        name = catalogue.entry(cell).kit
        lines += ["", f"{cell} beside {name}", "", kit_line(name, kit), "", *cell_table(cell, library, spacings[cell])]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue set-report",
                                     description="Tables of the single-event study beside the kit counterparts")
    parser.add_argument("cells", nargs="*", default=list(catalogue.CENTRAL_CELLS))
    parser.add_argument("--study", default=str(set_study.BUILD_DIR), help="folder of the study records")
    parser.add_argument("--signoff", help="read the library's records from this signoff run instead")
    parser.add_argument("--out", default=str(set_study.BUILD_DIR / "report.txt"))
    args = parser.parse_args(argv)
    try:
        library = library_records(args.cells, args.study, args.signoff)
        kit = kit_records(args.cells, args.study)
        spacings = {}
        for cell in args.cells:
            print(f"{cell}: measuring node spacings", flush=True)
            spacings[cell] = spacing.measure(PROJECT_ROOT / "build" / "gds" / f"{cell}.gds",
                                             set_study.EXTRACTED / f"{cell}.spice", cell)
        text = report(args.cells, library, kit, spacings)
    except (StudyError, spacing.SpacingError, ExtractedError, LookupError, OSError) as error:
        print(f"single-event report: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    return 0

