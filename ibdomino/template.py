"""Row template: the edges that every row cell shares, checked against the rule table."""

import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

from ibdomino import rules as rule_table

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "template.toml"


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    row_height: float
    m1_tracks: int
    m1_track_pitch: float
    site: str
    site_width: float
    site_class: str
    site_symmetry: str
    rail_width: float
    ptap_bottom: float
    ptap_top: float
    ntap_bottom: float
    ntap_top: float
    tap_contact_offset: float
    tap_contact_pitch: float
    tapped_min_sites: int
    nwell_edge_y: float
    psd_edge_y: float
    nwell_side: float
    psd_side: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    device_inset: float
    metal2_pitch: float
    metal2_offset: float

    # DERIVED EDGES
    def tap_band(self, rules):
        enclosure = rules.rule("pSD.c1")
        return self.ptap_bottom - enclosure, self.ptap_top + enclosure

    def pmos_band(self, rules):
        return self.psd_edge_y, self.ntap_bottom - rules.rule("pSD.d1")

    def nwell_band(self, rules):
        return self.nwell_edge_y, self.ntap_top + rules.rule("NW.e")

    def metal2_tracks(self, width):
        count = round((width - self.metal2_offset) / self.metal2_pitch + 0.5)
        return [round(self.metal2_offset + k * self.metal2_pitch, 6) for k in range(count)]

    def tap_contacts(self, width):
        count = round((width - self.tap_contact_offset) / self.tap_contact_pitch + 0.5)
        return [round(self.tap_contact_offset + k * self.tap_contact_pitch, 6) for k in range(count)]


@dataclass(frozen=True)
class Constraint:
    name: str
    rules: tuple
    field: str          # the template value through which the test moves this constraint
    sign: int           # +1 when a larger field value gives more margin
    margin: object      # (template, rules) -> margin in um; pass at >= 0
    equal: bool = False  # the margin must be exactly 0


def _r(rules, name):
    return rules.rule(name)


CONSTRAINTS = [
    # ROW AND SITE
    Constraint("height is whole M1 tracks", (), "row_height", 1,
               lambda t, r: t.row_height - t.m1_tracks * t.m1_track_pitch, equal=True),
    Constraint("site width is the Metal2 pitch", (), "site_width", 1,
               lambda t, r: t.site_width - t.metal2_pitch, equal=True),
    Constraint("Metal2 tracks on site centres", (), "metal2_offset", 1,
               lambda t, r: t.metal2_offset - t.site_width / 2, equal=True),
    Constraint("tap contacts on Metal2 tracks", (), "tap_contact_offset", 1,
               lambda t, r: t.tap_contact_offset - t.metal2_offset, equal=True),
    Constraint("tap contact pitch is the site width", (), "tap_contact_pitch", 1,
               lambda t, r: t.tap_contact_pitch - t.site_width, equal=True),
    Constraint("Metal2 pitch holds a wire and a space", ("Mn.a", "Mn.b"), "metal2_pitch", 1,
               lambda t, r: t.metal2_pitch - _r(r, "Mn.a") - _r(r, "Mn.b")),
    Constraint("tapped cells are at least two sites", (), "tapped_min_sites", 1,
               lambda t, r: t.tapped_min_sites - 2),

    # TAPS AND RAILS
    Constraint("tap contacts keep their space", ("Cnt.a", "Cnt.b"), "tap_contact_pitch", 1,
               lambda t, r: t.tap_contact_pitch - _r(r, "Cnt.a") - _r(r, "Cnt.b")),
    Constraint("tap Activ within LU.d of a contact", ("Cnt.a", "LU.d"), "tap_contact_pitch", -1,
               lambda t, r: 2 * _r(r, "LU.d") - (t.tap_contact_pitch - _r(r, "Cnt.a"))),
    Constraint("ptap centred on the lower edge", (), "ptap_top", 1,
               lambda t, r: t.ptap_top + t.ptap_bottom, equal=True),
    Constraint("ntap centred on the upper edge", (), "ntap_top", 1,
               lambda t, r: t.ntap_top + t.ntap_bottom - 2 * t.row_height, equal=True),
    Constraint("ptap encloses its contacts", ("Cnt.a", "Cnt.c"), "ptap_top", 1,
               lambda t, r: t.ptap_top - _r(r, "Cnt.a") / 2 - _r(r, "Cnt.c")),
    Constraint("ntap encloses its contacts", ("Cnt.a", "Cnt.c"), "ntap_top", 1,
               lambda t, r: t.ntap_top - t.row_height - _r(r, "Cnt.a") / 2 - _r(r, "Cnt.c")),
    Constraint("rail covers tap contacts", ("Cnt.a", "M1.c1"), "rail_width", 1,
               lambda t, r: t.rail_width / 2 - _r(r, "Cnt.a") / 2 - _r(r, "M1.c1")),
    Constraint("ptap contacts inside pSD", ("pSD.c1", "Cnt.a", "Cnt.g2"), "ptap_top", 1,
               lambda t, r: t.ptap_top + _r(r, "pSD.c1") - _r(r, "Cnt.a") / 2 - _r(r, "Cnt.g2")),
    Constraint("ntap contacts clear of pSD", ("pSD.d1", "Cnt.a", "Cnt.g1"), "ntap_bottom", -1,
               lambda t, r: (t.row_height - _r(r, "Cnt.a") / 2) - (t.ntap_bottom - _r(r, "pSD.d1"))
               - _r(r, "Cnt.g1")),
    Constraint("VSS tap band is wide enough", ("pSD.c1", "pSD.a"), "ptap_top", 1,
               lambda t, r: 2 * (t.ptap_top + _r(r, "pSD.c1")) - _r(r, "pSD.a")),

    # WELLS AND IMPLANTS
    Constraint("NWell clear of the ptap", ("NW.f",), "nwell_edge_y", 1,
               lambda t, r: t.nwell_edge_y - t.ptap_top - _r(r, "NW.f")),
    Constraint("NWell is wide enough", ("NW.e", "NW.a"), "nwell_edge_y", -1,
               lambda t, r: t.ntap_top + _r(r, "NW.e") - t.nwell_edge_y - _r(r, "NW.a")),
    Constraint("pSD bands keep their space", ("pSD.c1", "pSD.b"), "psd_edge_y", 1,
               lambda t, r: t.psd_edge_y - t.ptap_top - _r(r, "pSD.c1") - _r(r, "pSD.b")),
    Constraint("NWell overhangs the side edges", ("NW.e",), "nwell_side", 1,
               lambda t, r: t.nwell_side - _r(r, "NW.e")),
    Constraint("pSD overhang encloses the ptap", ("pSD.c1",), "psd_side", 1,
               lambda t, r: t.psd_side - _r(r, "pSD.c1")),
    Constraint("pSD overhang encloses PMOS Activ", ("pSD.c",), "psd_side", 1,
               lambda t, r: t.psd_side + t.device_inset - _r(r, "pSD.c")),

    # DEVICE BANDS
    Constraint("NMOS gates clear of the tap band", ("pSD.c1", "pSD.j"), "nmos_bottom", 1,
               lambda t, r: t.nmos_bottom - t.ptap_top - _r(r, "pSD.c1") - _r(r, "pSD.j")),
    Constraint("NMOS gates clear of the PMOS band", ("pSD.j",), "nmos_top", -1,
               lambda t, r: t.psd_edge_y - t.nmos_top - _r(r, "pSD.j")),
    Constraint("NMOS Activ clear of NWell", ("NW.d",), "nmos_top", -1,
               lambda t, r: t.nwell_edge_y - t.nmos_top - _r(r, "NW.d")),
    Constraint("PMOS Activ inside NWell", ("NW.c",), "pmos_bottom", 1,
               lambda t, r: t.pmos_bottom - t.nwell_edge_y - _r(r, "NW.c")),
    Constraint("PMOS gates inside the pSD band", ("pSD.i",), "pmos_bottom", 1,
               lambda t, r: t.pmos_bottom - t.psd_edge_y - _r(r, "pSD.i")),
    Constraint("PMOS gates below the pSD band top", ("pSD.d1", "pSD.i"), "pmos_top", -1,
               lambda t, r: t.ntap_bottom - _r(r, "pSD.d1") - t.pmos_top - _r(r, "pSD.i")),
    Constraint("N/P gap holds one row of gate pads", ("Cnt.a", "Cnt.e", "Cnt.d", "Gat.d"), "pmos_bottom", 1,
               lambda t, r: t.pmos_bottom - t.nmos_top - max(
                   _r(r, "Cnt.a") + 2 * _r(r, "Cnt.e"),
                   _r(r, "Cnt.a") + 2 * _r(r, "Cnt.d") + 2 * _r(r, "Gat.d"))),
    Constraint("device Activ keeps half of Act.b from each side edge", ("Act.b",), "device_inset", 1,
               lambda t, r: t.device_inset - _r(r, "Act.b") / 2),
]


def failures(template, rules):
    """Names of the constraints that the template breaks."""
    broken = []
    for constraint in CONSTRAINTS:
        margin = rule_table.to_nm(constraint.margin(template, rules))
        if margin != 0 if constraint.equal else margin < 0:
            broken.append(constraint.name)
    return broken


def check(template, rules, path="template"):
    for name in template.__dataclass_fields__:
        value = getattr(template, name)
        if isinstance(value, float) and not rule_table.on_grid(value):
            raise TemplateError(f"{path}: {name} = {value} is off the {rule_table.GRID_NM} nm grid")
    broken = failures(template, rules)
    if broken:
        raise TemplateError(f"{path}: the template breaks: {'; '.join(broken)}")
    return template


def load(path=DEFAULT_PATH, rules=None):
    path = Path(path)
    rules = rules or rule_table.load()
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"{path}: cannot read the template: {error}") from error
    flat = {}
    for section, values in data.items():
        if not isinstance(values, dict):
            raise TemplateError(f"{path}: '{section}' must be a table")
        for key, value in values.items():
            if key in flat:
                raise TemplateError(f"{path}: {key} is given twice")
            flat[key] = value
    known = {field.name: field.type for field in fields(Template)}
    for key in flat:
        if key not in known:
            raise TemplateError(f"{path}: unknown key {key}")
    for key, kind in known.items():
        if key not in flat:
            raise TemplateError(f"{path}: missing key {key}")
        value = flat[key]
        if kind is str and not isinstance(value, str):
            raise TemplateError(f"{path}: {key} must be a string, got {value!r}")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise TemplateError(f"{path}: {key} must be a whole number, got {value!r}")
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TemplateError(f"{path}: {key} must be a number, got {value!r}")
            flat[key] = float(value)
    return check(Template(**flat), rules, path)


def moved(template, field, step_um):
    """A copy with one field moved, for the tests."""
    return replace(template, **{field: round(getattr(template, field) + step_um, 6)})
