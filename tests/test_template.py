from dataclasses import fields

import pytest

from ibdomino import rules as rule_table
from ibdomino import template
from editing import edited_copy

GRID = rule_table.GRID_NM / 1000
REAL = template.DEFAULT_PATH

INEQUALITIES = [constraint for constraint in template.CONSTRAINTS if not constraint.equal]
EQUALITIES = [constraint for constraint in template.CONSTRAINTS if constraint.equal]


@pytest.fixture(scope="module")
def table():
    return rule_table.load()


@pytest.fixture(scope="module")
def real(table):
    return template.load(rules=table)


def margin_nm(constraint, row, table):
    return rule_table.to_nm(constraint.margin(row, table))


def step_of(row, field):
    return 1 if isinstance(getattr(row, field), int) else GRID


def edited(tmp_path, old, new):
    return edited_copy(REAL, tmp_path, old, new)


def refused(path, table, *parts):
    with pytest.raises(template.TemplateError) as error:
        template.load(path, rules=table)
    for part in (str(path), *parts):
        assert part in str(error.value)


# REAL TEMPLATE
def test_real_template_loads_and_passes(real, table):
    assert template.failures(real, table) == []
    assert real.row_height == 5.04
    assert real.site == "ibd_site"
    assert isinstance(real.m1_tracks, int)


def test_load_without_rule_table(real):
    assert template.load() == real


def test_constraints_are_well_formed(table):
    names = [constraint.name for constraint in template.CONSTRAINTS]
    known = {field.name for field in fields(template.Template)}

    assert len(names) == len(set(names))
    for constraint in template.CONSTRAINTS:
        assert constraint.field in known
        assert constraint.sign in (1, -1)
        for name in constraint.rules:
            table.rule(name)


# CONSTRAINT LIMITS
@pytest.mark.parametrize("constraint", INEQUALITIES, ids=lambda constraint: constraint.name)
def test_inequality_at_limit_and_one_step_past(constraint, real, table):
    field = constraint.field
    step = step_of(real, field)
    slope = (constraint.margin(template.moved(real, field, step), table) - constraint.margin(real, table)) / step
    assert slope * constraint.sign > 0

    limit = template.moved(real, field, -constraint.margin(real, table) / slope)
    assert rule_table.on_grid(getattr(limit, field))
    assert margin_nm(constraint, limit, table) == 0
    assert constraint.name not in template.failures(limit, table)

    past = template.moved(limit, field, -constraint.sign * step)
    assert margin_nm(constraint, past, table) < 0
    assert constraint.name in template.failures(past, table)


@pytest.mark.parametrize("constraint", EQUALITIES, ids=lambda constraint: constraint.name)
def test_equality_one_step_either_way(constraint, real, table):
    field = constraint.field
    step = step_of(real, field)
    assert margin_nm(constraint, real, table) == 0
    assert constraint.name not in template.failures(real, table)

    for direction in (1, -1):
        shifted = template.moved(real, field, direction * step)
        assert constraint.name in template.failures(shifted, table)


# LOADING
@pytest.mark.parametrize("old, new, key", [
    ("psd_side = 0.08\n", "", "missing key psd_side"),
    ("[metal2]\n", "[metal2]\npsd_bottom = 2.31\n", "unknown key psd_bottom"),
    ("[metal2]\n", "[metal2]\nsite_width = 0.48\n", "site_width is given twice"),
    ("[row]\n", "grid = 0.005\n\n[row]\n", "'grid' must be a table"),
], ids=["missing", "unknown", "twice", "not-a-table"])
def test_key_refused(tmp_path, table, old, new, key):
    refused(edited(tmp_path, old, new), table, key)


@pytest.mark.parametrize("old, new, key", [
    ("row_height = 5.04", 'row_height = "5.04"', "row_height"),
    ("psd_side = 0.08", "psd_side = true", "psd_side"),
    ("psd_side = 0.08", "psd_side = [0.08]", "psd_side"),
    ("m1_tracks = 12", "m1_tracks = 12.0", "m1_tracks"),
    ("m1_tracks = 12", "m1_tracks = true", "m1_tracks"),
    ("tapped_min_sites = 2", 'tapped_min_sites = "2"', "tapped_min_sites"),
    ('site = "ibd_site"', "site = 1", "site"),
    ('site_symmetry = "Y"', "site_symmetry = false", "site_symmetry"),
], ids=["float-string", "float-bool", "float-array", "int-float", "int-bool", "int-string",
        "str-number", "str-bool"])
def test_garbled_value(tmp_path, table, old, new, key):
    refused(edited(tmp_path, old, new), table, key)


def test_whole_number_for_length_loads(tmp_path, table):
    row = template.load(edited(tmp_path, "nwell_side = 0.24", "nwell_side = 1"), rules=table)
    assert row.nwell_side == 1.0
    assert isinstance(row.nwell_side, float)


def test_off_grid_value(tmp_path, table):
    refused(edited(tmp_path, "psd_side = 0.08", "psd_side = 0.081"), table, "psd_side", "0.081", "5 nm grid")
    assert template.load(edited(tmp_path, "psd_side = 0.08", "psd_side = 0.085"), rules=table).psd_side == 0.085


def test_broken_constraint_is_refused(tmp_path, table):
    refused(edited(tmp_path, "psd_side = 0.08", "psd_side = 0.07"), table, "pSD overhang encloses PMOS Activ")


def test_missing_file(tmp_path, table):
    refused(tmp_path / "absent.toml", table, "cannot read")


@pytest.mark.parametrize("old, new", [
    ("row_height = 5.04", "row_height = 5.04 um"),
    ("[row]", "[row"),
], ids=["trailing-unit", "open-bracket"])
def test_garbled_toml(tmp_path, table, old, new):
    refused(edited(tmp_path, old, new), table, "cannot read")


def test_bytes_that_are_not_utf8(tmp_path, table):
    path = tmp_path / "template.toml"
    path.write_bytes(REAL.read_bytes().replace(b"ibd_site", b"ibd_\xffsite", 1))
    refused(path, table, "cannot read")


# DERIVED EDGES
def test_pmos_band_top_is_pSD_d1_below_ntap(real, table):
    bottom, top = real.pmos_band(table)
    assert bottom == real.psd_edge_y
    assert top == pytest.approx(real.ntap_bottom - table.rule("pSD.d1"))
    assert top == pytest.approx(4.86)


def test_vss_tap_band_is_pSD_c1_around_ptap(real, table):
    assert real.tap_band(table) == pytest.approx((-0.18, 0.18))


def test_nwell_top_is_NW_e_above_ntap(real, table):
    bottom, top = real.nwell_band(table)
    assert bottom == real.nwell_edge_y
    assert top == pytest.approx(real.ntap_top + table.rule("NW.e"))
    assert top == pytest.approx(5.43)


@pytest.mark.parametrize("width, tracks", [
    (0.48, [0.24]),
    (1.92, [0.24, 0.72, 1.20, 1.68]),
])
def test_metal2_tracks(real, width, tracks):
    assert real.metal2_tracks(width) == pytest.approx(tracks)


def test_tap_contacts_sit_on_metal2_tracks(real):
    assert real.tap_contacts(1.92) == real.metal2_tracks(1.92)
