# Small hardened layouts for the checker and deck tests

import math
from pathlib import Path

import klayout.db as db

WIDTH = 3840
HEIGHT = 3780
CONTACT = 160
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}


def spaced(first, last, most, fixed=()):
    points = [first]
    for step in fixed:
        points.append(points[-1] + step)
    start, rest = points[-1], last - points[-1]
    count = max(1, math.ceil(rest / most))
    points += [start + round(rest * i / count) for i in range(1, count + 1)]
    return points


def draw_case(path, ring=300, legs=None, strip_steps=(), gap=2000, pmos_gaps=None, open_ring=False,
              floating=False, boundary=True, extra=(), name="bt_case"):
    """A one-row cell with the project's rings; lengths in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(layer, left, bottom, right, top):
        cell.shapes(index[layer]).insert(db.Box(left, bottom, right, top))

    def contact(x, y):
        box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    # draw outline, rails and rail taps
    if boundary:
        box("prBoundary", 0, 0, WIDTH, HEIGHT)
    for y, supply in ((0, "VSS"), (HEIGHT, "VDD")):
        box("Metal1", 0, y - 220, WIDTH, y + 220)
        box("Metal1.pin", 0, y - 220, WIDTH, y + 220)
        cell.shapes(index["Metal1.text"]).insert(db.Text(supply, db.Trans(WIDTH // 2, y)))
        box("Activ", 0, y - 150, WIDTH, y + 150)
        for x in range(240, WIDTH, 480):
            contact(x, y)
    box("pSD", -70, -180, WIDTH + 70, 180)
    box("NWell", -240, 1840, WIDTH + 240, 4170)

    # draw the substrate ring
    left_width, right_width = legs or (ring, ring)
    strip_low, strip_high = 1300, 1300 + ring
    strip_y = (strip_low + strip_high) // 2
    leg_xs = []
    for left, width in ((540, left_width), (WIDTH - 540 - right_width, right_width)):
        if open_ring and left == 540:
            box("Activ", left, 0, left + width, 700)
            box("Activ", left, 800, left + width, strip_high)
        else:
            box("Activ", left, 0, left + width, strip_high)
        box("pSD", left - 30, 0, left + width + 30, strip_high + 30)
        x = left + width // 2
        leg_xs.append(x)
        box("Metal1", x - 80, 300 if floating else 0, x + 80, strip_y + 80)
        for y in spaced(0, strip_y, 360)[1:-1]:
            contact(x, y)
    box("Activ", 540, strip_low, WIDTH - 540, strip_high)
    box("pSD", 510, strip_low - 30, WIDTH - 510, strip_high + 30)
    box("Metal1", leg_xs[0] - 80, strip_y - 80, leg_xs[1] + 80, strip_y + 80)
    for x in spaced(leg_xs[0], leg_xs[1], 400, strip_steps):
        contact(x, strip_y)

    # draw the NWell ring, split by a middle leg when there are two PMOS diffusions
    gaps = pmos_gaps or (gap,)
    ntap_legs = [(190, 490), (WIDTH - 490, WIDTH - 190)]
    if len(gaps) == 2:
        ntap_legs.insert(1, (1790, 2090))
    centres = []
    for left, right in ntap_legs:
        x = (left + right) // 2
        centres.append(x)
        box("Activ", left, 2080, right, HEIGHT)
        box("Metal1", x - 80, 2150, x + 80, HEIGHT)
        for y in spaced(HEIGHT - 400, 2230, -360)[:-1]:
            contact(x, y)
    box("Activ", 190, 2080, WIDTH - 190, 2380)
    box("Metal1", 260, 2150, WIDTH - 260, 2310)
    xs = []
    for a, b in zip(centres, centres[1:]):
        xs += spaced(a, b, 450)[:-1]
    for x in xs + [centres[-1]]:
        contact(x, 2230)

    # draw the transistors
    box("Activ", 1200, 480, 2640, 860)
    box("GatPoly", 1850, 300, 1980, 1040)
    islands = [(1200, 2640)] if len(gaps) == 1 else [(1150, 1580), (2300, 2700)]
    for (left, right), space in zip(islands, gaps):
        bottom = 860 + space
        box("Activ", left, bottom, right, 3300)
        box("pSD", left - 180, bottom - 180, right + 180, 3480)
        middle = (left + right) // 2
        box("GatPoly", middle - 65, bottom - 180, middle + 65, 3480)

    # draw shapes that a case adds near the rings
    for layer, left, bottom, right, top in extra:
        box(layer, left, bottom, right, top)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
