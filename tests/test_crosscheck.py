# Mismatch bench against separately written decks on extracted netlists

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bitrue import spice
from bitrue.timing import delay, mismatch

pytestmark = pytest.mark.extracted

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TOLERANCE = 0.005

# The switching input rises in one deck and falls in another, each from
# its DC operating point. On the extracted bt_nand4_1 and sg13g2_nand4_1, A
# switches with B, C and D high at 5 fF, where the two edges differ by about
# 10 % and 50 %. On bt_nor4_1, B switches with A, C and D low at 10 fF,
# where an edge that followed the other in one run came out 11 % fast. The
# decks are written here line by line with a PWL source and .measure cards,
# and share no code with the bench.
HAND_DECK = """* {cell} input {pin} {edge}, written out card by card
.lib {models} mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vss vss 0 0
{sources}
x1 y a b c d vdd vss {cell}
cl y 0 {load}
.tran 5p 1.7n
.measure tran {name} trig v({pin}) val=0.6 {edge}=1 targ v(y) val=0.6 {output}=1
.control
set num_threads=1
run
.endc
.end
"""

POINTS = [("bt_nand4_1", "bt_nand4_1", "A", 1.2, "5f"), ("sg13g2_nand4_1", "bt_nand4_1", "A", 1.2, "5f"),
          ("bt_nor4_1", "bt_nor4_1", "B", 0, "10f")]


def hand_delays(folder, cell, pin, side, load, netlist):
    root = spice.pdk_root()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / spice.KIT_SPICEINIT, folder / ".spiceinit")
    end_time = f"{0.2 + delay.RAMP * 1e9:.6f}"
    found = {}
    for edge, start, end, name, output in (("rise", 0, 1.2, "tphl", "fall"), ("fall", 1.2, 0, "tplh", "rise")):
        sources = "\n".join(f"v{net} {net} 0 pwl(0 {start} 0.2n {start} {end_time}n {end})" if net == pin.lower()
                            else f"v{net} {net} 0 {side}" for net in "abcd")
        deck = HAND_DECK.format(models=root / spice.KIT_MODELS, netlist=netlist, cell=cell, pin=pin.lower(),
                                edge=edge, sources=sources, load=load, name=name, output=output)
        (folder / f"hand_{edge}.sp").write_text(deck)
        env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", f"hand_{edge}.sp"], cwd=folder, env=env, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        found.update(re.findall(rf"^({name})\s*=\s*(\S+)", result.stdout, re.M))
    assert set(found) == {"tplh", "tphl"}, found
    return float(found["tplh"]), float(found["tphl"])


@pytest.mark.parametrize("cell, function, pin, side, load", POINTS)
def test_bench_matches_hand_decks_on_extracted_cells(tmp_path, cell, function, pin, side, load):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make compare first"
    print(f"crosscheck: separate decks on {netlist.name}, input {pin}, at tt, {load}F")
    rise, fall = hand_delays(tmp_path / "hand", cell, pin, side, load, netlist)
    print(f"crosscheck: separate decks tpLH {rise * 1e12:.2f} ps, tpHL {fall * 1e12:.2f} ps")

    # the edges must differ by more than the tolerance, or a swapped edge would pass
    assert abs(rise - fall) / min(rise, fall) > 4 * TOLERANCE

    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {spice.pdk_root() / spice.KIT_MODELS} mos_tt\n.temp 25\n")
    print(f"crosscheck: mismatch bench on {cell} at the same point")
    farads = float(load[:-1]) * 1e-15
    delays = mismatch.run(cell, netlist, header, 1.2, farads, tmp_path / "bench", function_of=function)
    case = next(d for d in delays if d.case.pin == pin)
    print(f"crosscheck: bench tpLH {case.rise * 1e12:.2f} ps, tpHL {case.fall * 1e12:.2f} ps")
    assert case.rise == pytest.approx(rise, rel=TOLERANCE, abs=0)
    assert case.fall == pytest.approx(fall, rel=TOLERANCE, abs=0)
    assert delay.mismatch(case.rise, case.fall) == pytest.approx(delay.mismatch(rise, fall), abs=0.002)
