import tomllib

import pytest

from ibdomino import rules
from editing import edited_copy

REAL = rules.DEFAULT_PATH
REAL_DATA = tomllib.loads(REAL.read_text())

VIA1 = 'name = "Via1"\npurpose = "drawing"\ngds = 19\ndatatype = 0\n'
CNT_F = 'name = "Cnt.f"\nvalue = 0.11\nsection = "5.14 Cont"\n'
ACT_D = 'name = "Act.d"\nvalue = 0.122\nunit = "um2"\n'
PIN = 'name = "m1_pin_space"\nvalue = 0.22\nwidens = "M1.b"\nreason = "pin access from Via1 in either direction"\n'


def edited(tmp_path, old, new):
    return edited_copy(REAL, tmp_path, old, new)


def row(kind, name, shown=None):
    names = [entry["name"] for entry in REAL_DATA[kind]]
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
    assert table.rule("Cnt.f") == 0.11
    assert table.rules["Act.d"].unit == "um2"
    assert table.spacing("m1_pin_space") == 0.22
    assert table.layer("Metal1", "pin") == (8, 2)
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
    assert rules.load().half("Act.b") == pytest.approx(0.105)

    table = rules.load(edited(tmp_path, 'name = "Act.b"\nvalue = 0.21\n', 'name = "Act.b"\nvalue = 0.215\n'))
    with pytest.raises(rules.RuleTableError, match="Act.b") as error:
        table.half("Act.b")
    assert str(table.path) in str(error.value)


# MISSING AND UNKNOWN FIELDS
@pytest.mark.parametrize("old, new, kind, name, field", [
    (VIA1, VIA1.replace("gds = 19\n", ""), "layer", "Via1", "gds"),
    (CNT_F, CNT_F.replace("value = 0.11\n", ""), "rule", "Cnt.f", "value"),
    (CNT_F, CNT_F.replace('section = "5.14 Cont"\n', ""), "rule", "Cnt.f", "section"),
    (PIN, PIN.replace('widens = "M1.b"\n', ""), "spacing", "m1_pin_space", "widens"),
    (PIN, PIN.replace('reason = "pin access from Via1 in either direction"\n', ""),
     "spacing", "m1_pin_space", "reason"),
], ids=["layer-gds", "rule-value", "rule-section", "spacing-widens", "spacing-reason"])
def test_missing_field(tmp_path, old, new, kind, name, field):
    refused(edited(tmp_path, old, new), row(kind, name), f"missing field '{field}'")


def test_missing_name_gives_row_number(tmp_path):
    path = edited(tmp_path, CNT_F, CNT_F.replace('name = "Cnt.f"\n', ""))
    refused(path, row("rule", "Cnt.f", shown="") + ":", "missing field 'name'")


@pytest.mark.parametrize("old, new, kind, name, field", [
    (CNT_F, CNT_F + 'note = "from the kit"\n', "rule", "Cnt.f", "note"),
    (VIA1, VIA1 + 'unit = "um"\n', "layer", "Via1", "unit"),
    (PIN, PIN + 'unit = "um"\n', "spacing", "m1_pin_space", "unit"),
], ids=["rule", "layer-unit", "spacing-unit"])
def test_unknown_field(tmp_path, old, new, kind, name, field):
    refused(edited(tmp_path, old, new), row(kind, name), f"unknown field '{field}'")


def test_unknown_unit(tmp_path):
    path = edited(tmp_path, ACT_D, ACT_D.replace('"um2"', '"nm2"'))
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
@pytest.mark.parametrize("old, new, kind, name", [
    (CNT_F, CNT_F.replace("0.11", '"0.11"'), "rule", "Cnt.f"),
    (CNT_F, CNT_F.replace("0.11", "true"), "rule", "Cnt.f"),
    (CNT_F, CNT_F.replace("0.11", "-0.11"), "rule", "Cnt.f"),
    (CNT_F, CNT_F.replace("0.11", "inf"), "rule", "Cnt.f"),
    (CNT_F, CNT_F.replace("0.11", "nan"), "rule", "Cnt.f"),
    (ACT_D, ACT_D.replace("0.122", "-inf"), "rule", "Act.d"),
    (CNT_F, CNT_F.replace('"5.14 Cont"', "5.14"), "rule", "Cnt.f"),
    (CNT_F, CNT_F.replace('"5.14 Cont"', '" "'), "rule", "Cnt.f"),
    (VIA1, VIA1.replace("19", "19.0"), "layer", "Via1"),
    (VIA1, VIA1.replace("19", '"19"'), "layer", "Via1"),
    (VIA1, VIA1.replace("19", "-19"), "layer", "Via1"),
    (VIA1, VIA1.replace("19", "true"), "layer", "Via1"),
    (VIA1, VIA1.replace('"drawing"', '""'), "layer", "Via1"),
    (PIN, PIN.replace("0.22", "[0.22]"), "spacing", "m1_pin_space"),
    (PIN, PIN.replace('"M1.b"', "0.18"), "spacing", "m1_pin_space"),
], ids=["value-string", "value-bool", "value-negative", "value-inf", "value-nan", "area-inf",
        "section-number", "section-blank", "gds-float", "gds-string", "gds-negative", "gds-bool",
        "purpose-empty", "spacing-array", "widens-number"])
def test_garbled_value(tmp_path, old, new, kind, name):
    refused(edited(tmp_path, old, new), row(kind, name), "must be")


@pytest.mark.parametrize("old, number, kind, name, fails, loads", [
    (CNT_F, "0.11", "rule", "Cnt.f", "-0.005", "0.0"),
    (VIA1, "19", "layer", "Via1", "-1", "0"),
], ids=["rule-value", "layer-gds"])
def test_negative_one_step_below_zero(tmp_path, old, number, kind, name, fails, loads):
    refused(edited(tmp_path, old, old.replace(number, fails)), row(kind, name), fails)

    table = rules.load(edited(tmp_path, old, old.replace(number, loads)))
    if kind == "rule":
        assert table.rule(name) == 0.0
    else:
        assert table.layer(name) == (0, 0)


# GRID
@pytest.mark.parametrize("old, kind, name, on_grid, off_grid", [
    (CNT_F, "rule", "Cnt.f", "0.115", "0.111"),
    (CNT_F, "rule", "Cnt.f", "0.105", "0.106"),
    (PIN, "spacing", "m1_pin_space", "0.225", "0.221"),
], ids=["rule-up", "rule-down", "spacing"])
def test_off_grid_value(tmp_path, old, kind, name, on_grid, off_grid):
    number = "0.11" if kind == "rule" else "0.22"
    refused(edited(tmp_path, old, old.replace(number, off_grid)), row(kind, name), off_grid, "5 nm grid")

    table = rules.load(edited(tmp_path, old, old.replace(number, on_grid)))
    assert getattr(table, kind)(name) == float(on_grid)


def test_explicit_um_unit_is_on_grid(tmp_path):
    with_unit = CNT_F + 'unit = "um"\n'
    refused(edited(tmp_path, CNT_F, with_unit.replace("0.11", "0.111")), row("rule", "Cnt.f"), "5 nm grid")
    assert rules.load(edited(tmp_path, CNT_F, with_unit)).rule("Cnt.f") == 0.11


def test_area_rule_is_off_the_length_grid():
    assert rules.load().rule("Act.d") == 0.122


def test_area_value_as_length_is_refused(tmp_path):
    path = edited(tmp_path, ACT_D, ACT_D.replace('"um2"', '"um"'))
    refused(path, row("rule", "Act.d"), "0.122", "5 nm grid")


# DUPLICATES
@pytest.mark.parametrize("old, new, kind, name, shown, words", [
    ('name = "Cnt.g2"\n', 'name = "Cnt.g1"\n', "rule", "Cnt.g2", "Cnt.g1", "duplicate name Cnt.g1"),
    ('name = "m1_pin_space"\n', 'name = "M1.e"\n', "spacing", "m1_pin_space", "M1.e", "duplicate name M1.e"),
    (VIA1, VIA1.replace('"Via1"', '"Cont"'), "layer", "Via1", "Cont", "duplicate layer Cont/drawing"),
    (VIA1, VIA1.replace("19", "6"), "layer", "Via1", "Via1", "GDS 6/0"),
], ids=["rule", "spacing-as-rule", "layer", "layer-gds"])
def test_duplicate(tmp_path, old, new, kind, name, shown, words):
    refused(edited(tmp_path, old, new), row(kind, name, shown), words)


# SPACINGS
def test_spacing_one_step_above_its_rule(tmp_path):
    message = refused(edited(tmp_path, PIN, PIN.replace("0.22", "0.18")), row("spacing", "m1_pin_space"), "M1.b")
    assert "not larger" in message

    refused(edited(tmp_path, PIN, PIN.replace("0.22", "0.175")), row("spacing", "m1_pin_space"), "M1.b")
    assert rules.load(edited(tmp_path, PIN, PIN.replace("0.22", "0.185"))).spacing("m1_pin_space") == 0.185


@pytest.mark.parametrize("widened, words", [
    ("M1.z", "not a [[rule]]"),
    ("m1_pin_space", "not a [[rule]]"),
    ("M1.d", "not a length"),
], ids=["unknown", "a-spacing", "an-area"])
def test_spacing_widens_a_length_rule(tmp_path, widened, words):
    path = edited(tmp_path, PIN, PIN.replace('"M1.b"', f'"{widened}"'))
    refused(path, row("spacing", "m1_pin_space"), widened, words)


# FILES
def test_missing_file(tmp_path):
    refused(tmp_path / "absent.toml", "cannot read")


def test_directory_for_file(tmp_path):
    refused(tmp_path, "cannot read")


@pytest.mark.parametrize("old, new", [
    (CNT_F, CNT_F.replace("0.11", "0.11 um")),
    (CNT_F, CNT_F.replace('"5.14 Cont"', '"5.14 Cont')),
    ("[[rule]]\n" + CNT_F, "[[rule]\n" + CNT_F),
    (CNT_F, CNT_F + "value = 0.12\n"),
], ids=["trailing-unit", "open-string", "open-bracket", "key-twice"])
def test_garbled_toml(tmp_path, old, new):
    refused(edited(tmp_path, old, new), "cannot read")


def test_bytes_that_are_not_utf8(tmp_path):
    path = tmp_path / "sg13g2.toml"
    path.write_bytes(REAL.read_bytes().replace(b"Via1", b"Via\xff", 1))
    refused(path, "cannot read")
