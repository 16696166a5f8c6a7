# Post-layout mismatch and drive against the kit

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from bitrue import catalogue, spice
from bitrue.rules import PROJECT_ROOT
from bitrue.spice import BenchError
from bitrue.timing import delay, mismatch

EXTRACTED = PROJECT_ROOT / "build" / "extracted"
BUILD_DIR = PROJECT_ROOT / "build" / "postlayout"
LOAD_FACTORS = (0.5, 1.0, 2.0)
WORKERS = 2


def measure(cell, netlist_name, corner, header_path, load):
    netlist_path = EXTRACTED / f"{netlist_name}.spice"
    folder = BUILD_DIR / netlist_name / corner.name / f"{load * 1e15:g}f"
    print(f"{netlist_name}: {corner.name} at {load * 1e15:g} fF", flush=True)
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
        kit = [pool.submit(measure, cell, name, corner, headers[corner.name], load)
               for cell, name, corner, load in jobs]
        rows = []
        for (cell, name, corner, load), mine, theirs in zip(jobs, own, kit):
            delays, reference = mine.result(), theirs.result()
            worst = delay.worst_mismatch(delays)
            rows.append({"cell": cell, "kit": name, "corner": corner.name, "load": load,
                         "worst": worst.value, "where": worst.delay.case, "spread": delay.spread(delays),
                         "slowest": delay.slowest(delays), "kit_slowest": delay.slowest(reference),
                         "kit_worst": delay.worst_mismatch(reference).value})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue compare",
                                     description="Mismatch, spread and slower edge of extracted cells "
                                                 "beside their extracted kit counterparts")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = rows_of(args.cells)
    except (BenchError, LookupError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print()
    print(f"{'cell':12s} {'corner':6s} {'load':>6s} {'worst':>7s} {'spread':>7s} {'slower edge':>12s} "
          f"{'kit':>9s} {'ratio':>6s} {'kit worst':>9s}  worst case")
    for row in rows:
        case = row["where"]
        print(f"{row['cell']:12s} {row['corner']:6s} {row['load'] * 1e15:4.0f}fF {row['worst']:7.2%} "
              f"{row['spread']:7.2%} {row['slowest'] * 1e12:9.1f} ps {row['kit_slowest'] * 1e12:6.1f} ps "
              f"{row['slowest'] / row['kit_slowest']:6.2f} {row['kit_worst']:9.1%}  "
              f"{case.pin} with {case.side_text()}")
    return 0

