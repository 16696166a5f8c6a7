# Rule table tests

import json

import pytest

from bitrue.rules import HARDENING, RuleError, load_kit, load_project, load_rules, wire_capacitance, wiring_budget

GOOD = HARDENING.read_text()


def test_reads_kit_and_project_values():
    print("rules: kit and project values")
    rules = load_rules()
    assert rules.kit("Cnt_a") == pytest.approx(0.16)
    assert rules.kit_units("M1_b") == 36
    assert rules.own("ring_width") == pytest.approx(0.30)
    assert rules.own("metal1_pitch_y") == pytest.approx(0.42)
    assert rules.own("metal2_pitch_x") == pytest.approx(0.48)
    assert rules.own_units("np_spacing") == 400


def test_missing_pdk_root_names_the_file(monkeypatch):
    print("rules: PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set.*sg13g2_tech_default.json"):
        load_rules()


def test_missing_kit_file(tmp_path):
    print("rules: kit table missing")
    with pytest.raises(RuleError, match="nokit.*missing"):
        load_rules(pdk_root=tmp_path / "nokit")


def test_garbled_kit_file(tmp_path):
    print("rules: kit table garbled")
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(RuleError, match=f"{path}: not readable as JSON"):
        load_kit(path)


def test_kit_key_missing_names_file_and_key(tmp_path):
    print("rules: kit key missing")
    root = tmp_path / "pdk"
    path = root / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"drc_rules": {"grid": 0.005}}))
    rules = load_rules(pdk_root=root)
    with pytest.raises(RuleError, match=f"{path}: no rule Cnt_a"):
        rules.kit("Cnt_a")


@pytest.mark.parametrize("key", ["ring_width", "guard_contact_pitch", "np_spacing", "metal1_pitch_y",
                                 "metal2_pitch_x"])
def test_project_key_missing_names_file_and_key(tmp_path, key):
    print(f"rules: {key} missing")
    path = tmp_path / "hardening.toml"
    path.write_text("\n".join(line for line in GOOD.splitlines() if not line.startswith(key + " ")))
    with pytest.raises(RuleError, match=f"{path}: no key .*{key}"):
        load_project(path)


def test_garbled_project_file(tmp_path):
    print("rules: hardening table garbled")
    path = tmp_path / "hardening.toml"
    path.write_text(GOOD.replace("ring_width = 0.30", "ring_width = = 0.30"))
    with pytest.raises(RuleError, match=f"{path}: not readable as TOML"):
        load_project(path)


def test_project_value_must_be_positive_and_on_grid(tmp_path):
    print("rules: value off the grid and negative")
    path = tmp_path / "hardening.toml"
    path.write_text(GOOD.replace("ring_width = 0.30", "ring_width = -0.30"))
    with pytest.raises(RuleError, match="ring_width is not a positive number"):
        load_project(path)
    path.write_text(GOOD.replace("ring_width = 0.30", "ring_width = 0.302"))
    with pytest.raises(RuleError, match="off the 0.005 um grid"):
        load_rules(project_file=path)


def test_wiring_values_in_farad_and_off_the_length_grid(tmp_path):
    print("rules: wiring budget and capacitance per um")
    assert wiring_budget() == pytest.approx(3.6e-15)
    assert wire_capacitance() == pytest.approx(0.37e-15)
    path = tmp_path / "hardening.toml"
    path.write_text(GOOD.replace("inner_net_budget = 3.6", "inner_net_budget = 1.337"))
    load_rules(project_file=path)
    assert wiring_budget(path) == pytest.approx(1.337e-15)


@pytest.mark.parametrize("what, change, message", [
    ("no section", lambda text: text.split("[wiring]")[0], r"no section \[wiring\]"),
    ("no key", lambda text: text.replace("inner_net_budget = 3.6", ""), "no key wiring.inner_net_budget"),
    ("zero", lambda text: text.replace("inner_net_budget = 3.6", "inner_net_budget = 0"),
     "wiring.inner_net_budget is not a positive number"),
    ("a negative value", lambda text: text.replace("inner_net_budget = 3.6", "inner_net_budget = -3.6"),
     "wiring.inner_net_budget is not a positive number"),
    ("a word", lambda text: text.replace("capacitance_per_um = 0.37", 'capacitance_per_um = "0.41"'),
     "wiring.capacitance_per_um is not a positive number"),
])
def test_wiring_values_fail_without_a_positive_number(tmp_path, what, change, message):
    print(f"rules: wiring values with {what}")
    path = tmp_path / "hardening.toml"
    path.write_text(change(GOOD))
    with pytest.raises(RuleError, match=f"{path}: {message}"):
        wiring_budget(path)
        wire_capacitance(path)
