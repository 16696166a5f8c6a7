# Cell layout model

import math
from collections import Counter
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from bitrue.netlist import SUPPLIES

SEED = 7
CONFLICT_LIMIT = 500_000
ROWS = ("nmos", "pmos")
PIN_LANES = ("nb", "gap", "pb")
MULTI_JOIN_LANES = ("gap", "nd", "pd", "nb", "pb")
SUPPLY_OF = {"nmos": "VSS", "pmos": "VDD"}


class SolveError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    w: int
    l: int
    device: str = ""


@dataclass
class Solution:
    cell: str
    sites: int
    width: int
    vertical: dict
    rows: dict
    trunks: dict
    segments: dict
    pins: dict
    guard: dict
    metal1: dict
    stats: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)
    banded: set = field(default_factory=set)


def fingers_of(cell, geometry):
    fingers = {row: [] for row in ROWS}
    for t in cell.transistors:
        if t.ng != 1:
            raise SolveError(f"{cell.name}: {t.name} has ng={t.ng}; write fingers with m")
        if t.gate in SUPPLIES:
            raise SolveError(f"{cell.name}: {t.name} has its gate on a supply")
        for copy in range(t.m):
            name = t.name if t.m == 1 else f"{t.name}.{copy}"
            fingers[t.kind].append(Finger(name, t.kind, t.gate, t.drain, t.source,
                                          round(t.w / geometry.grid), round(t.l / geometry.grid), t.name))
    for row in ROWS:
        if not fingers[row]:
            raise SolveError(f"{cell.name}: no {row} transistor")
        widths = {f.w for f in fingers[row]}
        if len(widths) != 1:
            raise SolveError(f"{cell.name}: the {row} fingers differ in width {sorted(widths)}")
    return fingers


def gate_bars(fingers):
    """The devices of each gate net in each row, one poly bar each where a net gates several devices."""
    bars = {}
    for row in ROWS:
        for f in fingers[row]:
            devices = bars.setdefault((row, f.gate), [])
            if f.device not in devices:
                devices.append(f.device)
    return bars


def bar_kind(index):
    """Riser kind of a gate net's poly bar: g for the first, g1, g2 and so on for the rest."""
    return "g" if index == 0 else f"g{index}"


class CellModel:
    """One CP-SAT model of one cell at a fixed width in sites."""

    def __init__(self, cell, geometry, sites, fixed_vertical=None, plan=None, budget=None):
        self.cell, self.g, self.sites = cell, geometry, sites
        self.fixed_vertical, self.plan, self.budget = fixed_vertical, plan, budget
        self.width = sites * geometry.site
        self.model = cp_model.CpModel()
        self.fingers = fingers_of(cell, geometry)
        self.inputs = cell.inputs()
        self.outputs = cell.outputs()
        self.pin_nets = [p for p in cell.ports if p not in SUPPLIES]
        self.terminal_count = Counter()
        for row in ROWS:
            for f in self.fingers[row]:
                self.terminal_count[(row, f.drain)] += 1
                self.terminal_count[(row, f.source)] += 1
        self.length = max(f.l for row in ROWS for f in self.fingers[row])
        self.metal2_terms, self.metal1_terms = [], []
        self.bars = gate_bars(self.fingers)
        self.multi = sorted({net for (row, net), devices in self.bars.items() if len(devices) > 1})

        self.vertical()
        self.rows = {row: self.row(row) for row in ROWS}
        if plan is not None:
            self.place_stages()
        self.routing()
        self.guard_contacts()
        self.objective()

    # helpers

    def int(self, low, high, name):
        return self.model.NewIntVar(int(low), int(high), name)

    def bool(self, name):
        return self.model.NewBoolVar(name)

    def apart(self, a_low, a_high, b_low, b_high, gap, name, when=()):
        """Two intervals on one line keep gap between them, in either order."""
        before = self.bool(f"{name}.before")
        self.model.Add(a_high + gap <= b_low).OnlyEnforceIf([before, *when])
        self.model.Add(b_high + gap <= a_low).OnlyEnforceIf([before.Not(), *when])
        return before

    def merge_or_apart(self, a_low, a_high, b_low, b_high, gap, name, when=()):
        """Two shapes of one net on one line overlap into one, or keep gap between them."""
        merged = self.bool(f"{name}.merged")
        self.model.Add(a_low <= b_high).OnlyEnforceIf([merged, *when])
        self.model.Add(b_low <= a_high).OnlyEnforceIf([merged, *when])
        self.apart(a_low, a_high, b_low, b_high, gap, name, when=[merged.Not(), *when])

    def internal(self, net):
        return net not in SUPPLIES and net not in self.cell.ports

    def series_node(self, row, net):
        """A net of exactly two diffusion terminals, both in one row, and nothing else."""
        other = "pmos" if row == "nmos" else "nmos"
        return (self.internal(net) and self.terminal_count[(row, net)] == 2
                and self.terminal_count[(other, net)] == 0
                and not any(f.gate == net for r in ROWS for f in self.fingers[r]))

    # vertical template

    def vertical(self):
        g, m, top = self.g, self.model, self.g.height
        wn, wp = self.fingers["nmos"][0].w, self.fingers["pmos"][0].w
        half_contact = g.contact // 2
        band = g.poly_contact_to_active + g.contact + g.contact_in_poly + g.poly_to_active
        via_half = g.via1 // 2 + g.via1_in_metal1
        rail_top = g.rail_half
        lane_gap = g.metal2_width // 2 + g.metal2_space + g.via1 // 2 + g.via1_endcap_metal2
        v = {}
        for name in ("yn0", "yn1", "ys0", "ys1", "yw", "yt0", "yt1", "yp0", "yp1",
                     "nd", "ncd", "nb", "gap", "pb", "pd", "pcd"):
            v[name] = self.int(0, top, name)
        m.Add(v["yn1"] == v["yn0"] + wn)
        m.Add(v["yp1"] == v["yp0"] + wp)
        m.Add(v["ys1"] == v["ys0"] + g.ring)
        m.Add(v["yt1"] == v["yt0"] + g.ring)

        # place the rows between the rails
        m.Add(v["yn0"] >= g.tap_half + g.psd_over_ptap + g.psd_to_ngate)
        m.Add(v["yn0"] >= g.tap_half + g.poly_to_active + g.poly_endcap)
        m.Add(v["yp1"] <= top - g.tap_half - g.psd_to_ntap - g.psd_over_pgate)
        m.Add(v["yp1"] <= top - g.tap_half - g.poly_to_active - g.poly_endcap)

        # stack bands, ring strips and well
        m.Add(v["ys0"] >= v["yn1"] + band)
        m.Add(v["yw"] >= v["ys1"] + g.nwell_to_ptap)
        m.Add(v["yw"] >= v["yn1"] + g.nwell_to_nactive)

        # keep the well no lower than any kit cell's, since it reaches into the neighbour
        m.Add(v["yw"] >= g.kit_nwell_bottom)
        m.Add(v["yt0"] >= v["yw"] + g.nwell_over_ntap)
        m.Add(v["yp0"] >= v["yt1"] + band)
        m.Add(v["yp0"] >= v["yw"] + g.nwell_over_pactive)

        # keep the NMOS-to-PMOS spacing
        m.Add(v["yp0"] - v["yn1"] >= g.np_spacing)

        # place gate contact rows
        m.Add(v["nb"] == v["yn1"] + g.poly_contact_to_active + half_contact)
        m.Add(v["pb"] == v["yp0"] - g.poly_contact_to_active - half_contact)

        # place diffusion contact and via rows
        metal1_floor = rail_top + g.metal1_space
        band_floor = v["nb"] - via_half - g.metal1_space
        m.Add(v["ncd"] >= v["yn0"] + g.contact_in_active + half_contact)
        m.Add(v["ncd"] <= v["yn1"] - g.contact_in_active - half_contact)
        m.Add(v["ncd"] + half_contact <= band_floor)
        m.Add(v["nd"] - via_half >= metal1_floor)
        m.Add(v["nd"] + via_half <= band_floor)
        m.Add(v["nb"] - v["nd"] >= lane_gap)
        metal1_ceiling = top - rail_top - g.metal1_space
        pad_ceiling = v["pb"] + via_half + g.metal1_space
        m.Add(v["pcd"] >= v["yp0"] + g.contact_in_active + half_contact)
        m.Add(v["pcd"] <= v["yp1"] - g.contact_in_active - half_contact)
        m.Add(v["pcd"] - half_contact >= pad_ceiling)
        m.Add(v["pd"] + via_half <= metal1_ceiling)
        m.Add(v["pd"] - via_half >= pad_ceiling)
        m.Add(v["pd"] - v["pb"] >= lane_gap)

        # room for the contact-row Metal1 blocks
        area_height = self.block_height()
        m.Add(band_floor - metal1_floor >= area_height)
        m.Add(metal1_ceiling - pad_ceiling >= area_height)

        # place the pin lane between the ring straps
        strap_low = (g.ring - g.strap) // 2
        m.Add(v["gap"] - via_half >= v["ys0"] + strap_low + g.strap + g.metal1_space)
        m.Add(v["gap"] + via_half <= v["yt0"] + strap_low - g.metal1_space)

        # share one template among the stages of a staged cell
        for name, value in (self.fixed_vertical or {}).items():
            m.Add(v[name] == value)
        self.v = v

    def block_height(self):
        g = self.g
        width = g.via1 + 2 * g.via1_endcap_metal1
        need = g.metal1_area / (width * g.grid) / g.grid
        return -(-round(need * 1000) // 1000)

    # transistor rows

    def row(self, row):
        g, m = self.g, self.model
        fingers = self.fingers[row]
        count = len(fingers)
        nets = sorted({f.drain for f in fingers} | {f.source for f in fingers})
        gates = sorted({f.gate for f in fingers})
        inset = g.edge_ptap_leg if row == "nmos" else g.edge_ntap_leg
        inner_left, inner_right = inset + g.ring, self.width - inset - g.ring

        # assign fingers to positions
        at = [[self.bool(f"{row}.at.{i}.{k}") for k in range(count)] for i in range(count)]
        flip = [self.bool(f"{row}.flip.{i}") for i in range(count)]
        for i in range(count):
            m.AddExactlyOne(at[i])
        for k in range(count):
            m.AddExactlyOne(at[i][k] for i in range(count))

        # break symmetry between equal fingers, unless solved stages fix the order
        for i in range(count - 1 if self.plan is None else 0):
            a, b = fingers[i], fingers[i + 1]
            if (a.gate, a.drain, a.source) == (b.gate, b.drain, b.source):
                m.Add(sum(k * at[i][k] for k in range(count)) < sum(k * at[i + 1][k] for k in range(count)))

        # name the nets left and right of each position
        oriented = {}
        for i in range(count):
            for k in range(count):
                straight = self.bool(f"{row}.o.{i}.{k}.0")
                turned = self.bool(f"{row}.o.{i}.{k}.1")
                m.AddBoolAnd([at[i][k], flip[i].Not()]).OnlyEnforceIf(straight)
                m.AddBoolOr([at[i][k].Not(), flip[i]]).OnlyEnforceIf(straight.Not())
                m.AddBoolAnd([at[i][k], flip[i]]).OnlyEnforceIf(turned)
                m.AddBoolOr([at[i][k].Not(), flip[i].Not()]).OnlyEnforceIf(turned.Not())
                oriented[i, k] = (straight, turned)
        left = {(k, net): sum(oriented[i, k][0] for i in range(count) if fingers[i].drain == net)
                + sum(oriented[i, k][1] for i in range(count) if fingers[i].source == net)
                for k in range(count) for net in nets}
        right = {(k, net): sum(oriented[i, k][0] for i in range(count) if fingers[i].source == net)
                 + sum(oriented[i, k][1] for i in range(count) if fingers[i].drain == net)
                 for k in range(count) for net in nets}
        gate_at = {(k, net): sum(at[i][k] for i in range(count) if fingers[i].gate == net)
                   for k in range(count) for net in gates}
        devices = sorted({f.device for f in fingers if f.gate in self.multi})
        device_at = {(k, device): sum(at[i][k] for i in range(count) if fingers[i].device == device)
                     for k in range(count) for device in devices}

        # share each series node between its two fingers, which leaves it uncontacted
        shares = {}
        for k in range(count - 1):
            for net in nets:
                both = self.bool(f"{row}.share.{k}.{net}")
                m.Add(both <= right[k, net])
                m.Add(both <= left[k + 1, net])
                m.Add(both >= right[k, net] + left[k + 1, net] - 1)
                shares[k, net] = both
        for net in nets:
            if self.series_node(row, net):
                m.Add(sum(shares[k, net] for k in range(count - 1)) == 1)

        # share a diffusion or break it with a ring leg
        contacted, broken = {}, {}
        for k in range(count - 1):
            open_node = [shares[k, net] for net in nets if self.series_node(row, net)]
            contacted[k] = self.bool(f"{row}.contacted.{k}")
            broken[k] = self.bool(f"{row}.break.{k}")
            m.Add(sum(shares[k, net] for net in nets) + broken[k] == 1)
            m.Add(contacted[k] + sum(open_node) + broken[k] == 1)

        # space the gates
        half = self.length // 2
        end = g.active_contact_to_poly + g.contact + g.contact_in_active
        to_contact = self.length - half + g.active_contact_to_poly + g.contact // 2
        edge = g.contact // 2 + g.contact_in_active
        gx = [self.int(0, self.width, f"{row}.gx.{k}") for k in range(count)]
        m.Add(gx[0] - half - end >= inner_left + g.active_space)
        m.Add(gx[-1] + (self.length - half) + end <= inner_right - g.active_space)
        for k in range(count - 1):
            m.Add(gx[k + 1] - gx[k] >= self.length + 2 * g.active_contact_to_poly + g.contact).OnlyEnforceIf(contacted[k])
            m.Add(gx[k + 1] - gx[k] >= self.length + g.poly_space)

        # place diffusion contacts and ring legs
        contacts, legs = [], []
        first = self.int(0, self.width, f"{row}.cx.left")
        m.Add(first == gx[0] - to_contact)
        contacts.append(("end", None, first, {net: left[0, net] for net in nets}))
        for k in range(count - 1):
            cx = self.int(0, self.width, f"{row}.cx.{k}")
            m.Add(cx >= gx[k] + to_contact).OnlyEnforceIf(contacted[k])
            m.Add(cx <= gx[k + 1] - to_contact).OnlyEnforceIf(contacted[k])
            m.Add(cx == gx[k]).OnlyEnforceIf(contacted[k].Not())
            contacts.append(("between", contacted[k], cx, {net: right[k, net] for net in nets}))
            closing = self.int(0, self.width, f"{row}.cx.close.{k}")
            opening = self.int(0, self.width, f"{row}.cx.open.{k}")
            leg = self.int(0, self.width, f"{row}.leg.{k}")
            m.Add(closing == gx[k] + to_contact)
            m.Add(opening == gx[k + 1] - to_contact)
            m.Add(leg >= closing + edge + g.active_space).OnlyEnforceIf(broken[k])
            m.Add(leg + g.ring + g.active_space + edge <= opening).OnlyEnforceIf(broken[k])
            m.Add(leg == inner_left).OnlyEnforceIf(broken[k].Not())
            contacts.append(("close", broken[k], closing, {net: right[k, net] for net in nets}))
            contacts.append(("open", broken[k], opening, {net: left[k + 1, net] for net in nets}))
            legs.append((broken[k], leg))
        last = self.int(0, self.width, f"{row}.cx.right")
        m.Add(last == gx[-1] + to_contact)
        contacts.append(("end", None, last, {net: right[count - 1, net] for net in nets}))

        return {"fingers": fingers, "at": at, "flip": flip, "gx": gx, "contacts": contacts,
                "contacted": contacted, "broken": broken, "gate_at": gate_at, "device_at": device_at,
                "gates": gates, "nets": nets,
                "inner": (inner_left, inner_right), "inset": inset, "legs": legs}

    # routing

    def routing(self):
        g, m, v = self.g, self.model, self.v
        pitch = g.metal2_pitch
        via_half = g.via1 // 2
        trunk_half = g.metal2_width // 2
        segment_end = via_half + g.via1_endcap_metal2
        bar_end = via_half + g.via1_endcap_metal1
        stub_half = g.contact // 2
        pad_half = self.pad_half()

        # give every net that spans both rows its risers on router tracks
        trunk_nets = [n for n in self.pin_nets]
        for row in ROWS:
            for net in self.rows[row]["nets"]:
                if self.internal(net) and self.terminal_count[("nmos" if row == "pmos" else "pmos", net)]:
                    trunk_nets.append(net)
        trunk_nets = sorted(set(trunk_nets), key=lambda n: (n not in self.pin_nets, n))
        self.net_wiring = {net: [] for row in ROWS for net in self.rows[row]["nets"]}
        self.net_wiring.update({net: [] for net in trunk_nets})
        self.trunk_nets = trunk_nets
        self.risers()
        self.join_lanes()

        # join a row's contacts in its via lane or, with stubs, in its gate band
        self.segments, self.band_mode, self.band_bars = {}, {}, {}
        for row, lane, band_lane in (("nmos", "nd", "nb"), ("pmos", "pd", "pb")):
            info = self.rows[row]
            for net in info["nets"]:
                if net in SUPPLIES or self.series_node(row, net):
                    continue
                banded = self.bool(f"band.{row}.{net}")
                low = self.int(0, self.width, f"seg.{lane}.{net}.low")
                high = self.int(0, self.width, f"seg.{lane}.{net}.high")
                bar_low = self.int(0, self.width, f"bar.{band_lane}.{net}.low")
                bar_high = self.int(0, self.width, f"bar.{band_lane}.{net}.high")
                for kind, present, cx, here in info["contacts"]:
                    on = [present] if present is not None else []
                    is_net = self.bool(f"seg.{lane}.{net}.{cx.Name()}")
                    m.Add(here[net] == 1).OnlyEnforceIf(is_net)
                    m.Add(here[net] == 0).OnlyEnforceIf(is_net.Not())
                    m.Add(low <= cx - segment_end).OnlyEnforceIf([is_net, banded.Not(), *on])
                    m.Add(high >= cx + segment_end).OnlyEnforceIf([is_net, banded.Not(), *on])
                    m.Add(bar_low <= cx - stub_half).OnlyEnforceIf([is_net, banded, *on])
                    m.Add(bar_high >= cx + stub_half).OnlyEnforceIf([is_net, banded, *on])
                if (net, row, "d") in self.riser:
                    x = self.riser[net, row, "d"] * pitch
                    m.Add(low <= x - trunk_half).OnlyEnforceIf(banded.Not())
                    m.Add(high >= x + trunk_half).OnlyEnforceIf(banded.Not())
                    m.Add(bar_low <= x - bar_end).OnlyEnforceIf(banded)
                    m.Add(bar_high >= x + bar_end).OnlyEnforceIf(banded)

                # a split net joined in this lane runs its segment on to its gate riser
                joined = self.join_lane.get((net, lane)) if net not in self.multi else None
                if joined is not None:
                    x = self.riser[net, row, "g"] * pitch
                    m.AddImplication(joined, banded.Not())
                    m.Add(low <= x - trunk_half).OnlyEnforceIf(joined)
                    m.Add(high >= x + trunk_half).OnlyEnforceIf(joined)
                m.Add(high - low >= self.metal2_min_length()).OnlyEnforceIf(banded.Not())
                m.Add(low == 0).OnlyEnforceIf(banded)
                m.Add(high == 0).OnlyEnforceIf(banded)
                m.Add(bar_low == 0).OnlyEnforceIf(banded.Not())
                m.Add(bar_high == 0).OnlyEnforceIf(banded.Not())
                self.band_mode[row, net] = banded
                self.segments[lane, net] = (low, high, banded.Not())
                self.band_bars[band_lane, net] = (bar_low, bar_high, banded)
                self.metal2_terms.append(high - low)
                self.metal1_terms.append(bar_high - bar_low)
                self.net_wiring[net] += [high - low, bar_high - bar_low]

        # span each riser from its lane to the lane between the rings
        self.riser_span, self.reach, self.occupants = {}, {}, []
        for (net, row, kind), track in self.riser.items():
            diffusion, band = ("nd", "nb") if row == "nmos" else ("pd", "pb")
            if net in self.multi:
                self.multi_span(net, row, kind)
                continue
            end = self.int(0, g.height, f"riser.{net}.{row}.{kind}.end")
            if kind == "g":
                joined = self.join_lane.get((net, diffusion))
                if joined is None:
                    m.Add(end == v[band])
                else:
                    m.Add(end == v[diffusion]).OnlyEnforceIf(joined)
                    m.Add(end == v[band]).OnlyEnforceIf(joined.Not())
            else:
                banded = self.band_mode[row, net]
                m.Add(end == v[band]).OnlyEnforceIf(banded)
                m.Add(end == v[diffusion]).OnlyEnforceIf(banded.Not())
                self.reach[net, diffusion] = banded
            self.riser_span[net, row, kind] = (end, v["gap"]) if row == "nmos" else (v["gap"], end)
            low, high = self.riser_span[net, row, kind]

            # a gate riser on its contact riser's track adds no Metal2
            if kind == "g" and (net, row, "d") in self.riser:
                length = self.int(0, g.height, f"riser.{net}.{row}.g.length")
                m.Add(length == high - low).OnlyEnforceIf(self.split[net])
                m.Add(length == 0).OnlyEnforceIf(self.split[net].Not())
                self.metal2_terms.append(length)
                self.net_wiring[net].append(length)
            else:
                self.metal2_terms.append(high - low)
                self.net_wiring[net].append(high - low)

        self.multi_joins()

        # keep segments apart from each other and from crossing trunks
        for lane in ("nd", "pd"):
            names = sorted(net for l, net in self.segments if l == lane)
            for a in range(len(names)):
                la, ha, pa = self.segments[lane, names[a]]
                for b in range(a + 1, len(names)):
                    lb, hb, pb_ = self.segments[lane, names[b]]
                    self.apart(la, ha, lb, hb, g.metal2_space, f"m2.{lane}.{names[a]}.{names[b]}", when=[pa, pb_])
                row = "nmos" if lane == "nd" else "pmos"
                for net in trunk_nets:
                    if net == names[a]:
                        continue
                    if (net, lane) in self.reach:
                        x = self.riser[net, row, "d"] * pitch
                        when = [pa, self.reach[net, lane].Not()]
                        self.apart(la, ha, x - trunk_half, x + trunk_half, g.metal2_space,
                                   f"m2.{lane}.{names[a]}.riser.{net}", when=when)
                    if (net, lane) in self.join_lane and net not in self.multi:
                        x = self.riser[net, row, "g"] * pitch
                        self.apart(la, ha, x - trunk_half, x + trunk_half, g.metal2_space,
                                   f"m2.{lane}.{names[a]}.gate.{net}", when=[pa, self.join_lane[net, lane]])

        # reach each input's gates from a poly pad under its trunk
        poly_pad = g.contact // 2 + g.contact_in_poly
        self.poly, self.poly_bars = {}, {}
        for row, lane in (("nmos", "nb"), ("pmos", "pb")):
            info = self.rows[row]
            inner_left, inner_right = info["inner"]
            half = self.length // 2
            for net in info["gates"]:
                if net in self.multi:
                    continue
                x = self.riser[net, row, "g"] * pitch
                low = self.int(0, self.width, f"poly.{row}.{net}.low")
                high = self.int(0, self.width, f"poly.{row}.{net}.high")
                m.Add(low <= x - poly_pad)
                m.Add(high >= x + poly_pad)
                for k, gx in enumerate(info["gx"]):
                    here = self.bool(f"poly.{row}.{net}.{k}")
                    m.Add(info["gate_at"][k, net] == 1).OnlyEnforceIf(here)
                    m.Add(info["gate_at"][k, net] == 0).OnlyEnforceIf(here.Not())
                    m.Add(low <= gx - half).OnlyEnforceIf(here)
                    m.Add(high >= gx + self.length - half).OnlyEnforceIf(here)
                m.Add(low >= inner_left + g.poly_to_active)
                m.Add(high <= inner_right - g.poly_to_active)
                for k, (broken, leg) in enumerate(info["legs"]):
                    self.apart(low, high, leg, leg + g.ring, g.poly_to_active,
                               f"poly.{row}.{net}.leg.{k}", when=[broken])
                self.poly[row, net] = (low, high)
            names = [net for net in info["gates"] if net not in self.multi]
            for a in range(len(names)):
                for b in range(a + 1, len(names)):
                    self.apart(*self.poly[row, names[a]], *self.poly[row, names[b]], g.poly_space,
                               f"poly.{row}.{names[a]}.{names[b]}")
            self.bar_poly(row)

        # choose pin lanes and access tracks
        self.pins, self.pin_tracks = {}, {}
        objects = {lane: [] for lane in PIN_LANES}
        for net in self.pin_nets:
            lane_of = {}
            for lane in PIN_LANES:
                lane_of[lane] = self.bool(f"pin.{net}.{lane}")
            m.AddExactlyOne(lane_of.values())
            if net in self.multi:
                self.choose_pin_tracks(net)
            access = [self.int(1, self.sites - 1, f"pin.{net}.access.{i}") for i in range(2)]
            m.Add(access[0] < access[1])
            for a in access:
                for track in self.riser.values():
                    m.Add(a != track)
            low = self.int(0, self.width, f"pin.{net}.low")
            high = self.int(0, self.width, f"pin.{net}.high")
            m.Add(low <= access[0] * pitch - bar_end)
            m.Add(high >= access[1] * pitch + bar_end)
            for lane, chosen in lane_of.items():
                x = self.pin_riser(net, lane) * pitch
                m.Add(low <= x - bar_end).OnlyEnforceIf(chosen)
                m.Add(high >= x + bar_end).OnlyEnforceIf(chosen)

            # the bar covers three tracks, which the relaxation does not see on its own
            m.Add(high - low >= 2 * pitch + 2 * bar_end)
            self.metal1_terms.append(high - low)
            self.pins[net] = {"lanes": lane_of, "access": access, "bar": (low, high)}
            for lane, chosen in lane_of.items():
                objects[lane].append((f"pin.{net}", low, high, chosen))

            # keep each access track open above or below
            for i, a in enumerate(access):
                blocked = {}
                for lane in ("nd", "pd"):
                    covers = []
                    for (seg_lane, seg_net), (seg_low, seg_high, present) in [*self.segments.items(),
                                                                              *self.join_segments.items()]:
                        if seg_lane != lane:
                            continue
                        cover = self.bool(f"pin.{net}.{i}.cover.{lane}.{seg_net}")
                        side = self.bool(f"pin.{net}.{i}.side.{lane}.{seg_net}")
                        reach = trunk_half + g.metal2_space
                        m.Add(seg_high + reach <= a * pitch - trunk_half).OnlyEnforceIf([cover.Not(), side, present])
                        m.Add(seg_low - reach >= a * pitch + trunk_half).OnlyEnforceIf([cover.Not(), side.Not(), present])
                        covers.append(cover)
                    blocked[lane] = self.bool(f"pin.{net}.{i}.blocked.{lane}")
                    for cover in covers:
                        m.AddImplication(cover, blocked[lane])
                    if not covers:
                        m.Add(blocked[lane] == 0)
                m.AddBoolOr([blocked["nd"].Not(), blocked["pd"].Not()])

        # pads of inputs whose pin lies elsewhere
        for row, lane in (("nmos", "nb"), ("pmos", "pb")):
            for net in self.rows[row]["gates"]:
                if net in self.multi:
                    for b in range(len(self.bars[row, net])):
                        x = self.riser[net, row, bar_kind(b)] * pitch
                        objects[lane].append((f"pad.{net}", x - pad_half, x + pad_half, None))
                    continue
                x = self.riser[net, row, "g"] * pitch
                pad = self.pins[net]["lanes"].get(lane) if net in self.pins else None
                absent = [pad.Not()] if pad is not None else []
                objects[lane].append((f"pad.{net}", x - pad_half, x + pad_half, absent or None))

        for (lane, net), (low, high, banded) in self.band_bars.items():
            objects[lane].append((f"net.{net}", low, high, banded))

        # join the risers of a split net with a bar between the rings
        self.joins = {}
        for net in trunk_nets:
            split = self.join_lane.get((net, "gap"), self.split[net])
            low = self.int(0, self.width, f"join.{net}.low")
            high = self.int(0, self.width, f"join.{net}.high")
            for key, track in self.riser.items():
                if key[0] == net:
                    m.Add(low <= track * pitch - bar_end).OnlyEnforceIf(split)
                    m.Add(high >= track * pitch + bar_end).OnlyEnforceIf(split)
            m.Add(high - low >= pitch + 2 * bar_end).OnlyEnforceIf(split)
            m.Add(low == 0).OnlyEnforceIf(split.Not())
            m.Add(high == 0).OnlyEnforceIf(split.Not())
            self.metal1_terms.append(high - low)
            self.net_wiring[net].append(high - low)
            self.joins[net] = (low, high, split)
            objects["gap"].append((f"join.{net}", low, high, split))

        # join a net of several poly bars in a gate band instead
        for net in self.multi:
            for lane in ("nb", "pb"):
                chosen = self.join_lane[net, lane]
                low = self.int(0, self.width, f"join.{lane}.{net}.low")
                high = self.int(0, self.width, f"join.{lane}.{net}.high")
                for key, track in self.riser.items():
                    if key[0] == net:
                        m.Add(low <= track * pitch - bar_end).OnlyEnforceIf(chosen)
                        m.Add(high >= track * pitch + bar_end).OnlyEnforceIf(chosen)
                m.Add(low == 0).OnlyEnforceIf(chosen.Not())
                m.Add(high == 0).OnlyEnforceIf(chosen.Not())
                self.metal1_terms.append(high - low)
                self.net_wiring[net].append(high - low)
                objects[lane].append((f"join.{net}", low, high, chosen))
        if self.plan is not None:
            self.follow_stages()
        if self.budget is not None:
            self.hold_budget()

        # keep Metal1 objects of a lane apart and inside the rings
        self.metal1_objects = objects
        for lane, items in objects.items():
            if lane == "gap":
                floor, ceiling = g.edge_metal1, self.width - g.edge_metal1
            else:
                info = self.rows["nmos" if lane == "nb" else "pmos"]
                strap_side = (g.ring + g.strap) // 2 + g.metal1_space
                floor = info["inset"] + strap_side
                ceiling = self.width - info["inset"] - strap_side
            for name, low, high, present in items:
                when = self.when(present)
                m.Add(low >= floor).OnlyEnforceIf(when)
                m.Add(high <= ceiling).OnlyEnforceIf(when)
                if lane == "gap":
                    continue
                strap_low = (g.ring - g.strap) // 2
                for k, (broken, leg) in enumerate(info["legs"]):
                    self.apart(low, high, leg + strap_low, leg + strap_low + g.strap, g.metal1_space,
                               f"m1.{lane}.{name}.leg.{k}", when=when + [broken])
            for a in range(len(items)):
                for b in range(a + 1, len(items)):
                    na, la, ha, pa = items[a]
                    nb_, lb, hb, pb = items[b]
                    if na.split(".", 1)[1] == nb_.split(".", 1)[1]:
                        if na.split(".", 1)[1] in self.multi:
                            self.merge_or_apart(la, ha, lb, hb, g.metal1_space, f"m1.{lane}.{na}.{nb_}.{a}.{b}",
                                                when=self.when(pa) + self.when(pb))
                        continue
                    self.apart(la, ha, lb, hb, g.metal1_space, f"m1.{lane}.{na}.{nb_}",
                               when=self.when(pa) + self.when(pb))

    def bar_poly(self, row):
        """One poly bar for each device of a net that gates several, with its own pad and riser."""
        g, m = self.g, self.model
        info = self.rows[row]
        pitch, half = g.metal2_pitch, self.length // 2
        poly_pad = g.contact // 2 + g.contact_in_poly
        inner_left, inner_right = info["inner"]
        self.poly_bars[row] = [(net, "g", *self.poly[row, net]) for net in info["gates"] if net not in self.multi]
        added = []
        for net in info["gates"]:
            if net not in self.multi:
                continue
            for b, device in enumerate(self.bars[row, net]):
                kind = bar_kind(b)
                x = self.riser[net, row, kind] * pitch
                name = f"poly.{row}.{net}.{kind}"
                low = self.int(0, self.width, f"{name}.low")
                high = self.int(0, self.width, f"{name}.high")
                m.Add(low <= x - poly_pad)
                m.Add(high >= x + poly_pad)
                for k, gx in enumerate(info["gx"]):
                    here = self.bool(f"{name}.{k}")
                    m.Add(info["device_at"][k, device] == 1).OnlyEnforceIf(here)
                    m.Add(info["device_at"][k, device] == 0).OnlyEnforceIf(here.Not())
                    m.Add(low <= gx - half).OnlyEnforceIf(here)
                    m.Add(high >= gx + self.length - half).OnlyEnforceIf(here)
                m.Add(low >= inner_left + g.poly_to_active)
                m.Add(high <= inner_right - g.poly_to_active)
                for k, (broken, leg) in enumerate(info["legs"]):
                    self.apart(low, high, leg, leg + g.ring, g.poly_to_active, f"{name}.leg.{k}", when=[broken])
                added.append((net, kind, low, high))

        # keep each bar apart from every bar of another net, and merged with or apart from its own net's
        for a, (net_a, kind_a, low_a, high_a) in enumerate(added):
            for net_b, kind_b, low_b, high_b in self.poly_bars[row] + added[:a]:
                name = f"poly.{row}.{net_a}.{kind_a}.{net_b}.{kind_b}"
                if net_a != net_b:
                    self.apart(low_a, high_a, low_b, high_b, g.poly_space, name)
                else:
                    self.merge_or_apart(low_a, high_a, low_b, high_b, g.poly_space, name)
        self.poly_bars[row] += added

    def multi_joins(self):
        """Metal2 joins in the via lanes of nets with several poly bars, apart from other nets' Metal2."""
        g, m = self.g, self.model
        pitch, trunk_half = g.metal2_pitch, g.metal2_width // 2
        self.join_segments = {}
        for net in self.multi:
            for lane in ("nd", "pd"):
                chosen = self.join_lane[net, lane]
                low = self.int(0, self.width, f"join2.{lane}.{net}.low")
                high = self.int(0, self.width, f"join2.{lane}.{net}.high")
                for key, track in self.riser.items():
                    if key[0] == net:
                        m.Add(low <= track * pitch - trunk_half).OnlyEnforceIf(chosen)
                        m.Add(high >= track * pitch + trunk_half).OnlyEnforceIf(chosen)
                m.Add(high - low >= self.metal2_min_length()).OnlyEnforceIf(chosen)
                m.Add(low == 0).OnlyEnforceIf(chosen.Not())
                m.Add(high == 0).OnlyEnforceIf(chosen.Not())
                self.join_segments[lane, net] = (low, high, chosen)
                self.metal2_terms.append(high - low)
                self.net_wiring[net].append(high - low)
        if not self.multi:
            return

        # every Metal2 object of a via lane against every other net's
        objects = {lane: [] for lane in ("nd", "pd")}
        for (lane, net), (low, high, present) in [*self.segments.items(), *self.join_segments.items()]:
            objects[lane].append((net, low, high, [present]))
        for lane, items in objects.items():
            for a in range(len(items)):
                for b in range(a + 1, len(items)):
                    net_a, low_a, high_a, when_a = items[a]
                    net_b, low_b, high_b, when_b = items[b]
                    if net_a != net_b and (net_a in self.multi or net_b in self.multi):
                        self.apart(low_a, high_a, low_b, high_b, g.metal2_space,
                                   f"m2.{lane}.{net_a}.{net_b}.multi", when=when_a + when_b)
            for via_lane, net, track, occupied in self.occupants:
                if via_lane != lane:
                    continue
                for other, low, high, when in items:
                    if other != net:
                        x = track * pitch
                        self.apart(low, high, x - trunk_half, x + trunk_half, g.metal2_space,
                                   f"m2.{lane}.{other}.riser.{net}", when=when + [occupied])
            for other, low, high, when in items:
                if other not in self.multi:
                    continue
                row = "nmos" if lane == "nd" else "pmos"
                for net in self.trunk_nets:
                    if net == other or net in self.multi:
                        continue
                    if (net, lane) in self.reach:
                        x = self.riser[net, row, "d"] * pitch
                        self.apart(low, high, x - trunk_half, x + trunk_half, g.metal2_space,
                                   f"m2.{lane}.{other}.riser.{net}", when=when + [self.reach[net, lane].Not()])
                    if (net, lane) in self.join_lane:
                        x = self.riser[net, row, "g"] * pitch
                        self.apart(low, high, x - trunk_half, x + trunk_half, g.metal2_space,
                                   f"m2.{lane}.{other}.gate.{net}", when=when + [self.join_lane[net, lane]])

    def multi_span(self, net, row, kind):
        """Span of one riser of a net with several poly bars, from its own lane to the net's join lane.

        Every riser still crosses the lane between the rings. Where the net
        joins its tracks in a lane beyond that, the riser runs on to it, and
        the lanes that the riser crosses in Metal2 are noted for the segments.
        """
        g, m, v = self.g, self.model, self.v
        diffusion, band = ("nd", "nb") if row == "nmos" else ("pd", "pb")
        lane = {name: self.join_lane[net, name] for name in MULTI_JOIN_LANES}
        name = f"riser.{net}.{row}.{kind}"
        attach = self.int(0, g.height, f"{name}.attach")
        if kind == "d":
            banded = self.band_mode[row, net]
            m.Add(attach == v[band]).OnlyEnforceIf(banded)
            m.Add(attach == v[diffusion]).OnlyEnforceIf(banded.Not())
            own_lane = [banded.Not()]
        else:
            m.Add(attach == v[band])
            own_lane = []
        low = self.int(0, g.height, f"{name}.low")
        high = self.int(0, g.height, f"{name}.high")
        if row == "nmos":
            m.Add(low == v["nd"]).OnlyEnforceIf(lane["nd"])
            m.Add(low == attach).OnlyEnforceIf(lane["nd"].Not())
            m.Add(high == v["pb"]).OnlyEnforceIf(lane["pb"])
            m.Add(high == v["pd"]).OnlyEnforceIf(lane["pd"])
            m.Add(high == v["gap"]).OnlyEnforceIf([lane["pb"].Not(), lane["pd"].Not()])
            crossing = {"nd": own_lane + [lane["nd"]], "pd": [lane["pd"]]}
        else:
            m.Add(high == v["pd"]).OnlyEnforceIf(lane["pd"])
            m.Add(high == attach).OnlyEnforceIf(lane["pd"].Not())
            m.Add(low == v["nb"]).OnlyEnforceIf(lane["nb"])
            m.Add(low == v["nd"]).OnlyEnforceIf(lane["nd"])
            m.Add(low == v["gap"]).OnlyEnforceIf([lane["nb"].Not(), lane["nd"].Not()])
            crossing = {"pd": own_lane + [lane["pd"]], "nd": [lane["nd"]]}
        self.riser_span[net, row, kind] = (low, high)
        self.metal2_terms.append(high - low)
        self.net_wiring[net].append(high - low)

        # note each Metal2 lane that the riser crosses
        for via_lane, causes in crossing.items():
            occupied = self.bool(f"{name}.in.{via_lane}")
            m.AddBoolOr(causes).OnlyEnforceIf(occupied)
            for cause in causes:
                m.AddImplication(cause, occupied)
            self.occupants.append((via_lane, net, self.riser[net, row, kind], occupied))

    def risers(self):
        """Tracks of each net's risers: one for its contacts and one for its gates in each row.

        A riser runs from its row's lane to the lane between the rings, and the
        risers of one net on one track form a plain trunk. An inner net may put
        its contact risers on one track and its gate risers on another, joined
        by a Metal1 bar between the rings.
        """
        m = self.model
        self.riser, self.split = {}, {}
        for net in self.trunk_nets:
            rows = 0
            for row in ROWS:
                kinds = [kind for kind, present in (("d", net in self.rows[row]["nets"]),
                                                    ("g", net in self.rows[row]["gates"])) if present]
                kinds += [bar_kind(b) for b in range(1, len(self.bars.get((row, net), [])))]
                rows += bool(kinds)
                for kind in kinds:
                    self.riser[net, row, kind] = self.int(1, self.sites - 1, f"riser.{net}.{row}.{kind}")
            if rows < 2:
                raise SolveError(f"{self.cell.name}: net {net} reaches only one row")

            # mark a net split when any riser leaves the track of its first
            mine = [track for key, track in self.riser.items() if key[0] == net]
            split = self.bool(f"split.{net}")
            same = []
            for i, track in enumerate(mine[1:]):
                equal = self.bool(f"split.{net}.same.{i}")
                m.Add(track == mine[0]).OnlyEnforceIf(equal)
                m.Add(track != mine[0]).OnlyEnforceIf(equal.Not())
                m.AddImplication(equal.Not(), split)
                same.append(equal)
            if same:
                m.AddBoolOr([equal.Not() for equal in same]).OnlyEnforceIf(split)
            else:
                m.Add(split == 0)

            # split inner nets only, and only into a contact track and a gate track,
            # unless the net gates several poly bars in a row
            if net in self.multi:
                self.split[net] = split
                continue
            if net in self.pin_nets:
                m.Add(split == 0)
            for kind in ("d", "g"):
                if (net, "nmos", kind) in self.riser and (net, "pmos", kind) in self.riser:
                    m.Add(self.riser[net, "nmos", kind] == self.riser[net, "pmos", kind])
            self.split[net] = split

        # keep risers of different nets on different tracks
        keys = sorted(self.riser)
        for a in range(len(keys)):
            for b in range(a + 1, len(keys)):
                if keys[a][0] != keys[b][0]:
                    m.Add(self.riser[keys[a]] != self.riser[keys[b]])

    def join_lanes(self):
        """The lane in which each split inner net of a staged cell joins its two tracks.

        The one lane between the rings can't carry every inter-stage net, because
        a stage with three neighbours in the net graph (two that drive it and one
        that it drives) can sit beside only two of them, and the third net must pass
        over another stage. Such a net may join its tracks in Metal2 in a row's via
        lane instead, with its gate riser run down (or up) to that lane.

        A net of several poly bars in one row, split over its bars' tracks, joins
        them in one of MULTI_JOIN_LANES, in any cell.
        """
        m = self.model
        self.join_lane = {}
        for net in self.multi:
            lanes = {lane: self.bool(f"join.{net}.{lane}") for lane in MULTI_JOIN_LANES}
            m.Add(sum(lanes.values()) == self.split[net])
            for lane, flag in lanes.items():
                self.join_lane[net, lane] = flag
        if self.plan is None:
            return
        for net in self.trunk_nets:
            if net in self.multi or net in self.pin_nets \
                    or not all((net, row, kind) in self.riser for row in ROWS for kind in "dg"):
                continue
            lanes = {lane: self.bool(f"join.{net}.{lane}") for lane in ("gap", "nd", "pd")}
            m.Add(sum(lanes.values()) == self.split[net])
            for lane, flag in lanes.items():
                self.join_lane[net, lane] = flag

    def place_stages(self):
        """Place the solved stages side by side, each as solved or mirrored."""
        g, m, stages = self.g, self.model, self.plan
        count = len(stages)
        before = {(a, b): self.bool(f"stage.before.{a}.{b}")
                  for a in range(count) for b in range(count) if a != b}
        for a in range(count):
            for b in range(a + 1, count):
                m.Add(before[a, b] + before[b, a] == 1)
                for c in range(count):
                    if c not in (a, b):
                        m.AddBoolOr([before[a, b].Not(), before[b, c].Not(), before[a, c]])
                        m.AddBoolOr([before[b, a].Not(), before[a, c].Not(), before[b, c]])
        self.stage_mirror = [self.bool(f"stage.mirror.{j}") for j in range(count)]
        self.stage_origin = [self.int(-self.sites, self.sites, f"stage.origin.{j}") for j in range(count)]

        for row in ROWS:
            info = self.rows[row]
            at, flip, gx, broken = info["at"], info["flip"], info["gx"], info["broken"]
            count_row = len(info["fingers"])
            index = {finger.name: i for i, finger in enumerate(info["fingers"])}
            position = []
            for i in range(count_row):
                where = self.int(0, count_row - 1, f"{row}.position.{i}")
                m.Add(where == sum(k * at[i][k] for k in range(count_row)))
                position.append(where)

            for j, stage in enumerate(stages):
                mirror, order = self.stage_mirror[j], stage.rows[row]
                size = len(order)
                start = sum(len(stages[o].rows[row]) * before[o, j] for o in range(count) if o != j)

                # keep the stage's columns, flips and gate pitch, or their mirror image
                for l, (name, flipped, x) in enumerate(order):
                    i = index[name]
                    m.Add(position[i] == start + l + (size - 1 - 2 * l) * mirror)
                    m.Add(flip[i] == (1 - mirror if flipped else mirror))
                    gate_x = self.int(0, self.width, f"{row}.stage.x.{i}")
                    m.AddElement(position[i], gx, gate_x)
                    m.Add(gate_x == self.stage_origin[j] * g.site + x + (stage.width - 2 * x) * mirror)

                # keep the stage's own breaks; two stages may share a supply diffusion or meet at a leg
                for l in range(size - 1):
                    left, right = index[order[l][0]], index[order[size - 1 - l][0]]
                    cut, mirrored_cut = int(stage.breaks[row][l]), int(stage.breaks[row][size - 2 - l])
                    for k in range(count_row - 1):
                        m.Add(broken[k] == cut).OnlyEnforceIf([at[left][k], mirror.Not()])
                        m.Add(broken[k] == mirrored_cut).OnlyEnforceIf([at[right][k], mirror])

    def follow_stages(self):
        """Put each net's risers and band choices where its stage solved them."""
        m, stages = self.model, self.plan
        owner = {}
        for j, stage in enumerate(stages):
            for key, track in stage.risers.items():
                if key in owner:
                    raise SolveError(f"{self.cell.name}: net {key[0]} has {key[2]} risers in the {key[1]} row "
                                     f"of two stages; the two-level model takes one")
                owner[key] = (j, track)
        for key, riser in self.riser.items():
            if key not in owner:
                raise SolveError(f"{self.cell.name}: no stage solved the {key[2]} riser of {key[0]} "
                                 f"in the {key[1]} row")
            j, track = owner[key]
            m.Add(riser == self.stage_origin[j] + track + (stages[j].sites - 2 * track) * self.stage_mirror[j])
        for (row, net), banded in self.band_mode.items():
            found = [stage for stage in stages if net in stage.nets[row]]
            if len(found) != 1:
                raise SolveError(f"{self.cell.name}: net {net} has contacts in the {row} row of {len(found)} stages")
            m.Add(banded == int((row, net) in found[0].banded))

    def hold_budget(self):
        """Hold the wiring of each inner net between stages within the budget."""
        for net in self.trunk_nets:
            if net not in self.pin_nets:
                self.model.Add(sum(self.net_wiring[net]) <= self.budget)

    def choose_pin_tracks(self, net):
        """For each lane, the riser of a net of several poly bars that its pin bar takes its Via1 from."""
        m = self.model
        for lane in PIN_LANES:
            rows = {"nb": ("nmos",), "pb": ("pmos",), "gap": ROWS}[lane]
            tracks = [track for key, track in sorted(self.riser.items()) if key[0] == net and key[1] in rows]
            chosen = self.int(1, self.sites - 1, f"pin.{net}.{lane}.track")
            picks = [self.bool(f"pin.{net}.{lane}.track.{i}") for i in range(len(tracks))]
            m.AddExactlyOne(picks)
            for pick, track in zip(picks, tracks):
                m.Add(chosen == track).OnlyEnforceIf(pick)
            self.pin_tracks[net, lane] = chosen

    def pin_riser(self, net, lane):
        """The riser that a pin bar in this lane takes its Via1 from."""
        if net in self.multi:
            return self.pin_tracks[net, lane]
        row = {"nb": "nmos", "pb": "pmos", "gap": "nmos"}[lane]
        for kind in ("g", "d"):
            if (net, row, kind) in self.riser:
                return self.riser[net, row, kind]
        raise SolveError(f"{self.cell.name}: pin {net} has no riser in the {row} row")

    @staticmethod
    def when(present):
        if present is None:
            return []
        return present if isinstance(present, list) else [present]

    def pad_half(self):
        g = self.g
        height = g.via1 + 2 * g.via1_in_metal1
        need = g.metal1_area / (height * g.grid) / g.grid
        half = -(-int(round(need * 1000)) // 2000)
        return max(half, g.via1 // 2 + g.via1_endcap_metal1)

    def metal2_min_length(self):
        g = self.g
        need = g.metal2_area / (g.metal2_width * g.grid) / g.grid
        return -(-int(round(need * 1000)) // 1000)

    # guard contacts

    def guard_contacts(self):
        g, m, v = self.g, self.model, self.v
        pitch, step = g.guard_pitch, g.contact + g.contact_space
        self.guard = {}
        for ring, row in (("ptap", "nmos"), ("ntap", "pmos")):
            inset = self.rows[row]["inset"]
            centre = inset + g.ring // 2
            length = self.width - 2 * centre
            count = -(-length // pitch) + 1
            xs = [self.int(centre, self.width - centre, f"guard.{ring}.x.{i}") for i in range(count)]
            m.Add(xs[0] == centre)
            m.Add(xs[-1] == self.width - centre)
            for a, b in zip(xs, xs[1:]):
                m.Add(b - a >= step)
                m.Add(b - a <= pitch)

            # meet every inner leg with a strip contact
            for k, (broken, leg) in enumerate(self.rows[row]["legs"]):
                meets = [self.bool(f"guard.{ring}.leg.{k}.{i}") for i in range(count)]
                m.Add(sum(meets) == broken)
                for i, meet in enumerate(meets):
                    m.Add(xs[i] == leg + g.ring // 2).OnlyEnforceIf(meet)

            # run the leg contacts from the rail tap to the strip
            if ring == "ptap":
                start, stop, sense = 0, v["ys0"] + g.ring // 2, 1
            else:
                start, stop, sense = g.height, v["yt0"] + g.ring // 2, -1
            count = -(-g.height // pitch) + 1
            used = [self.bool(f"guard.{ring}.use.{i}") for i in range(count)]
            ys = [self.int(-g.height, 2 * g.height, f"guard.{ring}.y.{i}") for i in range(count)]
            m.Add(ys[0] == start)
            for i in range(count - 1):
                m.AddImplication(used[i + 1], used[i])
                m.Add(sense * (ys[i + 1] - ys[i]) >= step).OnlyEnforceIf(used[i + 1])
                m.Add(sense * (ys[i + 1] - ys[i]) <= pitch).OnlyEnforceIf(used[i + 1])
                m.Add(ys[i + 1] == ys[i]).OnlyEnforceIf(used[i + 1].Not())
            m.Add(used[0] == 1)
            m.Add(used[1] == 1)
            m.Add(ys[-1] == stop)

            # reach the nearest rail contact, which may lie half a site aside
            m.Add(sense * (ys[1] - ys[0]) <= self.rail_reach())
            self.guard[ring] = {"x": xs, "y": ys, "used": used}

    def rail_reach(self):
        g = self.g
        return math.isqrt(g.guard_pitch ** 2 - (g.site // 2) ** 2)

    # objective

    def objective(self):
        """The tiers after width, best first, each as (name, sense, expression)."""
        v = self.v
        gap = v["yp0"] - v["yn1"]

        # shorter rows last, because every stretch of diffusion adds junction capacitance
        diffusion = sum(info["gx"][-1] - info["gx"][0] for info in self.rows.values())
        self.tiers = [("gap", 1, gap), ("metal2", -1, sum(self.metal2_terms)),
                      ("metal1", -1, sum(self.metal1_terms)), ("diffusion", -1, diffusion)]

        # every layout has a mirror image that scores the same, so keep the first riser in the left half
        if self.riser:
            self.model.Add(2 * self.riser[min(self.riser)] <= self.sites)

    # solve

    def solve(self, conflict_limit=CONFLICT_LIMIT, seed=SEED):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = conflict_limit
        status = solver.Solve(self.model)

        # CP-SAT applies the limit to each of its inner searches, so a step can end past it
        if solver.NumConflicts() > conflict_limit:
            raise SolveError(f"{self.cell.name}: a step at {self.sites} sites took {solver.NumConflicts()} "
                             f"conflicts, past the limit of {conflict_limit}, and ended "
                             f"{solver.StatusName(status)}; the result is not counted")
        return solver, status

    def optimise(self, conflict_limit=CONFLICT_LIMIT, seed=SEED, report=print):
        """Solve the tiers one after another, fixing each at its proven optimum."""
        totals = {"conflicts": 0, "branches": 0, "wall_s": 0.0}
        values = {}
        for name, sense, expression in self.tiers:
            self.model.ClearObjective()
            if sense > 0:
                self.model.Maximize(expression)
            else:
                self.model.Minimize(expression)
            solver, status = self.solve(conflict_limit, seed)
            totals["conflicts"] += solver.NumConflicts()
            totals["branches"] += solver.NumBranches()
            totals["wall_s"] += solver.WallTime()
            report(f"{self.cell.name}: {self.sites} sites, {name}: {solver.StatusName(status)}, "
                   f"{solver.NumConflicts()} conflicts, {solver.WallTime():.2f} s")
            if status != cp_model.OPTIMAL:
                raise SolveError(f"{self.cell.name}: the {name} tier at {self.sites} sites ended "
                                 f"{solver.StatusName(status)} after {solver.NumConflicts()} conflicts; "
                                 f"the layout is not proven")
            values[name] = round(solver.ObjectiveValue())
            totals[f"{name}_conflicts"] = solver.NumConflicts()
            self.model.Add(expression == values[name])
        return solver, totals, values


def extract(cm, solver):
    g, value = cm.g, solver.Value
    vertical = {name: value(var) for name, var in cm.v.items()}
    rows = {}
    for row in ROWS:
        info = cm.rows[row]
        count = len(info["fingers"])
        order = []
        for k in range(count):
            for i, finger in enumerate(info["fingers"]):
                if value(info["at"][i][k]):
                    order.append((finger, bool(value(info["flip"][i]))))
        contacts = []
        for index, (kind, present, cx, here) in enumerate(info["contacts"]):
            if present is not None and not value(present):
                continue
            nets = [net for net in info["nets"] if solver.Value(here[net]) == 1]
            contacts.append({"x": value(cx), "net": nets[0], "kind": kind})
        islands, start = [], None
        for item in contacts:
            if start is None:
                start = item["x"]
            if item["kind"] == "close" or item is contacts[-1]:
                islands.append((start, item["x"]))
                start = None
        legs = [value(leg) for broken, leg in info["legs"] if value(broken)]
        gates = [{"x": value(info["gx"][k]), "length": finger.l, "net": finger.gate,
                  "finger": finger.name, "flipped": flipped}
                 for k, (finger, flipped) in enumerate(order)]
        poly = [{"net": net, "low": value(low), "high": value(high),
                 "pad": value(cm.riser[net, row, kind]) * g.metal2_pitch}
                for net, kind, low, high in cm.poly_bars[row]]
        rows[row] = {"contacts": contacts, "gates": gates, "poly": poly, "islands": islands,
                     "legs": legs, "breaks": [bool(value(cut)) for cut in info["broken"].values()]}

    # merge the risers of each net on each track into one Metal2 trunk
    trunks = {}
    for (net, row, kind), track in sorted(cm.riser.items()):
        low, high = (value(end) for end in cm.riser_span[net, row, kind])
        found = next((t for t in trunks.setdefault(net, []) if t["track"] == value(track)), None)
        if found is None:
            trunks[net].append({"track": value(track), "x": value(track) * g.metal2_pitch, "low": low, "high": high})
        else:
            found["low"], found["high"] = min(found["low"], low), max(found["high"], high)
    for net in trunks:
        trunks[net].sort(key=lambda t: t["track"])
    segments = {key: (value(low), value(high)) for key, (low, high, present) in cm.segments.items()
                if value(present)}
    segments.update({(lane, f"join.{net}"): (value(low), value(high))
                     for (lane, net), (low, high, present) in cm.join_segments.items() if value(present)})
    banded = {key for key, flag in cm.band_mode.items() if value(flag)}
    for row in ROWS:
        for item in rows[row]["contacts"]:
            item["banded"] = (row, item["net"]) in banded
    metal1 = {}
    for lane, items in cm.metal1_objects.items():
        metal1[lane] = []
        for name, low, high, present in items:
            if present is not None and not all(value(p) for p in cm.when(present)):
                continue
            kind, net = name.split(".", 1)
            metal1[lane].append({"kind": kind, "net": net, "low": value(low), "high": value(high),
                                 "vias": via_tracks(cm, value, lane, kind, net)})
    pins = {net: {"lane": next(l for l, b in pin["lanes"].items() if value(b)),
                  "access": [value(a) for a in pin["access"]]}
            for net, pin in cm.pins.items()}
    guard = {}
    for ring, data in cm.guard.items():
        strip = [value(x) for x in data["x"]]
        ys = [value(y) for y, used in zip(data["y"], data["used"]) if value(used)]
        ys = sorted(set(ys))
        legs = [y for y in ys if 0 < y < g.height and y not in (vertical["ys0"] + g.ring // 2,
                                                               vertical["yt0"] + g.ring // 2)]
        guard[ring] = {"strip": strip, "legs": legs}
    return Solution(cm.cell.name, cm.sites, cm.width, vertical, rows, trunks, segments,
                    pins, guard, metal1, {"block_height": cm.block_height(), "wiring": inner_wiring(cm, value)},
                    {key: value(track) for key, track in cm.riser.items()}, banded)


def inner_wiring(cm, value):
    """Wire length of each inner net that spans both rows, as the budget counts it."""
    return {net: sum(value(term) for term in cm.net_wiring[net])
            for net in cm.trunk_nets if net not in cm.pin_nets}


def via_tracks(cm, value, lane, kind, net):
    """Via1 positions of one Metal1 lane object: its net's risers that end or pass there."""
    pitch = cm.g.metal2_pitch
    row = "nmos" if lane == "nb" else "pmos"
    if kind == "pin":
        return [value(cm.pin_riser(net, lane)) * pitch]
    if kind == "net":
        return [value(cm.riser[net, row, "d"]) * pitch] if (net, row, "d") in cm.riser else []
    if kind == "join":
        return sorted({value(track) * pitch for key, track in cm.riser.items() if key[0] == net})
    return []


def lower_bound(cell, geometry):
    fingers = fingers_of(cell, geometry)
    g = geometry
    best = 0
    for row in ROWS:
        inset = g.edge_ptap_leg if row == "nmos" else g.edge_ntap_leg
        length = max(f.l for f in fingers[row])
        end = g.active_contact_to_poly + g.contact + g.contact_in_active
        span = 2 * (inset + g.ring + g.active_space + end) + len(fingers[row]) * length \
            + (len(fingers[row]) - 1) * g.poly_space
        best = max(best, span)
    return -(-best // g.site)


class VerticalModel(CellModel):
    """The vertical template alone, which no width can change."""

    def __init__(self, cell, geometry):
        self.cell, self.g, self.sites, self.width = cell, geometry, 0, 0
        self.fixed_vertical = None
        self.model = cp_model.CpModel()
        self.fingers = fingers_of(cell, geometry)
        self.vertical()


def solve_cell(cell, geometry, max_sites=40, conflict_limit=CONFLICT_LIMIT, seed=SEED,
               report=print, start=None, **options):
    solver, status = VerticalModel(cell, geometry).solve(conflict_limit, seed)
    if status != cp_model.OPTIMAL:
        report(f"{cell.name}: vertical template: {solver.StatusName(status)}")
        raise SolveError(f"{cell.name}: no vertical template fits the fingers "
                         f"(model status {solver.StatusName(status)})")
    start = lower_bound(cell, geometry) if start is None else start

    # count the vertical template and every width tried, the infeasible ones too
    spent = {"conflicts": solver.NumConflicts(), "branches": solver.NumBranches(), "wall_s": solver.WallTime()}
    for sites in range(start, max_sites + 1):
        cm = CellModel(cell, geometry, sites, **options)
        solver, status = cm.solve(conflict_limit, seed)
        name = solver.StatusName(status)
        report(f"{cell.name}: {sites} sites: {name}, {solver.NumConflicts()} conflicts, "
               f"{solver.NumBranches()} branches, {solver.WallTime():.2f} s")
        spent["conflicts"] += solver.NumConflicts()
        spent["branches"] += solver.NumBranches()
        spent["wall_s"] += solver.WallTime()
        if status == cp_model.INFEASIBLE:
            continue
        if status != cp_model.OPTIMAL:
            raise SolveError(f"{cell.name}: the model at {sites} sites ended {name} "
                             f"after {solver.NumConflicts()} conflicts; the width is not proven")
        width_conflicts = solver.NumConflicts()
        solver, totals, values = cm.optimise(conflict_limit, seed, report)
        solution = extract(cm, solver)
        solution.stats.update({"conflicts": spent["conflicts"] + totals["conflicts"],
                               "branches": spent["branches"] + totals["branches"],
                               "wall_s": round(spent["wall_s"] + totals["wall_s"], 2),
                               "status": "OPTIMAL", "objective": values,
                               "step_conflicts": {"width": width_conflicts,
                                                  **{name: totals[f"{name}_conflicts"] for name in values}}})
        return solution
    raise SolveError(f"{cell.name}: infeasible at every width from {start} to {max_sites} sites")
