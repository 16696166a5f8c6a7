# Sizing bench tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bitrue import catalogue, netlist, spice
from bitrue.rules import wiring_budget
from bitrue.spice import BenchError
from bitrue.timing import delay, sizing

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "sizing_inv.cdl"
TT = spice.CORNERS[0]
LOAD = 10e-15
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


def current_table(folder, wn, wp):
    folder.mkdir(parents=True, exist_ok=True)
    root = spice.pdk_root()
    shutil.copy(root / spice.KIT_SPICEINIT, folder / ".spiceinit")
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
    vdd, ramp = TT.vdd, delay.RAMP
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
    print(f"sizing_inv: transient bench at tt, load {LOAD * 1e15:.0f} fF")
    measured = sizing.simulate(cell, TT, tmp_path / "bench", [LOAD], function=inverter)[LOAD]
    assert len(measured) == 1
    print(f"sizing_inv: DC current table wn={wn} wp={wp}")
    table = current_table(tmp_path / "dc", wn, wp)
    expected_rise = quasi_static_delay(table, True, LOAD)
    expected_fall = quasi_static_delay(table, False, LOAD)
    rise, fall = measured[0].rise, measured[0].fall
    print(f"sizing_inv: tpLH bench {rise * 1e12:.1f} ps, hand {expected_rise * 1e12:.1f} ps; "
          f"tpHL bench {fall * 1e12:.1f} ps, hand {expected_fall * 1e12:.1f} ps")
    assert expected_rise > 1.5 * expected_fall
    assert 1.0 <= rise / expected_rise <= 1.2
    assert 1.0 <= fall / expected_fall <= 1.2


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
    from bitrue.timing.sizing import miss_verdict
    names = ["bt_a21oi_1", "bt_o21ai_1"]
    assert miss_verdict(["bt_o21ai_1 ss"], names, ["bt_o21ai_1"])[0] == 0
    assert miss_verdict(["bt_o21ai_1 ss"], names, [])[0] == 2
    assert miss_verdict(["bt_a21oi_1 tt", "bt_o21ai_1 ss"], names, ["bt_o21ai_1"])[0] == 2
    assert miss_verdict(["bt_o21ai_1 ss", "bt_a21oi_1 tt"], names, ["bt_o21ai_1"])[0] == 2
    code, lines = miss_verdict([], names, ["bt_o21ai_1"])
    assert code == 2 and "take it off the list" in lines[0]
    assert miss_verdict([], names, [])[0] == 0


def test_sizing_loads_are_half_once_and_twice_the_reference():
    print("sizing: loads of a drive 1 and a drive 2 cell")
    assert sizing.loads_of("bt_a21oi_1") == pytest.approx([5e-15, 10e-15, 20e-15], rel=1e-9, abs=0)
    assert sizing.loads_of("bt_nor3_2") == pytest.approx([10e-15, 20e-15, 40e-15], rel=1e-9, abs=0)


def test_worst_over_loads_picks_the_worst_load_in_either_order():
    print("sizing: worst mismatch over loads")
    calm = [delay.Delay(delay.Case("A", (), True), 100e-12, 98e-12)]
    rough = [delay.Delay(delay.Case("A", (), True), 100e-12, 80e-12)]
    for per_load in ({5e-15: calm, 20e-15: rough}, {20e-15: rough, 5e-15: calm}):
        worst, load = sizing.worst_over_loads(per_load)
        assert load == 20e-15
        assert worst.value == pytest.approx(20 / 90)


def test_function_of_kit_counterpart_and_unknown_cell():
    print("sizing: logic function lookup")
    kit = sizing.kit_cell("sg13g2_nand4_1")
    assert sizing.function_of(kit)({"A": True, "B": True, "C": True, "D": True}) is False
    other = netlist.parse(INVERTER.read_text(), "sizing_inv.cdl")["sizing_inv"]
    with pytest.raises(BenchError, match="sizing_inv: no logic function known"):
        sizing.function_of(other)


def test_staged_o21ai_topology_has_the_function_and_three_stages_on_every_input():
    print("sizing: staged bt_o21ai_1")
    topology = sizing.TOPOLOGIES["bt_o21ai_1"]
    text = sizing.cdl_text("bt_o21ai_1", topology, 0.46, 0.36, {g: 1 for g in topology.groups})
    cell = netlist.parse(text)["bt_o21ai_1"]
    drivers = {}
    for t in cell.transistors:
        for net in (t.drain, t.source):
            drivers.setdefault(net, set()).add(t.gate)

    # count the gates from each input to Y through the stages
    def depth(net):
        if net in ("A1", "A2", "B1"):
            return {net: {0}}
        found = {}
        for gate in drivers[net]:
            for pin, counts in depth(gate).items():
                found.setdefault(pin, set()).update(c + 1 for c in counts)
        return found
    assert depth("Y") == {"A1": {3}, "A2": {3}, "B1": {3}}


def bench_capacitors(monkeypatch, tmp_path, name, function):
    decks = []

    def keep(title, name, ports, function, vdd, preamble, folder, loads, files, ramp):
        decks.append(files["cell.spice"])
        return {}
    monkeypatch.setattr(sizing.delay, "measure", keep)
    cell = netlist.read_cell(CASES / f"{name}.cdl")
    sizing.simulate(cell, TT, tmp_path, [LOAD], function=function, wiring=wiring_budget())
    return [line.split() for line in decks[0].splitlines() if line.lower().startswith("c")]


def test_staged_bench_holds_the_budget_on_each_inner_stage_net(monkeypatch, tmp_path):
    print("sizing: bench deck of model_a22oi_staged with the wiring budget")
    found = bench_capacitors(monkeypatch, tmp_path, "model_a22oi_staged", catalogue.a22oi)
    assert sorted(words[1] for words in found) == ["xa", "xb", "z"]
    for words in found:
        assert words[2] == "VSS"
        assert float(words[3]) == pytest.approx(wiring_budget())


def test_one_stage_bench_holds_no_wiring(monkeypatch, tmp_path):
    print("sizing: bench deck of model_a21oi with the wiring budget")
    assert bench_capacitors(monkeypatch, tmp_path, "model_a21oi", catalogue.a21oi) == []


def stacks_from_output(cell, kind):
    """Every series path of one device kind from Y to its rail, as lists of devices."""
    rail = "VSS" if kind == "nmos" else "VDD"
    devices = cell.of_kind(kind)
    paths = []
    for first in (t for t in devices if "Y" in (t.drain, t.source)):
        path, net = [first], first.source if first.drain == "Y" else first.drain
        while net != rail:
            following = [t for t in devices if net in (t.drain, t.source) and t not in path]
            assert len(following) == 1, f"{cell.name}: {net} joins {len(following)} further devices"
            path.append(following[0])
            net = following[0].source if following[0].drain == net else following[0].drain
        paths.append(path)
    return paths


NEW_FORMS = {
    "bt_nand4_1_taper": {"n_a": 1, "n_b": 2, "n_c": 3, "n_d": 4, "p": 1},
    "bt_nor4_1_taper": {"p_d": 3, "p_c": 4, "p_b": 4, "p_a": 5, "n": 1},
    "bt_nand4_1_pair": {"n": 1, "p": 1},
    "bt_nor4_1_cyclic": {"p": 1, "n": 1},
    "bt_nor4_1_pair4": {"p": 1, "n": 1},
    "bt_a21oi_1_pair": {"n_a": 1, "n_b": 1, "p_a": 5, "p_b": 2},
}


@pytest.mark.parametrize("name", NEW_FORMS)
def test_tapered_and_balanced_forms_read_back(name):
    print(f"sizing: {name} through the CDL reader")
    topology = sizing.TOPOLOGIES[name]
    cell = netlist.parse(sizing.cdl_text(topology.cell, topology, 0.40, 0.42, NEW_FORMS[name]))[topology.cell]
    assert cell.ports == ["Y", *topology.pins, "VDD", "VSS"]
    assert sizing.check_geometry(cell) == (0.40, 0.42)


@pytest.mark.parametrize("name, kind, form, orders", [
    ("bt_nand4_1_pair", "nmos", "reversed pair", ["A B C D", "D C B A"]),
    ("bt_nor4_1_cyclic", "pmos", "cyclic", ["A B C D", "B C D A", "C D A B", "D A B C"]),
    ("bt_nor4_1_pair4", "pmos", None, ["A B C D", "A B C D", "D C B A", "D C B A"]),
    ("bt_a21oi_1_pair", "nmos", "reversed pair", ["A1 A2", "A2 A1"]),
])
def test_balanced_chains_have_the_stated_gate_orders(name, kind, form, orders):
    # the cyclic check puts every input at every place once
    print(f"sizing: {name} {kind} chains from Y")
    topology = sizing.TOPOLOGIES[name]
    cell = netlist.parse(sizing.cdl_text(topology.cell, topology, 0.40, 0.42, NEW_FORMS[name]))[topology.cell]
    found = netlist.chain_orders(cell, kind)
    assert [" ".join(order) for order in found] == sorted(orders)
    if form:
        netlist.check_balanced(found, form)


@pytest.mark.parametrize("name, kind", [("bt_nand4_1_taper", "nmos"), ("bt_nor4_1_taper", "pmos")])
def test_taper_groups_run_from_output_to_rail(name, kind):
    print(f"sizing: {name} taper order and finger counts")
    topology = sizing.TOPOLOGIES[name]
    cell = netlist.parse(sizing.cdl_text(topology.cell, topology, 0.40, 0.42, NEW_FORMS[name]))[topology.cell]
    [path] = stacks_from_output(cell, kind)
    groups = {device: group for device, *_, group in topology.devices}
    assert [groups[t.name] for t in path] == list(topology.taper)
    counts = [t.m for t in path]
    assert counts == sorted(counts)


def test_taper_filter_keeps_rising_counts_within_the_row_limit():
    print("sizing: bt_nand4_1_taper candidate filter")
    topology = sizing.TOPOLOGIES["bt_nand4_1_taper"]
    assert sizing.allowed(topology, {"n_a": 1, "n_b": 2, "n_c": 3, "n_d": 4, "p": 2})
    assert sizing.allowed(topology, {"n_a": 2, "n_b": 2, "n_c": 2, "n_d": 2, "p": 1})
    assert not sizing.allowed(topology, {"n_a": 2, "n_b": 1, "n_c": 3, "n_d": 4, "p": 1})
    assert not sizing.allowed(topology, {"n_a": 2, "n_b": 3, "n_c": 3, "n_d": 3, "p": 1})
    assert sizing.allowed(sizing.TOPOLOGIES["bt_nand4_1"], {"n": 5, "p": 1})
