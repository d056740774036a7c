import tomllib

import pytest

from ibdomino import rules
from editing import added_field, edited_field, edited_header, stepped

REAL = rules.DEFAULT_PATH
REAL_DATA = tomllib.loads(REAL.read_text())


def entry(kind, name):
    found = [row for row in REAL_DATA[kind] if row["name"] == name]
    assert len(found) == 1
    return found[0]


def real(kind, name, field="value"):
    return entry(kind, name)[field]


def off_grid(value):
    """The value itself when off the length grid, else one nm above it."""
    nm = rules.to_nm(value)
    return value if nm % rules.GRID_NM else stepped(value, 1)


GRID = rules.GRID_NM
CNT_F = real("rule", "Cnt.f")
CNT_F_SECTION = real("rule", "Cnt.f", "section")
VIA1_GDS = real("layer", "Via1", "gds")
PIN = real("spacing", "m1_pin_space")


def row(kind, name, shown=None):
    names = [other["name"] for other in REAL_DATA[kind]]
    label = f"[[{kind}]] row {names.index(name) + 1}"
    return label if shown == "" else f"{label} ({shown or name})"


def refused(path, *parts):
    with pytest.raises(rules.RuleTableError) as error:
        rules.load(path)
    message = str(error.value)
    for part in (str(path), *parts):
        assert part in message
    return message


# REAL TABLE
def test_real_table_loads():
    table = rules.load()

    assert table.path == REAL
    assert table.rule("Cnt.f") == CNT_F
    assert table.rules["Act.d"].unit == real("rule", "Act.d", "unit")
    assert table.spacing("m1_pin_space") == PIN
    pin, = [layer for layer in REAL_DATA["layer"] if (layer["name"], layer["purpose"]) == ("Metal1", "pin")]
    assert table.layer("Metal1", "pin") == (pin["gds"], pin["datatype"])
    assert table.layer("prBoundary", "boundary") == (189, 4)
    assert len(table.layers) == len(REAL_DATA["layer"])
    assert len(table.rules) == len(REAL_DATA["rule"])


@pytest.mark.parametrize("lookup, args, shown", [
    ("rule", ("Cnt.z",), "Cnt.z"),
    ("spacing", ("m2_pin_space",), "m2_pin_space"),
    ("layer", ("Metal9",), "Metal9/drawing"),
    ("layer", ("Metal1", "label"), "Metal1/label"),
])
def test_missing_entry_names_itself_and_file(lookup, args, shown):
    table = rules.load()

    with pytest.raises(rules.MissingRuleError) as error:
        getattr(table, lookup)(*args)

    assert isinstance(error.value, KeyError)
    assert shown in str(error.value)
    assert str(REAL) in str(error.value)


def test_half_stays_on_grid(tmp_path):
    width = real("rule", "Act.b")
    assert rules.load().half("Act.b") == pytest.approx(width / 2)

    # One grid step more leaves the half 2.5 nm off the grid.
    path = edited_field(REAL, tmp_path, "rule", "Act.b", "value", f"value = {stepped(width, GRID)}")
    table = rules.load(path)
    with pytest.raises(rules.RuleTableError, match="Act.b") as error:
        table.half("Act.b")
    assert str(table.path) in str(error.value)


# MISSING AND UNKNOWN FIELDS
@pytest.mark.parametrize("kind, name, field", [
    ("layer", "Via1", "gds"),
    ("rule", "Cnt.f", "value"),
    ("rule", "Cnt.f", "section"),
    ("spacing", "m1_pin_space", "widens"),
    ("spacing", "m1_pin_space", "reason"),
], ids=["layer-gds", "rule-value", "rule-section", "spacing-widens", "spacing-reason"])
def test_missing_field(tmp_path, kind, name, field):
    refused(edited_field(REAL, tmp_path, kind, name, field, None), row(kind, name), f"missing field '{field}'")


def test_missing_name_gives_row_number(tmp_path):
    path = edited_field(REAL, tmp_path, "rule", "Cnt.f", "name", None)
    refused(path, row("rule", "Cnt.f", shown="") + ":", "missing field 'name'")


@pytest.mark.parametrize("kind, name, text, field", [
    ("rule", "Cnt.f", 'note = "from the kit"', "note"),
    ("layer", "Via1", 'unit = "um"', "unit"),
    ("spacing", "m1_pin_space", 'unit = "um"', "unit"),
], ids=["rule", "layer-unit", "spacing-unit"])
def test_unknown_field(tmp_path, kind, name, text, field):
    refused(added_field(REAL, tmp_path, kind, name, text), row(kind, name), f"unknown field '{field}'")


def test_unknown_unit(tmp_path):
    path = edited_field(REAL, tmp_path, "rule", "Act.d", "unit", 'unit = "nm2"')
    refused(path, row("rule", "Act.d"), "'nm2'")


def test_unknown_table(tmp_path):
    path = tmp_path / "sg13g2.toml"
    path.write_text(REAL.read_text() + '\n[[via]]\nname = "V1"\n')
    refused(path, "unknown table(s) via")


@pytest.mark.parametrize("text", [
    '[rule]\nname = "Cnt.f"\nvalue = 0.11\nsection = "5.14 Cont"\n',
    "rule = [0.11, 0.18]\n",
], ids=["single-table", "array-of-numbers"])
def test_rows_must_be_tables(tmp_path, text):
    path = tmp_path / "sg13g2.toml"
    path.write_text(text)
    refused(path, "[[rule]]")


# GARBLED VALUES
@pytest.mark.parametrize("kind, name, field, text", [
    ("rule", "Cnt.f", "value", f'value = "{CNT_F}"'),
    ("rule", "Cnt.f", "value", "value = true"),
    ("rule", "Cnt.f", "value", f"value = -{CNT_F}"),
    ("rule", "Cnt.f", "value", "value = inf"),
    ("rule", "Cnt.f", "value", "value = nan"),
    ("rule", "Act.d", "value", "value = -inf"),
    ("rule", "Cnt.f", "section", "section = 5.14"),
    ("rule", "Cnt.f", "section", 'section = " "'),
    ("layer", "Via1", "gds", f"gds = {VIA1_GDS}.0"),
    ("layer", "Via1", "gds", f'gds = "{VIA1_GDS}"'),
    ("layer", "Via1", "gds", f"gds = -{VIA1_GDS}"),
    ("layer", "Via1", "gds", "gds = true"),
    ("layer", "Via1", "purpose", 'purpose = ""'),
    ("spacing", "m1_pin_space", "value", f"value = [{PIN}]"),
    ("spacing", "m1_pin_space", "widens", "widens = 0.18"),
], ids=["value-string", "value-bool", "value-negative", "value-inf", "value-nan", "area-inf",
        "section-number", "section-blank", "gds-float", "gds-string", "gds-negative", "gds-bool",
        "purpose-empty", "spacing-array", "widens-number"])
def test_garbled_value(tmp_path, kind, name, field, text):
    refused(edited_field(REAL, tmp_path, kind, name, field, text), row(kind, name), "must be")


@pytest.mark.parametrize("kind, name, field, fails, loads", [
    ("rule", "Cnt.f", "value", -GRID / 1000, 0.0),
    ("layer", "Via1", "gds", -1, 0),
], ids=["rule-value", "layer-gds"])
def test_negative_one_step_below_zero(tmp_path, kind, name, field, fails, loads):
    path = edited_field(REAL, tmp_path, kind, name, field, f"{field} = {fails}")
    refused(path, row(kind, name), str(fails))

    table = rules.load(edited_field(REAL, tmp_path, kind, name, field, f"{field} = {loads}"))
    if kind == "rule":
        assert table.rule(name) == 0.0
    else:
        assert table.layer(name) == (0, real(kind, name, "datatype"))


# GRID
@pytest.mark.parametrize("kind, name, on_grid, off_grid", [
    ("rule", "Cnt.f", GRID, 1),
    ("rule", "Cnt.f", -GRID, 1 - GRID),
    ("spacing", "m1_pin_space", GRID, 1),
], ids=["rule-up", "rule-down", "spacing"])
def test_off_grid_value(tmp_path, kind, name, on_grid, off_grid):
    value = real(kind, name)
    wrong = stepped(value, off_grid)
    path = edited_field(REAL, tmp_path, kind, name, "value", f"value = {wrong}")
    refused(path, row(kind, name), str(wrong), "5 nm grid")

    right = stepped(value, on_grid)
    table = rules.load(edited_field(REAL, tmp_path, kind, name, "value", f"value = {right}"))
    assert getattr(table, kind)(name) == right


def test_explicit_um_unit_is_on_grid(tmp_path):
    with_unit = added_field(REAL, tmp_path, "rule", "Cnt.f", 'unit = "um"')
    assert rules.load(with_unit).rule("Cnt.f") == CNT_F

    path = edited_field(with_unit, tmp_path, "rule", "Cnt.f", "value", f"value = {stepped(CNT_F, 1)}")
    refused(path, row("rule", "Cnt.f"), "5 nm grid")


def test_area_rule_is_off_the_length_grid(tmp_path):
    assert rules.load().rule("Act.d") == real("rule", "Act.d")

    area = off_grid(real("rule", "Act.d"))
    path = edited_field(REAL, tmp_path, "rule", "Act.d", "value", f"value = {area}")
    assert rules.load(path).rule("Act.d") == area


def test_area_value_as_length_is_refused(tmp_path):
    area = off_grid(real("rule", "Act.d"))
    path = edited_field(REAL, tmp_path, "rule", "Act.d", "value", f"value = {area}")
    path = edited_field(path, tmp_path, "rule", "Act.d", "unit", 'unit = "um"')
    refused(path, row("rule", "Act.d"), str(area), "5 nm grid")


# DUPLICATES
@pytest.mark.parametrize("kind, name, shown, words", [
    ("rule", "Cnt.g2", "Cnt.g1", "duplicate name Cnt.g1"),
    ("spacing", "m1_pin_space", "M1.e", "duplicate name M1.e"),
    ("layer", "Via1", "Cont", "duplicate layer Cont/drawing"),
], ids=["rule", "spacing-as-rule", "layer"])
def test_duplicate_name(tmp_path, kind, name, shown, words):
    path = edited_field(REAL, tmp_path, kind, name, "name", f'name = "{shown}"')
    refused(path, row(kind, name, shown), words)


def test_duplicate_layer_numbers(tmp_path):
    gds, datatype = real("layer", "Cont", "gds"), real("layer", "Cont", "datatype")
    path = edited_field(REAL, tmp_path, "layer", "Via1", "gds", f"gds = {gds}")
    path = edited_field(path, tmp_path, "layer", "Via1", "datatype", f"datatype = {datatype}")
    refused(path, row("layer", "Via1"), f"GDS {gds}/{datatype}")


# SPACINGS
def test_spacing_one_step_above_its_rule(tmp_path):
    widened = real("rule", real("spacing", "m1_pin_space", "widens"))

    def spaced(value):
        return edited_field(REAL, tmp_path, "spacing", "m1_pin_space", "value", f"value = {value}")

    message = refused(spaced(widened), row("spacing", "m1_pin_space"), "M1.b")
    assert "not larger" in message

    refused(spaced(stepped(widened, -GRID)), row("spacing", "m1_pin_space"), "M1.b")
    above = stepped(widened, GRID)
    assert rules.load(spaced(above)).spacing("m1_pin_space") == above


@pytest.mark.parametrize("widened, words", [
    ("M1.z", "not a [[rule]]"),
    ("m1_pin_space", "not a [[rule]]"),
    ("M1.d", "not a length"),
], ids=["unknown", "a-spacing", "an-area"])
def test_spacing_widens_a_length_rule(tmp_path, widened, words):
    path = edited_field(REAL, tmp_path, "spacing", "m1_pin_space", "widens", f'widens = "{widened}"')
    refused(path, row("spacing", "m1_pin_space"), widened, words)


# FILES
def test_missing_file(tmp_path):
    refused(tmp_path / "absent.toml", "cannot read")


def test_directory_for_file(tmp_path):
    refused(tmp_path, "cannot read")


@pytest.mark.parametrize("edit", [
    lambda folder: edited_field(REAL, folder, "rule", "Cnt.f", "value", f"value = {CNT_F} um"),
    lambda folder: edited_field(REAL, folder, "rule", "Cnt.f", "section", f'section = "{CNT_F_SECTION}'),
    lambda folder: edited_header(REAL, folder, "rule", "Cnt.f", "[[rule]"),
    lambda folder: added_field(REAL, folder, "rule", "Cnt.f", f"value = {CNT_F}"),
], ids=["trailing-unit", "open-string", "open-bracket", "key-twice"])
def test_garbled_toml(tmp_path, edit):
    refused(edit(tmp_path), "cannot read")


def test_bytes_that_are_not_utf8(tmp_path):
    path = tmp_path / "sg13g2.toml"
    path.write_bytes(REAL.read_bytes().replace(b"Via1", b"Via\xff", 1))
    refused(path, "cannot read")
