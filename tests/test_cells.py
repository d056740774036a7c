import pytest

from ibdomino import layout, lef, pin_tracks, rules, template
from ibdomino.layout import devices
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import MissingRuleError, to_nm
from expected import DEVICE_CELLS, TAPPED

TABLE = rules.load()
ROW = template.load(rules=TABLE)
BUILT = {name: layout.build(name, TABLE, ROW) for name in layout.CELLS}
LANDING = pin_tracks.landing_from_tables(1000)  # database units of 1 nm


def nm(value):
    return to_nm(value)


def covers_width(cell, shape, overhang):
    return nm(shape.x0) == nm(-overhang) and nm(shape.x1) == nm(cell.width + overhang)


@pytest.fixture(params=sorted(BUILT))
def cell(request):
    return BUILT[request.param]


# OUTLINE AND RAILS
def test_outline_is_whole_sites(cell):
    boundary, = cell.on("prBoundary", "boundary")
    assert (boundary.x0, boundary.y0) == (0, 0)
    assert nm(boundary.y1) == nm(ROW.row_height)
    assert nm(boundary.x1) % nm(ROW.site_width) == 0


def test_rails_run_the_full_width(cell):
    half = ROW.rail_width / 2
    for net, y in (("VSS", 0), ("VDD", ROW.row_height)):
        rails = [r for r in cell.net_metal(net) if r.x0 == 0 and nm(r.x1) == nm(cell.width)]
        assert [(nm(r.y0), nm(r.y1)) for r in rails] == [(nm(y - half), nm(y + half))]


@pytest.mark.parametrize("name", TAPPED)
def test_tapped_cells_have_two_sites_at_least(name):
    assert nm(BUILT[name].width) >= ROW.tapped_min_sites * nm(ROW.site_width)


# WELLS AND IMPLANTS
def test_nwell_runs_past_both_side_edges(cell):
    well, = cell.on("NWell")
    assert covers_width(cell, well, ROW.nwell_side)
    assert (nm(well.y0), nm(well.y1)) == tuple(nm(v) for v in ROW.nwell_band(TABLE))


def test_psd_bands_run_past_both_side_edges(cell):
    bands = sorted(cell.on("pSD"), key=lambda r: r.y0)
    assert [(nm(b.y0), nm(b.y1)) for b in bands] == [
        tuple(nm(v) for v in ROW.tap_band(TABLE)), tuple(nm(v) for v in ROW.pmos_band(TABLE))]
    for band in bands:
        assert covers_width(cell, band, ROW.psd_side)


# TAPS
def check_taps(cell):
    sites = nm(cell.width) // nm(ROW.site_width)
    centres_expected = [240 + 480 * k for k in range(sites)]
    for net, bottom, top, y in (("VSS", ROW.ptap_bottom, ROW.ptap_top, 0),
                                ("VDD", ROW.ntap_bottom, ROW.ntap_top, ROW.row_height)):
        taps = [r for r in cell.on("Activ") if r.net == net]
        assert [(nm(t.x0), nm(t.y0), nm(t.x1), nm(t.y1)) for t in taps] == [
            (0, nm(bottom), nm(cell.width), nm(top))]
        contacts = [c for c in cell.on("Cont") if nm((c.y0 + c.y1) / 2) == nm(y)]
        assert sorted(nm((c.x0 + c.x1) / 2) for c in contacts) == centres_expected, f"{cell.name} {net}"


@pytest.mark.parametrize("name", TAPPED)
def test_taps_run_the_full_width_and_are_contacted_on_site_centres(name):
    check_taps(BUILT[name])


@pytest.mark.parametrize("sites", [2, 3, 5])
def test_tap_contacts_of_wider_cells(sites):
    check_taps(layout.tap(f"tap_{sites}", TABLE, ROW, sites=sites))


def test_fill_has_no_device_and_no_tap():
    fill = BUILT["ibd_fill_1"]
    assert not fill.on("Activ") and not fill.on("GatPoly") and not fill.on("Cont") and not fill.devices


# DEVICES
@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_transistor_activ_stays_in_its_band(name):
    cell = BUILT[name]
    bands = [(ROW.nmos_bottom, ROW.nmos_top), (ROW.pmos_bottom, ROW.pmos_top)]
    transistors = [shape for shape in cell.on("Activ") if shape.net not in ("VSS", "VDD")]
    assert transistors
    for shape in transistors:
        assert any(nm(low) <= nm(shape.y0) and nm(shape.y1) <= nm(high) for low, high in bands)
        assert nm(shape.x0) >= nm(ROW.device_inset) and nm(cell.width - shape.x1) >= nm(ROW.device_inset)


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_inner_metal_and_poly_keep_half_a_space_from_the_side_edges(name):
    cell = BUILT[name]
    poly = cell.on("GatPoly")
    inner = [shape for shape in cell.on("Metal1") if not (shape.x0 == 0 and nm(shape.x1) == nm(cell.width))]
    assert poly and inner
    for shape in poly:
        assert nm(shape.x0) >= nm(TABLE.rule("Gat.b") / 2) and nm(cell.width - shape.x1) >= nm(TABLE.rule("Gat.b") / 2)
    for shape in inner:
        assert nm(shape.x0) >= nm(TABLE.rule("M1.b") / 2) and nm(cell.width - shape.x1) >= nm(TABLE.rule("M1.b") / 2)


@pytest.mark.parametrize("name", sorted(set(BUILT) - set(DEVICE_CELLS)))
def test_cells_without_devices_draw_rails_only_on_metal1(name):
    cell = BUILT[name]
    assert all(shape.x0 == 0 and nm(shape.x1) == nm(cell.width) for shape in cell.on("Metal1"))


def test_inverter_fingers_sit_at_the_contacted_pitch():
    cell = BUILT["ibd_inv_4"]
    length = nm(TABLE.rule("Gat.a"))
    fingers = sorted(nm(g.x0) for g in cell.on("GatPoly") if nm(g.width) == length)
    assert len(fingers) == 2
    assert fingers[1] - fingers[0] == nm(devices.finger_pitch(TABLE, "contacted"))


# ROUTING VIEW
def test_no_metal2_and_no_via1(cell):
    assert not cell.on("Metal2") and not cell.on("Via1")


def test_every_pin_offers_a_via1_landing_on_a_metal2_track(cell):
    tracks = ROW.metal2_tracks(cell.width)
    assert all(nm(t) % nm(ROW.site_width) == nm(ROW.metal2_offset) for t in tracks)
    outline = [0, 0, nm(cell.width), nm(ROW.row_height)]
    for pin in cell.pins:
        shapes = [("Metal1", nm(s.x0), nm(s.y0), nm(s.x1), nm(s.y1)) for s in cell.net_metal(pin)]
        landings = pin_tracks.pin_landings(outline, shapes, LANDING)
        assert landings, f"{cell.name}: pin {pin} has no Via1 landing on a Metal2 track"
        assert set(landings) <= {nm(t) for t in tracks}


def test_pins_have_pin_shapes_and_labels_inside_them(cell):
    for pin in cell.pins.values():
        shapes = [r for r in cell.on("Metal1", "pin") if r.net == pin.name]
        assert shapes
        x, y = pin.label
        assert any(s.contains(x, y, x, y) for s in shapes)


# GENERATORS
def test_pitch_table():
    assert nm(devices.finger_pitch(TABLE, "shared")) == 310
    assert nm(devices.finger_pitch(TABLE, "split")) == 480
    assert nm(devices.finger_pitch(TABLE, "contacted")) == 510
    with pytest.raises(LayoutError):
        devices.finger_pitch(TABLE, "diagonal")


def test_generator_names_a_rule_missing_from_the_table():
    lacking = rules.RuleTable(TABLE.path, TABLE.layers,
                              {k: v for k, v in TABLE.rules.items() if k != "Cnt.f"}, TABLE.spacings)
    with pytest.raises(MissingRuleError, match=r"Cnt\.f"):
        layout.build("ibd_inv_4", lacking, ROW)


def test_too_few_sites_fail():
    with pytest.raises(LayoutError, match="sites"):
        layout.inverter("narrow", TABLE, ROW, sites=3, fingers=2, wn=1.3, wp=1.94)
    with pytest.raises(LayoutError, match="sites"):
        layout.tap("thin", TABLE, ROW, sites=1)


def test_device_too_wide_for_its_band_fails():
    with pytest.raises(LayoutError, match="band"):
        layout.inverter("tall", TABLE, ROW, sites=4, fingers=2, wn=1.3, wp=1.945)


def test_gds_is_repeatable(tmp_path):
    first = BUILT["ibd_inv_4"].write_gds(TABLE, tmp_path / "a.gds").read_bytes()
    again = layout.build("ibd_inv_4", TABLE, ROW).write_gds(TABLE, tmp_path / "b.gds").read_bytes()
    assert first == again


# LEF
def test_lef_abstract_matches_the_cell(cell):
    text = lef.macro(cell, ROW)
    assert f"SIZE {lef.number(cell.width)} BY {lef.number(cell.height)} ;" in text
    assert f"SITE {ROW.site} ;" in text
    for pin in cell.pins:
        assert f"  PIN {pin}\n" in text
    rects = text.count("RECT ")
    assert rects == len({r for r in cell.on("Metal1")})


def test_lef_antenna_areas_of_the_inverter():
    text = lef.macro(BUILT["ibd_inv_4"], ROW)
    # gate: 2 x (1.30 + 1.94) um x 0.13 um; drain: 0.38 um between the fingers over 1.30 + 1.94 um of Activ
    assert "ANTENNAGATEAREA 0.8424 LAYER Metal1 ;" in text
    assert "ANTENNADIFFAREA 1.2312 LAYER Metal1 ;" in text


def test_inverter_refuses_more_fingers_than_it_can_join():
    with pytest.raises(LayoutError, match="fingers"):
        layout.inverter("wide", TABLE, ROW, sites=8, fingers=4, wn=1.3, wp=1.94)
