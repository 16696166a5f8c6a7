# Layout drawing

from pathlib import Path

import klayout.db as db

from bitrue.layout.template import LAYERS


class Drawing:
    def __init__(self, name, geometry):
        self.g = geometry
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.scale = round(geometry.grid / self.layout.dbu)
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left} {bottom} {right} {top}")
        s = self.scale
        self.cell.shapes(self.layers[layer]).insert(db.Box(left * s, bottom * s, right * s, top * s))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    def label(self, text, x, y):
        s = self.scale
        self.cell.shapes(self.layers["Metal1.text"]).insert(db.Text(text, db.Trans(x * s, y * s)))

    def merge(self):
        for layer in self.layers.values():
            shapes = self.cell.shapes(layer)
            region = db.Region(shapes)
            if region.is_empty():
                continue
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def draw(solution, geometry):
    g, s = geometry, solution
    d = Drawing(s.cell, g)
    width, height = s.width, g.height
    v = s.vertical
    contact, half_contact = g.contact, g.contact // 2
    via, via_half = g.via1, g.via1 // 2
    via_box = via_half + g.via1_in_metal1
    block_half = via_half + g.via1_endcap_metal1
    stub_half = half_contact + g.metal1_endcap
    trunk_half = g.metal2_width // 2
    trunk_end = via_half + g.via1_endcap_metal2

    # draw boundary, rails and rail taps
    d.box("prBoundary", 0, 0, width, height)
    for y in (0, height):
        d.box("Metal1", 0, y - g.rail_half, width, y + g.rail_half)
        d.box("Activ", 0, y - g.tap_half, width, y + g.tap_half)
        for x in range(g.site // 2, width, g.site):
            d.square("Cont", x, y, contact)
    d.box("pSD", -g.rail_psd_beyond, -g.tap_half - g.psd_over_ptap,
          width + g.rail_psd_beyond, g.tap_half + g.psd_over_ptap)
    d.box("NWell", -g.nwell_over_ntap, v["yw"], width + g.nwell_over_ntap, height + g.nwell_above_top)

    # draw guard rings with their straps
    strap_low = (g.ring - g.strap) // 2
    for ring, row, inset, low, high in (("ptap", "nmos", g.edge_ptap_leg, 0, v["ys1"]),
                                        ("ntap", "pmos", g.edge_ntap_leg, v["yt0"], height)):
        strip = v["ys0"] if ring == "ptap" else v["yt0"]
        for left in (inset, width - inset - g.ring, *s.rows[row]["legs"]):
            d.box("Activ", left, low, left + g.ring, high)
            if ring == "ptap":
                d.box("Metal1", left + strap_low, 0, left + strap_low + g.strap, strip + strap_low + g.strap)
                d.box("pSD", left - g.psd_over_ptap, 0, left + g.ring + g.psd_over_ptap, high + g.psd_over_ptap)
            else:
                d.box("Metal1", left + strap_low, strip + strap_low, left + strap_low + g.strap, height)
            for y in s.guard[ring]["legs"]:
                d.square("Cont", left + g.ring // 2, y, contact)
        d.box("Activ", inset, strip, width - inset, strip + g.ring)
        centre = strip + g.ring // 2
        d.box("Metal1", inset + g.ring // 2 - half_contact - g.metal1_endcap, strip + strap_low,
              width - inset - g.ring // 2 + half_contact + g.metal1_endcap, strip + strap_low + g.strap)
        for x in s.guard[ring]["strip"]:
            d.square("Cont", x, centre, contact)
        if ring == "ptap":
            d.box("pSD", inset - g.psd_over_ptap, strip - g.psd_over_ptap,
                  width - inset + g.psd_over_ptap, strip + g.ring + g.psd_over_ptap)

    # draw transistor rows
    for row in ("nmos", "pmos"):
        info = s.rows[row]
        low, high = (v["yn0"], v["yn1"]) if row == "nmos" else (v["yp0"], v["yp1"])
        contact_y = v["ncd"] if row == "nmos" else v["pcd"]
        via_y = v["nd"] if row == "nmos" else v["pd"]
        band_y = v["nb"] if row == "nmos" else v["pb"]
        edge = half_contact + g.contact_in_active
        for first, last in info["islands"]:
            d.box("Activ", first - edge, low, last + edge, high)
            if row == "pmos":
                d.box("pSD", first - edge - g.psd_over_pactive, low - g.psd_over_pgate,
                      last + edge + g.psd_over_pactive, high + g.psd_over_pgate)

        # draw gates and their poly bars
        pad_low = band_y - half_contact - g.contact_in_poly
        pad_high = band_y + half_contact + g.contact_in_poly
        for gate in info["gates"]:
            x0 = gate["x"] - gate["length"] // 2
            x1 = x0 + gate["length"]
            if row == "nmos":
                d.box("GatPoly", x0, low - g.poly_endcap, x1, pad_high)
            else:
                d.box("GatPoly", x0, pad_low, x1, high + g.poly_endcap)
        for bar in info["poly"]:
            d.box("GatPoly", bar["low"], pad_low, bar["high"], pad_high)
            x = bar["pad"]
            d.square("Cont", x, band_y, contact)
            d.square("Via1", x, band_y, via)

        # draw diffusion contacts
        supply = "VSS" if row == "nmos" else "VDD"
        floor = g.rail_half + g.metal1_space
        ceiling = height - g.rail_half - g.metal1_space
        for item in info["contacts"]:
            x, net = item["x"], item["net"]
            d.square("Cont", x, contact_y, contact)
            if item.get("banded"):
                if row == "nmos":
                    d.box("Metal1", x - half_contact, contact_y - half_contact - g.metal1_endcap,
                          x + half_contact, band_y + via_box)
                else:
                    d.box("Metal1", x - half_contact, band_y - via_box,
                          x + half_contact, contact_y + half_contact + g.metal1_endcap)
                continue
            if net == supply:
                if row == "nmos":
                    d.box("Metal1", x - stub_half, 0, x + stub_half, contact_y + half_contact)
                else:
                    d.box("Metal1", x - stub_half, contact_y - half_contact, x + stub_half, height)
                continue
            bottom = min(contact_y - half_contact, via_y - via_box)
            top = max(contact_y + half_contact, via_y + via_box)
            need = s.stats["block_height"]
            if row == "nmos":
                bottom = max(floor, min(bottom, top - need))
                top = max(top, bottom + need)
            else:
                top = min(ceiling, max(top, bottom + need))
                bottom = min(bottom, top - need)
            d.box("Metal1", x - block_half, bottom, x + block_half, top)
            d.square("Via1", x, via_y, via)

    # draw Metal2 segments and trunks
    for (lane, net), (low, high) in s.segments.items():
        y = v[lane]
        d.box("Metal2", low, y - trunk_half, high, y + trunk_half)
    for net, trunks in s.trunks.items():
        for trunk in trunks:
            x = trunk["x"]
            d.box("Metal2", x - trunk_half, trunk["low"] - trunk_end, x + trunk_half, trunk["high"] + trunk_end)

    # draw gate pads, pins and joins
    for lane, items in s.metal1.items():
        y = v[lane]
        for item in items:
            d.box("Metal1", item["low"], y - via_box, item["high"], y + via_box)
            if item["kind"] == "pin":
                d.box("Metal1.pin", item["low"], y - via_box, item["high"], y + via_box)
                d.label(item["net"], (item["low"] + item["high"]) // 2, y)
            for x in item["vias"]:
                d.square("Via1", x, y, via)
    for net, y in (("VSS", 0), ("VDD", height)):
        d.box("Metal1.pin", 0, y - g.rail_half, width, y + g.rail_half)
        d.label(net, width // 2, y)

    d.merge()
    return d


def write_gds(solution, geometry, path):
    drawing = draw(solution, geometry)
    drawing.write(path)
    return drawing
