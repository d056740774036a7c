"""Rule table of the SG13G2 layouts: layers, kit rules and own widened spacings."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

GRID_NM = 5
DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

FIELDS = {
    "layer": {"name": str, "purpose": str, "gds": int, "datatype": int, "section": str},
    "rule": {"name": str, "value": float, "section": str},
    "spacing": {"name": str, "value": float, "widens": str, "reason": str},
}
OPTIONAL = {"rule": {"unit": str}}
UNITS = ("um", "um2")


class RuleTableError(ValueError):
    pass


class MissingRuleError(KeyError):
    def __str__(self):
        return self.args[0]


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    unit: str = "um"


@dataclass(frozen=True)
class Spacing:
    name: str
    value: float
    widens: str
    reason: str


def to_nm(value):
    return round(value * 1000)


def on_grid(value):
    nm = value * 1000
    return abs(nm - round(nm)) < 1e-6 and round(nm) % GRID_NM == 0


class RuleTable:
    def __init__(self, path, layers, rules, spacings):
        self.path = Path(path)
        self.layers = layers
        self.rules = rules
        self.spacings = spacings

    def rule(self, name):
        if name not in self.rules:
            raise MissingRuleError(f"rule {name} is not in {self.path}")
        return self.rules[name].value

    def spacing(self, name):
        if name not in self.spacings:
            raise MissingRuleError(f"spacing {name} is not in {self.path}")
        return self.spacings[name].value

    def layer(self, name, purpose="drawing"):
        if (name, purpose) not in self.layers:
            raise MissingRuleError(f"layer {name}/{purpose} is not in {self.path}")
        return self.layers[(name, purpose)]

    def half(self, name):
        """Half a rule, for a margin kept on each side of a cell edge; must stay on grid."""
        value = self.rule(name) / 2
        if not on_grid(value):
            raise RuleTableError(f"{self.path}: half of {name} ({value}) is off the {GRID_NM} nm grid")
        return value


def _check_row(path, kind, index, row):
    label = f"{path}: [[{kind}]] row {index + 1}"
    if isinstance(row.get("name"), str):
        label += f" ({row['name']})"
    allowed = {**FIELDS[kind], **OPTIONAL.get(kind, {})}
    for field in row:
        if field not in allowed:
            raise RuleTableError(f"{label}: unknown field '{field}'")
    for field, kind_of in FIELDS[kind].items():
        if field not in row:
            raise RuleTableError(f"{label}: missing field '{field}'")
        value = row[field]
        if kind_of is str:
            if not isinstance(value, str) or not value.strip():
                raise RuleTableError(f"{label}: field '{field}' must be a non-empty string, got {value!r}")
        elif kind_of is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise RuleTableError(f"{label}: field '{field}' must be a whole number, got {value!r}")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise RuleTableError(f"{label}: field '{field}' must be a number of at least 0, got {value!r}")
    unit = row.get("unit", "um")
    if unit not in UNITS:
        raise RuleTableError(f"{label}: unit must be one of {', '.join(UNITS)}, got {unit!r}")
    if "value" in row and unit == "um" and not on_grid(row["value"]):
        raise RuleTableError(f"{label}: value {row['value']} is off the {GRID_NM} nm grid")
    return label


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleTableError(f"{path}: cannot read the rule table: {error}") from error
    unknown = set(data) - set(FIELDS)
    if unknown:
        raise RuleTableError(f"{path}: unknown table(s) {', '.join(sorted(unknown))}")
    for kind in FIELDS:
        rows = data.get(kind, [])
        if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
            raise RuleTableError(f"{path}: '{kind}' must be an array of tables ([[{kind}]])")

    layers, rules, spacings = {}, {}, {}
    for index, row in enumerate(data.get("layer", [])):
        label = _check_row(path, "layer", index, row)
        key = (row["name"], row["purpose"])
        if key in layers:
            raise RuleTableError(f"{label}: duplicate layer {key[0]}/{key[1]}")
        numbers = (row["gds"], row["datatype"])
        if numbers in layers.values():
            raise RuleTableError(f"{label}: GDS {numbers[0]}/{numbers[1]} is already another layer's")
        layers[key] = numbers

    names = set()
    for kind, store in (("rule", rules), ("spacing", spacings)):
        for index, row in enumerate(data.get(kind, [])):
            label = _check_row(path, kind, index, row)
            if row["name"] in names:
                raise RuleTableError(f"{label}: duplicate name {row['name']}")
            names.add(row["name"])
            if kind == "rule":
                store[row["name"]] = Rule(row["name"], float(row["value"]), row["section"], row.get("unit", "um"))
            else:
                store[row["name"]] = Spacing(row["name"], float(row["value"]), row["widens"], row["reason"])

    for index, row in enumerate(data.get("spacing", [])):
        label = f"{path}: [[spacing]] row {index + 1} ({row['name']})"
        widened = rules.get(row["widens"])
        if widened is None:
            raise RuleTableError(f"{label}: widens {row['widens']}, which is not a [[rule]] of the table")
        if widened.unit != "um":
            raise RuleTableError(f"{label}: widens {row['widens']}, which is not a length")
        if to_nm(row["value"]) <= to_nm(widened.value):
            raise RuleTableError(
                f"{label}: value {row['value']} is not larger than {widened.name} ({widened.value})")

    return RuleTable(path, layers, rules, spacings)
