# Independent hardening checker

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bitrue.rules import ENVELOPE, HARDENING, RuleError, load_envelope, load_rules

KIT_LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LIBRARY_PREFIX = "bt_"
LAYER_NAMES = {
    "active": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "contact": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "boundary": "prBoundary.boundary",
}
SUPPLY_OF = {"ptap": "VSS", "ntap": "VDD"}
ISLAND_OF = {"ptap": "nmos", "ntap": "pmos"}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    """Every value in um, from the kit's rule table, rules/hardening.toml and the kit edge envelope."""

    ring_width: float
    guard_contact_pitch: float
    np_spacing: float
    cell_height: float
    site_width: float
    rail_width: float
    rail_tap_width: float
    nwell_above_top: float
    rail_psd_beyond: float
    psd_over_ptap: float
    nwell_beyond_edge: float
    nwell_lowest: float


@dataclass
class Violation:
    cell: str
    rule: str
    x: float
    y: float
    value: str

    def __str__(self):
        return f"{self.cell}: {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.value}"


@dataclass
class Result:
    name: str
    violations: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


def kit_layers(pdk_root=None):
    """Layer numbers by the kit's own names, from its KLayout layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError(f"PDK_ROOT is not set, so the kit's layer table (<PDK_ROOT>/{KIT_LAYER_FILE}) can't be found")
    path = Path(pdk_root) / KIT_LAYER_FILE
    if not path.is_file():
        raise CheckError(f"{path}: the kit's layer table is missing")
    pattern = r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)[^<]*</source>"
    table = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(pattern, path.read_text())}
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in table:
            raise CheckError(f"{path}: no layer {name}")
        layers[key] = table[name]
    layers["other_pins"] = sorted(number for name, number in table.items()
                                  if name.endswith(".pin") and name != LAYER_NAMES["metal1_pin"])
    return layers


def load_limits(pdk_root=None, project_file=None, envelope=ENVELOPE):
    try:
        rules = load_rules(pdk_root, project_file or HARDENING)
        own, kit = rules.own, rules.kit
        values = {
            "ring_width": own("ring_width"),
            "guard_contact_pitch": own("guard_contact_pitch"),
            "np_spacing": own("np_spacing"),
            "cell_height": own("cell_height"),
            "site_width": own("site_width"),
            "rail_width": own("rail_width"),
            "rail_tap_width": own("rail_tap_width"),
            "nwell_above_top": own("nwell_above_top"),
            "rail_psd_beyond": own("rail_psd_beyond"),
            "psd_over_ptap": kit("pSD_c1"),
            "nwell_beyond_edge": kit("NW_e"),
        }
        report = load_envelope(envelope)
    except RuleError as error:
        raise CheckError(str(error)) from None
    try:
        values["nwell_lowest"] = float(report["nwell_bottom"]["highest"])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{envelope}: no nwell_bottom.highest ({error!r})") from None
    return Limits(**values)


# reading the layout

class Layout:
    def __init__(self, path, layers):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such layout")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: can't read the layout ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.layers = layers
        self.index = {key: self.layout.find_layer(*layers[key]) for key in LAYER_NAMES}

    def units(self, um):
        return round(um / self.dbu)

    def um(self, units):
        return units * self.dbu

    def region(self, key):
        index = self.index[key]
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def texts(self, key):
        index = self.index[key]
        found = []
        if index is None:
            return found
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append((text.string, text.trans.disp))
            shapes.next()
        return found

    def zones(self):
        """Every placement of a library cell as (name, PR box), the top cell included."""
        found = []

        def visit(cell, trans):
            if cell.name.startswith(LIBRARY_PREFIX):
                found.append((cell.name, self.boundary(cell).transformed(trans)))
            for inst in cell.each_inst():
                if inst.is_regular_array():
                    raise CheckError(f"{self.path}: {cell.name} holds an array of {inst.cell.name}")
                visit(inst.cell, trans * inst.trans)

        visit(self.top, db.Trans())
        if not found:
            raise CheckError(f"{self.path}: no cell named {LIBRARY_PREFIX}*")
        return found

    def boundary(self, cell):
        index = self.index["boundary"]
        shapes = [] if index is None else [s for s in cell.shapes(index).each() if not s.is_text()]
        if len(shapes) != 1 or not shapes[0].polygon.is_box():
            raise CheckError(f"{self.path}: {cell.name} has {len(shapes)} PR boundary shapes, expected one box")
        return shapes[0].polygon.bbox()


# hardening rules

class Grid:
    """Items hashed by their boxes on a coarse grid, for near lookups."""

    def __init__(self, step=2000):
        self.step = step
        self.buckets = {}

    def keys(self, box):
        s = self.step
        for ix in range(box.left // s, box.right // s + 1):
            for iy in range(box.bottom // s, box.top // s + 1):
                yield ix, iy

    def add(self, box, item):
        for key in self.keys(box):
            self.buckets.setdefault(key, []).append(item)

    def near(self, box):
        found = {}
        for key in self.keys(box):
            for item in self.buckets.get(key, ()):
                found[item] = True
        return list(found)


class Checker:
    def __init__(self, layout: Layout, limits: Limits):
        self.ly, self.limits = layout, limits
        self.zones = layout.zones()
        self.name = layout.top.name
        self.violations = []
        self.figures = {}
        tap_half = layout.units(limits.rail_tap_width) // 2
        self.zone = db.Region([box.enlarged(0, tap_half) for _, box in self.zones])
        self.zone.merge()

    def add(self, rule, point, value):
        x, y = point.x, point.y
        cell = next((name for name, box in self.zones if box.contains(db.Point(round(x), round(y)))), self.name)
        self.violations.append(Violation(cell, rule, self.ly.um(x), self.ly.um(y), value))

    def um(self, units):
        return f"{self.ly.um(units):.3f} um"

    def run(self):
        ly, units = self.ly, self.ly.units
        active, poly, contact = ly.region("active"), ly.region("poly"), ly.region("contact")
        psd, nwell, metal1 = ly.region("psd"), ly.region("nwell"), ly.region("metal1")

        # classify diffusions and taps inside the library cells
        inside = active & self.zone
        islands = inside.interacting(poly)
        taps = inside.not_interacting(poly)
        rings = {"ptap": (taps & psd) - nwell, "ntap": (taps & nwell) - psd}
        nmos, pmos = split_by_well(islands, nwell)
        for polygon in (islands - nmos - pmos).each():
            self.add("island_well", polygon.bbox().center(), "diffusion crosses the NWell edge")
        self.islands = {"nmos": nmos, "pmos": pmos}

        for ring, region in rings.items():
            self.closure(ring, region, self.islands[ISLAND_OF[ring]])
            self.width(ring, region)
            touching = contact.interacting(region)
            guard = touching.not_interacting(touching - region)
            self.pitch(ring, region, guard)
            self.connection(ring, guard, metal1)
        self.spacing(nmos, pmos)
        self.junction(active, poly, nwell)
        return self

    def closure(self, ring, region, islands):
        holes = region.holes()
        kind = ISLAND_OF[ring]
        for island in islands.not_inside(holes).each():
            self.add("ring_closure", island.bbox().center(), f"{kind} diffusion not enclosed by a closed {ring} ring")
        for hole in holes.interacting(islands, 2).each():
            shared = islands.inside(db.Region(hole))
            for island in shared.each():
                self.add("ring_own", island.bbox().center(),
                         f"{kind} diffusion shares its {ring} ring with {shared.count() - 1} other")

    def width(self, ring, region):
        limit = self.ly.units(self.limits.ring_width)
        for pair in region.width_check(limit).each():
            self.add("ring_width", pair.bbox().center(),
                     f"{self.um(pair.distance())} < {self.limits.ring_width:.3f} um")

        # least width, looked for up to twice the rule
        if region.is_empty():
            self.add("ring_closure", self.zone.bbox().center(), f"no {ring} ring")
            return
        pairs = [pair.distance() for pair in region.width_check(2 * limit).each()]
        least = min(pairs) if pairs else 2 * limit
        self.figures.setdefault("ring_width_least_um", {})[ring] = round(self.ly.um(least), 4)

    def pitch(self, ring, region, guard):
        ly = self.ly
        pitch = ly.units(self.limits.guard_contact_pitch)
        amount = 2 * ly.units(self.limits.ring_width)
        centres = [polygon.bbox().center() for polygon in guard.each()]
        sides = [("h", p.bbox()) for p in region.sized(-amount, 0, 2).sized(amount, 0, 2).each()]
        sides += [("v", p.bbox()) for p in region.sized(0, -amount, 2).sized(0, amount, 2).each()]
        rails = {box.bottom for _, box in self.zones} | {box.top for _, box in self.zones}
        near_contacts, near_sides = Grid(), Grid()
        for centre in centres:
            near_contacts.add(db.Box(centre, centre), centre)
        for index, (_, box) in enumerate(sides):
            near_sides.add(box, index)
        widest = {}
        for index, (axis, box) in enumerate(sides):
            along = (lambda p: p.x) if axis == "h" else (lambda p: p.y)
            members = sorted((c for c in near_contacts.near(box) if box.contains(c)), key=along)
            if axis == "v":
                kind = "legs"
            else:
                kind = "rail" if box.center().y in rails else "strip"
            if not members:
                self.add("guard_contact_missing", box.center(), f"no guard contact on a {ring} {kind} side")
                continue
            if axis == "h":
                ends = (db.Point(box.left, box.center().y), db.Point(box.right, box.center().y))
            else:
                ends = (db.Point(box.center().x, box.bottom), db.Point(box.center().x, box.top))
            chain = list(members)
            for position, end in zip((0, -1), ends):
                joined = [sides[i][1] for i in near_sides.near(db.Box(end, end))
                          if i != index and sides[i][1].contains(end)]
                last = chain[position]
                if not joined:
                    gap = abs(along(end) - along(last))
                    if 2 * gap > pitch:
                        self.add("guard_contact_pitch", end, f"{self.um(gap)} > half the pitch from the free end "
                                                             f"of a {ring} side to its last contact")
                    continue
                if any(other.contains(last) for other in joined):
                    continue
                others = [c for other in joined for c in near_contacts.near(other)
                          if other.contains(c) and c not in members]
                if not others:
                    continue
                nearest = min(others, key=lambda c: c.distance(last))
                chain.insert(0, nearest) if position == 0 else chain.append(nearest)
            for a, b in zip(chain, chain[1:]):
                step = a.distance(b)
                if step > pitch:
                    middle = db.Point((a.x + b.x) // 2, (a.y + b.y) // 2)
                    self.add("guard_contact_pitch", middle,
                             f"{self.um(step)} > {self.limits.guard_contact_pitch:.3f} um between {ring} contacts")
                widest[kind] = max(widest.get(kind, 0), step)
        figures = self.figures.setdefault("guard_widest_step_um", {})
        for kind, step in widest.items():
            figures[f"{ring}_{kind}"] = round(ly.um(step), 4)

    def connection(self, ring, guard, metal1):
        supply = SUPPLY_OF[ring]
        marks = db.Region([db.Box(point, point).enlarged(1, 1) for text, point in
                           self.ly.texts("metal1_text") + self.ly.texts("metal1_pin") if text == supply])
        joined = metal1.interacting(marks)
        for polygon in guard.interacting(guard - joined).each():
            self.add("ring_connection", polygon.bbox().center(),
                     f"{ring} guard contact not under Metal1 joined to {supply}")

    def spacing(self, nmos, pmos):
        limit = self.ly.units(self.limits.np_spacing)
        for pair in nmos.separation_check(pmos, limit).each():
            self.add("np_spacing", pair.bbox().center(), f"{self.um(pair.distance())} < {self.limits.np_spacing:.3f} um")
        self.figures["np_least_um"] = self.least(nmos, pmos)

    def junction(self, active, poly, nwell):
        """The least distance from a library diffusion to a kit diffusion of the other type."""
        outside = active.interacting(poly).not_interacting(self.zone)
        if outside.is_empty():
            return
        kit_nmos, kit_pmos = split_by_well(outside, nwell)
        found = [d for d in (self.least(self.islands["nmos"], kit_pmos), self.least(self.islands["pmos"], kit_nmos))
                 if d is not None]
        self.figures["junction_np_least_um"] = min(found) if found else None

    def least(self, a, b, reach_um=5.0):
        if a.is_empty() or b.is_empty():
            return None
        pairs = [pair.distance() for pair in a.separation_check(b, self.ly.units(reach_um)).each()]
        return round(self.ly.um(min(pairs)), 4) if pairs else None


def split_by_well(islands, nwell):
    """Diffusions wholly outside and wholly inside the NWell."""
    return islands.not_interacting(islands & nwell), islands.not_interacting(islands - nwell)


# row template

class Template:
    def __init__(self, layout: Layout, limits: Limits):
        self.ly, self.limits = layout, limits
        self.violations = []

    def add(self, rule, point, value):
        self.violations.append(Violation(self.ly.top.name, rule, self.ly.um(point.x), self.ly.um(point.y), value))

    def covered(self, rule, region, box, what):
        missing = db.Region(box) - region
        if not missing.is_empty():
            self.add(rule, missing.bbox().center(), f"{what} does not cover {self.box_um(box)}")

    def box_um(self, box):
        um = self.ly.um
        return f"({um(box.left):.3f}, {um(box.bottom):.3f}; {um(box.right):.3f}, {um(box.top):.3f}) um"

    def run(self):
        ly, limits, units = self.ly, self.limits, self.ly.units
        box = ly.boundary(ly.top)
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        site = units(limits.site_width)

        # check the outline
        if box.height() != units(limits.cell_height):
            self.add("template_outline", box.center(), f"height {self.ly.um(box.height()):.3f} um, "
                                                       f"expected {limits.cell_height:.3f} um")
        if box.width() % site:
            self.add("template_outline", box.center(), f"width {self.ly.um(box.width()):.3f} um "
                                                       f"is not a multiple of {limits.site_width:.3f} um")

        # check rails and rail taps
        rail_half, tap_half = units(limits.rail_width) // 2, units(limits.rail_tap_width) // 2
        metal1, active, contact = ly.region("metal1"), ly.region("active"), ly.region("contact")
        for y in (bottom, top):
            self.covered("template_rail", metal1, db.Box(left, y - rail_half, right, y + rail_half), "Metal1")
            self.covered("template_rail_tap", active, db.Box(left, y - tap_half, right, y + tap_half), "Activ")
            want = set(range(left + site // 2, right, site))
            found = {c.bbox().center().x for c in contact.each() if c.bbox().center().y == y}
            for x in sorted(want - found):
                self.add("template_tap_phase", db.Point(x, y), "rail tap contact missing")
            for x in sorted(found - want):
                self.add("template_tap_phase", db.Point(x, y), "rail tap contact off the site phase")

        # check the pSD band of the VSS tap
        psd = ly.region("psd")
        beyond, over = units(limits.rail_psd_beyond), units(limits.psd_over_ptap)
        band = db.Box(left - beyond, bottom - tap_half - over, right + beyond, bottom + tap_half + over)
        self.covered("template_psd", psd, band, "pSD")
        outside = psd - db.Region(db.Box(left, bottom - 10 * box.height(), right, top + 10 * box.height()))
        for polygon in (outside - db.Region(band)).each():
            self.add("template_psd", polygon.bbox().center(), "pSD beyond the cell edge outside the VSS tap band")

        # check the NWell
        nwell = ly.region("nwell")
        if nwell.count() != 1 or not next(nwell.each()).is_box():
            self.add("template_nwell", box.center(), f"{nwell.count()} NWell shapes, expected one rectangle")
        else:
            well = nwell.bbox()
            edge = units(limits.nwell_beyond_edge)
            expected = (left - edge, right + edge, top + units(limits.nwell_above_top))
            if (well.left, well.right, well.top) != expected:
                self.add("template_nwell", well.center(), f"NWell {self.box_um(well)} does not reach "
                                                          f"{limits.nwell_beyond_edge:.3f} um beyond each edge "
                                                          f"and {limits.nwell_above_top:.3f} um above the top")
            if well.bottom - bottom < units(limits.nwell_lowest):
                self.add("template_nwell", db.Point(well.center().x, well.bottom),
                         f"NWell bottom {self.ly.um(well.bottom - bottom):.3f} um, "
                         f"below {limits.nwell_lowest:.3f} um")

        # check pins
        pins = ly.region("metal1_pin")
        for polygon in (pins - metal1).each():
            self.add("template_pin", polygon.bbox().center(), "pin shape not on Metal1")
        labels = ly.texts("metal1_text")
        for polygon in pins.each():
            names = [text for text, point in labels if polygon.inside(point)]
            if len(names) != 1:
                self.add("template_pin", polygon.bbox().center(), f"pin shape with {len(names)} labels")
        for text, point in labels:
            if not pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                self.add("template_pin", point, f"label {text} outside every pin shape")
        for supply, y in (("VSS", bottom), ("VDD", top)):
            if not any(text == supply and point.y == y for text, point in labels):
                self.add("template_pin", db.Point(box.center().x, y), f"no {supply} label on its rail")
        for number in ly.layers["other_pins"]:
            index = ly.layout.find_layer(*number)
            if index is not None and not ly.top.begin_shapes_rec(index).at_end():
                self.add("template_pin", box.center(), f"shapes on pin layer {number[0]}/{number[1]}")
        return self


def check(path, limits, layers):
    layout = Layout(path, layers)
    checker = Checker(layout, limits).run()
    result = Result(layout.top.name, list(checker.violations), dict(checker.figures))
    if layout.top.name.startswith(LIBRARY_PREFIX):
        result.violations += Template(layout, limits).run().violations
    return result


def print_result(prefix, result):
    for violation in result.violations:
        print(f"{prefix}: {violation}", flush=True)
    print(f"{prefix}: {result.name}: {len(result.violations)} violations, "
          f"{json.dumps(result.figures, sort_keys=True)}", flush=True)


def print_summary(prefix, results):
    failed = [r.name for r in results if r.violations]
    print(f"{prefix}: {len(results) - len(failed)} of {len(results)} layouts pass"
          + (f"; failing: {' '.join(failed)}" if failed else ""), flush=True)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue check", description="check drawn cells against the hardening rules")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--rules", help="the project's rule table (default rules/hardening.toml)")
    parser.add_argument("--figures", help="write each layout's figures to this JSON file")
    args = parser.parse_args(argv)
    try:
        layers = kit_layers()
        limits = load_limits(project_file=args.rules)
        results = []
        for path in args.gds:
            print(f"check: {path}", flush=True)
            result = check(path, limits, layers)
            print_result("check", result)
            results.append(result)
    except CheckError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    if args.figures:
        Path(args.figures).parent.mkdir(parents=True, exist_ok=True)
        Path(args.figures).write_text(json.dumps({r.name: r.figures for r in results}, indent=1, sort_keys=True) + "\n")
    return print_summary("check", results)

