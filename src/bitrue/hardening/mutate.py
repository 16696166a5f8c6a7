# Seeded mutants of drawn cells

import argparse
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bitrue.hardening import deck
from bitrue.hardening.check import CheckError, check, kit_layers, load_limits

DRAWN = ("build/gds/bt_a21oi_1.gds", "build/gds/bt_o21ai_1.gds", "build/gds/bt_nand4_1.gds",
         "build/gds/bt_nor4_1.gds")
KINDS = ("contact_deleted", "ring_edge_in", "diffusion_moved", "strap_cut")
DBU = 0.001

# lengths in nm
STEP = 5
CUT_GAP = 100
CUT_LENGTH = 200
CUT_BEYOND = 200


class MutateError(Exception):
    pass


@dataclass
class Mutation:
    number: int
    cell: str
    source: Path
    kind: str
    x: float
    y: float
    what: str
    layer: str
    removed: db.Region
    added: db.Region

    @property
    def place(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"

    def __str__(self):
        return f"{self.cell} {self.kind} at {self.place}: {self.what}"


def um(units):
    return f"{units * DBU:.3f}"


def box_um(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def polygons(region):
    """The polygons of a region in a fixed order, so that a seed always draws the same one."""
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, str(polygon)))


class Cell:
    def __init__(self, path, layers, limits):
        path = Path(path)
        if not path.is_file():
            raise MutateError(f"{path}: no such layout")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise MutateError(f"{path}: can't read the layout ({error})") from None
        if len(layout.top_cells()) != 1 or round(layout.dbu, 6) != DBU:
            raise MutateError(f"{path}: expected one top cell at a 1 nm grid")
        self.path, top = path, layout.top_cell()
        self.name = top.name

        def region(key):
            index = layout.find_layer(*layers[key])
            return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

        active, poly, contact = region("active"), region("poly"), region("contact")
        self.nwell, metal1 = region("nwell"), region("metal1")
        outline = region("boundary").bbox()

        # sort taps, guard contacts and diffusions
        self.rings = polygons(active.not_interacting(poly))
        self.guard_contacts = [polygon.bbox() for polygon in polygons(contact.inside(active.not_interacting(poly)))]
        diffusions = active.interacting(poly)
        self.diffusions = [("nmos", polygon, STEP) for polygon in polygons(diffusions.not_interacting(self.nwell))]
        self.diffusions += [("pmos", polygon, -STEP) for polygon in polygons(diffusions.inside(self.nwell))]

        # find the strap sides that can be cut clear of the rails
        rail_half = round(limits.rail_width / DBU) // 2
        rails = db.Region([db.Box(outline.left, y - rail_half, outline.right, y + rail_half)
                           for y in (outline.bottom, outline.top)])
        self.straps = []
        for guard in self.guard_contacts:
            if rails.interacting(db.Region(guard)).count():
                continue
            strap = metal1.interacting(db.Region(db.Box(guard.center(), guard.center()).enlarged(1, 1)))
            sides = [(side, cut) for side, cut in self.cuts(guard, strap)
                     if not rails.interacting(db.Region(cut)).count()]
            if sides:
                self.straps.append((guard, strap, sides))

    def cuts(self, guard, strap):
        """Cut boxes beside a guard contact on each side along which its strap runs on past the cut."""
        near, far, beyond = CUT_GAP, CUT_GAP + CUT_LENGTH, CUT_BEYOND
        centre = guard.center()
        boxes = {
            "left of": db.Box(guard.left - far, guard.bottom - beyond, guard.left - near, guard.top + beyond),
            "right of": db.Box(guard.right + near, guard.bottom - beyond, guard.right + far, guard.top + beyond),
            "below": db.Box(guard.left - beyond, guard.bottom - far, guard.right + beyond, guard.bottom - near),
            "above": db.Box(guard.left - beyond, guard.top + near, guard.right + beyond, guard.top + far),
        }
        for side, box in boxes.items():
            if side in ("left of", "right of"):
                middle = db.Box(box.left, centre.y - 1, box.right, centre.y + 1)
            else:
                middle = db.Box(centre.x - 1, box.bottom, centre.x + 1, box.top)
            if (db.Region(middle) - strap).is_empty():
                yield side, box

    def tap_kind(self, shape):
        return "ntap" if db.Region(shape).inside(self.nwell).count() else "ptap"

    def targets(self, kind):
        return {"contact_deleted": self.guard_contacts, "ring_edge_in": self.rings,
                "diffusion_moved": self.diffusions, "strap_cut": self.straps}[kind]


# draw a mutation of each kind

def delete_contact(cell, rng, number):
    guard = rng.choice(cell.guard_contacts)
    centre = guard.center()
    what = f"{cell.tap_kind(guard)} guard contact {box_um(guard)} deleted"
    return Mutation(number, cell.name, cell.path, "contact_deleted", centre.x * DBU, centre.y * DBU, what,
                    "contact", db.Region(guard), db.Region())


def move_ring_edge(cell, rng, number):
    ring = rng.choice(cell.rings)
    edges = sorted(ring.each_edge(), key=lambda edge: (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    edge = rng.choice(edges)
    sliver = db.Edges([edge]).extended_in(STEP)
    centre = sliver.bbox().center()
    what = (f"edge ({um(edge.p1.x)}, {um(edge.p1.y)})-({um(edge.p2.x)}, {um(edge.p2.y)}) um "
            f"of the {cell.tap_kind(ring)} ring moved {STEP} nm inwards")
    return Mutation(number, cell.name, cell.path, "ring_edge_in", centre.x * DBU, centre.y * DBU, what,
                    "active", sliver, db.Region())


def move_diffusion(cell, rng, number):
    device, diffusion, shift = rng.choice(cell.diffusions)
    centre = diffusion.bbox().center()
    what = f"{device} diffusion {box_um(diffusion.bbox())} moved {STEP} nm {'up' if shift > 0 else 'down'}"
    return Mutation(number, cell.name, cell.path, "diffusion_moved", centre.x * DBU, centre.y * DBU, what,
                    "active", db.Region(diffusion), db.Region(diffusion.moved(0, shift)))


def cut_strap(cell, rng, number):
    guard, strap, sides = rng.choice(cell.straps)
    side, box = rng.choice(sides)
    cut = strap & db.Region(box)
    centre = cut.bbox().center()
    what = f"Metal1 cut over {box_um(cut.bbox())}, {side} the {cell.tap_kind(guard)} guard contact {box_um(guard)}"
    return Mutation(number, cell.name, cell.path, "strap_cut", centre.x * DBU, centre.y * DBU, what,
                    "metal1", cut, db.Region())


MUTATORS = {"contact_deleted": delete_contact, "ring_edge_in": move_ring_edge,
            "diffusion_moved": move_diffusion, "strap_cut": cut_strap}


def draw(paths, seed, count, layers, limits):
    """The mutation plan: a kind and a cell for each mutant, then a target within the cell."""
    cells = [Cell(path, layers, limits) for path in paths]
    for cell in cells:
        for kind in KINDS:
            if not cell.targets(kind):
                raise MutateError(f"{cell.path}: no target for {kind}")
    rng = random.Random(seed)
    plan = []
    for number in range(1, count + 1):
        kind = rng.choice(KINDS)
        cell = rng.choice(cells)
        plan.append(MUTATORS[kind](cell, rng, number))
    return plan


# write and judge one mutant

def write(mutation, layers, out):
    layout = db.Layout()
    layout.read(str(mutation.source))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*layers[mutation.layer]))

    # edit only the shapes that the mutation touches
    touched = [shape for shape in shapes.each()
               if not shape.is_text() and not (db.Region(shape.polygon) & mutation.removed).is_empty()]
    for shape in touched:
        kept = db.Region(shape.polygon) - mutation.removed
        shapes.erase(shape)
        shapes.insert(kept)
    shapes.insert(mutation.added)

    path = Path(out) / f"{mutation.cell}_{mutation.number:03d}_{mutation.kind}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


@dataclass
class Verdict:
    violations: list
    findings: list

    @property
    def caught(self):
        return bool(self.violations or self.findings)

    @property
    def agreed(self):
        return bool(self.violations) == bool(self.findings)

    def __str__(self):
        def count(items):
            rules = sorted({item.rule for item in items})
            return f"{len(items)} violations" + (f" ({', '.join(rules)})" if rules else "")

        return f"checker {count(self.violations)}, deck {count(self.findings)}"


def judge(path, out, layers, limits):
    return Verdict(check(path, limits, layers).violations, deck.run(path, out).violations)


def run(paths, seed, count, out):
    layers, limits = kit_layers(), load_limits()
    plan = draw(paths, seed, count, layers, limits)

    # A cell that fails unmutated would let no mutant of it survive, so the score would mean nothing.
    for source in sorted({mutation.source for mutation in plan}):
        print(f"mutate: unmutated {source}", flush=True)
        verdict = judge(source, out, layers, limits)
        if verdict.caught:
            raise MutateError(f"{source}: fails before any mutation: {verdict}")

    # judge each mutant
    survivors, disagreements = [], []
    for mutation in plan:
        path = write(mutation, layers, out)
        verdict = judge(path, out, layers, limits)
        print(f"mutate: {mutation.number}/{count} {mutation.cell} {mutation.kind} at {mutation.place}: {verdict}",
              flush=True)
        if not verdict.caught:
            survivors.append((mutation, path))
        elif not verdict.agreed:
            disagreements.append((mutation, verdict))

    print(f"mutate: seed {seed}, count {count}: {count - len(survivors)} caught, {len(survivors)} survivors")
    for mutation, path in survivors:
        print(f"mutate: survivor: {mutation} ({path})")
    for mutation, verdict in disagreements:
        print(f"mutate: disagreement: {mutation}: {verdict}")
    return survivors, disagreements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue mutate",
                                     description="score the checker and the deck on seeded single-shape mutants")
    parser.add_argument("gds", nargs="*", default=list(DRAWN), help="drawn library cells")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--out", default="build/mutate")
    args = parser.parse_args(argv)
    try:
        run(args.gds, args.seed, args.count, args.out)
    except (MutateError, CheckError, deck.DeckError) as error:
        print(f"mutate: {error}", file=sys.stderr)
        return 2
    return 0

