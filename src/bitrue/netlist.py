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
