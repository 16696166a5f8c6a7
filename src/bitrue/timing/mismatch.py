# Mismatch bench on an extracted netlist

import argparse
import math
import os
import re
import sys
from pathlib import Path

from bitrue import catalogue
from bitrue.spice import BenchError
from bitrue.timing import delay

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LEAST_LOAD = 0.1e-15
GREATEST_LOAD = 10e-12


def spice_number(text, what):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)\s*", text or "", re.I)
    if not match:
        raise BenchError(f"can't read {what} {text!r}")
    value = float(match[1]) * SCALE[match[2].lower()]
    if not math.isfinite(value):
        raise BenchError(f"{what} {text!r} is not finite")
    return value


def load_value(text):
    value = spice_number(text, "the load")
    if not LEAST_LOAD <= value <= GREATEST_LOAD:
        raise BenchError(f"the load {text!r} lies outside {LEAST_LOAD * 1e15:g} fF to {GREATEST_LOAD * 1e12:g} pF")
    return value


def supply_value(text):
    value = spice_number(text, "the supply")
    if not 0.5 <= value <= 2.0:
        raise BenchError(f"the supply {text!r} lies outside 0.5 V to 2.0 V")
    return value


def subckt_ports(path, cell):
    """Port order of one cell's .subckt line in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.findall(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{path}: found {len(found)} .subckt {cell} lines, need one")
    return [word for word in found[0].split() if "=" not in word]


def cell_ports(cell, netlist_path, function_of=None):
    """The cell's port order, which must hold its catalogue pins, the output and the supplies."""
    ports = subckt_ports(netlist_path, cell)
    entry = catalogue.entry(function_of or cell)
    expected = {*entry.pins, delay.OUTPUT, *delay.SUPPLIES}
    if set(ports) != expected or len(ports) != len(expected):
        raise BenchError(f"{cell}: {netlist_path} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return ports


def run(cell, netlist_path, header_path, vdd, load, folder, function_of=None, title=None):
    """Delays of every case of one cell at one load, from its netlist and a corner header."""
    entry = catalogue.entry(function_of or cell)
    ports = cell_ports(cell, netlist_path, function_of)
    header_path = Path(header_path)
    if not header_path.is_file():
        raise BenchError(f"no corner header {header_path}")
    preamble = [f".include {header_path.resolve()}", f".include {Path(netlist_path).resolve()}"]
    delays = delay.measure(title or f"{cell} mismatch bench", cell, ports, entry.function, vdd, preamble,
                           folder, [load])
    return delays[load]


def environment(name, required=True):
    value = os.environ.get(name)
    if required and not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue mismatch",
                                     description="Worst rise/fall mismatch and per-input spread of one cell, "
                                                 "on the netlist and corner that signoff gives")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    cell = args.cell
    try:
        entry = catalogue.entry(cell)
        netlist_path = environment("SIGNOFF_NETLIST")
        header_path = environment("SIGNOFF_HEADER")
        vdd = supply_value(environment("SIGNOFF_VDD"))
        corner = environment("SIGNOFF_CORNER")
        folder = Path(environment("SIGNOFF_DIR"))
        load_text = environment("SIGNOFF_CLOAD", required=False)
        load = load_value(load_text) if load_text is not None else entry.reference_load
        print(f"{cell}: {corner}, {vdd:g} V, load {load * 1e15:g} fF, netlist {netlist_path}", flush=True)
        delays = run(cell, netlist_path, header_path, vdd, load, folder)
        worst = delay.worst_mismatch(delays)
        for d in delays:
            print(f"{cell}: {d.case.pin} with {d.case.side_text()}: tpLH {d.rise * 1e12:.2f} ps, "
                  f"tpHL {d.fall * 1e12:.2f} ps, mismatch {delay.mismatch(d.rise, d.fall):.2%}")
        case = worst.delay.case
        print(f"{cell}: worst at {case.pin} with {case.side_text()}")
        print(f"worst_pct = {worst.value * 100:.6f}")
        print(f"spread_pct = {delay.spread(delays) * 100:.6f}")
        print(f"slowest_ps = {delay.slowest(delays) * 1e12:.2f}")
    except (BenchError, LookupError, OSError) as error:
        print(f"mismatch bench {cell}: {error}", file=sys.stderr)
        return 1
    return 0

