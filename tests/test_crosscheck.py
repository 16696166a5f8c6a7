# Mismatch bench against a hand-built deck on an extracted netlist

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bitrue import delay, mismatch

pytestmark = pytest.mark.extracted

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LOAD = 5e-15
TOLERANCE = 0.005

# A rises and falls with B, C and D high, at tt and 5 fF, where the two
# edges of the extracted bt_nand4_1 differ by about 10 % and those of the
# kit's sg13g2_nand4_1 by about 50 %. The deck is written here line by line
# with a PULSE source and .measure cards, and shares no code with the bench.
HAND_DECK = """* {cell} input A, written by hand
.lib {models} mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vss vss 0 0
va a 0 pulse(0 1.2 0.2n {ramp}n {ramp}n {width}n 10n)
vb b 0 1.2
vc c 0 1.2
vd d 0 1.2
x1 y a b c d vdd vss {cell}
cl y 0 5f
.tran 5p 3n
.measure tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.measure tran tplh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.control
set num_threads=1
run
.endc
.end
"""


def hand_delays(folder, cell, netlist):
    root = delay.pdk_root()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / delay.KIT_SPICEINIT, folder / ".spiceinit")
    ramp = delay.RAMP * 1e9
    deck = HAND_DECK.format(models=root / delay.KIT_MODELS, netlist=netlist, cell=cell, ramp=f"{ramp:.6f}",
                            width=f"{1.5 - ramp:.6f}")
    (folder / "hand.sp").write_text(deck)
    env = dict(os.environ, PDK=delay.KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(tplh|tphl)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(found) == {"tplh", "tphl"}, result.stdout
    return float(found["tplh"]), float(found["tphl"])


@pytest.mark.parametrize("cell", ["bt_nand4_1", "sg13g2_nand4_1"])
def test_bench_matches_hand_deck_on_extracted_nand4(tmp_path, cell):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make compare first"
    print(f"crosscheck: hand-built deck on {netlist.name} at tt, 5 fF")
    rise, fall = hand_delays(tmp_path / "hand", cell, netlist)
    print(f"crosscheck: hand tpLH {rise * 1e12:.2f} ps, tpHL {fall * 1e12:.2f} ps")

    # the edges must differ by more than the tolerance, or a swapped edge would pass
    assert abs(rise - fall) / min(rise, fall) > 4 * TOLERANCE

    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {delay.pdk_root() / delay.KIT_MODELS} mos_tt\n.temp 25\n")
    print(f"crosscheck: mismatch bench on {cell} at the same point")
    delays = mismatch.run(cell, netlist, header, 1.2, LOAD, tmp_path / "bench", function_of="bt_nand4_1")
    case = next(d for d in delays if d.case.pin == "A")
    print(f"crosscheck: bench tpLH {case.rise * 1e12:.2f} ps, tpHL {case.fall * 1e12:.2f} ps")
    assert case.rise == pytest.approx(rise, rel=TOLERANCE, abs=0)
    assert case.fall == pytest.approx(fall, rel=TOLERANCE, abs=0)
    assert delay.mismatch(case.rise, case.fall) == pytest.approx(delay.mismatch(rise, fall), abs=0.002)
