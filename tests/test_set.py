# Single-event study tests

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bitrue import catalogue, spice
from bitrue.timing import extracted
from bitrue.single_event import study as set_study
from bitrue.single_event.study import Bisection, Strike, StudyError

CASES = Path(__file__).parent / "cases"
TT = spice.corner_of("tt")

# written out here, apart from the study's own constants
PULSE_RISE = 5e-12
PULSE_FALL = 50e-12
STRIKE_AT = 50e-12


def case_setup(tmp_path, name, function=None, load=0):
    header = spice.corner_header(TT, tmp_path)
    netlist = extracted.read(CASES / f"{name}.spice", name)
    setup = set_study.Setup(name, netlist, (f".include {header}",), TT.vdd, load, TT.name, tmp_path / name, function)
    setup.levels = set_study.levels(setup)
    return setup


def first_bisection(setup, kind, step=set_study.FIRST_STEP, **options):
    capacitance, _ = set_study.screen(setup, "Y", [kind])
    seeds = [(0.0, capacitance * setup.vdd)]
    return set_study.bisect(setup, "Y", kind, [0], seeds, step, setup.folder / f"bisect_{step:g}", **options)[0]


def rc_deviation(t, charge, resistance=10e3, capacitance=10e-15):
    """Fall of an R-C node below VDD under the double-exponential strike, worked out in closed form."""
    tau = resistance * capacitance
    peak = charge / (PULSE_FALL - PULSE_RISE)
    slow = (math.exp(-t / PULSE_FALL) - math.exp(-t / tau)) / (1 / tau - 1 / PULSE_FALL)
    fast = (math.exp(-t / PULSE_RISE) - math.exp(-t / tau)) / (1 / tau - 1 / PULSE_RISE)
    return peak / capacitance * (slow - fast)


def crossing(function, low, high):
    for _ in range(100):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# known answers

def test_pulse_constants_are_the_specified_ones():
    assert (set_study.PULSE_RISE, set_study.PULSE_FALL, set_study.STRIKE_AT) == (PULSE_RISE, PULSE_FALL, STRIKE_AT)


@pytest.mark.parametrize("name, kind", [("set_bare_high", "nmos"), ("set_bare_low", "pmos")])
def test_bare_node_takes_c_times_half_vdd(tmp_path, name, kind):
    print(f"{name}: {kind} strike at tt")
    setup = case_setup(tmp_path, name)
    try:
        result = first_bisection(setup, kind)
    except StudyError as error:
        pytest.fail(f"critical charge of the bare node: {error}")
    assert result.charge is not None, f"critical charge of the bare node: {set_study.NO_UPSET}"
    assert result.charge == pytest.approx(6.0e-15, rel=0.01, abs=0), \
        f"critical charge of the bare node is {result.charge * 1e15:.3f} fC, not 6.0 fC"


def test_bare_node_has_its_capacitance(tmp_path):
    capacitance, screened = set_study.screen(case_setup(tmp_path, "set_bare_high"), "Y", ["nmos"])
    assert capacitance == pytest.approx(10e-15, rel=1e-3, abs=0)
    assert [s for s, _, _ in screened["nmos"]] == [0, 1]
    assert screened["nmos"][0][1] == pytest.approx(0.5, rel=0.01)


def test_rc_node_width_and_charge_by_hand(tmp_path):
    setup = case_setup(tmp_path, "set_rc")
    charge = set_study.REFERENCE_CHARGE
    times = [k * 1e-13 for k in range(1, 20000)]
    peak = max(times, key=lambda t: rc_deviation(t, charge))
    away = crossing(lambda t: rc_deviation(t, charge) - TT.vdd / 2, 0.0, peak)
    back = crossing(lambda t: rc_deviation(t, charge) - TT.vdd / 2, peak, 2e-9)
    print(f"set_rc: width by hand {(back - away) * 1e12:.2f} ps")
    width = set_study.widths(setup, [("Y", "nmos", 0)])[("Y", "nmos")]
    assert width == pytest.approx(back - away, abs=1e-12)

    critical = TT.vdd / 2 / max(rc_deviation(t, 1.0) for t in times)
    assert first_bisection(setup, "nmos").charge == pytest.approx(critical, rel=0.01, abs=0)


def test_widths_say_no_crossing_below_the_critical_charge(tmp_path):
    setup = case_setup(tmp_path, "set_rc")
    assert set_study.widths(setup, [("Y", "nmos", 0)], charge=10e-15) == {("Y", "nmos"): None}


# limits

def test_cap_just_above_and_below(tmp_path):
    setup = case_setup(tmp_path, "set_bare_high")
    below = first_bisection(setup, "nmos", cap=5.9e-15)
    assert below.charge is None and not below.upsets
    above = first_bisection(setup, "nmos", cap=6.1e-15)
    assert above.charge == pytest.approx(6.0e-15, rel=0.01, abs=0)


def test_bracket_that_never_brackets_fails(tmp_path):
    setup = case_setup(tmp_path, "set_bare_high")
    with pytest.raises(StudyError, match="set_bare_high: Y nmos in state 0: the bracket never brackets"):
        set_study.bisect(setup, "Y", "nmos", [0], [(100e-15, 125e-15)], set_study.FIRST_STEP,
                         tmp_path / "never", shrink_limit=2)


def test_seeded_bracket_shrinks_to_a_clean_end(tmp_path):
    setup = case_setup(tmp_path, "set_bare_high")
    result = set_study.bisect(setup, "Y", "nmos", [0], [(8e-15, 10e-15)], set_study.SECOND_STEP, tmp_path / "shrink")[0]
    assert result.low < 6e-15 <= result.high
    assert result.charge == pytest.approx(6.0e-15, rel=0.01, abs=0)


def test_output_level_against_the_function(tmp_path):
    with pytest.raises(StudyError, match=r"set_bare_high: Y at 1\.\d+ V in state A=0, not 0 V"):
        case_setup(tmp_path, "set_bare_high", function=lambda state: False)


def test_ladder_ends_at_the_cap():
    assert set_study.ladder(1e-15, 5e-15) == [1e-15, 2e-15, 4e-15, 5e-15]
    assert set_study.ladder(8e-15, 5e-15) == [5e-15]
    with pytest.raises(StudyError, match="can't grow"):
        set_study.ladder(0.0, 5e-15)


# least, weakest and disagreement

def bisection(state, charge):
    return Bisection(state, charge, 0.0, 0.0, 2e-12, 1)


def test_least_over_states_in_both_orders():
    assert set_study.least_of([bisection(0, 3e-15), bisection(1, 2e-15)]).state == 1
    assert set_study.least_of([bisection(1, 2e-15), bisection(0, 3e-15)]).state == 1
    assert set_study.least_of([bisection(0, None), bisection(1, 9e-15)]).state == 1
    assert set_study.least_of([bisection(1, 9e-15), bisection(0, None)]).state == 1
    assert set_study.least_of([bisection(2, None), bisection(1, None)]).charge is None
    with pytest.raises(StudyError):
        set_study.least_of([])


def test_weakest_over_nodes_and_kinds_in_both_orders():
    first = Strike("Y", "nmos", 1e-15, bisected=[bisection(0, 5e-15)])
    second = Strike("net1", "pmos", 1e-15, bisected=[bisection(1, 4e-15)])
    assert set_study.weakest([first, second]) is second
    assert set_study.weakest([second, first]) is second
    never = Strike("net2", "nmos", 1e-15, bisected=[bisection(0, None)])
    assert set_study.weakest([never, first]) is first
    assert set_study.weakest([first, never]) is first


def test_weakest_states_in_both_orders():
    assert set_study.weakest_states([(0, 0.1, False), (1, 0.3, False), (2, 0.2, False)]) == [1, 2]
    assert set_study.weakest_states([(2, 0.2, False), (1, 0.3, False), (0, 0.1, False)]) == [1, 2]

    # a state that crossed at the screening charge is bisected too
    assert set_study.weakest_states([(0, 0.7, True), (1, 0.8, True), (2, 0.65, True), (3, 0.1, False)]) == [1, 0, 2]


def test_disagreement():
    assert set_study.disagreement(bisection(0, 10e-15), bisection(0, 10.2e-15)) == pytest.approx(0.02)
    assert set_study.disagreement(bisection(0, 10.2e-15), bisection(0, 10e-15)) == pytest.approx(0.2 / 10.2)
    assert set_study.disagreement(bisection(0, None), bisection(0, None)) == 0
    assert math.isinf(set_study.disagreement(bisection(0, None), bisection(0, 1e-15)))
    assert math.isinf(set_study.disagreement(bisection(0, 1e-15), bisection(0, None)))


def record_of(rows):
    return {"cell": "bt_case", "corner": "tt", "rows": rows}


def row(node, kind, least, width=1e-10, second=None):
    disagreement = None if second is None else abs(second - least) / least
    return {"node": node, "kind": kind, "least": least, "state": "A=0", "width": width, "capacitance": 1e-15,
            "second": second, "disagreement": disagreement}


def test_figures_in_both_orders():
    rows = [row("Y", "nmos", 5e-15, 2e-10, 5.01e-15), row("net1", "pmos", 4e-15, 3e-10, 4.1e-15)]
    for ordered in (rows, rows[::-1]):
        found = set_study.figures(record_of(ordered))
        assert found["least"] == 4e-15 and found["weakest"] == "net1 pmos" and found["width"] == 3e-10
        assert found["least_nmos"] == 5e-15 and found["least_pmos"] == 4e-15
        assert found["disagreement"] == pytest.approx(0.025)


def test_bench_figures_name_a_kind_without_upset(capsys):
    set_study.print_bench_figures(record_of([row("Y", "nmos", 5e-15, second=5.05e-15), row("Y", "pmos", None)]))
    out = capsys.readouterr().out
    assert "least_nmos_fc = 5.0000" in out and "pmos strikes: no upset below the cap" in out
    assert "least_fc = 5.0000" in out and "disagreement_pct = 1.0000" in out
    assert "least_pmos_fc" not in out


def test_bench_figures_count_one_sided_upset_as_whole_disagreement(capsys):
    rows = [row("Y", "nmos", 5e-15)]
    rows[0].update(second=None, disagreement=math.inf)
    set_study.print_bench_figures(record_of(rows))
    assert "disagreement_pct = 100" in capsys.readouterr().out


def test_bench_figures_fail_without_any_upset():
    with pytest.raises(StudyError, match="bt_case: no strike upsets Y below the cap"):
        set_study.print_bench_figures(record_of([row("Y", "nmos", None)]))


# broken inputs

def test_missing_netlist_fails_with_the_cell(tmp_path, capsys):
    assert set_study.main(["bt_a21oi_1", "--corner", "tt", "--netlists", str(tmp_path), "--out",
                           str(tmp_path / "out")]) == 1
    assert "bt_a21oi_1: no netlist" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert set_study.main(["nokit_a21oi_1", "--corner", "tt", "--out", str(tmp_path)]) == 1
    assert "nokit_a21oi_1 is no cell of the library" in capsys.readouterr().err


def test_garbled_netlist_fails():
    with pytest.raises(extracted.ExtractedError, match="set_garbled.spice:4: can't read 'L1'"):
        extracted.read(CASES / "set_garbled.spice", "set_garbled")


def test_garbled_ngspice_output_fails_with_the_cell(tmp_path, monkeypatch):
    header = spice.corner_header(TT, tmp_path)
    netlist = extracted.read(CASES / "set_bare_high.spice", "set_bare_high")
    setup = set_study.Setup("set_bare_high", netlist, (f".include {header}",), TT.vdd, 0, "tt", tmp_path)
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck: "level_0_0 = 1.2e+00\nlevel_1_0 = garbage\n")
    with pytest.raises(StudyError, match="set_bare_high levels: measure level_1_0: can't read 'garbage'"):
        set_study.levels(setup)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert set_study.main(["bt_a21oi_1"]) == 1
    assert "bt_a21oi_1: SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_kit_counterpart_takes_the_library_load():
    assert set_study.function_for("sg13g2_nand4_1") == (catalogue.entry("bt_nand4_1").function, 10e-15)
    with pytest.raises(LookupError):
        set_study.function_for("sg13g2_o22ai_1")


# separately written decks on an extracted central cell

SEPARATE_DECK = """* separate strike check on bt_nand4_1
.include {header}
.include {netlist}
vdd vdd 0 1.2
va a 0 {a}
vb b 0 {b}
vc c 0 {c}
vd d 0 {d}
x1 y a b c d vdd 0 bt_nand4_1
cl y 0 10f
istrike y 0 exp(0 {amplitude} 50p 5p 50p 50p)
.tran 0.5p 2n
{measures}
.end
"""


def separate_run(folder, charge, state, measures):
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(TT, folder)
    levels = {pin: 1.2 if value else 0 for pin, value in state.items()}
    deck = SEPARATE_DECK.format(header=header, netlist=set_study.EXTRACTED / "bt_nand4_1.spice",
                                amplitude=charge / 45e-12, measures=measures, **{k.lower(): v for k, v in levels.items()})
    (folder / "check.sp").write_text(deck)
    (folder / ".spiceinit").write_text((spice.pdk_root() / spice.KIT_SPICEINIT).read_text())
    env = dict(os.environ, PDK=spice.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def nand4_output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("set_nand4")
    header = spice.corner_header(TT, folder)
    setup = set_study.setup_of("bt_nand4_1", set_study.EXTRACTED / "bt_nand4_1.spice", [f".include {header}"],
                               TT.vdd, "tt", folder)
    with ThreadPoolExecutor(2) as pool:
        strikes = set_study.study(setup, pool, second="none", only=["Y"])
    strike = next(s for s in strikes if s.kind == "nmos")
    state = set_study.input_states(setup.netlist.inputs)[strike.least.state]
    print(f"bt_nand4_1: Y nmos {strike.least.charge * 1e15:.3f} fC at {state}, width {strike.width * 1e12:.1f} ps")
    return strike, state


@pytest.mark.extracted
def test_critical_charge_against_a_separate_deck(nand4_output, tmp_path):
    strike, state = nand4_output
    measure = ".meas tran ymin min v(y) from=50p to=2n"
    for factor, upsets in ((0.98, False), (1.02, True)):
        log = separate_run(tmp_path / f"at_{factor}", factor * strike.least.charge, state, measure)
        least = spice.read_values(log, ["ymin"])["ymin"]
        print(f"bt_nand4_1: at {factor:.2f} times the critical charge Y falls to {least:.3f} V")
        assert (least < 0.6) == upsets


@pytest.mark.extracted
def test_width_against_a_separate_deck(nand4_output, tmp_path):
    strike, state = nand4_output
    measure = ".meas tran width trig v(y) val=0.6 fall=1 targ v(y) val=0.6 rise=1"
    log = separate_run(tmp_path / "width", set_study.REFERENCE_CHARGE, state, measure)
    width = spice.read_values(log, ["width"])["width"]
    print(f"bt_nand4_1: width {width * 1e12:.2f} ps in the separate deck, {strike.width * 1e12:.2f} ps in the study")
    assert strike.width == pytest.approx(width, abs=2e-12)


def test_still_moving_away_just_past_the_slack():
    slack = set_study.SETTLED_SLACK * 1.2
    assert set_study.settled(1.2, 1.0, 1.0 - slack + 1e-6, 1.2)
    assert not set_study.settled(1.2, 1.0, 1.0 - slack - 1e-6, 1.2)
    assert set_study.settled(0.0, 0.2, 0.2 + slack - 1e-6, 1.2)
    assert not set_study.settled(0.0, 0.2, 0.2 + slack + 1e-6, 1.2)


def test_runs_grow_with_the_stages_between_node_and_y():
    print("study: stage depth of the three-inverter chain")
    chain = extracted.read(CASES / "wiring_chain.spice", "wiring_chain")
    assert {node: set_study.stage_depth(chain, node) for node in ("Y", "z", "xa")} == {"Y": 1, "z": 2, "xa": 3}
    assert set_study.run_length(chain, "xa") == pytest.approx(set_study.RUN_LENGTH + 2 * set_study.STAGE_LENGTH)
    assert set_study.run_length(chain, "Y") == pytest.approx(set_study.RUN_LENGTH)


def test_stage_depth_fails_off_the_stages():
    print("study: stage depth of a gate-only net and of a stage that drives nothing")
    dangling = extracted.parse("""* an inverter whose output drives nothing, beside the output inverter
.subckt dangling Y A VDD VSS
X0 xa A VSS VSS sg13_lv_nmos w=0.46u l=0.13u
X1 xa A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos w=0.46u l=0.13u
X3 Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
.ends dangling
""", "dangling")
    with pytest.raises(StudyError, match="dangling: A is on no diffusion"):
        set_study.stage_depth(dangling, "A")
    with pytest.raises(StudyError, match="dangling: no path of stages from xa to Y"):
        set_study.stage_depth(dangling, "xa")
