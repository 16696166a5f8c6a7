# Extracted netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from bitrue.netlist import DEVICES, SUPPLIES, logical_lines
from bitrue.timing import delay

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


class ExtractedError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    line: str

    @property
    def diffusions(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Passive:
    name: str
    first: str
    second: str
    value: float
    line: str


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    path: Path = None

    @property
    def inputs(self):
        return delay.input_pins(self.ports)

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in found:
                    found.append(net)
        for passive in self.capacitors + self.resistors:
            for net in (passive.first, passive.second):
                if net not in found:
                    found.append(net)
        return found

    def nodes(self):
        """Y first, then every inner net, in netlist order."""
        inner = [net for net in self.nets() if net not in self.ports]
        return ["Y", *inner]

    def polarities(self, net):
        """The kinds of drain diffusion on a net, nmos before pmos."""
        kinds = {device.kind for device in self.devices if net in device.diffusions}
        return [kind for kind in ("nmos", "pmos") if kind in kinds]

    def element_lines(self):
        return [d.line for d in self.devices] + [c.line for c in self.capacitors] + [r.line for r in self.resistors]


def value_of(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)", text.lower())
    if not match:
        raise ExtractedError(f"{where}: can't read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parse(text, cell, path="<netlist>"):
    """One cell's devices, capacitors and resistors, with its ports; anything else fails."""
    netlist, done = None, False
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ExtractedError(f"{where}: .subckt without a name")
            if words[1] == cell:
                if netlist or done:
                    raise ExtractedError(f"{where}: a second .subckt {cell}")
                netlist = Netlist(cell, [w for w in words[2:] if "=" not in w], path=Path(path))
            elif netlist:
                raise ExtractedError(f"{where}: .subckt inside {cell}")
        elif head == ".ends":
            if netlist and not done:
                done = True
        elif not netlist or done:
            continue
        elif head.startswith("x"):
            if len(words) < 6 or words[5] not in DEVICES:
                raise ExtractedError(f"{where}: {words[0]} is no transistor of {', '.join(DEVICES)}")
            drain, gate, source, bulk = words[1:5]
            netlist.devices.append(Device(words[0], DEVICES[words[5]], drain, gate, source, bulk, line))
        elif head[0] in "cr" and len(words) >= 4:
            passive = Passive(words[0], words[1], words[2], value_of(words[3], where), line)
            if passive.value <= 0:
                raise ExtractedError(f"{where}: {words[0]} has no positive value")
            (netlist.capacitors if head[0] == "c" else netlist.resistors).append(passive)
        else:
            raise ExtractedError(f"{where}: can't read {words[0]!r}")
    if not netlist:
        raise ExtractedError(f"{path}: no .subckt {cell}")
    if not done:
        raise ExtractedError(f"{path}: .subckt {cell} has no .ends")
    missing = [p for p in ("Y", *SUPPLIES) if p not in netlist.ports]
    if missing:
        raise ExtractedError(f"{path}: {cell} has no port {' '.join(missing)}")
    if not netlist.devices and not netlist.capacitors:
        raise ExtractedError(f"{path}: {cell} holds no device")
    return netlist


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{cell}: no netlist {path}")
    return parse(path.read_text(), cell, path)
