# Liberty table comparison

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from bitrue.rules import PROJECT_ROOT
from bitrue.timing.liberty import ENERGY_UNIT, TIME_UNIT, LibertyError, read_library, table_of, text

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# A grid point agrees when it is within either bound of its kind.
DELAY_SHARE = 0.005
DELAY_BOUND = 0.5e-12
ENERGY_SHARE = 0.10
ENERGY_BOUND = 1e-15


@dataclass(frozen=True)
class Difference:
    kind: str
    where: str
    before: float
    after: float

    @property
    def size(self):
        return abs(self.after - self.before)

    @property
    def share(self):
        return self.size / abs(self.before) if self.before else float("inf")

    def within(self):
        if self.kind in POWER_TABLES:
            share, bound = ENERGY_SHARE, ENERGY_BOUND
        else:
            share, bound = DELAY_SHARE, DELAY_BOUND
        return self.size <= bound or self.share <= share


def table_values(group, name, where):
    try:
        return table_of(group, name)[2]
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None


def arc_key(group):
    pin = text(group.get("related_pin"))
    when = group.get("when")
    return f"{pin} when {text(when)}" if when is not None else f"{pin} by default"


def library_tables(path):
    """Every timing and power table of every cell, keyed by cell, arc and table name."""
    library = read_library(path)
    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        for pin in cell.get_groups("pin"):
            for kind, names, scale in (("timing", TIMING_TABLES, TIME_UNIT),
                                       ("internal_power", POWER_TABLES, ENERGY_UNIT)):
                for group in pin.get_groups(kind):
                    where = f"{cell_name} {kind} {arc_key(group)}"
                    for name in names:
                        key = (cell_name, arc_key(group), name)
                        if key in tables:
                            raise LibertyError(f"{Path(path).name}: {where} {name} appears twice")
                        tables[key] = [[v * scale for v in row] for row in table_values(group, name, where)]
    if not tables:
        raise LibertyError(f"{Path(path).name}: holds no timing or power table")
    return tables


def differences(before_path, after_path):
    """Every grid point of two libraries, which must hold the same tables."""
    before, after = library_tables(before_path), library_tables(after_path)
    if set(before) != set(after):
        missing = sorted(set(before) ^ set(after))[0]
        raise LibertyError(f"the libraries hold other tables, for one {' '.join(missing)}")
    result = []
    for key in sorted(before):
        cell, arc, name = key
        old, new = before[key], after[key]
        if len(old) != len(new) or any(len(a) != len(b) for a, b in zip(old, new)):
            raise LibertyError(f"{cell} {arc} {name} has another size")
        for i, (row_old, row_new) in enumerate(zip(old, new)):
            for j, (x, y) in enumerate(zip(row_old, row_new)):
                result.append(Difference(name, f"{cell} {arc} [{i}][{j}]", x, y))
    return result


def largest(found, kind):
    """The greatest difference of one table kind, by size."""
    chosen = [d for d in found if d.kind == kind]
    if not chosen:
        raise LibertyError(f"no {kind} table to compare")
    return max(chosen, key=lambda d: d.size)


def report(found):
    lines = []
    for kind in TIMING_TABLES + POWER_TABLES:
        worst = largest(found, kind)
        unit, scale = ("fJ", 1e15) if kind in POWER_TABLES else ("ps", 1e12)
        share = max((d for d in found if d.kind == kind), key=lambda d: d.share)
        lines.append(f"{kind:16s} largest {worst.size * scale:8.3f} {unit} at {worst.where} "
                     f"({worst.before * scale:.3f} to {worst.after * scale:.3f}); largest share {share.share:.3%}")
    return lines


def committed_file(commit, path, folder):
    """A library as it was committed, written into folder."""
    result = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=PROJECT_ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LibertyError(f"no {path} at {commit}: {result.stderr.strip()}")
    target = Path(folder) / Path(path).name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result.stdout)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue libdiff",
                                     description="Compare each table of committed Liberty files with those of "
                                                 "an earlier commit, at every grid point")
    parser.add_argument("before", help="the earlier commit")
    parser.add_argument("libraries", nargs="+", help="Liberty files, relative to the project")
    parser.add_argument("--folder", default=str(PROJECT_ROOT / "build" / "libdiff"))
    args = parser.parse_args(argv)
    failed = False
    try:
        for path in args.libraries:
            before = committed_file(args.before, path, Path(args.folder) / args.before)
            found = differences(before, PROJECT_ROOT / path)
            print(f"libdiff: {path} against {args.before}, {len(found)} grid points")
            for line in report(found):
                print(f"  {line}")
            outside = [d for d in found if not d.within()]
            for d in sorted(outside, key=lambda d: d.size, reverse=True)[:10]:
                print(f"  outside the tolerance: {d.kind} {d.where} {d.before:.6g} to {d.after:.6g}")
            if outside:
                print(f"libdiff: {path}: {len(outside)} grid points outside the tolerance")
                failed = True
    except LibertyError as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0

