import math
import tomllib
from dataclasses import fields

import pytest

from ibdomino import rules as rule_table
from ibdomino import template
from editing import added_key, edited_key, edited_table, stepped

GRID = rule_table.GRID_NM / 1000
REAL = template.DEFAULT_PATH
REAL_DATA = tomllib.loads(REAL.read_text())

NAMES = [
    # ROW AND SITE
    "height is whole M1 tracks",
    "site width is the Metal2 pitch",
    "Metal2 tracks on site centres",
    "tap contacts on Metal2 tracks",
    "tap contact pitch is the site width",
    "Metal2 pitch holds a wire and a space",
    "tapped cells are at least two sites",

    # TAPS AND RAILS
    "tap contacts keep their space",
    "tap Activ within LU.d of a contact",
    "ptap centred on the lower edge",
    "ntap centred on the upper edge",
    "ptap encloses its contacts",
    "ntap encloses its contacts",
    "rail covers tap contacts",
    "ptap contacts inside pSD",
    "ntap contacts clear of pSD",
    "VSS tap band is wide enough",

    # WELLS AND IMPLANTS
    "NWell clear of the ptap",
    "NWell is wide enough",
    "pSD bands keep their space",
    "NWell overhangs the side edges",
    "pSD overhang encloses the ptap",
    "pSD overhang encloses PMOS Activ",

    # DEVICE BANDS
    "NMOS gates clear of the tap band",
    "NMOS gates clear of the PMOS band",
    "NMOS Activ clear of NWell",
    "PMOS Activ inside NWell",
    "PMOS gates inside the pSD band",
    "PMOS gates below the pSD band top",
    "N/P gap holds one row of gate pads",
    "device Activ keeps half of Act.b from each side edge",
]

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


def real_value(key):
    found = [values[key] for values in REAL_DATA.values() if key in values]
    assert len(found) == 1
    return found[0]


def table_of(key):
    found = [name for name, values in REAL_DATA.items() if key in values]
    assert len(found) == 1
    return found[0]


def refused(path, table, *parts):
    with pytest.raises(template.TemplateError) as error:
        template.load(path, rules=table)
    for part in (str(path), *parts):
        assert part in str(error.value)


# REAL TEMPLATE
def test_real_template_loads_and_passes(real, table):
    assert template.failures(real, table) == []
    assert real.row_height == real_value("row_height")
    assert real.site == real_value("site")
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


def test_constraints_are_all_there():
    assert [constraint.name for constraint in template.CONSTRAINTS] == NAMES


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
def top_level_key(folder):
    path = folder / REAL.name
    path.write_text("grid = 0.005\n\n" + REAL.read_text())
    return path


@pytest.mark.parametrize("edit, key", [
    (lambda folder: edited_key(REAL, folder, "psd_side", None), "missing key psd_side"),
    (lambda folder: added_key(REAL, folder, "metal2_pitch", "psd_bottom = 2.31"), "unknown key psd_bottom"),
    (lambda folder: added_key(REAL, folder, "metal2_pitch", f"site_width = {real_value('site_width')}"),
     "site_width is given twice"),
    (top_level_key, "'grid' must be a table"),
], ids=["missing", "unknown", "twice", "not-a-table"])
def test_key_refused(tmp_path, table, edit, key):
    refused(edit(tmp_path), table, key)


@pytest.mark.parametrize("key, text", [
    ("row_height", f'row_height = "{real_value("row_height")}"'),
    ("psd_side", "psd_side = true"),
    ("psd_side", f"psd_side = [{real_value('psd_side')}]"),
    ("m1_tracks", f"m1_tracks = {real_value('m1_tracks')}.0"),
    ("m1_tracks", "m1_tracks = true"),
    ("tapped_min_sites", f'tapped_min_sites = "{real_value("tapped_min_sites")}"'),
    ("site", "site = 1"),
    ("site_symmetry", "site_symmetry = false"),
], ids=["float-string", "float-bool", "float-array", "int-float", "int-bool", "int-string",
        "str-number", "str-bool"])
def test_garbled_value(tmp_path, table, key, text):
    refused(edited_key(REAL, tmp_path, key, text), table, key)


def test_whole_number_for_length_loads(tmp_path, table):
    whole = math.floor(real_value("nwell_side")) + 1
    row = template.load(edited_key(REAL, tmp_path, "nwell_side", f"nwell_side = {whole}"), rules=table)
    assert row.nwell_side == float(whole)
    assert isinstance(row.nwell_side, float)


def test_off_grid_value(tmp_path, table):
    side = real_value("psd_side")
    wrong = stepped(side, 1)
    path = edited_key(REAL, tmp_path, "psd_side", f"psd_side = {wrong}")
    refused(path, table, "psd_side", str(wrong), "5 nm grid")

    right = stepped(side, rule_table.GRID_NM)
    path = edited_key(REAL, tmp_path, "psd_side", f"psd_side = {right}")
    assert template.load(path, rules=table).psd_side == right


def test_broken_constraint_is_refused(tmp_path, table):
    # One grid step below the overhang at which pSD just encloses the PMOS Activ.
    limit = table.rule("pSD.c") - real_value("device_inset")
    side = stepped(limit, -rule_table.GRID_NM)
    path = edited_key(REAL, tmp_path, "psd_side", f"psd_side = {side}")
    refused(path, table, "pSD overhang encloses PMOS Activ")


def test_missing_file(tmp_path, table):
    refused(tmp_path / "absent.toml", table, "cannot read")


@pytest.mark.parametrize("edit", [
    lambda folder: edited_key(REAL, folder, "row_height", f"row_height = {real_value('row_height')} um"),
    lambda folder: edited_table(REAL, folder, "row_height", f"[{table_of('row_height')}"),
], ids=["trailing-unit", "open-bracket"])
def test_garbled_toml(tmp_path, table, edit):
    refused(edit(tmp_path), table, "cannot read")


def test_bytes_that_are_not_utf8(tmp_path, table):
    site = real_value("site").encode()
    text = REAL.read_bytes()
    assert text.count(site) == 1
    path = tmp_path / "template.toml"
    path.write_bytes(text.replace(site, site[:1] + b"\xff" + site[1:]))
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
