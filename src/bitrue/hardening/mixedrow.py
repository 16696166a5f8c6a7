# Mixed row of library and kit cells

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from bitrue.layout.envelope import KIT_GDS
from bitrue.rules import ENVELOPE, RuleError, load_envelope
KIT_REFERENCE = ("sg13g2_nand2_1", "sg13g2_dfrbpq_1")
BOUNDARY = (189, 4)
ROW_GAP = 5000

# library flips, each with the flip that the kit cells take in the same row
FLIPS = {"N": (db.Trans.R0, db.Trans.R0), "FN": (db.Trans.M90, db.Trans.R0),
         "FS": (db.Trans.M0, db.Trans.M0), "S": (db.Trans.R180, db.Trans.M0)}


class RowError(Exception):
    pass


def kit_neighbours(kit, envelope=ENVELOPE):
    """Every fill and decap cell, every cell that sets the edge envelope, and the reference cells."""
    try:
        abuts = load_envelope(envelope)["abuts"]
    except RuleError as error:
        raise RowError(str(error)) from None
    except KeyError:
        raise RowError(f"{envelope}: no list of envelope-setting cells") from None
    fills = [c.name for c in kit.each_cell() if c.name.startswith(("sg13g2_fill_", "sg13g2_decap_"))]
    if not fills:
        raise RowError("the kit library holds no fill or decap cell")
    names = sorted(set(fills) | set(abuts) | set(KIT_REFERENCE))
    for name in names:
        if kit.cell(name) is None:
            raise RowError(f"the kit library has no cell {name}")
    return names


def boundary(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    shapes = [] if index is None else [s for s in cell.shapes(index).each() if not s.is_text()]
    if len(shapes) != 1:
        raise RowError(f"{cell.name} has {len(shapes)} PR boundary shapes, expected one")
    return shapes[0].bbox()


def place(top, cell, box, x, y, flip):
    """Place a cell so that its flipped PR boundary starts at x, y."""
    flipped = box.transformed(flip)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - flipped.left, y - flipped.bottom) * flip))
    return box.width()


def build(cells, out, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RowError("PDK_ROOT is not set, so the kit's cells can't be found")
    kit_path = Path(pdk_root) / KIT_GDS
    if not kit_path.is_file():
        raise RowError(f"{kit_path}: the kit's cell library is missing")
    layout = db.Layout()
    layout.read(str(kit_path))
    layout.dbu = 0.001
    neighbours = kit_neighbours(layout)

    # copy in the library cells
    library = []
    for path in cells:
        path = Path(path)
        if not path.is_file():
            raise RowError(f"{path}: no such layout")
        source = db.Layout()
        source.read(str(path))
        if len(source.top_cells()) != 1 or source.dbu != layout.dbu:
            raise RowError(f"{path}: expected one top cell at a 1 nm grid")
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        library.append(cell)

    # abut each library cell in every flip with every kit neighbour on both sides
    top = layout.create_cell("mixed_row")
    height = boundary(layout, library[0]).height()
    y = 0
    rows = []
    for cell in library:
        for flip, (own, theirs) in FLIPS.items():
            x = 0
            order = neighbours + neighbours[:1]
            for index, name in enumerate(order):
                kit_cell = layout.cell(name)
                x += place(top, kit_cell, boundary(layout, kit_cell), x, y, theirs)
                if index < len(neighbours):
                    x += place(top, cell, boundary(layout, cell), x, y, own)
            rows.append((cell.name, flip, len(neighbours)))
            y += height + ROW_GAP

    # abut every ordered pair of library cells in every flip
    for flip, (own, _) in FLIPS.items():
        x = 0
        for first in library:
            for second in library:
                for cell in (first, second):
                    x += place(top, cell, boundary(layout, cell), x, y, own)
        rows.append(("library pairs", flip, len(library) ** 2))
        y += height + ROW_GAP

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(top.cell_index())
    layout.write(str(out), options)
    return rows, neighbours


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue mixedrow", description="abut library cells with kit cells")
    parser.add_argument("gds", nargs="+", help="drawn library cells")
    parser.add_argument("--out", default="build/hardening/mixed_row.gds")
    args = parser.parse_args(argv)
    try:
        rows, neighbours = build(args.gds, args.out)
    except RowError as error:
        print(f"mixedrow: {error}", file=sys.stderr)
        return 2
    print(f"mixedrow: {len(neighbours)} kit neighbours: {' '.join(neighbours)}")
    for name, flip, count in rows:
        print(f"mixedrow: row of {name} in {flip}, {count} junction pairs")
    print(f"mixedrow: wrote {args.out}")
    return 0

