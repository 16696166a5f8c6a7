# Pin access check

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bitrue.layout.lef import LefError, macro_size
from bitrue.netlist import SUPPLIES, NetlistError, read_cell
from bitrue.rules import PROJECT_ROOT, RuleError, load_rules

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ORIENTATIONS = ("N", "FS")
LEAST = 2
DONE = "bitrue pin access done"
SUMMARY = ("stdCellPinCnt", "stdCellPinNoAp", "stdCellValidViaAp")


class PinAccessError(Exception):
    pass


def placement(cell, width, height, orientation, pin, metal1_pitch, metal2_pitch):
    """A one-row DEF that places the cell on the block's tracks and connects one pin."""
    dbu = 1000
    site = metal2_pitch
    x0, y0 = round(2 * site * dbu), round(height * dbu)
    die_x = x0 * 2 + round(width * dbu)
    die_y = 3 * round(height * dbu)
    row_sites = round(width / site)
    m1, m2 = round(metal1_pitch * dbu), round(metal2_pitch * dbu)
    lines = [
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
        f"UNITS DISTANCE MICRONS {dbu} ;", f"DIEAREA ( 0 0 ) ( {die_x} {die_y} ) ;",
        f"ROW row0 CoreSite {x0} {y0} {orientation} DO {row_sites} BY 1 STEP {m2} 0 ;",
    ]
    for layer in ("Metal1", "Metal2", "Metal3"):
        lines.append(f"TRACKS Y 0 DO {die_y // m1 + 1} STEP {m1} LAYER {layer} ;")
        lines.append(f"TRACKS X 0 DO {die_x // m2 + 1} STEP {m2} LAYER {layer} ;")
    lines += ["COMPONENTS 1 ;", f" - u0 {cell} + PLACED ( {x0} {y0} ) {orientation} ;", "END COMPONENTS",
              "NETS 1 ;", f" - net_{pin} ( u0 {pin} ) ;", "END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def count(lef_path, cell, pin, orientation, folder, pdk_root=None):
    """Valid Via1 access points that OpenROAD finds on one pin of one placed cell."""
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PinAccessError("PDK_ROOT is not set")
    lef_path = Path(lef_path).resolve()
    if not lef_path.is_file():
        raise PinAccessError(f"{lef_path}: no such LEF")
    rules = load_rules(pdk_root)
    try:
        width, height = macro_size(lef_path, cell)
    except LefError as error:
        raise PinAccessError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "place.def").write_text(placement(cell, width, height, orientation, pin,
                                                rules.own("metal1_pitch_y"), rules.own("metal2_pitch_x")))
    (folder / "run.tcl").write_text(
        f"read_lef {Path(pdk_root) / TECH_LEF}\nread_lef {lef_path}\nread_def place.def\n"
        f"pin_access\nputs \"{DONE}\"\nexit\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "openroad.log").write_text(log)
    where = f"{cell} pin {pin} ({orientation}), see {folder / 'openroad.log'}"
    if result.returncode != 0 or DONE not in (line.strip() for line in log.splitlines()):
        raise PinAccessError(f"{where}: openroad did not finish pin access")
    figures = {}
    for name in SUMMARY:
        match = re.search(rf"#{name}\s*=\s*(\d+)", log)
        if not match:
            raise PinAccessError(f"{where}: no #{name} in the output")
        figures[name] = int(match[1])
    if figures["stdCellPinCnt"] != 1:
        raise PinAccessError(f"{where}: openroad looked at {figures['stdCellPinCnt']} pins, not 1")
    return 0 if figures["stdCellPinNoAp"] else figures["stdCellValidViaAp"]


def check_cell(lef_path, cdl_path, cell, folder, least=LEAST, report=print):
    """Access point counts of every signal pin in both row orientations; raises below least."""
    pins = [p for p in read_cell(cdl_path, cell).ports if p not in SUPPLIES]
    counts, short = {}, []
    for pin in pins:
        for orientation in ORIENTATIONS:
            found = count(lef_path, cell, pin, orientation, Path(folder) / f"{pin}_{orientation}")
            counts[pin, orientation] = found
            report(f"{cell}: pin {pin} {orientation}: {found} access points")
            if found < least:
                short.append(f"{pin} {orientation} ({found})")
    if short:
        raise PinAccessError(f"{cell}: fewer than {least} access points on {', '.join(short)}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue pins")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        try:
            check_cell(PROJECT_ROOT / "build" / "lef" / f"{cell}.lef", PROJECT_ROOT / "cells" / f"{cell}.cdl",
                       cell, PROJECT_ROOT / "build" / "pins" / cell)
        except (PinAccessError, NetlistError, RuleError) as error:
            print(f"pins: {cell}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0

