# CDL reader

import re
from dataclasses import dataclass, field
from pathlib import Path

DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int
    line: int


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    path: Path = None

    def of_kind(self, kind):
        return [t for t in self.transistors if t.kind == kind]

    def inputs(self):
        return [p for p in self.ports if p not in SUPPLIES and any(t.gate == p for t in self.transistors)]

    def outputs(self):
        return [p for p in self.ports if p not in SUPPLIES and p not in self.inputs()]


def channel_groups(diffusions):
    """The channel-connected group of every diffusion net, as a map from net to one net of its group.

    diffusions holds the drain and source nets of each transistor; supplies join nothing.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for pair in diffusions:
        ends = [net for net in pair if net not in SUPPLIES]
        for net in ends:
            root(net)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    return {net: root(net) for net in list(parent)}


def length_um(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?\d+)?)([munp]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: can't read the length {text!r}")
    value = float(match[1]) * SCALE[match[2]]
    if match[2] == "" and value < 1e-3:
        value *= 1e6
    return round(value, 4)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_transistor(words, where, number):
    if len(words) < 6:
        raise NetlistError(f"{where}: a transistor needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in DEVICES:
        raise NetlistError(f"{where}: unknown device {model!r} (known: {', '.join(DEVICES)})")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: can't read the parameter {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameter {sorted(unknown)[0]}")
    try:
        ng, m = int(params.get("ng", "1")), int(params.get("m", "1"))
    except ValueError:
        raise NetlistError(f"{where}: ng and m must be whole numbers") from None
    if ng < 1 or m < 1:
        raise NetlistError(f"{where}: ng and m must be at least 1")
    return Transistor(name, DEVICES[model], model, drain, gate, source, bulk,
                      length_um(params["w"], where), length_um(params["l"], where), ng, m, number)


def parse(text, path="<cdl>"):
    cells, cell = {}, None
    lines = logical_lines(text)
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if cell:
                raise NetlistError(f"{where}: .SUBCKT inside {cell.name}, which has no .ENDS")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            cell = Cell(words[1], words[2:], path=Path(path))
            cell.start = number
        elif head == ".ENDS":
            if not cell:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            check_cell(cell, path)
            cells[cell.name] = cell
            cell = None
        elif head.startswith("M"):
            if not cell:
                raise NetlistError(f"{where}: a device outside .SUBCKT")
            cell.transistors.append(parse_transistor(words, where, number))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: can't read {words[0]!r}")
    if cell:
        raise NetlistError(f"{path}:{cell.start}: {cell.name} has no .ENDS")
    if not cells:
        raise NetlistError(f"{path}: no .SUBCKT")
    return cells


def check_cell(cell, path):
    where = f"{path}:{cell.start}"
    if not cell.transistors:
        raise NetlistError(f"{where}: {cell.name} holds no transistor")
    if len(set(cell.ports)) != len(cell.ports):
        raise NetlistError(f"{where}: {cell.name} names a port twice")
    used = {net for t in cell.transistors for net in (t.drain, t.gate, t.source, t.bulk)}
    for port in cell.ports:
        if port not in used:
            raise NetlistError(f"{where}: port {port} of {cell.name} is used by no device")
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise NetlistError(f"{where}: {cell.name} has no port {supply}")
    for t in cell.transistors:
        expected = "VSS" if t.kind == "nmos" else "VDD"
        if t.bulk != expected:
            raise NetlistError(f"{path}:{t.line}: {t.name} has bulk {t.bulk}, not {expected}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return parse(path.read_text(), path)


def read_cell(path, name=None):
    cells = read(path)
    name = name or Path(path).stem
    if name not in cells:
        raise NetlistError(f"{path}: no .SUBCKT {name}")
    return cells[name]


RAILS = {"nmos": "VSS", "pmos": "VDD"}
STACK_FORMS = ("reversed pair", "cyclic")


def order_text(order):
    return " ".join(order)


def chain_orders(cell, kind):
    """Gate orders of the single-finger chains of one kind, each read from the output towards the rail.

    The devices of the kind are grouped through the inner nets (nets that
    are no port) they share, and only groups that touch the output are
    looked at, so stacks of earlier stages are left out. A group is a chain
    when it is a path from the output to the kind's rail (VSS for nmos, VDD
    for pmos) of at least two devices, every device has m=1, and every inner
    net joins exactly two of its diffusions and nothing else. These groups
    are left out without an error, because they are no chain:

    * a single device from the output to the rail, which is a parallel
      branch rather than a stack
    * a group holding a device with m>1 (a stack of multi-finger devices)
    * a group with an inner net that joins more than two diffusions of the
      kind (a series-parallel network)

    Any other group raises NetlistError naming the cell: a chain whose inner
    net also drives a gate or joins a device of the other kind (the chain
    branches), a dead end, or a path that ends elsewhere than at the output
    and the rail. The result is a sorted list of tuples.
    """
    if kind not in RAILS:
        raise NetlistError(f"{cell.name}: no device kind {kind!r} (kinds: {', '.join(RAILS)})")
    outputs = cell.outputs()
    if len(outputs) != 1:
        raise NetlistError(f"{cell.name}: chains need exactly one output, found {' '.join(outputs) or 'none'}")
    output, rail = outputs[0], RAILS[kind]
    devices = cell.of_kind(kind)

    # index inner nets
    def inner(net):
        return net not in cell.ports

    diffusions, gates, others = {}, set(), {}
    for t in cell.transistors:
        gates.add(t.gate)
        for net in (t.drain, t.source):
            if inner(net):
                if t.kind == kind:
                    diffusions.setdefault(net, []).append(t)
                else:
                    others.setdefault(net, []).append(t)

    # group devices through shared inner nets
    groups, seen = [], set()
    for start in devices:
        if start.name in seen:
            continue
        group, pending = [], [start]
        seen.add(start.name)
        while pending:
            t = pending.pop()
            group.append(t)
            for net in (t.drain, t.source):
                for other in diffusions.get(net, []):
                    if other.name not in seen:
                        seen.add(other.name)
                        pending.append(other)
        groups.append(group)

    # keep the chains from the output
    orders = []
    for group in groups:
        if not any(output in (t.drain, t.source) for t in group):
            continue
        nets = {net for t in group for net in (t.drain, t.source) if inner(net)}
        if not nets and {group[0].drain, group[0].source} == {output, rail}:
            continue
        if any(t.m > 1 for t in group) or any(len(diffusions[net]) > 2 for net in nets):
            continue
        orders.append(walk_chain(cell, kind, group, nets, diffusions, gates, others, output, rail))
    return sorted(orders)


def walk_chain(cell, kind, group, nets, diffusions, gates, others, output, rail):
    """Gate order of one group of single-finger devices from the output to the rail."""
    names = " ".join(t.name for t in group)
    where = f"{cell.name}: {kind} chain of {names}"

    # check inner nets
    for net in sorted(nets):
        if net in gates:
            raise NetlistError(f"{where} branches at {net}, which also drives a gate")
        if net in others:
            raise NetlistError(f"{where} branches at {net} into {others[net][0].name}")
        if len(diffusions[net]) == 1:
            raise NetlistError(f"{where} ends at {net}, which joins nothing else")

    # find the ends
    ends = [net for t in group for net in (t.drain, t.source) if net not in nets]
    if sorted(ends) != sorted([output, rail]):
        raise NetlistError(f"{where} runs from {ends[0]} to {ends[-1]}, not from {output} to {rail}")

    # walk from the output
    order, net, left = [], output, list(group)
    while net != rail:
        t = next(t for t in left if net in (t.drain, t.source))
        left.remove(t)
        order.append(t.gate)
        net = t.source if t.drain == net else t.drain
    return tuple(order)


def check_balanced(orders, form):
    """Check that chain gate orders balance the inputs' positions in a stack form.

    Positions count from 1 next to the output. In a reversed pair there are
    exactly two chains and the second is the first reversed. In a cyclic set
    n chains of n inputs are each a cyclic shift of the others, so every
    input takes every position once. The order of the chains in the list
    does not matter. Raises NetlistError naming the input and position that
    are off.
    """
    if form not in STACK_FORMS:
        raise NetlistError(f"no stack form {form!r} (forms: {', '.join(STACK_FORMS)})")
    orders = [tuple(order) for order in orders]
    if not orders:
        raise NetlistError(f"a {form} needs chains, found none")

    # check each chain
    for order in orders:
        if len(order) < 2:
            raise NetlistError(f"chain {order_text(order) or '(empty)'} holds fewer than two inputs")
        for position, pin in enumerate(order, 1):
            if pin in order[:position - 1]:
                raise NetlistError(f"chain {order_text(order)} holds input {pin} twice, "
                                   f"at positions {order.index(pin) + 1} and {position}")
    first = orders[0]
    for order in orders[1:]:
        if len(order) != len(first):
            raise NetlistError(f"chains of unequal length: {order_text(first)} holds {len(first)} inputs, "
                               f"{order_text(order)} holds {len(order)}")
        for pin in first:
            if pin not in order:
                raise NetlistError(f"input {pin} of chain {order_text(first)} is missing from {order_text(order)}")
    size = len(first)

    if form == "reversed pair":
        if len(orders) != 2:
            raise NetlistError(f"a reversed pair needs exactly two chains, found {len(orders)}")
        second = orders[1]
        for position, pin in enumerate(first, 1):
            found = second.index(pin) + 1
            if found != size + 1 - position:
                raise NetlistError(f"input {pin} takes position {found} in {order_text(second)}, not "
                                   f"{size + 1 - position}, the reverse of its position {position} "
                                   f"in {order_text(first)}")
        return

    # cyclic set
    if len(orders) != size:
        raise NetlistError(f"a cyclic set of {size} inputs needs {size} chains, found {len(orders)}")
    for position in range(size):
        column = [order[position] for order in orders]
        for pin in first:
            if column.count(pin) != 1:
                raise NetlistError(f"input {pin} takes position {position + 1} in {column.count(pin)} chains, "
                                   f"not in exactly one")
    shifts = {first[k:] + first[:k] for k in range(size)}
    for order in orders[1:]:
        if order not in shifts:
            raise NetlistError(f"chain {order_text(order)} is no cyclic shift of {order_text(first)}")
