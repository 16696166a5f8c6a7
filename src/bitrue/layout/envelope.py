# Kit edge envelope

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bitrue.layout.template import LAYERS as KIT_LAYERS
from bitrue.rules import ENVELOPE

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LAYERS = {name: KIT_LAYERS[name] for name in
          ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2")}
BOUNDARY = KIT_LAYERS["prBoundary"]
SPAN = (-500, 4300)
GRID = 5
KIT_ABUTS = ("sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1")


class EnvelopeError(Exception):
    pass


@dataclass(frozen=True)
class Piece:
    """One box of a layer in nm, with its distances to the left and right edges."""
    layer: str
    bottom: int
    top: int
    left: int
    right: int


@dataclass
class CellEdges:
    name: str
    width: int
    height: int
    pieces: list = field(default_factory=list)
    rails: list = field(default_factory=list)

    def nwell_bottom(self):
        bottoms = [p.bottom for p in self.pieces if p.layer == "NWell"]
        return min(bottoms) if bottoms else None


def to_nm(value, dbu):
    return round(value * dbu * 1000)


def snap_down(value):
    return value - value % GRID


def snap_up(value):
    return -snap_down(-value)


def boundary_box(layout, cell, path):
    index = layout.find_layer(*BOUNDARY)
    boxes = []
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.polygon.transformed(iterator.trans()).bbox())
            iterator.next()
    if not boxes:
        raise EnvelopeError(f"{path}: cell {cell.name} has no PR boundary on layer "
                            f"{BOUNDARY[0]}/{BOUNDARY[1]}")
    box = boxes[0]
    for other in boxes[1:]:
        box += other
    if box.width() <= 0 or box.height() <= 0:
        raise EnvelopeError(f"{path}: cell {cell.name} has an empty PR boundary")
    return box


def layer_slabs(layout, cell, layer, box):
    """Every shape of the layer, cut into horizontal slabs, as boxes in nm from the boundary."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    dbu = layout.dbu
    shapes = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            polygon = shape.polygon.transformed(iterator.trans())
            slabs = []
            for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                slab = trapezoid.bbox()
                slabs.append(db.Box(snap_down(to_nm(slab.left - box.left, dbu)),
                                    snap_down(to_nm(slab.bottom - box.bottom, dbu)),
                                    snap_up(to_nm(slab.right - box.left, dbu)),
                                    snap_up(to_nm(slab.top - box.bottom, dbu))))
            shapes.append(slabs)
        iterator.next()
    return shapes


def on_rail(slab, rail_lines):
    return any(slab.bottom + slab.top == 2 * line for line in rail_lines)


def covers(slabs, width):
    """True when the slabs together cover the x range from 0 to width without a gap."""
    reach = 0
    for slab in sorted(slabs, key=lambda s: s.left):
        if slab.left > reach:
            return False
        reach = max(reach, slab.right)
    return reach >= width


def rail_slabs(shapes, layer, width, height):
    """Slabs of one layer that form the rails: centred on a rail line and spanning the width.

    A rail may be drawn in several pieces, so the pieces with the same y extent are
    taken together. Rail tap contacts are single squares, so for Cont the centre line
    alone marks them.
    """
    rail_lines = (0, height)
    candidates = {}
    for slab in (s for slabs in shapes for s in slabs):
        if on_rail(slab, rail_lines):
            candidates.setdefault((slab.bottom, slab.top), []).append(slab)
    rails = set()
    for group in candidates.values():
        if layer == "Cont" or covers(group, width):
            rails.update(id(s) for s in group)
    return rails


def measure_cell(layout, cell, path):
    """Edge distances of one cell, with its rail shapes set apart."""
    box = boundary_box(layout, cell, path)
    width = to_nm(box.width(), layout.dbu)
    height = to_nm(box.height(), layout.dbu)
    edges = CellEdges(cell.name, width, height)

    for layer in LAYERS:
        shapes = layer_slabs(layout, cell, layer, box)
        rails = rail_slabs(shapes, layer, width, height)
        for slab in (s for slabs in shapes for s in slabs):
            piece = Piece(layer, slab.bottom, slab.top, slab.left, width - slab.right)
            if id(slab) in rails:
                edges.rails.append(piece)
            else:
                edges.pieces.append(piece)

    if not edges.pieces and not edges.rails:
        raise EnvelopeError(f"{path}: cell {cell.name} has none of the layers "
                            f"{', '.join(LAYERS)}")
    return edges


def read_library(path, required=KIT_ABUTS, progress=None):
    """Measure every top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise EnvelopeError(f"{path}: the GDS file is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EnvelopeError(f"{path}: not readable as GDS ({error})") from None
    cells = sorted(layout.top_cells(), key=lambda c: c.name)
    if not cells:
        raise EnvelopeError(f"{path}: the file holds no cells")
    names = {c.name for c in cells}
    for name in required:
        if name not in names:
            raise EnvelopeError(f"{path}: cell {name} is missing")

    measured = []
    for cell in cells:
        edges = measure_cell(layout, cell, path)
        if measured and edges.height != measured[0].height:
            raise EnvelopeError(f"{path}: cell {cell.name} is {edges.height} nm high, "
                                f"cell {measured[0].name} is {measured[0].height} nm")
        measured.append(edges)
        if progress:
            progress(f"measured {edges.name}, {um(edges.width)} um wide")

    # a layer no cell has means a wrong layer map, not a free edge
    for layer, (number, datatype) in LAYERS.items():
        if not any(p.layer == layer for edges in measured for p in edges.pieces + edges.rails):
            raise EnvelopeError(f"{path}: no cell has layer {layer} ({number}/{datatype})")
    return measured


def least(entries):
    """Least value of (value, cell) pairs and all the cells that reach it."""
    value = min(v for v, _ in entries)
    return value, sorted({name for v, name in entries if v == value})


def profile(entries):
    """Least distance per height band from (bottom, top, distance, cell) entries."""
    low, high = SPAN
    cuts = {low, high}
    for bottom, top, _, _ in entries:
        cuts.update(min(max(y, low), high) for y in (bottom, top))
    cuts = sorted(cuts)

    bands = []
    for bottom, top in zip(cuts, cuts[1:]):
        found = [(d, name) for b, t, d, name in entries if b < top and t > bottom]
        if not found:
            continue
        distance, names = least(found)
        last = bands[-1] if bands else None
        if last and last["top"] == bottom and last["distance"] == distance:
            last["top"] = top
            last["cells"] = sorted(set(last["cells"]) | set(names))
        else:
            bands.append({"bottom": bottom, "top": top, "distance": distance, "cells": names})
    return bands


def rail_template(cells):
    """Rail y extents per layer, with the cells that differ from the common one."""
    template = {}
    for layer in LAYERS:
        variants = {}
        lefts, rights = [], []
        for edges in cells:
            rails = [p for p in edges.rails if p.layer == layer]
            if not rails:
                continue
            extents = tuple(sorted({(p.bottom, p.top) for p in rails}))
            variants.setdefault(extents, []).append(edges.name)
            lefts += [(p.left, edges.name) for p in rails]
            rights += [(p.right, edges.name) for p in rails]
        if not variants:
            continue
        ranked = sorted(variants.items(), key=lambda item: (-len(item[1]), item[0]))
        template[layer] = {
            "bands": list(ranked[0][0]),
            "cells": len(ranked[0][1]),
            "others": [{"bands": list(k), "cells": sorted(v)} for k, v in ranked[1:]],
            "left": least(lefts),
            "right": least(rights),
        }
    return template


def combine(cells):
    """Envelope of all measured cells: profiles, overall least, rails, NWell bottom."""
    layers = {}
    setters = set()
    for layer in LAYERS:
        pieces = [(p, edges.name) for edges in cells for p in edges.pieces if p.layer == layer]
        entry = {"left": [], "right": [], "left_least": None, "right_least": None}
        if not pieces:
            layers[layer] = entry
            continue
        for side in ("left", "right"):
            entries = [(p.bottom, p.top, getattr(p, side), name) for p, name in pieces]
            bands = profile(entries)
            entry[side] = bands
            entry[f"{side}_least"] = least([(d, name) for _, _, d, name in entries])
            for band in bands:
                setters.update(band["cells"])
        layers[layer] = entry

    bottoms = [(edges.nwell_bottom(), edges.name) for edges in cells
               if edges.nwell_bottom() is not None]
    nwell = None
    if bottoms:
        lowest = least(bottoms)
        highest_value, highest_cells = least([(-v, name) for v, name in bottoms])
        nwell = {"lowest": lowest, "highest": (-highest_value, highest_cells)}

    return {
        "cells": len(cells),
        "height": cells[0].height,
        "layers": layers,
        "rails": rail_template(cells),
        "nwell_bottom": nwell,
        "setters": sorted(setters),
    }


def um(value):
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 1000)
    return f"{sign}{whole}.{part:03d}"


def names(cells, wrap=False):
    quoted = [f'"{name}"' for name in cells]
    if not wrap or len(quoted) <= 5:
        return "[" + ", ".join(quoted) + "]"
    rows = [", ".join(quoted[i:i + 5]) for i in range(0, len(quoted), 5)]
    return "[\n" + "".join(f"  {row},\n" for row in rows) + "]"


def extents(bands):
    return "[" + ", ".join(f"[{um(b)}, {um(t)}]" for b, t in bands) + "]"


def shown_source(path):
    path = Path(path).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        try:
            return "$PDK_ROOT/" + str(path.relative_to(Path(pdk_root).resolve()))
        except ValueError:
            pass
    return str(path)


def format_report(envelope, source, extra_abuts=KIT_ABUTS):
    lines = [
        "# Generated by `bitrue envelope`. Do not edit; run it again instead.",
        "# Least distance in um from a cell edge to each layer of any kit cell, positive",
        "# inside the cell and negative beyond the edge. A profile band names the cells",
        "# that set its distance somewhere in the band. Rail shapes are left out of the",
        "# profiles and listed under [rails].",
        "",
        f'source = "{source}"',
        f"cells = {envelope['cells']}",
        f"height = {um(envelope['height'])}",
        f"span = [{um(SPAN[0])}, {um(SPAN[1])}]",
        "",
        "# envelope-setting cells and the reference cells, for signoff's library.abuts",
        f"abuts = {names(sorted(set(envelope['setters']) | set(extra_abuts)), wrap=True)}",
    ]

    nwell = envelope["nwell_bottom"]
    if nwell:
        lines += [
            "",
            "[nwell_bottom]",
            f"lowest = {um(nwell['lowest'][0])}",
            f"lowest_cells = {names(nwell['lowest'][1], wrap=True)}",
            f"highest = {um(nwell['highest'][0])}",
            f"highest_cells = {names(nwell['highest'][1], wrap=True)}",
        ]

    for layer, rail in envelope["rails"].items():
        lines += [
            "",
            f"[rails.{layer}]",
            f"bands = {extents(rail['bands'])}",
            f"cells = {rail['cells']}",
            f"left = {um(rail['left'][0])}",
            f"left_cells = {names(rail['left'][1], wrap=True)}",
            f"right = {um(rail['right'][0])}",
            f"right_cells = {names(rail['right'][1], wrap=True)}",
        ]
        if rail["others"]:
            lines.append("others = [")
            lines += [f"  {{ bands = {extents(o['bands'])}, cells = {names(o['cells'])} }},"
                      for o in rail["others"]]
            lines.append("]")

    for layer, entry in envelope["layers"].items():
        lines += ["", f"[layers.{layer}]"]
        if entry["left_least"] is None:
            lines.append("# only rail shapes on this layer")
        for side in ("left", "right"):
            if entry[f"{side}_least"] is not None:
                value, cells = entry[f"{side}_least"]
                lines += [f"{side}_least = {um(value)}", f"{side}_least_cells = {names(cells)}"]
        for side in ("left", "right"):
            lines.append(f"{side} = [")
            lines += [f"  {{ y = [{um(b['bottom'])}, {um(b['top'])}], "
                      f"distance = {um(b['distance'])}, cells = {names(b['cells'])} }},"
                      for b in entry[side]]
            lines.append("]")
    return "\n".join(lines) + "\n"


def default_gds():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise EnvelopeError(f"PDK_ROOT is not set, so the kit's GDS (<PDK_ROOT>/{KIT_GDS}) "
                            "can't be found; give --gds")
    return Path(pdk_root) / KIT_GDS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue envelope",
                                     description="Measure the kit's edge envelope.")
    parser.add_argument("--gds", type=Path, help="kit standard cell GDS")
    parser.add_argument("--out", type=Path, default=ENVELOPE, help="report to write")
    args = parser.parse_args(argv)

    try:
        gds = args.gds or default_gds()
        print(f"reading {gds}")
        cells = read_library(gds, progress=print)
        print(f"measured {len(cells)} cells")
        envelope = combine(cells)
    except EnvelopeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(format_report(envelope, shown_source(gds)))
    print(f"wrote {args.out}")
    return 0

