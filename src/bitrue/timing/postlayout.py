# Post-layout mismatch and drive against the kit

import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from bitrue import catalogue, spice
from bitrue.netlist import SUPPLIES
from bitrue.rules import PROJECT_ROOT
from bitrue.spice import BenchError
from bitrue.timing import delay, extracted, mismatch

EXTRACTED = PROJECT_ROOT / "build" / "extracted"
BUILD_DIR = PROJECT_ROOT / "build" / "postlayout"
LOAD_FACTORS = (0.5, 1.0, 2.0)
WORKERS = 2
WIRING_PREFIX = "cw"
BUDGET_TOLERANCE = 1e-6
BUDGET_SWEEPS = 200

progress_lock = threading.Lock()


def measure(cell, netlist_name, corner, header_path, load, netlist_path=None, folder=None, step=""):
    netlist_path = netlist_path or EXTRACTED / f"{netlist_name}.spice"
    folder = folder or BUILD_DIR / netlist_name / corner.name / f"{load * 1e15:g}f"
    with progress_lock:
        print(f"{netlist_name}: {corner.name} at {load * 1e15:g} fF{step}", flush=True)
    return mismatch.run(netlist_name, netlist_path, header_path, corner.vdd, load, folder, function_of=cell)


def rows_of(cells):
    # write each header once, before any run can read it
    headers = {corner.name: spice.corner_header(corner, BUILD_DIR) for corner in spice.CORNERS}
    jobs = []
    for cell in cells:
        entry = catalogue.entry(cell)
        for corner in spice.CORNERS:
            for factor in LOAD_FACTORS:
                jobs.append((cell, entry.kit, corner, factor * entry.reference_load))
    with ThreadPoolExecutor(WORKERS) as pool:
        own = [pool.submit(measure, cell, cell, corner, headers[corner.name], load)
               for cell, _, corner, load in jobs]
        kit = [pool.submit(measure, catalogue.kit_function(name), name, corner, headers[corner.name], load)
               for cell, name, corner, load in jobs]
        rows = []
        for (cell, name, corner, load), mine, theirs in zip(jobs, own, kit):
            delays, reference = mine.result(), theirs.result()
            worst = delay.worst_mismatch(delays)
            rows.append({"cell": cell, "kit": name, "corner": corner.name, "load": load,
                         "worst": worst.value, "where": worst.delay.case, "spread": delay.spread(delays),
                         "slowest": delay.slowest(delays), "kit_slowest": delay.slowest(reference),
                         "kit_worst": delay.worst_mismatch(reference).value,
                         "kit_spread": delay.spread(reference)})
    return rows


# inner wiring

def inner_nets(netlist):
    """Nets that are neither a port nor a supply, in name order."""
    return sorted(net for net in netlist.nets() if net not in netlist.ports and net not in SUPPLIES)


def inner_wiring(netlist):
    """The wiring capacitors with at least one end on an inner net."""
    inner = set(inner_nets(netlist))
    return [c for c in netlist.capacitors
            if c.name.lower().startswith(WIRING_PREFIX) and {c.first, c.second} & inner]


def wiring_of(netlist, scales):
    """Wiring of each inner net in farad, with each element scaled as given."""
    totals = {net: 0.0 for net in inner_nets(netlist)}
    for element in inner_wiring(netlist):
        for net in {element.first, element.second} & totals.keys():
            totals[net] += element.value * scales.get(element.name, 1.0)
    return totals


def factor_scales(netlist, factor):
    """One scale for every inner-net element, so a coupling between two inner nets is scaled once."""
    if not factor >= 0:
        raise BenchError(f"a wiring factor must not be negative, not {factor!r}")
    return {element.name: factor for element in inner_wiring(netlist)}


def budget_scales(netlist, budget):
    """Scales that give each inner net exactly the budget of wiring.

    Each inner net gets a scale; an element takes the product of the scales
    of its inner ends. Setting one net's scale fixes its own total and moves
    its neighbours' a little, so the nets are set in turn until all agree.
    """
    if not budget > 0:
        raise BenchError(f"a wiring budget must be positive, not {budget!r}")
    elements = inner_wiring(netlist)
    net_scale = {net: 1.0 for net in inner_nets(netlist)}

    def element_scale(element):
        scale = 1.0
        for net in {element.first, element.second} & net_scale.keys():
            scale *= net_scale[net]
        return scale

    def scales():
        return {element.name: element_scale(element) for element in elements}

    for _ in range(BUDGET_SWEEPS):
        for net in net_scale:
            total = wiring_of(netlist, scales())[net]
            if total <= 0:
                raise BenchError(f"{netlist.name}: inner net {net} has no wiring to bring to the budget")
            net_scale[net] *= budget / total
        if all(abs(total - budget) <= BUDGET_TOLERANCE * budget for total in wiring_of(netlist, scales()).values()):
            return scales()
    raise BenchError(f"{netlist.name}: the inner nets did not settle at {budget * 1e15:g} fF each")


def rewrite(netlist, scales, path, title):
    """Write the netlist with each element scaled as given; an element scaled to nothing is left out."""
    lines = [f"* {title}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [device.line for device in netlist.devices]
    for element in netlist.capacitors:
        scale = scales.get(element.name, 1.0)
        if scale == 1.0:
            lines.append(element.line)
        elif scale > 0:
            lines.append(f"{element.name} {element.first} {element.second} {element.value * scale:.6e}")
    lines += [resistor.line for resistor in netlist.resistors]
    lines.append(f".ends {netlist.name}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def wiring_plans(netlist, factors, budgets):
    """A label, a file tag and element scales for each factor and each budget."""
    plans = [(f"x{factor:g}", f"x{factor:g}", factor_scales(netlist, factor)) for factor in factors]
    plans += [(f"{budget * 1e15:g} fF", f"budget{budget * 1e15:g}f", budget_scales(netlist, budget))
              for budget in budgets]
    return plans


def wiring_rows(cell, factors, budgets=()):
    """Slower edge and worst mismatch at the reference load with the inner wiring scaled, against the kit."""
    entry = catalogue.entry(cell)
    load = entry.reference_load
    netlist = extracted.read(EXTRACTED / f"{cell}.spice", cell)
    if not inner_wiring(netlist):
        raise BenchError(f"{cell}: no wiring capacitor on an inner net")
    headers = {corner.name: spice.corner_header(corner, BUILD_DIR) for corner in spice.CORNERS}
    folder = BUILD_DIR / "wiring" / cell
    plans = []
    for label, tag, scales in wiring_plans(netlist, factors, budgets):
        path = rewrite(netlist, scales, folder / f"{cell}_{tag}.spice",
                       f"{cell}, extracted, inner wiring {label}")
        plans.append((label, tag, path, wiring_of(netlist, scales)))
    with ThreadPoolExecutor(WORKERS) as pool:
        kit = {corner.name: pool.submit(measure, catalogue.kit_function(entry.kit), entry.kit, corner,
                                        headers[corner.name], load)
               for corner in spice.CORNERS}
        own = [{corner.name: pool.submit(measure, cell, cell, corner, headers[corner.name], load, path,
                                         folder / tag / corner.name, f", inner wiring {label}")
                for corner in spice.CORNERS}
               for label, tag, path, _ in plans]
        rows = []
        for (label, _, _, nets), runs in zip(plans, own):
            row = {"cell": cell, "label": label, "wiring": nets, "load": load}
            for corner in spice.CORNERS:
                delays, reference = runs[corner.name].result(), kit[corner.name].result()
                row[corner.name] = {"slowest": delay.slowest(delays), "kit_slowest": delay.slowest(reference),
                                    "worst": delay.worst_mismatch(delays).value}
            rows.append(row)
    return rows


def print_wiring(rows):
    nets = list(rows[0]["wiring"])
    corners = [corner.name for corner in spice.CORNERS]
    kit = ", ".join(f"{name} {rows[0][name]['kit_slowest'] * 1e12:.1f} ps" for name in corners)
    print(f"\n{rows[0]['cell']}: inner wiring scaled, reference load {rows[0]['load'] * 1e15:g} fF, "
          f"kit slower edge {kit}")
    print(f"{'wiring':>9s} " + " ".join(f"{net:>6s}" for net in nets)
          + "".join(f" {name + ' edge':>9s} {'ratio':>6s}" for name in corners)
          + "".join(f" {'worst ' + name:>8s}" for name in corners))
    for row in rows:
        print(f"{row['label']:>9s} " + " ".join(f"{row['wiring'][net] * 1e15:6.2f}" for net in nets)
              + "".join(f" {row[name]['slowest'] * 1e12:6.1f} ps {row[name]['slowest'] / row[name]['kit_slowest']:6.2f}"
                        for name in corners)
              + "".join(f" {row[name]['worst']:8.2%}" for name in corners))
    print("inner net wiring in fF; a coupling between two inner nets counts on both")


def number_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"can't read {text!r} as numbers split by commas") from None


def print_rows(rows):
    print()
    print(f"{'cell':12s} {'corner':6s} {'load':>6s} {'worst':>7s} {'spread':>7s} {'slower edge':>12s} "
          f"{'kit':>9s} {'ratio':>6s} {'kit worst':>9s} {'kit spread':>10s}  worst case")
    for row in rows:
        case = row["where"]
        print(f"{row['cell']:12s} {row['corner']:6s} {row['load'] * 1e15:4.0f}fF {row['worst']:7.2%} "
              f"{row['spread']:7.2%} {row['slowest'] * 1e12:9.1f} ps {row['kit_slowest'] * 1e12:6.1f} ps "
              f"{row['slowest'] / row['kit_slowest']:6.2f} {row['kit_worst']:9.1%} {row['kit_spread']:10.1%}  "
              f"{case.pin} with {case.side_text()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue compare",
                                     description="Mismatch, spread and slower edge of extracted cells "
                                                 "beside their extracted kit counterparts")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--inner-wiring", type=number_list, default=[], metavar="FACTORS",
                        help="scale the wiring capacitors of every inner net by each factor, as 0,0.5,1, "
                             "and give the slower edge at the reference load")
    parser.add_argument("--wiring-budget", type=number_list, default=[], metavar="FF",
                        help="give every inner net exactly this wiring in fF, as 1.5 or 1.2,1.5")
    args = parser.parse_args(argv)
    try:
        if args.inner_wiring or args.wiring_budget:
            for cell in args.cells:
                print_wiring(wiring_rows(cell, args.inner_wiring, [b * 1e-15 for b in args.wiring_budget]))
        else:
            print_rows(rows_of(args.cells))
    except (BenchError, extracted.ExtractedError, LookupError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0
