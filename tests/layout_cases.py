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


def draw_spacing_case(path, island_gaps=(300, 450), open_ring=False, name="bt_spacing"):
    """A folded NMOS stack and a two-finger PMOS, each in its own ring, with the NMOS island island_gaps
    from the ring's left and right sides; lengths in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    numbers = dict(LAYERS, Via1=(19, 0), Metal2=(10, 0))
    index = {key: layout.layer(*number) for key, number in numbers.items()}

    def box(layer, left, bottom, right, top):
        cell.shapes(index[layer]).insert(db.Box(left, bottom, right, top))

    def contact(x, y, via=False):
        box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
        if via:
            box("Metal1", x - 100, y - 100, x + 100, y + 100)
            box("Via1", x - 95, y - 95, x + 95, y + 95)

    def label(text, x, y):
        cell.shapes(index["Metal1.text"]).insert(db.Text(text, db.Trans(x, y)))

    # draw the substrate ring, cut on the left when open
    left_gap, right_gap = island_gaps
    hole_right = 300 + left_gap + 2080 + right_gap
    sides = [(0, 0, hole_right + 300, 300), (0, 2200, hole_right + 300, 2500),
             (hole_right, 300, hole_right + 300, 2200)]
    sides += [(0, 300, 300, 1000), (0, 1400, 300, 2200)] if open_ring else [(0, 300, 300, 2200)]
    for side in sides:
        box("Activ", *side)
        box("pSD", side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30)

    # draw the NMOS stack Y, A, net1, B, VSS, B, net1, A, Y
    x0 = 300 + left_gap
    box("Activ", x0, 1000, x0 + 2080, 1400)
    for left, right in ((300, 460), (1620, 1780)):
        box("GatPoly", x0 + left, 600, x0 + right, 1580)
    for left, right in ((760, 890), (1190, 1320)):
        box("GatPoly", x0 + left, 820, x0 + right, 1580)
    box("GatPoly", x0 + 300, 600, x0 + 1780, 730)
    box("GatPoly", x0 + 460, 380, x0 + 760, 600)
    contact(x0 + 610, 490)
    box("Metal1", x0 + 510, 390, x0 + 710, 590)
    label("A", x0 + 610, 490)
    box("GatPoly", x0 + 760, 1580, x0 + 1320, 1710)
    box("GatPoly", x0 + 890, 1710, x0 + 1190, 1980)
    contact(x0 + 1040, 1845)
    box("Metal1", x0 + 940, 1745, x0 + 1140, 1945)
    label("B", x0 + 1040, 1845)

    # join net1 through Metal2 and VSS to the ring
    for x in (x0 + 610, x0 + 1470):
        contact(x, 1200, via=True)
    box("Metal2", x0 + 510, 1100, x0 + 1570, 1300)
    contact(x0 + 1040, 1200)
    contact(x0 + 1040, 150)
    box("Metal1", x0 + 960, 70, x0 + 1120, 1280)
    label("VSS", x0 + 1040, 150)

    # draw the well ring and the PMOS Y, C, VDD, C, Y
    box("NWell", 0, 2700, hole_right + 300, 5300)
    for side in ((200, 2900, 2910, 3200), (200, 4800, 2910, 5100), (200, 3200, 500, 4800), (2610, 3200, 2910, 4800)):
        box("Activ", *side)
    box("Activ", 900, 3950, 2060, 4450)
    box("pSD", 800, 3850, 2160, 4550)
    for left in (1200, 1630):
        box("GatPoly", left, 3770, left + 130, 4630)
    box("GatPoly", 1200, 3640, 1760, 3770)
    box("GatPoly", 1330, 3370, 1630, 3640)
    contact(1480, 3505)
    box("Metal1", 1380, 3405, 1580, 3605)
    label("C", 1480, 3505)
    contact(1480, 4200)
    contact(1480, 4950)
    box("Metal1", 1400, 4120, 1560, 5030)
    label("VDD", 1480, 4950)

    # join the four Y diffusions between the rings
    columns = (x0 + 150, x0 + 1930, 1050, 1910)
    for i, x in enumerate(columns):
        y = 1200 if i < 2 else 4200
        contact(x, y)
        box("Metal1", x - 80, min(y, 2700) - 80, x + 80, max(y, 2700) + 80)
    box("Metal1", min(columns) - 80, 2620, max(columns) + 80, 2780)
    label("Y", 1480, 2700)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
