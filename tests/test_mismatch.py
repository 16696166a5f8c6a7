# Mismatch bench tests

import re
from pathlib import Path

import pytest

from bitrue import spice
from bitrue.timing import delay, mismatch

CASES = Path(__file__).parent / "cases"
CELL = "bt_a21oi_1"
NETLIST = CASES / "mismatch_a21oi.spice"

# cases of bt_a21oi_1 in the bench's order
ORDER = ["A1 with A2=1 B1=0", "A2 with A1=1 B1=0", "B1 with A1=0 A2=0", "B1 with A1=0 A2=1",
         "B1 with A1=1 A2=0"]


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {spice.pdk_root() / spice.KIT_MODELS} mos_tt\n.temp 25\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_CLOAD", raising=False)
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def fake_ngspice(monkeypatch, lines):
    def run(folder, deck, files=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "bench.sp").write_text(deck)
        return "\n".join(lines) + "\n"
    monkeypatch.setattr(delay, "run_ngspice", run)


def delay_lines(pairs):
    lines = []
    for k, (rise, fall) in enumerate(pairs):
        lines += [f"drise_{k}             =  {rise:e} targ=  1e-09 trig=  2e-10",
                  f"dfall_{k}             =  {fall:e} targ=  2e-09 trig=  1.7e-09"]
    return lines


def test_bench_prints_worst_and_spread_of_the_netlist(signoff_env, capsys):
    print("mismatch: bt_a21oi_1 test netlist at tt, reference load")
    assert mismatch.main([CELL]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert set(found) == {"worst_pct", "spread_pct", "slowest_ps"}
    delays = mismatch.run(CELL, NETLIST, signoff_env / "header.spice", 1.2, 10e-15, signoff_env / "again")
    assert found["worst_pct"] == pytest.approx(delay.worst_mismatch(delays).value * 100, abs=1e-3)
    assert found["spread_pct"] == pytest.approx(delay.spread(delays) * 100, abs=1e-3)
    deck = (signoff_env / "run" / "bench.sp").read_text()
    assert deck.count("e-14") >= 5 and "c_0 y_0 0 1.0000e-14" in deck


def test_bench_takes_the_load_from_signoff(signoff_env, monkeypatch, capsys):
    print("mismatch: SIGNOFF_CLOAD=5f")
    monkeypatch.setenv("SIGNOFF_CLOAD", "5f")
    assert mismatch.main([CELL]) == 0
    deck = (signoff_env / "run" / "bench.sp").read_text()
    assert "c_0 y_0 0 5.0000e-15" in deck
    assert "load 5 fF" in capsys.readouterr().out


def test_missing_netlist_fails_with_the_cell_name(signoff_env, monkeypatch, capsys):
    print("mismatch: netlist that does not exist")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_env / "none.spice"))
    assert mismatch.main([CELL]) == 1
    assert re.search(r"mismatch bench bt_a21oi_1: no netlist .*none\.spice", capsys.readouterr().err)


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_unset_variable_fails(signoff_env, monkeypatch, capsys, name):
    print(f"mismatch: {name} unset")
    monkeypatch.delenv(name)
    assert mismatch.main([CELL]) == 1
    assert f"mismatch bench bt_a21oi_1: {name} is not set" in capsys.readouterr().err


def test_netlist_of_another_cell_fails(signoff_env, capsys):
    print("mismatch: bt_nand4_1 asked of the bt_a21oi_1 netlist")
    assert mismatch.main(["bt_nand4_1"]) == 1
    assert "found 0 .subckt bt_nand4_1 lines" in capsys.readouterr().err


def test_ngspice_error_fails_with_the_cell_name(signoff_env, monkeypatch, capsys):
    print("mismatch: netlist with an unknown device model")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mismatch_broken.spice"))
    assert mismatch.main([CELL]) == 1
    assert re.search(r"mismatch bench bt_a21oi_1: .*ngspice", capsys.readouterr().err)


def test_failed_measure_fails_with_the_cell_name(signoff_env, monkeypatch, capsys):
    print("mismatch: output held at VDD")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mismatch_stuck.spice"))
    assert mismatch.main([CELL]) == 1
    err = capsys.readouterr().err
    assert "mismatch bench bt_a21oi_1:" in err and "measure" in err


def test_missing_measure_fails(signoff_env, monkeypatch, capsys):
    print("mismatch: one measure line left out")
    fake_ngspice(monkeypatch, delay_lines([(100e-12, 100e-12)] * 5)[:-1])
    assert mismatch.main([CELL]) == 1
    assert "mismatch bench bt_a21oi_1:" in capsys.readouterr().err


def test_duplicated_measure_fails(signoff_env, monkeypatch, capsys):
    print("mismatch: one measure printed twice")
    lines = delay_lines([(100e-12, 100e-12)] * 5)
    fake_ngspice(monkeypatch, lines + [lines[2]])
    assert mismatch.main([CELL]) == 1
    assert re.search(r"mismatch bench bt_a21oi_1: .*found 2 results", capsys.readouterr().err)


def test_garbled_measure_fails(signoff_env, monkeypatch, capsys):
    print("mismatch: a measure that reads 'failed'")
    lines = delay_lines([(100e-12, 100e-12)] * 5)
    lines[3] = "dfall_1 = failed"
    fake_ngspice(monkeypatch, lines)
    assert mismatch.main([CELL]) == 1
    assert "mismatch bench bt_a21oi_1:" in capsys.readouterr().err


@pytest.mark.parametrize("worst_at", [0, 4])
def test_worst_is_picked_in_either_order(signoff_env, monkeypatch, capsys, worst_at):
    # one case at 20 % and one at 5 %, in either place
    print(f"mismatch: worst case at position {worst_at}")
    pairs = [(100e-12, 100e-12)] * 5
    pairs[worst_at] = (110e-12, 90e-12)
    pairs[4 - worst_at] = (102.5e-12, 97.5e-12)
    fake_ngspice(monkeypatch, delay_lines(pairs))
    assert mismatch.main([CELL]) == 0
    out = capsys.readouterr().out
    assert figures(out)["worst_pct"] == pytest.approx(20.0, abs=1e-6)
    assert f"worst at {ORDER[worst_at]}" in out


@pytest.mark.parametrize("slow_pin", ["A1", "B1"])
def test_spread_is_picked_in_either_order(signoff_env, monkeypatch, capsys, slow_pin):
    # A1 and A2 at 100 ps, B1's slowest side state at 130 ps on the fall, or A1 at 130 ps
    print(f"mismatch: slowest input {slow_pin}")
    pairs = [(100e-12, 100e-12)] * 5
    if slow_pin == "A1":
        pairs[0] = (100e-12, 130e-12)
    else:
        pairs[3] = (100e-12, 130e-12)
    fake_ngspice(monkeypatch, delay_lines(pairs))
    assert mismatch.main([CELL]) == 0
    expected = 30 / (330 / 3) * 100
    assert figures(capsys.readouterr().out)["spread_pct"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("rise, fall, over", [(105.0005e-12, 94.9995e-12, True),
                                               (104.9995e-12, 95.0005e-12, False)])
def test_figure_just_past_the_limit_prints_past_it(signoff_env, monkeypatch, capsys, rise, fall, over):
    # 10.001 % and 9.999 %: the printed figure keeps enough digits for signoff's max of 10
    print(f"mismatch: rise {rise * 1e12} ps fall {fall * 1e12} ps")
    fake_ngspice(monkeypatch, delay_lines([(rise, fall)] + [(100e-12, 100e-12)] * 4))
    assert mismatch.main([CELL]) == 0
    worst = figures(capsys.readouterr().out)["worst_pct"]
    assert (worst > 10) is over
    assert delay.within_limit(worst / 100) is not over


@pytest.mark.parametrize("text", ["", "five", "5q", "-5f", "5 f f", "nan", "1e400f", "5", "0.09f", "10.1p"])
def test_garbled_load_fails(signoff_env, monkeypatch, capsys, text):
    print(f"mismatch: SIGNOFF_CLOAD={text!r}")
    monkeypatch.setenv("SIGNOFF_CLOAD", text)
    assert mismatch.main([CELL]) == 1
    assert re.search(r"mismatch bench bt_a21oi_1: .*load", capsys.readouterr().err)


@pytest.mark.parametrize("text, value", [("5f", 5e-15), ("20F", 20e-15), ("0.1f", 0.1e-15), ("10p", 10e-12),
                                         ("1e-14", 1e-14), ("0.02p", 20e-15)])
def test_load_values(text, value):
    print(f"mismatch: load {text}")
    assert mismatch.load_value(text) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["1.2x", "", "0.4", "2.1"])
def test_garbled_supply_fails(signoff_env, monkeypatch, capsys, text):
    print(f"mismatch: SIGNOFF_VDD={text!r}")
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert mismatch.main([CELL]) == 1
    assert "mismatch bench bt_a21oi_1:" in capsys.readouterr().err


def test_unknown_cell_fails(signoff_env, capsys):
    print("mismatch: cell nokit_inv_1")
    assert mismatch.main(["nokit_inv_1"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err
