# Node spacings from the drawn layout

import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bitrue.netlist import DEVICES, SUPPLIES
from bitrue.rules import PROJECT_ROOT
from bitrue.timing.extracted import ExtractedError, read

DRAWN = {"activ": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
         "via1": (19, 0), "metal2": (10, 0), "psd": (14, 0), "nwell": (31, 0)}
LABELS = {"metal1": (8, 25), "metal2": (10, 25)}
OPPOSITE = {"nmos": "pmos", "pmos": "nmos"}


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Spacing:
    """Least edge-to-edge distances in um from one node's diffusions of one kind."""

    ring: float
    opposite: float
    same: float | None


@dataclass
class Extraction:
    devices: list
    names: dict
    diffusions: dict
    rings: list
    dbu: float


def extract(layout, top):
    """Devices, net labels, S/D diffusions by net and kind, and guard-ring holes, from the layout's own connectivity."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {key: l2n.make_polygon_layer(layout.layer(*number), key) for key, number in DRAWN.items()}
    labels = {key: l2n.make_text_layer(layout.layer(*number), f"{key}_text") for key, number in LABELS.items()}

    # derive gates, S/D diffusions and taps
    activ, poly, psd, nwell = layer["activ"], layer["poly"], layer["psd"], layer["nwell"]
    gate = activ & poly
    diffusion = activ - poly
    derived = {
        "nmos_gate": gate - nwell - psd,
        "pmos_gate": gate & nwell & psd,
        "nmos_sd": diffusion - nwell - psd,
        "pmos_sd": diffusion & nwell & psd,
        "ptap": (activ & psd) - nwell,
        "ntap": (activ & nwell) - psd,
    }
    for name, region in derived.items():
        l2n.register(region, name)

    # The MOS4 extractor wants a bulk layer; the substrate is not drawn, so the NMOS bulk is an empty global layer.
    substrate = l2n.make_layer("substrate")

    # extract the transistors
    for kind, bulk in (("nmos", substrate), ("pmos", nwell)):
        model = next(model for model, of in DEVICES.items() if of == kind)
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                            {"SD": derived[f"{kind}_sd"], "G": derived[f"{kind}_gate"], "P": poly, "W": bulk})

    # connect diffusion, poly and metal
    conductors = [derived["nmos_sd"], derived["pmos_sd"], derived["ptap"], derived["ntap"], poly, nwell,
                  layer["contact"], layer["metal1"], layer["metal1_pin"], layer["via1"], layer["metal2"]]
    for region in conductors:
        l2n.connect(region)
    for lower in (derived["nmos_sd"], derived["pmos_sd"], derived["ptap"], derived["ntap"], poly):
        l2n.connect(lower, layer["contact"])
    for first, second in ((layer["contact"], layer["metal1"]), (layer["metal1"], layer["metal1_pin"]),
                          (layer["metal1"], layer["via1"]), (layer["via1"], layer["metal2"]),
                          (nwell, derived["ntap"]), (layer["metal1"], labels["metal1"]),
                          (layer["metal2"], labels["metal2"])):
        l2n.connect(first, second)
    l2n.connect_global(substrate, "substrate")
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    # collect devices, labels and the S/D shapes of every terminal
    devices, names, diffusions = [], {}, {}
    for device in circuit.each_device() if circuit else []:
        kind = DEVICES[device.device_class().name]
        nets = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            nets[terminal] = net.cluster_id
            names[net.cluster_id] = net.name or None
        devices.append((kind, nets["G"], nets["S"], nets["D"]))
    for net in circuit.each_net() if circuit else []:
        for reference in net.each_terminal():
            if reference.terminal_def().name not in ("S", "D"):
                continue
            kind = DEVICES[reference.device().device_class().name]
            region = diffusions.setdefault((net.cluster_id, kind), db.Region())
            for shapes in l2n.shapes_of_terminal(reference).values():
                region.insert(shapes)

    # find the holes of gateless Activ, one polygon holding several where rings share a leg
    flat = {key: db.Region(top.begin_shapes_rec(layout.layer(*DRAWN[key]))) for key in ("activ", "poly")}
    rings = []
    for polygon in flat["activ"].merged().not_interacting(flat["activ"] & flat["poly"]).each():
        for n in range(polygon.holes()):
            rings.append(db.Polygon(list(polygon.each_point_hole(n))))
    return Extraction(devices, names, {key: list(region.merged().each()) for key, region in diffusions.items()},
                      rings, layout.dbu)


def colour_nets(layout_devices, netlist_devices, layout_names, netlist_names):
    """Colours of both netlists' nets, refined by their attachments until the classes stop splitting."""
    palette = {}
    colours = []
    for names in (layout_names, netlist_names):
        colours.append({net: palette.setdefault(("net", name) if name else ("inner",), len(palette))
                        for net, name in names.items()})

    def paint(devices, colour):
        attached = {net: [] for net in colour}
        for kind, gate, source, drain in devices:
            attached[source].append((kind, "diffusion", colour[gate], colour[drain]))
            attached[drain].append((kind, "diffusion", colour[gate], colour[source]))
            attached[gate].append((kind, "gate", *sorted((colour[source], colour[drain]))))
        return {net: palette.setdefault((colour[net], tuple(sorted(items))), len(palette))
                for net, items in attached.items()}

    for _ in range(len(layout_names) + len(netlist_names) + 1):
        painted = [paint(devices, colour) for devices, colour in zip((layout_devices, netlist_devices), colours)]
        split = any(len(set(new.values())) > len(set(old.values())) for new, old in zip(painted, colours))
        colours = painted
        if not split:
            break
    return colours


def match(cell, extraction, netlist):
    """The extracted netlist's name of every layout net on a transistor."""
    netlist_devices = [(d.kind, d.gate, d.source, d.drain) for d in netlist.devices]
    netlist_nets = {net for _, *nets in netlist_devices for net in nets}
    labels = Counter(filter(None, extraction.names.values()))
    for label, count in labels.items():
        if count > 1:
            raise SpacingError(f"{cell}: the label {label} names {count} unconnected layout nets")
        if label not in netlist_nets:
            raise SpacingError(f"{cell}: the layout label {label} names no transistor net of the extracted netlist")
    layout_colour, netlist_colour = colour_nets(extraction.devices, netlist_devices, extraction.names,
                                                {net: net if net in labels else None for net in netlist_nets})

    # name each unlabelled net by the one extracted net of its colour
    names = {}
    for net, label in extraction.names.items():
        if label:
            names[net] = label
            continue
        twins = [other for other, colour in layout_colour.items() if colour == layout_colour[net]]
        candidates = sorted(other for other, colour in netlist_colour.items()
                            if colour == layout_colour[net] and other not in labels)
        if len(twins) != 1 or len(candidates) != 1:
            raise SpacingError(f"{cell}: the unlabelled layout net ${net} matches no single extracted net "
                               f"(candidates: {', '.join(candidates) or 'none'})")
        names[net] = candidates[0]

    # check both netlists hold the same transistors
    def transistors(devices, name):
        return Counter((kind, name(gate), *sorted((name(source), name(drain))))
                       for kind, gate, source, drain in devices)

    if transistors(extraction.devices, names.get) != transistors(netlist_devices, str):
        raise SpacingError(f"{cell}: the layout's transistors differ from those of {netlist.path}")
    return names


def segment_gap(first, second):
    if first.intersects(second):
        return 0.0

    def point_gap(point, edge):
        dx, dy = edge.dx(), edge.dy()
        px, py = point.x - edge.p1.x, point.y - edge.p1.y
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, (px * dx + py * dy) / length))
        return math.hypot(px - t * dx, py - t * dy)

    return min(point_gap(first.p1, second), point_gap(first.p2, second),
               point_gap(second.p1, first), point_gap(second.p2, first))


def gap(first, second):
    """Least edge-to-edge distance of two polygons in database units."""
    return min(segment_gap(a, b) for a in first.each_edge() for b in second.each_edge())


def enclosing_ring(cell, node, kind, shape, extraction):
    # A ring may sit inside another ring's hole, so the smallest hole holding the shape is its own ring.
    holes = [hole for hole in extraction.rings if (db.Region(shape) - db.Region(hole)).is_empty()]
    if not holes:
        raise SpacingError(f"{cell}: the {kind} diffusion of {node} at {shape.bbox().to_dtype(extraction.dbu)} um "
                           "has no enclosing guard ring")
    return min(holes, key=lambda hole: hole.area())


def measure(gds_path, netlist_path, cell):
    """Ring, opposite-kind and same-kind spacing of every node's S/D diffusions of each kind, in um."""
    gds_path, netlist_path = Path(gds_path), Path(netlist_path)
    if not gds_path.is_file():
        raise SpacingError(f"{cell}: no layout {gds_path}")
    if not netlist_path.is_file():
        raise SpacingError(f"{cell}: no extracted netlist {netlist_path}")
    try:
        netlist = read(netlist_path, cell)
    except ExtractedError as error:
        raise SpacingError(f"{cell}: {error}") from None
    except UnicodeDecodeError:
        raise SpacingError(f"{cell}: {netlist_path} is no text") from None
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise SpacingError(f"{cell}: can't read {gds_path}: {error}") from None
    if not layout.has_cell(cell):
        raise SpacingError(f"{cell}: {gds_path} holds no cell {cell}")
    extraction = extract(layout, layout.cell(cell))
    if not extraction.devices:
        raise SpacingError(f"{cell}: {gds_path} holds no transistor")
    names = match(cell, extraction, netlist)
    net_of = {name: net for net, name in names.items()}
    supplies = {net_of.get(supply) for supply in SUPPLIES}

    def shapes(kind, keep):
        return [shape for (net, of), found in extraction.diffusions.items() if of == kind and keep(net)
                for shape in found]

    def least(sources, targets):
        return round(min(gap(a, b) for a in sources for b in targets) * extraction.dbu, 3)

    nodes = sorted((net for net in netlist.nets() if net not in SUPPLIES and netlist.polarities(net)),
                   key=lambda net: net != "Y")
    spacings = {}
    for node in nodes:
        spacings[node] = {}
        for kind in netlist.polarities(node):
            own = extraction.diffusions.get((net_of.get(node), kind))
            if not own:
                raise SpacingError(f"{cell}: the node {node} has no {kind} S/D diffusion in {gds_path}")
            opposite = shapes(OPPOSITE[kind], lambda net: True)
            if not opposite:
                raise SpacingError(f"{cell}: {gds_path} holds no {OPPOSITE[kind]} S/D diffusion")
            same = shapes(kind, lambda net: net != net_of[node] and net not in supplies)
            ring = min(gap(shape, enclosing_ring(cell, node, kind, shape, extraction)) for shape in own)
            spacings[node][kind] = Spacing(round(ring * extraction.dbu, 3), least(own, opposite),
                                           least(own, same) if same else None)
    return spacings


def table(spacings):
    rows = [f"{'node':<8} {'kind':<5} {'ring':>7} {'opposite':>9} {'same':>7}"]
    for node, kinds in spacings.items():
        for kind, spacing in kinds.items():
            same = "-" if spacing.same is None else f"{spacing.same:.3f}"
            rows.append(f"{node:<8} {kind:<5} {spacing.ring:7.3f} {spacing.opposite:9.3f} {same:>7}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue spacing", description="Node spacings of drawn cells, in um")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        print(f"spacing: {cell}: distances in um", flush=True)
        try:
            spacings = measure(PROJECT_ROOT / "build" / "gds" / f"{cell}.gds",
                               PROJECT_ROOT / "build" / "extracted" / f"{cell}.spice", cell)
        except SpacingError as error:
            print(f"spacing: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        print(table(spacings), flush=True)
    return 1 if failed else 0

