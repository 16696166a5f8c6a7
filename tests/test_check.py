# Checker and hardening deck tests

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from bitrue.hardening import check, deck
from layout_cases import draw_case

CASES = {
    "clean": {},
    "ring_295": {"ring": 295},
    "step_485": {"strip_steps": (485,)},
    "step_480": {"strip_steps": (480,)},
    "gap_1995": {"gap": 1995},
    "open_ring": {"open_ring": True},
    "floating_ring": {"floating": True},
    "legs_left_narrower": {"legs": (290, 295)},
    "legs_right_narrower": {"legs": (295, 290)},
    "gaps_left_closer": {"pmos_gaps": (2050, 2100)},
    "gaps_right_closer": {"pmos_gaps": (2100, 2050)},
    "steps_wider_second": {"strip_steps": (460, 470)},
    "steps_wider_first": {"strip_steps": (470, 460)},
    "activ_0205": {"extra": [("Activ", 2300, 980, 2400, 1095)]},
    "poly_0065": {"extra": [("GatPoly", 2300, 1100, 2400, 1235)]},
    "psd_0025": {"extra": [("pSD", 515, 2600, 600, 2700)]},
    "nwell_0235": {"extra": [("NWell", 1000, 1835, 1200, 1900)]},
    "junction_limits": {"extra": [("Activ", 2300, 980, 2400, 1090), ("GatPoly", 2500, 1100, 2600, 1230),
                                  ("pSD", 520, 2600, 600, 2700)]},
}


@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """Every case drawn once and judged by the checker and by the deck."""
    folder = tmp_path_factory.mktemp("cases")
    layers, limits = check.kit_layers(), check.load_limits()
    paths = {}
    for name, options in CASES.items():
        print(f"hardening: {name}: drawing")
        paths[name] = draw_case(folder / f"{name}.gds", **options)

    # run the deck on every core, one KLayout process a case
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        decks = {name: pool.submit(deck.run, path, folder / "deck") for name, path in paths.items()}
        results = {}
        for name, path in paths.items():
            print(f"hardening: {name}: checker and deck")
            results[name] = (check.check(path, limits, layers), decks[name].result())
    return results


def rules_of(result):
    return sorted({item.rule for item in result.violations})


@pytest.mark.parametrize("name, rules", [
    ("clean", []),
    ("ring_295", ["ring_width"]),
    ("step_485", ["guard_contact_pitch"]),
    ("step_480", []),
    ("gap_1995", ["np_spacing"]),
    ("open_ring", ["ring_closure"]),
    ("floating_ring", ["ring_connection"]),
])
def test_each_limit_and_broken_ring(judged, name, rules):
    checker, drc = judged[name]
    print(f"hardening: {name}: checker {rules_of(checker)}, deck {rules_of(drc)}")
    assert rules_of(checker) == rules
    assert rules_of(drc) == rules


@pytest.mark.parametrize("name, rule, value", [
    ("activ_0205", "junction_activ", "0.205 um"),
    ("poly_0065", "junction_poly", "0.065 um"),
    ("psd_0025", "junction_psd", "0.025 um"),
    ("nwell_0235", "junction_nwell", "0.235 um"),
])
def test_deck_junction_spacing_just_past_each_limit(judged, name, rule, value):
    _, drc = judged[name]
    print(f"hardening: {name}: deck {[str(f) for f in drc.violations]}")
    assert [(f.rule, f.value) for f in drc.violations] == [(rule, value)]


def test_deck_junction_spacing_at_each_limit(judged):
    _, drc = judged["junction_limits"]
    print(f"hardening: junction_limits: deck {[str(f) for f in drc.violations]}")
    assert drc.violations == []


def test_values_just_past_each_limit(judged):
    print("hardening: measured values of the cases just past each limit")
    for name, rule, value in (("ring_295", "ring_width", "0.295 um"), ("step_485", "guard_contact_pitch", "0.485 um"),
                              ("gap_1995", "np_spacing", "1.995 um")):
        checker, drc = judged[name]
        assert all(v.value.startswith(value) for v in checker.violations if v.rule == rule), name
        assert all(f.value == value for f in drc.violations if f.rule == rule), name
    assert judged["step_485"][0].violations[0].x == pytest.approx(0.9325, abs=0.001)


def test_least_ring_width_in_both_orders(judged):
    print("hardening: ring legs of 0.290 and 0.295 um in both orders")
    for name, narrow_x in (("legs_left_narrower", 0.685), ("legs_right_narrower", 3.155)):
        checker, drc = judged[name]
        for figures in (checker.figures, drc.figures):
            assert figures["ring_width_least_um"]["ptap"] == 0.29
        narrowest = [v for v in checker.violations if v.value.startswith("0.290")]
        assert [round(v.x, 3) for v in narrowest] == [narrow_x]
        assert [round(f.x, 3) for f in drc.violations if f.value == "0.290 um"] == [narrow_x]


def test_least_np_spacing_in_both_orders(judged):
    print("hardening: PMOS diffusions 2.05 and 2.10 um from the NMOS row in both orders")
    for name in ("gaps_left_closer", "gaps_right_closer"):
        checker, drc = judged[name]
        assert checker.figures["np_least_um"] == 2.05
        assert drc.figures["np_least_um"] == 2.05


def test_widest_guard_contact_step_in_both_orders(judged):
    print("hardening: strip steps of 0.46 and 0.47 um in both orders")
    for name in ("steps_wider_second", "steps_wider_first"):
        checker, drc = judged[name]
        assert checker.figures["guard_widest_step_um"]["ptap_strip"] == 0.47
        assert drc.figures["guard_widest_step_um"]["ptap_strip"] == 0.47


def test_template_finds_an_off_phase_tap_contact_and_a_low_nwell(tmp_path):
    print("hardening: template of a case with a tap contact off the site phase and NWell below the kit's")
    import klayout.db as db
    path = draw_case(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.shapes(layout.layer(6, 0)).insert(db.Box(2080 + 240, -80, 2240 + 240, 80))
    cell.shapes(layout.layer(31, 0)).insert(db.Box(-240, 1700, 100, 1900))
    layout.write(str(path))
    result = check.check(path, check.load_limits(), check.kit_layers())
    assert {v.rule for v in result.violations} >= {"template_tap_phase", "template_nwell"}


# inputs that must fail

def test_missing_layout_fails(tmp_path):
    print("hardening: a layout that is not there")
    assert check.main([str(tmp_path / "absent.gds")]) == 2
    assert deck.main([str(tmp_path / "absent.gds"), "--out", str(tmp_path)]) == 2


def test_cell_without_boundary_fails(tmp_path):
    print("hardening: a cell without a PR boundary")
    path = draw_case(tmp_path / "bare.gds", boundary=False)
    assert check.main([str(path)]) == 2
    assert deck.main([str(path), "--out", str(tmp_path)]) == 2


@pytest.mark.parametrize("text", ["[hardening]\nring_width = 0.30\nguard_contact_pitch\n",
                                  "[hardening]\nring_width = 0.30\n",
                                  "ring_width = 0.30\n[template\n"])
def test_garbled_rule_file_fails(tmp_path, text):
    print(f"hardening: rule file {text!r}")
    rules = tmp_path / "hardening.toml"
    rules.write_text(text)
    path = draw_case(tmp_path / "case.gds")
    assert check.main([str(path), "--rules", str(rules)]) == 2
    assert deck.main([str(path), "--rules", str(rules), "--out", str(tmp_path)]) == 2


def test_deck_report_without_a_section_fails(tmp_path):
    print("hardening: a deck report that lacks a rule and one that is not XML")
    report = tmp_path / "case.lyrdb"
    sections = "".join(f"<category><name>{rule}</name></category>" for rule in deck.RULES[1:])
    report.write_text(f"<report-database><categories>{sections}</categories><items/></report-database>")
    with pytest.raises(deck.DeckError, match="no section island_well"):
        deck.read_report(report, "case")
    report.write_text("<report-database><categories>")
    with pytest.raises(deck.DeckError, match="not a readable report"):
        deck.read_report(report, "case")


def test_deck_value_that_cannot_be_read_fails():
    print("hardening: report values")
    assert deck.read_value("edge-pair: (0,0;0,0)/(0.3,0.4;0.3,0.4)")[2] == "0.500 um"
    assert deck.read_value("edge-pair: (0,0;1,0)|(1,0.295;0,0.295)")[2] == "0.295 um"
    with pytest.raises(deck.DeckError):
        deck.read_value("text: ('VSS',r0 0,0)")
    with pytest.raises(deck.DeckError):
        deck.read_value("edge-pair: (0,0;0,0)")
