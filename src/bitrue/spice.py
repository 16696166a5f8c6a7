# ngspice runner and measure reader

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_MODELS = f"{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


CORNERS = (Corner("tt", "mos_tt", 1.20, 25.0), Corner("ss", "mos_ss", 1.08, 125.0))


def corner_of(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise BenchError(f"no corner {name}; the corners are {', '.join(c.name for c in CORNERS)}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_MODELS).is_file():
        raise BenchError(f"PDK_ROOT must point at a tree holding {KIT_MODELS}")
    return Path(root)


def corner_header(corner, folder):
    """A corner header like signoff's: the kit's MOS corner and the temperature."""
    path = Path(folder) / f"header_{corner.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner.name}\n.lib {pdk_root() / KIT_MODELS} {corner.section}\n"
                    f".temp {corner.temperature}\n")
    return path


def read_values(text, names):
    """Each named value of an ngspice log, printed exactly once as a finite number."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        results = found.get(name.lower(), [])
        if len(results) != 1:
            raise BenchError(f"measure {name}: found {len(results)} results, need one")
        try:
            value = float(results[0])
        except ValueError:
            raise BenchError(f"measure {name}: can't read {results[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name}: {value!r} is not finite")
        values[name] = value
    return values


def run_ngspice(folder, deck, files=None):
    """Run one deck in its own folder with the kit's .spiceinit and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = pdk_root()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    shutil.copy(root / KIT_SPICEINIT, folder / ".spiceinit")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "bench.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")

    # ngspice goes on after some errors, so an error line voids the run too
    errors = re.findall(r"^\s*error\b.*$", log, re.M | re.I)
    if errors:
        raise BenchError(f"{folder}: ngspice reported {errors[0].strip()!r}")
    return log
