# LEF writer

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from bitrue.netlist import NetlistError, read_cell
from bitrue.rules import PROJECT_ROOT, RuleError, load_rules

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
SITE = "CoreSite"


class LefError(Exception):
    pass


def macro_size(path, cell):
    """Width and height of one macro of a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{cell}: no LEF {path}")
    macro = re.findall(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                       path.read_text(), re.M | re.S)
    if len(macro) != 1:
        raise LefError(f"{cell}: {path} has {len(macro)} macros {cell}, need one")
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro[0], re.M)
    if len(found) != 1:
        raise LefError(f"{cell}: the macro in {path} has {len(found)} SIZE lines, need one")
    return float(found[0][0]), float(found[0][1])


def um(nm):
    sign = "-" if nm < 0 else ""
    whole, fraction = divmod(abs(nm), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}." + f"{fraction:03d}".rstrip("0")


def show_point(x, y):
    return f"({um(x)}, {um(y)})"


class Drawing:
    """The shapes of one cell's GDS, in nm."""

    def __init__(self, gds_path):
        self.path = Path(gds_path)
        if not self.path.is_file():
            raise LefError(f"{self.path}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(str(self.path))
        except RuntimeError as error:
            raise LefError(f"{self.path}: not readable as GDS ({error})") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise LefError(f"{self.path}: needs exactly one top cell, found {names}")
        self.top = tops[0]
        self.name = self.top.name

        # scale to nm, since the file may use another database unit
        scale = layout.dbu * 1000
        if abs(scale - round(scale)) > 1e-9:
            raise LefError(f"{self.path}: database unit {layout.dbu} um is not a whole number of nm")
        self.scale = round(scale)
        self.layout = layout

    def where(self):
        return f"{self.path}: cell {self.name}"

    def region(self, layer):
        index = self.layout.layer(*layer)
        region = db.Region(self.top.begin_shapes_rec(index))
        if self.scale != 1:
            region.transform(db.ICplxTrans(self.scale))
        return region.merged()

    def labels(self, layer):
        index = self.layout.layer(*layer)
        labels = []
        for shape in self.top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels.append((text.string, text.x * self.scale, text.y * self.scale))
        return sorted(labels)


def check_grid(drawing, region, layer_name, grid):
    for polygon in region.each():
        for point in polygon.each_point_hull():
            if point.x % grid or point.y % grid:
                raise LefError(f"{drawing.where()}: {layer_name} corner {show_point(point.x, point.y)} "
                               f"is off the {um(grid)} um grid")


def rectangles(region, drawing, layer_name):
    """Rectangles covering a merged region, as few as a horizontal or vertical cut gives."""
    boxes = []
    for polygon in region.each_merged():
        cuts = [polygon.decompose_trapezoids(mode)
                for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)]
        pieces = min(cuts, key=len)
        for piece in pieces:
            if not piece.is_box():
                box = polygon.bbox()
                raise LefError(f"{drawing.where()}: {layer_name} shape near "
                               f"{show_point(box.left, box.bottom)} is not rectilinear")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def grid_nm(rules):
    return round(rules.grid * 1000)


def template_nm(rules, key):
    return rules.own_units(key) * grid_nm(rules)


def read_boundary(drawing, rules):
    boundary = drawing.region(BOUNDARY)
    height = template_nm(rules, "cell_height")
    site = template_nm(rules, "site_width")
    if boundary.is_empty():
        raise LefError(f"{drawing.where()}: no PR boundary on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{drawing.where()}: the PR boundary is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.height() != height:
        raise LefError(f"{drawing.where()}: the PR boundary {show_point(box.left, box.bottom)}-"
                       f"{show_point(box.right, box.top)} is not (0, 0)-(W, {um(height)})")
    if box.width() % site:
        raise LefError(f"{drawing.where()}: the PR boundary width {um(box.width())} um "
                       f"is not a multiple of the site width {um(site)} um")
    return box.width(), box.height()


def read_ports(drawing, cell, metal1):
    """Pin shapes of each CDL port, found by the labels inside them."""
    pins = drawing.region(METAL1_PIN)
    loose = pins - metal1
    if not loose.is_empty():
        box = loose.bbox()
        raise LefError(f"{drawing.where()}: Metal1 pin shape at {show_point(box.left, box.bottom)} "
                       f"has no Metal1 drawing under it")
    pin_polygons = list(pins.each_merged())
    owner = [None] * len(pin_polygons)

    # attach each pin shape to the label inside it
    labels = drawing.labels(METAL1_TEXT)
    for port, x, y in labels:
        if port not in cell.ports:
            raise LefError(f"{drawing.where()}: label {port} at {show_point(x, y)} "
                           f"names no port of the CDL {cell.path} ({' '.join(cell.ports)})")
        point = db.Point(x, y)
        inside = [i for i, polygon in enumerate(pin_polygons) if polygon.inside(point)]
        if not inside:
            raise LefError(f"{drawing.where()}: label of port {port} at {show_point(x, y)} "
                           f"is outside every Metal1 pin shape")
        for i in inside:
            if owner[i] not in (None, port):
                raise LefError(f"{drawing.where()}: one Metal1 pin shape carries the labels "
                               f"of ports {owner[i]} and {port}")
            owner[i] = port
    labelled = {port for port, _, _ in labels}
    for port in cell.ports:
        if port not in labelled:
            raise LefError(f"{drawing.where()}: port {port} of the CDL {cell.path} has no label "
                           f"on Metal1 text {METAL1_TEXT[0]}/{METAL1_TEXT[1]}")

    # give an unlabelled pin shape to the port its Metal1 reaches
    nets = list((metal1 + pins).merged().each_merged())
    net_ports = [set() for _ in nets]
    net_of = []
    for i, polygon in enumerate(pin_polygons):
        probe = db.Region(polygon)
        net = next(n for n, shape in enumerate(nets) if not (db.Region(shape) & probe).is_empty())
        net_of.append(net)
        if owner[i]:
            net_ports[net].add(owner[i])
    for net, ports in enumerate(net_ports):
        if len(ports) > 1:
            raise LefError(f"{drawing.where()}: Metal1 joins the pins of ports {' and '.join(sorted(ports))}")
    for i, polygon in enumerate(pin_polygons):
        if owner[i] is None:
            reached = net_ports[net_of[i]]
            if not reached:
                box = polygon.bbox()
                raise LefError(f"{drawing.where()}: Metal1 pin shape at {show_point(box.left, box.bottom)} "
                               f"has no label and reaches no labelled pin on Metal1")
            owner[i] = next(iter(reached))

    shapes = {port: db.Region() for port in cell.ports}
    for i, polygon in enumerate(pin_polygons):
        shapes[owner[i]].insert(polygon)
    return {port: region.merged() for port, region in shapes.items()}


def check_rails(drawing, ports, width, rules):
    half = template_nm(rules, "rail_width") // 2
    height = template_nm(rules, "cell_height")
    for port, y in (("VSS", 0), ("VDD", height)):
        rail = db.Region(db.Box(0, y - half, width, y + half))
        if not (rail - ports[port]).is_empty():
            raise LefError(f"{drawing.where()}: the pin of port {port} does not cover the rail "
                           f"{show_point(0, y - half)}-{show_point(width, y + half)}")


def direction(cell, port):
    if port in SUPPLY_USE:
        return "INOUT"
    return "INPUT" if port in cell.inputs() else "OUTPUT"


def source_name(gds_path):
    path = Path(os.path.abspath(gds_path))
    try:
        return path.relative_to(PROJECT_ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def rect_lines(boxes, indent):
    return [f"{indent}RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;" for x1, y1, x2, y2 in boxes]


def lef_text(gds_path, cdl_path):
    rules = load_rules()
    drawing = Drawing(gds_path)
    try:
        cell = read_cell(cdl_path, drawing.name)
    except NetlistError as error:
        raise LefError(f"{drawing.where()}: {error}") from None
    width, height = read_boundary(drawing, rules)

    metal1 = drawing.region(METAL1)
    via1 = drawing.region(VIA1)
    metal2 = drawing.region(METAL2)
    for region, layer_name in ((metal1, "Metal1"), (drawing.region(METAL1_PIN), "Metal1 pin"),
                               (via1, "Via1"), (metal2, "Metal2")):
        check_grid(drawing, region, layer_name, grid_nm(rules))
    ports = read_ports(drawing, cell, metal1)
    check_rails(drawing, ports, width, rules)

    name = drawing.name
    lines = [
        f"# Generated by bitrue's LEF writer from {source_name(gds_path)}. Do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(template_nm(rules, 'site_width'))} BY {um(height)} ;",
        f"END {SITE}",
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # write pins in CDL port order
    pinned = db.Region()
    for port in cell.ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction(cell, port)} ;",
                  f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;"]
        if port in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(rectangles(ports[port], drawing, "Metal1 pin"), "        ")
        lines += ["    END", f"  END {port}"]
        pinned += ports[port]

    # write the rest of the metal as obstruction
    obstructions = [("Metal1", metal1 - pinned), ("Via1", via1), ("Metal2", metal2)]
    if any(not region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer_name, region in obstructions:
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer_name} ;")
            lines += rect_lines(rectangles(region.merged(), drawing, layer_name), "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cdl_path, out_path):
    text = lef_text(gds_path, cdl_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue lef", description="Write the LEF abstract of one drawn cell")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    cdl = Path(args.cdl or f"cells/{args.cell}.cdl")
    out = Path(args.out or f"build/lef/{args.cell}.lef")
    try:
        write_lef(gds, cdl, out)
    except (LefError, NetlistError, RuleError) as error:
        print(f"bitrue lef: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: wrote {out}", flush=True)
    return 0
