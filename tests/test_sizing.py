# Sizing bench tests

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bitrue import netlist, sizing
from bitrue.sizing import BenchError, Case, Delay

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "sizing_inv.cdl"
TT = sizing.CORNERS[0]
GRID_STEP = 0.02

DC_DECK = """* inverter output current over input and output voltage
.lib cornerMOSlv.lib mos_tt
.temp 25
XN y a 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
XP y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
vdd vdd 0 {vdd}
vin a 0 0
vout y 0 0
.control
set num_threads=1
dc vout 0 {vdd} {step} vin 0 {vdd} {step}
wrdata table.txt i(vout) v(a)
.endc
.end
"""


def inverter(v):
    return not v["A"]


def delay(pin, rise, fall, side=()):
    return Delay(Case(pin, side, True), rise, fall)


def current_table(folder, wn, wp):
    folder.mkdir(parents=True, exist_ok=True)
    root = sizing.pdk_root()
    shutil.copy(root / sizing.KIT_SPICEINIT, folder / ".spiceinit")
    (folder / "dc.sp").write_text(DC_DECK.format(wn=wn, wp=wp, vdd=TT.vdd, step=GRID_STEP))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, env=env, check=True, capture_output=True)
    size = round(TT.vdd / GRID_STEP) + 1
    table = [[None] * size for _ in range(size)]
    for line in (folder / "table.txt").read_text().splitlines():
        vout, current, _, vin = (float(word) for word in line.split())
        table[round(vin / GRID_STEP)][round(vout / GRID_STEP)] = current
    assert all(value is not None for row in table for value in row), "DC table has holes"
    return table


def cell_current(table, vin, vout):
    last = len(table) - 1 - 1e-9
    x = min(max(vin / GRID_STEP, 0), last)
    y = min(max(vout / GRID_STEP, 0), last)
    i, j = int(x), int(y)
    fx, fy = x - i, y - j
    return (table[i][j] * (1 - fx) * (1 - fy) + table[i + 1][j] * fx * (1 - fy)
            + table[i][j + 1] * (1 - fx) * fy + table[i + 1][j + 1] * fx * fy)


def quasi_static_delay(table, output_rises, load, step=0.05e-12):
    vdd, ramp = TT.vdd, sizing.RAMP
    vout, t = (0.0 if output_rises else vdd), 0.0
    while t < 2e-9:
        progress = min(t / ramp, 1.0)
        vin = vdd * (1 - progress if output_rises else progress)
        vout += cell_current(table, vin, vout) / load * step
        t += step
        if (vout >= vdd / 2) if output_rises else (vout <= vdd / 2):
            return t - ramp / 2
    raise AssertionError("the quasi-static output never crossed half supply")


def test_inverter_delay_matches_quasi_static_integration(tmp_path):
    # The hand calculation integrates C dV/dt = I(Vin(t), Vout) for the load
    # alone, with I read from a separate DC sweep of the same two devices and
    # Vin the bench's 0.1 ns (20-80 %) ramp, and measures 50 % to 50 %. It
    # leaves out the cell's own junction and Miller capacitance, so the bench
    # should be slower by a few percent, never by 20 %. With wn=0.50 and
    # wp=0.32 the rise is about 1.8 times the fall, so a swapped edge, a
    # factor of 2 or a wrong load unit falls outside the band.
    cell = netlist.read_cell(INVERTER)
    wn, wp = cell.of_kind("nmos")[0].w, cell.of_kind("pmos")[0].w
    print(f"sizing_inv: transient bench at tt, load {sizing.LOAD * 1e15:.0f} fF")
    measured = sizing.simulate(cell, TT, tmp_path / "bench", function=inverter)
    assert len(measured) == 1
    print(f"sizing_inv: DC current table wn={wn} wp={wp}")
    table = current_table(tmp_path / "dc", wn, wp)
    expected_rise = quasi_static_delay(table, True, sizing.LOAD)
    expected_fall = quasi_static_delay(table, False, sizing.LOAD)
    rise, fall = measured[0].rise, measured[0].fall
    print(f"sizing_inv: tpLH bench {rise * 1e12:.1f} ps, hand {expected_rise * 1e12:.1f} ps; "
          f"tpHL bench {fall * 1e12:.1f} ps, hand {expected_fall * 1e12:.1f} ps")
    assert expected_rise > 1.5 * expected_fall
    assert 1.0 <= rise / expected_rise <= 1.2
    assert 1.0 <= fall / expected_fall <= 1.2


def test_mismatch_is_symmetric_and_relative():
    print("mismatch arithmetic")
    assert sizing.mismatch(100e-12, 80e-12) == pytest.approx(20 / 90)
    assert sizing.mismatch(80e-12, 100e-12) == pytest.approx(20 / 90)
    assert sizing.mismatch(50e-12, 50e-12) == 0


def test_worst_mismatch_picks_largest_in_either_order():
    print("worst mismatch over cases")
    small = delay("A", 100e-12, 95e-12)
    large = delay("B", 80e-12, 120e-12)
    for order in ([small, large], [large, small]):
        worst = sizing.worst_mismatch(order)
        assert worst.delay is large
        assert worst.value == pytest.approx(40 / 100)


def test_spread_takes_worst_side_state_and_worst_edge():
    print("per-input spread")
    a_fast = delay("A", 100e-12, 100e-12, (("B", False),))
    a_slow = delay("A", 130e-12, 100e-12, (("B", True),))
    b = delay("B", 100e-12, 110e-12)
    rise = (130 - 100) / 115
    fall = (110 - 100) / 105
    for order in ([a_fast, a_slow, b], [b, a_slow, a_fast]):
        assert sizing.spread(order) == pytest.approx(max(rise, fall))
    swapped = [delay(d.case.pin, d.fall, d.rise, d.case.side) for d in (a_fast, a_slow, b)]
    assert sizing.spread(swapped) == pytest.approx(max(rise, fall))


def test_limit_just_past_fails():
    print("mismatch limit edges")
    assert sizing.within_limit(0.0999)
    assert sizing.within_limit(0.10)
    assert not sizing.within_limit(0.1001)


def test_side_states_of_a21oi():
    print("side states of bt_a21oi_1")
    cases = sizing.cases_of(("A1", "A2", "B1"), sizing.a21oi)
    found = {(c.pin, c.side_text()) for c in cases}
    assert found == {("A1", "A2=1 B1=0"), ("A2", "A1=1 B1=0"),
                     ("B1", "A1=0 A2=0"), ("B1", "A1=0 A2=1"), ("B1", "A1=1 A2=0")}
    assert all(c.inverting for c in cases)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, None])
def test_bad_delay_raises(value):
    print(f"delay {value!r}")
    with pytest.raises(BenchError):
        sizing.mismatch(100e-12, value)
    with pytest.raises(BenchError):
        sizing.spread([delay("A", 100e-12, 100e-12), delay("B", value, 100e-12)])


def test_measures_are_read():
    text = "drise_0             =  1.267082e-10 targ=  2.4e-09 trig=  2.2e-09\n" \
           "dfall_0             =  1.087774e-10 targ=  3.9e-10 trig=  2.8e-10\n"
    values = sizing.read_measures(text, ["drise_0", "dfall_0"])
    assert values == {"drise_0": 1.267082e-10, "dfall_0": 1.087774e-10}


@pytest.mark.parametrize("text", [
    "",
    "dfall_0 = 1.0e-10\n",
    "drise_0 = 1.0e-10\ndfall_0 = garbled\n",
    "drise_0 = 1.0e-10\ndfall_0 = 0.000000e+00\n",
    "drise_0 = 1.0e-10\ndfall_0 = -3.0e-11\n",
    "drise_0 = 1.0e-10\n meas tran dfall_0 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n",
    "drise_0 = 1.0e-10\ndfall_0 = 1.0e-10\ndfall_0 = 2.0e-10\n",
])
def test_garbled_measures_raise(text):
    print(f"garbled output {text[:40]!r}")
    with pytest.raises(BenchError):
        sizing.read_measures(text, ["drise_0", "dfall_0"])


def test_failed_ngspice_measure_raises(tmp_path):
    # a 1 uF load never lets the output cross half supply, so every meas fails
    print("sizing_inv: run with a load the output can't swing")
    cell = netlist.read_cell(INVERTER)
    with pytest.raises(BenchError, match="measure"):
        sizing.simulate(cell, TT, tmp_path / "stuck", load=1e-6, function=inverter)


def test_geometry_limits():
    print("finger width limits")
    topology = sizing.TOPOLOGIES["bt_nand4_1"]
    fingers = {"n": 2, "p": 1}
    good = netlist.parse(sizing.cdl_text("bt_nand4_1", topology, 0.32, 0.50, fingers))["bt_nand4_1"]
    assert sizing.check_geometry(good) == (0.32, 0.50)
    for wn, wp in ((0.33, 0.50), (0.31, 0.50), (0.50, 0.31)):
        wide = netlist.parse(sizing.cdl_text("bt_nand4_1", topology, wn, wp, fingers))["bt_nand4_1"]
        with pytest.raises(BenchError):
            sizing.check_geometry(wide)


def test_listed_miss_passes_and_unlisted_miss_fails():
    print("sizing: verdict on listed and unlisted misses")
    from bitrue.sizing import miss_verdict
    names = ["bt_a21oi_1", "bt_o21ai_1"]
    assert miss_verdict(["bt_o21ai_1 ss"], names, ["bt_o21ai_1"])[0] == 0
    assert miss_verdict(["bt_o21ai_1 ss"], names, [])[0] == 2
    assert miss_verdict(["bt_a21oi_1 tt", "bt_o21ai_1 ss"], names, ["bt_o21ai_1"])[0] == 2
    assert miss_verdict(["bt_o21ai_1 ss", "bt_a21oi_1 tt"], names, ["bt_o21ai_1"])[0] == 2
    code, lines = miss_verdict([], names, ["bt_o21ai_1"])
    assert code == 2 and "take it off the list" in lines[0]
    assert miss_verdict([], names, [])[0] == 0
