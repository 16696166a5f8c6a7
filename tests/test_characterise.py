# Characteriser tests

from pathlib import Path

import pytest

from bitrue import spice
from bitrue.spice import BenchError
from bitrue.timing import characterise, delay, libdiff, mismatch
from bitrue.timing.characterise import Point
from bitrue.timing.delay import Case

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
CELL = "bt_a21oi_1"
TT = spice.CORNERS[0]
B1_CASE = Case("B1", (("A1", True), ("A2", False)), True)


POINT = Point(0.1e-9, 10e-15)
WHOLE = characterise.EDGE_START + POINT.window


def raw_point(**changes):
    raw = {"delay_a": 50e-12, "delay_b": 60e-12, "slew_a": 40e-12, "slew_b": 45e-12, "charge_a": -1e-15,
           "charge_b": -20e-15, "level_a": 0.0, "level_b": 1.2, "input_a": -4e-15, "input_b": 4e-15,
           "end_a": WHOLE, "end_b": WHOLE}
    raw.update(changes)
    return raw


def measure_lines(tags, skip=(), twice=()):
    lines = []
    for tag in tags:
        for figure, value in raw_point().items():
            name = f"{figure}_{tag}"
            if name in skip:
                continue
            lines.append(f"{name}            =  {value:e} targ=  1e-09 trig=  2e-10")
            if name in twice:
                lines.append(f"{name}            =  {value:e}")
    return "\n".join(lines) + "\n"


def test_reader_takes_every_figure_of_every_point():
    print("characterise: reader on two points")
    points = characterise.read_points(measure_lines(["p0_0", "ref"]), CELL, "B1", ["p0_0", "ref"])
    assert points["ref"]["charge_b"] == pytest.approx(-20e-15, rel=1e-9, abs=0)
    assert set(points["p0_0"]) == set(characterise.FIGURES)


def test_reader_fails_on_a_failed_measure():
    print("characterise: reader with slew_b of p0_0 missing")
    with pytest.raises(BenchError, match="bt_a21oi_1 arc B1: measure slew_b_p0_0: found 0 results"):
        characterise.read_points(measure_lines(["p0_0"], skip={"slew_b_p0_0"}), CELL, "B1", ["p0_0"])


def test_reader_fails_on_a_duplicated_measure():
    print("characterise: reader with delay_a of ref twice")
    with pytest.raises(BenchError, match="bt_a21oi_1 arc B1: measure delay_a_ref: found 2 results"):
        characterise.read_points(measure_lines(["ref"], twice={"delay_a_ref"}), CELL, "B1", ["ref"])


def test_reader_fails_on_a_missing_point():
    print("characterise: reader with point p0_1 missing")
    with pytest.raises(BenchError, match="p0_1: found 0 results"):
        characterise.read_points(measure_lines(["p0_0"]), CELL, "B1", ["p0_0", "p0_1"])


def test_reader_fails_on_a_garbled_value():
    print("characterise: reader with a garbled value")
    text = measure_lines(["ref"]).replace("delay_a_ref            =  5.000000e-11", "delay_a_ref = 5.0e-1x")
    with pytest.raises(BenchError, match="delay_a_ref: can.t read"):
        characterise.read_points(text, CELL, "B1", ["ref"])


def test_point_gives_figures_by_output_edge():
    print("characterise: an inverting arc puts the first run on the falling output")
    figures = characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(), 1.2)
    assert figures["delay_fall"] == 50e-12 and figures["delay_rise"] == 60e-12
    assert figures["slew_fall"] == 40e-12 and figures["slew_rise"] == 45e-12
    # 20 fC at 1.2 V is 24 fJ, of which the 10 fF load takes 14.4 fJ
    assert figures["energy_rise"] == pytest.approx(24e-15 - 14.4e-15, rel=1e-9, abs=0)
    assert figures["energy_fall"] == pytest.approx(1.2e-15, rel=1e-9, abs=0)
    assert figures["input_rise"] == pytest.approx(4e-15 / 1.2, rel=1e-9, abs=0)
    assert figures["input_fall"] == pytest.approx(4e-15 / 1.2, rel=1e-9, abs=0)
    assert figures["length_fall"] == pytest.approx(POINT.window, rel=1e-9, abs=0)


def test_run_lengths_go_by_output_edge():
    print("characterise: the first run ends at 0.5 ns and the second at 0.3 ns; the falling output has the first")
    raw = raw_point(end_a=0.5e-9, end_b=0.3e-9, level_a=0.1, level_b=1.1)
    figures = characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw, 1.2)
    assert figures["length_fall"] == pytest.approx(0.5e-9 - characterise.EDGE_START, rel=1e-9, abs=0)
    assert figures["length_rise"] == pytest.approx(0.3e-9 - characterise.EDGE_START, rel=1e-9, abs=0)


def test_rise_takes_the_load_charge_up_to_the_level_reached():
    print("characterise: a rise that ends 1 % short of the rail leaves the load's missing charge in the energy")
    figures = characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_b=1.188), 1.2)
    # 24 fJ from the supply, less 10 fF x 1.2 V x 1.188 V
    assert figures["energy_rise"] == pytest.approx(24e-15 - 14.256e-15, rel=1e-9, abs=0), \
        "rise energy of a run that ends short of the rail"


def test_whole_run_settles_within_two_percent():
    print("characterise: a whole run 1.9 % short of the rail passes, 2.1 % fails")
    characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_b=1.2 - 0.019 * 1.2), 1.2)
    with pytest.raises(BenchError, match="not settled"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_b=1.2 - 0.021 * 1.2), 1.2)
    with pytest.raises(BenchError, match="not settled"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_a=0.021 * 1.2), 1.2)


def test_early_run_has_passed_the_stop_level():
    print("characterise: a run ended at 0.3 ns 9.9 % short of the rail passes, 10.1 % fails")
    early = {"end_b": 0.3e-9, "end_a": 0.3e-9}
    characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_b=1.2 - 0.099 * 1.2, **early), 1.2)
    with pytest.raises(BenchError, match="ends the rise at 1.079 V, not settled"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_b=1.2 - 0.101 * 1.2, **early), 1.2)
    with pytest.raises(BenchError, match="ends the fall at 0.1212 V, not settled"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(level_a=0.101 * 1.2, **early), 1.2)


def test_run_must_outlast_the_input_edge_and_not_its_window():
    print("characterise: a run that ends before the input ramp or after its window fails")
    ramp_end = characterise.EDGE_START + POINT.ramp
    with pytest.raises(BenchError, match="the run of the fall ends at"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(end_a=ramp_end - 1.01 * POINT.step), 1.2)
    with pytest.raises(BenchError, match="the run of the rise ends at"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(end_b=WHOLE + 2.01 * POINT.step), 1.2)


def test_point_fails_on_a_delay_that_is_no_delay():
    print("characterise: a negative delay and a slew past the end of its run fail")
    with pytest.raises(BenchError, match="delay of the fall"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(delay_a=-1e-12), 1.2)
    with pytest.raises(BenchError, match="slew of the rise"):
        characterise.point_figures(CELL, "B1", B1_CASE, POINT, raw_point(slew_b=POINT.window * 1.01), 1.2)


def test_leakage_comes_off_in_the_state_after_the_edge():
    print("characterise: leakage of A1=1 A2=0 B1=0 off the rise over 0.3 ns, of A1=1 A2=0 B1=1 off the fall over "
          "0.5 ns")
    states = characterise.input_states(["A1", "A2", "B1"])
    record = {"cell": CELL, "slews": [0.1e-9], "loads": [10e-15],
              "leakage": [{"state": {p: int(v) for p, v in s.items()},
                           "power": 1e-9 * (1 + 4 * s["A1"] + 2 * s["A2"] + s["B1"])} for s in states],
              "arcs": [{"pin": "B1", "side": {"A1": 1, "A2": 0}, "inverting": True,
                        "tables": {"energy_rise": [[10e-15]], "energy_fall": [[2e-15]],
                                   "length_rise": [[0.3e-9]], "length_fall": [[0.5e-9]]},
                        "reference": {"energy_rise": 10e-15, "energy_fall": 2e-15, "length_rise": 0.4e-9,
                                      "length_fall": 0.6e-9}}]}
    characterise.take_leakage(record)
    arc = record["arcs"][0]
    rise, fall = arc["tables"]["energy_rise"][0][0], arc["tables"]["energy_fall"][0][0]
    assert rise == pytest.approx(10e-15 - 5e-9 * 0.3e-9, rel=1e-9, abs=0)
    assert fall == pytest.approx(2e-15 - 6e-9 * 0.5e-9, rel=1e-9, abs=0)
    assert arc["reference"]["energy_rise"] == pytest.approx(10e-15 - 5e-9 * 0.4e-9, rel=1e-9, abs=0)
    assert arc["reference"]["energy_fall"] == pytest.approx(2e-15 - 6e-9 * 0.6e-9, rel=1e-9, abs=0)


def test_missing_netlist_fails_with_the_cell(tmp_path):
    print("characterise: no extracted netlist")
    with pytest.raises(BenchError, match="bt_a21oi_1: no extracted netlist"):
        characterise.characterise([CELL], [TT], 1, extracted=tmp_path, root=tmp_path / "run")


def test_netlist_with_other_ports_fails(tmp_path):
    print("characterise: netlist without B1")
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} Y A1 A2 VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="bt_a21oi_1: .* has ports"):
        mismatch.cell_ports(CELL, netlist)


@pytest.mark.parametrize("case, message", [("mismatch_broken.spice", "models don't exist"),
                                           ("mismatch_stuck.spice", "output never moves")])
def test_failed_simulation_fails_with_the_cell(tmp_path, case, message):
    print(f"characterise: one arc on a netlist whose {message}")
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text((CASES / case).read_text())
    ports = mismatch.cell_ports(CELL, netlist)
    header = spice.corner_header(TT, tmp_path)
    with pytest.raises(BenchError, match="bt_a21oi_1 arc B1_A1=1_A2=0: "):
        characterise.characterise_arc(CELL, ports, B1_CASE, TT, header, netlist, [0.1e-9], [10e-15],
                                      tmp_path / "run")


def test_arc_deck_drives_side_pins_and_names_points():
    print("characterise: deck of B1 with A1=1 A2=0 and of A1 with A2=1 B1=0")
    points = {"p0_0": Point(0.0186e-9, 1e-15), "ref": Point(0.1e-9, 10e-15)}
    cases = [B1_CASE, Case("A1", (("A2", True), ("B1", False)), True)]
    deck = characterise.arc_deck(CELL, ["Y", "A1", "A2", "B1", "VDD", "VSS"], cases, TT, [], points)
    assert deck.startswith("* bt_a21oi_1 arcs at tt\n")
    first, second = deck.split("echo arc A1_A2=1_B1=0\n")
    assert "alter @v_a1[pulse] = [ 1.2 1.2 0 1e-10 1e-10 1 2 ]\n" in first
    assert "alter @v_a2[pulse] = [ 0 0 0 1e-10 1e-10 1 2 ]\n" in first
    assert "alter @v_a2[pulse] = [ 1.2 1.2 0 1e-10 1e-10 1 2 ]\n" in second
    assert "alter @v_b1[pulse] = [ 0 0 0 1e-10 1e-10 1 2 ]\n" in second
    assert "meas tran delay_a_a0_ref trig v(in_b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in first
    assert "meas tran delay_a_a1_ref trig v(in_a1) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in second
    assert deck.count("tran ") >= 8 and "set num_threads=1" in deck

    # the falling output of the first run may end once the input is over, Y is below 0.12 V and the supply is quiet
    ramp_end = characterise.EDGE_START + points["p0_0"].ramp
    assert (f"stop when time gt {ramp_end:.6e} when v(y) lt 0.12 when i(vdd) lt 1e-06 when i(vdd) gt -1e-06"
            in deck)
    assert f"stop when time gt {ramp_end:.6e} when v(y) gt 1.08 when v(own) lt 1e-06 when v(own) gt -1e-06" in deck
    assert "bown own 0 v = -i(vdd) - i(vload)" in deck and "vload y load 0" in deck


def test_leakage_deck_visits_every_state():
    print("characterise: leakage deck of bt_a21oi_1")
    states = characterise.input_states(["A1", "A2", "B1"])
    deck = characterise.leakage_deck(CELL, ["Y", "A1", "A2", "B1", "VDD", "VSS"], TT, [], states)
    assert deck.count("\nop\n") == 8
    assert "print supply_7 output_7" in deck


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="no corner nokit"):
        spice.corner_of("nokit")


def within(kind, before, after):
    return libdiff.Difference(kind, "", before, after).within()


@pytest.mark.extracted
def test_early_end_gives_the_figures_of_the_whole_window(tmp_path, monkeypatch):
    print("characterise: B1 of the extracted bt_a21oi_1 at tt on a 3 by 3 grid, ended early and run whole")
    netlist = EXTRACTED / f"{CELL}.spice"
    ports = mismatch.cell_ports(CELL, netlist)
    header = spice.corner_header(TT, tmp_path)
    slews, loads = [0.0186e-9, 0.6408e-9, 2.5074e-9], [1e-15, 64.8e-15, 300e-15]
    early = characterise.characterise_arc(CELL, ports, B1_CASE, TT, header, netlist, slews, loads, tmp_path / "early")

    # no current is below zero, so every run lasts its whole window
    monkeypatch.setattr(characterise, "QUIET_CURRENT", 0.0)
    whole = characterise.characterise_arc(CELL, ports, B1_CASE, TT, header, netlist, slews, loads, tmp_path / "whole")
    shortened = 0
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            point = Point(slew, load)
            for edge in ("rise", "fall"):
                at = f"{edge} at {slew * 1e9:g} ns, {load * 1e15:g} fF"
                assert whole["tables"][f"length_{edge}"][i][j] > point.window - point.step, at
                shortened += early["tables"][f"length_{edge}"][i][j] < 0.9 * point.window
                for figure, kind in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"),
                                     ("energy", f"{edge}_power")):
                    before = whole["tables"][f"{figure}_{edge}"][i][j]
                    after = early["tables"][f"{figure}_{edge}"][i][j]
                    print(f"  {figure} of the {at}: {before:.4e} whole, {after:.4e} early")
                    assert within(kind, before, after), f"{figure} of the {at}"
    print(f"  {shortened} of 18 runs ended before 90 % of their window")
    assert shortened >= 9
