# Rule table

import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
PROJECT_ROOT = Path(__file__).resolve().parents[2]
HARDENING = PROJECT_ROOT / "rules" / "hardening.toml"
ENVELOPE = PROJECT_ROOT / "rules" / "kit_envelope.toml"

HARDENING_KEYS = {
    "hardening": ("ring_width", "guard_contact_pitch", "np_spacing"),
    "template": ("cell_height", "site_width", "rail_width", "rail_tap_width",
                 "metal1_pitch_y", "metal2_pitch_x", "strap_width",
                 "nwell_above_top", "rail_psd_beyond"),
}


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    kit_values: dict
    project_values: dict
    kit_file: Path
    project_file: Path
    grid: float

    def kit(self, key):
        if key not in self.kit_values:
            raise RuleError(f"{self.kit_file}: no rule {key}")
        value = self.kit_values[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RuleError(f"{self.kit_file}: rule {key} is not a number ({value!r})")
        return float(value)

    def own(self, key):
        if key not in self.project_values:
            raise RuleError(f"{self.project_file}: no value {key}")
        return self.project_values[key]

    def units(self, value):
        """A length in um as a whole number of grid steps."""
        steps = round(value / self.grid)
        if abs(steps * self.grid - value) > 1e-9:
            raise RuleError(f"{value} um is off the {self.grid} um grid")
        return steps

    def kit_units(self, key):
        return self.units(self.kit(key))

    def own_units(self, key):
        return self.units(self.own(key))


def kit_rule_file(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table "
                        f"(<PDK_ROOT>/{KIT_RULES}) can't be found")
    return Path(pdk_root) / KIT_RULES


def load_kit(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: the kit's rule table is missing")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise RuleError(f"{path}: no key drc_rules")
    return table["drc_rules"]


def project_table(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: the project's rule table is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not readable as TOML ({error})") from None


def load_project(path):
    path = Path(path)
    table = project_table(path)
    values = {}
    for section, keys in HARDENING_KEYS.items():
        if not isinstance(table.get(section), dict):
            raise RuleError(f"{path}: no section [{section}]")
        for key in keys:
            value = table[section].get(key)
            if value is None:
                raise RuleError(f"{path}: no key {section}.{key}")
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise RuleError(f"{path}: {section}.{key} is not a positive number ({value!r})")
            values[key] = float(value)
    return values


def wiring_value(key, project_file=HARDENING):
    table = project_table(project_file)
    if not isinstance(table.get("wiring"), dict):
        raise RuleError(f"{project_file}: no section [wiring]")
    value = table["wiring"].get(key)
    if value is None:
        raise RuleError(f"{project_file}: no key wiring.{key}")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < float("inf"):
        raise RuleError(f"{project_file}: wiring.{key} is not a positive number ({value!r})")
    return value


def wiring_budget(project_file=HARDENING):
    """The wiring capacitance allowed on each inner net of a staged cell, in farad."""
    return wiring_value("inner_net_budget", project_file) * 1e-15


def wire_capacitance(project_file=HARDENING):
    """Extracted wiring capacitance for each um of in-cell wire, in farad."""
    return wiring_value("capacitance_per_um", project_file) * 1e-15


def load_envelope(path=ENVELOPE):
    """The kit edge envelope that bitrue envelope writes."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: the kit edge envelope is missing; run bitrue envelope")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not readable as TOML ({error})") from None


def load_rules(pdk_root=None, project_file=HARDENING):
    kit_file = kit_rule_file(pdk_root)
    kit_values = load_kit(kit_file)
    project_values = load_project(project_file)
    grid = kit_values.get("grid")
    if not isinstance(grid, (int, float)) or grid <= 0:
        raise RuleError(f"{kit_file}: no key grid")
    rules = Rules(kit_values, project_values, kit_file, Path(project_file), float(grid))
    for key in project_values:
        rules.own_units(key)
    return rules
