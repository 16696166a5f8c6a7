# Liberty figures against separately written decks on an extracted netlist

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bitrue import spice
from bitrue.timing import delay, liberty, mismatch

pytestmark = pytest.mark.extracted

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "bt_a21oi_1.spice"
LIBRARY = ROOT / "build" / "lib" / "bitrue_typ_1p20V_25C.lib"
CELL = "bt_a21oi_1"

# B1 with A1=1 and A2=0 is the arc whose two edges differ most at tt, so a
# swapped edge can't pass. Every deck below is written here card by card
# and shares no code with the characteriser.
PREAMBLE = """* {title}, written out card by card
.lib {models} mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vss vss 0 0
va1 a1 0 {a1}
va2 a2 0 {a2}
x1 y a1 a2 b1 vdd vss bt_a21oi_1
"""

TRANSIENT = """vb1 b1 0 pulse(0 1.2 0.2n {ramp}n {ramp}n {width}n 20n)
cl y 0 {load}p
.tran 1p {stop}n
.measure tran tphl trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.measure tran tplh trig v(b1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.measure tran tf trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.measure tran tr trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.measure tran qrise integ i(vdd) from={edge}n to={until}n
.measure tran yend find v(y) at={until}n
.control
set num_threads=1
run
.endc
.end
"""

CHARGE = """ib1 0 b1 pwl(0 0 0.2n 0 0.201n {current}u)
rb1 b1 0 1g
cl y 0 10f
.tran 0.5p 2n
.measure tran tfull when v(b1)=1.2 rise=1
.control
set num_threads=1
run
.endc
.end
"""

OPERATING_POINT = """vb1 b1 0 {b1}
.control
set num_threads=1
op
print i(vdd) i(va1) i(va2) i(vb1)
.endc
.end
"""


def run_deck(folder, text):
    root = spice.pdk_root()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / spice.KIT_SPICEINIT, folder / ".spiceinit")
    (folder / "hand.sp").write_text(text)
    env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I), result.stdout
    return result.stdout


def values(text, names):
    found = {name.lower(): float(value) for name, value in re.findall(r"^\s*([\w()#]+)\s*=\s*(\S+)", text, re.M)}
    missing = [name for name in names if name not in found]
    assert not missing, f"no {missing} in\n{text}"
    return [found[name] for name in names]


def preamble(title, a1, a2):
    return PREAMBLE.format(title=title, models=spice.pdk_root() / spice.KIT_MODELS, netlist=NETLIST, a1=a1, a2=a2)


@pytest.fixture(scope="module")
def cell():
    for path in (NETLIST, LIBRARY):
        assert path.is_file(), f"{path} is missing; run make library first"
    return liberty.read_library(LIBRARY).get_group("cell", CELL)


def timing_of(cell, pin, when):
    for timing in cell.get_group("pin", "Y").get_groups("timing"):
        if liberty.text(timing.get("related_pin")) == pin and \
                (liberty.text(timing.get("when")) if timing.get("when") is not None else None) == when:
            return timing
    raise AssertionError(f"no arc {pin} when {when}")


def grid_value(group, name, i, j):
    return float(group.get_group(name).get_array("values")[i][j])


def transient(folder, slew, load, run=7.8):
    """Delays, slews, and the supply charge and output level of the output rise over run ns from its input edge."""
    ramp = slew / 0.6
    deck = preamble(f"{CELL} B1 at {slew} ns and {load} pF", 1.2, 0) + TRANSIENT.format(
        ramp=f"{ramp:.6f}", width=f"{4 - ramp:.6f}", load=load, edge=4.2, until=f"{4.2 + run:.6f}", stop=12)
    return values(run_deck(folder, deck), ["tphl", "tplh", "tf", "tr", "qrise", "yend"])


def run_length(i, j):
    """How long the characteriser ran the output rise of B1 with A1=1 A2=0 at one grid point, from its record."""
    record = json.loads((ROOT / "build" / "characterise" / "tt" / f"{CELL}.json").read_text())
    arc = next(a for a in record["arcs"] if a["pin"] == "B1" and a["side"] == {"A1": 1, "A2": 0})
    return arc["tables"]["length_rise"][i][j]


def test_delay_and_slew_at_one_grid_point(cell, tmp_path):
    timing = timing_of(cell, "B1", "A1&!A2")
    print("liberty crosscheck: B1 with A1=1 A2=0 at 0.174 ns and 39 fF")
    fall, rise, fall_slew, rise_slew, _, _ = transient(tmp_path, 0.174, 0.039)
    table = {name: grid_value(timing, name, 2, 2) * 1e-9
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    print(f"liberty crosscheck: separate deck {rise * 1e12:.1f}/{fall * 1e12:.1f} ps, slews "
          f"{rise_slew * 1e12:.1f}/{fall_slew * 1e12:.1f} ps; table {table}")
    assert abs(rise - fall) / min(rise, fall) > 0.04
    assert abs(rise_slew - fall_slew) / min(rise_slew, fall_slew) > 0.04
    for name, second in (("cell_rise", rise), ("cell_fall", fall), ("rise_transition", rise_slew),
                         ("fall_transition", fall_slew)):
        assert table[name] == pytest.approx(second, rel=0.01, abs=0.5e-12), name


def test_rise_energy_against_the_load_and_a_second_run(cell, tmp_path):
    power = next(group for group in cell.get_group("pin", "Y").get_groups("internal_power")
                 if liberty.text(group.get("related_pin")) == "B1" and liberty.text(group.get("when")) == "A1&!A2")
    for j, load in ((1, 0.0234), (3, 0.0648)):
        # the same span as the characteriser's run, which ends once the cell is quiet
        length = run_length(1, j)
        print(f"liberty crosscheck: supply energy of the output rise at 0.0966 ns and {load} pF over "
              f"{length * 1e9:.3f} ns")
        _, _, _, _, charge, level = transient(tmp_path / f"load{j}", 0.0966, load, run=length * 1e9)
        supplied = -1.2 * charge
        load_energy = load * 1e-12 * 1.2 * level
        internal = grid_value(power, "rise_power", 1, j) * 1e-12
        print(f"liberty crosscheck: supply {supplied * 1e15:.2f} fJ, load {load_energy * 1e15:.2f} fJ, "
              f"table {internal * 1e15:.2f} fJ")
        assert supplied - load_energy == pytest.approx(internal, rel=0.05, abs=0.3e-15)


def test_pin_capacitance_against_a_current_drive(cell, tmp_path):
    # slow enough that the output has switched before B1 reaches the rail,
    # so the charge through the gate to drain capacitance is counted
    current = 10.0
    print(f"liberty crosscheck: B1 charged by {current} uA with A1=1 A2=0 and 10 fF on Y")
    deck = preamble(f"{CELL} B1 charged by a current", 1.2, 0) + CHARGE.format(current=current)
    full, = values(run_deck(tmp_path, deck), ["tfull"])
    driven = current * 1e-6 * (full - 0.2e-9) / 1.2
    table = float(liberty.text(cell.get_group("pin", "B1").get("rise_capacitance"))) * 1e-12
    print(f"liberty crosscheck: current drive {driven * 1e15:.3f} fF, table {table * 1e15:.3f} fF")
    assert table == pytest.approx(driven, rel=0.1, abs=0)


def test_leakage_against_an_operating_point(cell, tmp_path):
    tables = {liberty.text(group.get("when")): float(group.get("value")) * 1e-12
              for group in cell.get_groups("leakage_power")}
    print("liberty crosscheck: operating point with A1=1 A2=1 B1=0")
    deck = preamble(f"{CELL} leakage", 1.2, 1.2) + OPERATING_POINT.format(b1=0)
    supply, a1, a2, _ = values(run_deck(tmp_path, deck), ["i(vdd)", "i(va1)", "i(va2)", "i(vb1)"])
    power = -1.2 * (supply + a1 + a2)
    print(f"liberty crosscheck: operating point {power * 1e12:.2f} pW, table {tables['A1&A2&!B1'] * 1e12:.2f} pW")
    assert tables["A1&A2&!B1"] == pytest.approx(power, rel=0.01, abs=0)
    assert abs(tables["A1&A2&B1"] - power) > 0.1 * power


def test_mismatch_bench_against_the_tables_at_the_reference_point(cell, tmp_path):
    header = spice.corner_header(spice.CORNERS[0], tmp_path)
    print("liberty crosscheck: mismatch bench on bt_a21oi_1 at tt and 10 fF")
    delays = mismatch.run(CELL, NETLIST, header, 1.2, 10e-15, tmp_path / "bench")
    for d in delays:
        when = liberty.when_text(dict((pin, int(value)) for pin, value in d.case.side))
        arcs = [timing_of(cell, d.case.pin, when)] if d.case.pin == "B1" else [timing_of(cell, d.case.pin, None)]
        rise, fall = (liberty.table_value(arcs[0], name, 0.1, 0.01) * 1e-9 for name in ("cell_rise", "cell_fall"))
        print(f"liberty crosscheck: {d.case.pin} with {d.case.side_text()}: bench {d.rise * 1e12:.1f}/"
              f"{d.fall * 1e12:.1f} ps, tables {rise * 1e12:.1f}/{fall * 1e12:.1f} ps")
        assert rise == pytest.approx(d.rise, rel=0.03, abs=0)
        assert fall == pytest.approx(d.fall, rel=0.03, abs=0)

    # the tables of the widest case, swapped, must fall outside the tolerance
    widest = max(delays, key=lambda d: delay.mismatch(d.rise, d.fall))
    when = liberty.when_text(dict((pin, int(value)) for pin, value in widest.case.side))
    arc = timing_of(cell, widest.case.pin, when if widest.case.pin == "B1" else None)
    rise, fall = (liberty.table_value(arc, name, 0.1, 0.01) * 1e-9 for name in ("cell_rise", "cell_fall"))
    print(f"liberty crosscheck: widest case {widest.case.pin} with {widest.case.side_text()}, "
          f"tables swapped {fall * 1e12:.1f}/{rise * 1e12:.1f} ps")
    assert fall != pytest.approx(widest.rise, rel=0.03, abs=0)
    assert rise != pytest.approx(widest.fall, rel=0.03, abs=0)
