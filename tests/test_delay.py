# Delay bench tests

import math
from pathlib import Path

import pytest

from bitrue import catalogue, netlist, spice
from bitrue.spice import BenchError
from bitrue.timing import delay, sizing
from bitrue.timing.delay import Case, Delay

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "sizing_inv.cdl"
TT = spice.CORNERS[0]


def inverter(v):
    return not v["A"]


def delay_of(pin, rise, fall, side=()):
    return Delay(Case(pin, side, True), rise, fall)


def test_mismatch_is_symmetric_and_relative():
    print("mismatch arithmetic")
    assert delay.mismatch(100e-12, 80e-12) == pytest.approx(20 / 90)
    assert delay.mismatch(80e-12, 100e-12) == pytest.approx(20 / 90)
    assert delay.mismatch(50e-12, 50e-12) == 0


def test_worst_mismatch_picks_largest_in_either_order():
    print("worst mismatch over cases")
    small = delay_of("A", 100e-12, 95e-12)
    large = delay_of("B", 80e-12, 120e-12)
    for order in ([small, large], [large, small]):
        worst = delay.worst_mismatch(order)
        assert worst.delay is large
        assert worst.value == pytest.approx(40 / 100)


def test_spread_takes_worst_side_state_and_worst_edge():
    print("per-input spread")
    a_fast = delay_of("A", 100e-12, 100e-12, (("B", False),))
    a_slow = delay_of("A", 130e-12, 100e-12, (("B", True),))
    b = delay_of("B", 100e-12, 110e-12)
    rise = (130 - 100) / 115
    fall = (110 - 100) / 105
    for order in ([a_fast, a_slow, b], [b, a_slow, a_fast]):
        assert delay.spread(order) == pytest.approx(max(rise, fall))
    swapped = [delay_of(d.case.pin, d.fall, d.rise, d.case.side) for d in (a_fast, a_slow, b)]
    assert delay.spread(swapped) == pytest.approx(max(rise, fall))


def test_limit_just_past_fails():
    print("mismatch limit edges")
    assert delay.within_limit(0.0999)
    assert delay.within_limit(0.10)
    assert not delay.within_limit(0.1001)


def test_side_states_of_a21oi():
    print("side states of bt_a21oi_1")
    cases = delay.cases_of(("A1", "A2", "B1"), catalogue.a21oi)
    found = {(c.pin, c.side_text()) for c in cases}
    assert found == {("A1", "A2=1 B1=0"), ("A2", "A1=1 B1=0"),
                     ("B1", "A1=0 A2=0"), ("B1", "A1=0 A2=1"), ("B1", "A1=1 A2=0")}
    assert all(c.inverting for c in cases)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, None])
def test_bad_delay_raises(value):
    print(f"delay {value!r}")
    with pytest.raises(BenchError):
        delay.mismatch(100e-12, value)
    with pytest.raises(BenchError):
        delay.spread([delay_of("A", 100e-12, 100e-12), delay_of("B", value, 100e-12)])


def test_measures_are_read():
    text = "drise_0             =  1.267082e-10 targ=  2.4e-09 trig=  2.2e-09\n" \
           "dfall_0             =  1.087774e-10 targ=  3.9e-10 trig=  2.8e-10\n"
    values = delay.read_measures(text, ["drise_0", "dfall_0"])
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
        delay.read_measures(text, ["drise_0", "dfall_0"])


def test_failed_ngspice_measure_raises(tmp_path):
    # a 1 uF load never lets the output cross half supply, so every meas fails
    print("sizing_inv: run with a load the output can't swing")
    cell = netlist.read_cell(INVERTER)
    with pytest.raises(BenchError, match="measure"):
        sizing.simulate(cell, TT, tmp_path / "stuck", [1e-6], function=inverter)


def test_ngspice_error_line_voids_the_run(tmp_path):
    print("delay: deck that names a missing subcircuit")
    deck = "* broken deck\nv1 a 0 1\nx1 a 0 nosuch\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice"):
        spice.run_ngspice(tmp_path / "broken", deck)


def test_deck_has_one_instance_a_case_and_load():
    print("delay: deck for two loads of an inverter")
    cases = delay.cases_of(["A"], inverter)
    text = delay.deck_text("t", "inv", ["Y", "A", "VDD", "VSS"], cases, 1.2, [".include x"], [5e-15, 20e-15])
    assert text.splitlines()[0] == "* t"
    assert "c_0 y_0 0 5.0000e-15" in text and "c_1 y_1 0 2.0000e-14" in text
    assert "meas tran dfall_0 trig v(in_0_a) val=0.6 rise=1 targ v(y_0) val=0.6 fall=1" in text
    assert "meas tran drise_1 trig v(in_1_a) val=0.6 fall=1 targ v(y_1) val=0.6 rise=1" in text

    # each edge has its own run from the DC operating point
    runs = text.split("\ntran ")
    assert len(runs) == 3
    assert "dfall_0" in runs[1] and "drise_0" not in runs[1]
    assert "alter @v_0_a[pulse] = [ 1.2 0 " in runs[1] and "drise_0" in runs[2]
    assert "v_0_a in_0_a 0 pulse(0 1.2 2.0000e-10 " in runs[0]
    with pytest.raises(BenchError, match="lack Y"):
        delay.deck_text("t", "inv", ["Z", "A", "VDD", "VSS"], cases, 1.2, [], [5e-15])
